* lampwake supply ramp bench

.include circuit/lampwake.sp
* Tighten abstol and chgtol for the nanoamp currents of the cell and of power-down, and shunt
* every node with 1e14 ohm so that the power-down operating point converges at ss, -20 C.
* The shunts add at most a few tens of picoamps.
* Solve with KLU, which took half the time of the default solver and agreed with it within
* 0.04 mV at every corner.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14 klu

* AVDD ramp of tramp through its source resistance
Vsupply supply 0 PWL(0 0 1u 0 {1u + tramp} {vdd})
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* Awake at the mid trim code
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* SAMPLE low, HOLD low unless a row sets hold
.param hold=0
Vhold hold_drive 0 {dvdd * hold}
Rhold hold_drive hold 1k
Vsample sample_drive 0 0
Rsample sample_drive sample 1k
Vtrim5 trim5_drive 0 {dvdd}
Vtrim_low trim_low 0 0
Rtrim5 trim5_drive trim5 1k
Rtrim4 trim_low trim4 1k
Rtrim3 trim_low trim3 1k
Rtrim2 trim_low trim2 1k
Rtrim1 trim_low trim1 1k
Rtrim0 trim_low trim0 1k

Xlampwake avdd 0 dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 vref lampwake

* ADC input load
Cload vref 0 20p

.param stop = {1u + tramp + 45u}
.param step = {max(50n, min(2u, tramp / 500))}
.tran 10n {stop} 0 {step}

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(supply) v(xlampwake.xloops.xcore.collector1) v(xlampwake.xloops.xcore.emitter1) v(xlampwake.xloops.xcore.collector2) v(xlampwake.xloops.xcore.emitter2) v(xlampwake.xloops.xcore.collector_sense)
run
let vref = v(vref)
let supply = v(supply)
let vce1 = v(xlampwake.xloops.xcore.collector1) - v(xlampwake.xloops.xcore.emitter1)
let vce2 = v(xlampwake.xloops.xcore.collector2) - v(xlampwake.xloops.xcore.emitter2)
let vce3 = v(xlampwake.xloops.xcore.collector_sense) - v(xlampwake.xloops.xcore.emitter1)
wrdata ramp.dat vref supply vce1 vce2 vce3
.endc

.end
