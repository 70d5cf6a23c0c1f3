* lampwake VREF against trim code

.include circuit/lampwake.sp
* Solve with KLU, as the trim bench does, which took a third less time than the default solver.
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 klu
.csparam level = {dvdd}

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* Awake, with each trim bit through the logic's output resistance
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* HOLD and SAMPLE low
Vhold hold_drive 0 0
Rhold hold_drive hold 1k
Vsample sample_drive 0 0
Rsample sample_drive sample 1k
Vtrim5 trim5_drive 0 0
Vtrim4 trim4_drive 0 0
Vtrim3 trim3_drive 0 0
Vtrim2 trim2_drive 0 0
Vtrim1 trim1_drive 0 0
Vtrim0 trim0_drive 0 0
Rtrim5 trim5_drive trim5 1k
Rtrim4 trim4_drive trim4 1k
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

Xlampwake avdd 0 dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 vref lampwake

* Give each operating point the live state as its starting guess
.nodeset v(xlampwake.vref_core)=1.2 v(vref)=1.2 v(xlampwake.xloops.xcore.vbase)=1.065
+ v(xlampwake.xloops.xbias.flag)=0 v(xlampwake.xloops.xbias.detect)={vdd} v(xlampwake.xloops.xbias.enable_b)={vdd}

* ADC input load
Cload vref 0 20p

.control
set wr_vecnames
set wr_singlescale
let code = vector(64)
let vref = vector(64)
let drop1 = vector(64)
let drop2 = vector(64)

* Step the code by altering the trim sources between operating points
let k = 0
while k < 64
  let bit5 = level * (floor(k / 32) - 2 * floor(k / 64))
  let bit4 = level * (floor(k / 16) - 2 * floor(k / 32))
  let bit3 = level * (floor(k / 8) - 2 * floor(k / 16))
  let bit2 = level * (floor(k / 4) - 2 * floor(k / 8))
  let bit1 = level * (floor(k / 2) - 2 * floor(k / 4))
  let bit0 = level * (k - 2 * floor(k / 2))
  alter vtrim5 dc = $&bit5
  alter vtrim4 dc = $&bit4
  alter vtrim3 dc = $&bit3
  alter vtrim2 dc = $&bit2
  alter vtrim1 dc = $&bit1
  alter vtrim0 dc = $&bit0
  op
  let const.code[const.k] = const.k
  let const.vref[const.k] = v(vref)
  let const.drop1[const.k] = v(avdd) - v(xlampwake.xloops.xcore.sense1)
  let const.drop2[const.k] = v(avdd) - v(xlampwake.xloops.xcore.sense2)
  setplot const
  let reading = vref[k]
  echo "code $&k reads $&reading V"
  let k = k + 1
end
setscale code
wrdata sweep_code.dat vref drop1 drop2

* Read the ends and the steps
let vref_code0_v = vref[0]
let vref_code63_v = vref[63]
let steps = vref[1,63] - vref[0,62]
let step_min_mv = 1e3 * vecmin(steps)
let step_max_mv = 1e3 * vecmax(steps)
let step_mean_mv = 1e3 * mean(steps)
print vref_code0_v vref_code63_v step_min_mv step_max_mv step_mean_mv

* Check the collector current at every code
* The load resistance of the cell is 97.8 kohm, so each drop gives its collector current.
let collector1_min_ua = 1e6 * vecmin(drop1) / 97.8e3
let collector1_max_ua = 1e6 * vecmax(drop1) / 97.8e3
let collector2_min_ua = 1e6 * vecmin(drop2) / 97.8e3
let collector2_max_ua = 1e6 * vecmax(drop2) / 97.8e3
print collector1_min_ua collector1_max_ua collector2_min_ua collector2_max_ua
.endc

.end
