* lampwake line regulation bench

.include circuit/lampwake.sp
* Tighten abstol for the nanoamp currents of the bias and DVDD detector nodes. With the default
* 1 pA, the DC solution of the line sweep wandered by 4 mV from one supply step to the next.
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* Give the operating points the live state as their starting guess
.nodeset v(xlampwake.vref_core)=1.2 v(vref)=1.2 v(xlampwake.xloops.xcore.vbase)=1.065
+ v(xlampwake.xloops.xbias.flag)=0 v(xlampwake.xloops.xbias.detect)={vdd} v(xlampwake.xloops.xbias.enable_b)={vdd}

* Awake, with the trim code set by the bit parameters
.param b5 = 1 b4 = 0 b3 = 0 b2 = 0 b1 = 0 b0 = 0
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Vtrim5 trim5_drive 0 {dvdd * b5}
Vtrim4 trim4_drive 0 {dvdd * b4}
Vtrim3 trim3_drive 0 {dvdd * b3}
Vtrim2 trim2_drive 0 {dvdd * b2}
Vtrim1 trim1_drive 0 {dvdd * b1}
Vtrim0 trim0_drive 0 {dvdd * b0}
Rtrim5 trim5_drive trim5 1k
Rtrim4 trim4_drive trim4 1k
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

Xlampwake avdd 0 dvdd pd trim5 trim4 trim3 trim2 trim1 trim0 vref lampwake

* ADC input load
Cload vref 0 20p

.control
set wr_vecnames
set wr_singlescale

* Solve a separate operating point at each supply step
* A DC sweep of vsupply fell back to a transient operating point at ff_hot and then landed on a
* false solution with VREF at 1.77 V, while each operating point on its own converged.
let supply = vector(10)
let vref = vector(10)
let drop1 = vector(10)
let drop2 = vector(10)
let vce1 = vector(10)
let vce2 = vector(10)
let vce3 = vector(10)

* Step code 16
alterparam b5 = 0
alterparam b4 = 1
reset
let k = 0
while k < 10
  let point = 2.7 + 0.1 * const.k
  alter vsupply dc = $&point
  op
  let const.supply[const.k] = point
  let const.vref[const.k] = v(vref)
  let const.drop1[const.k] = v(avdd) - v(xlampwake.xloops.xcore.sense1)
  let const.drop2[const.k] = v(avdd) - v(xlampwake.xloops.xcore.sense2)
  let const.vce1[const.k] = v(xlampwake.xloops.xcore.collector1) - v(xlampwake.xloops.xcore.emitter1)
  let const.vce2[const.k] = v(xlampwake.xloops.xcore.collector2) - v(xlampwake.xloops.xcore.emitter2)
  let const.vce3[const.k] = v(xlampwake.xloops.xcore.collector_sense) - v(xlampwake.xloops.xcore.emitter1)
  setplot const
  let k = k + 1
end
setscale supply
wrdata line_code16.dat vref drop1 drop2 vce1 vce2 vce3

* Step code 32
alterparam b5 = 1
alterparam b4 = 0
reset
let k = 0
while k < 10
  let point = 2.7 + 0.1 * const.k
  alter vsupply dc = $&point
  op
  let const.supply[const.k] = point
  let const.vref[const.k] = v(vref)
  let const.drop1[const.k] = v(avdd) - v(xlampwake.xloops.xcore.sense1)
  let const.drop2[const.k] = v(avdd) - v(xlampwake.xloops.xcore.sense2)
  let const.vce1[const.k] = v(xlampwake.xloops.xcore.collector1) - v(xlampwake.xloops.xcore.emitter1)
  let const.vce2[const.k] = v(xlampwake.xloops.xcore.collector2) - v(xlampwake.xloops.xcore.emitter2)
  let const.vce3[const.k] = v(xlampwake.xloops.xcore.collector_sense) - v(xlampwake.xloops.xcore.emitter1)
  setplot const
  let k = k + 1
end
setscale supply
wrdata line_code32.dat vref drop1 drop2 vce1 vce2 vce3

* Step code 47
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
let k = 0
while k < 10
  let point = 2.7 + 0.1 * const.k
  alter vsupply dc = $&point
  op
  let const.supply[const.k] = point
  let const.vref[const.k] = v(vref)
  let const.drop1[const.k] = v(avdd) - v(xlampwake.xloops.xcore.sense1)
  let const.drop2[const.k] = v(avdd) - v(xlampwake.xloops.xcore.sense2)
  let const.vce1[const.k] = v(xlampwake.xloops.xcore.collector1) - v(xlampwake.xloops.xcore.emitter1)
  let const.vce2[const.k] = v(xlampwake.xloops.xcore.collector2) - v(xlampwake.xloops.xcore.emitter2)
  let const.vce3[const.k] = v(xlampwake.xloops.xcore.collector_sense) - v(xlampwake.xloops.xcore.emitter1)
  setplot const
  let k = k + 1
end
setscale supply
wrdata line_code47.dat vref drop1 drop2 vce1 vce2 vce3
.endc

.end
