* lampwake line regulation bench

.include circuit/lampwake.sp
* Tighten abstol and chgtol for the nanoamp currents of the cell and of power-down, and shunt
* every node with 1e14 ohm so that the power-down operating point converges at ss, -20 C.
* Solve with KLU, which took half the time of the default solver and agreed with it within a
* microvolt at every corner.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14 klu

* Supplies through their source resistance
* Wake the macro at the corner's supply, then step AVDD from 2.7 V to 3.6 V in 0.1 V steps of
* 10 us and read each step once it has settled. Operating points of the awake macro fell back to
* a transient solution at some corners, and a DC sweep landed on a false solution with VREF at
* 1.77 V, so the sweep runs in time from the power-down state, whose operating point converges
* everywhere. A continuous ramp read 0.3 mV high, from the ramp rate and not the supply level.
Vsupply supply 0 PWL(0 {vdd} 20u {vdd} 21u 2.7 30u 2.7 31u 2.8 40u 2.8 41u 2.9 50u 2.9 51u 3.0 60u 3.0 61u 3.1 70u 3.1 71u 3.2 80u 3.2 81u 3.3 90u 3.3 91u 3.4 100u 3.4 101u 3.5 110u 3.5 111u 3.6 120u 3.6)
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* PD released, with the trim code set by the bit parameters
.param b5 = 1 b4 = 0 b3 = 0 b2 = 0 b1 = 0 b0 = 0
Vpd pd_drive 0 PWL(0 {dvdd} 2u {dvdd} 2.01u 0)
Rpd pd_drive pd 1k

* HOLD and SAMPLE low
Vhold hold_drive 0 0
Rhold hold_drive hold 1k
Vsample sample_drive 0 0
Rsample sample_drive sample 1k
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

Xlampwake avdd 0 dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 vref lampwake

* ADC input load
Cload vref 0 20p

.tran 20n 120u 0 200n

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(supply) v(avdd) v(xlampwake.xloops.xcore.sense1) v(xlampwake.xloops.xcore.sense2) v(xlampwake.xloops.xcore.collector1) v(xlampwake.xloops.xcore.emitter1) v(xlampwake.xloops.xcore.collector2) v(xlampwake.xloops.xcore.emitter2) v(xlampwake.xloops.xcore.collector_sense)

* Ramp at code 16
alterparam b5 = 0
alterparam b4 = 1
reset
run
let vref = v(vref)
let supply = v(supply)
let drop1 = v(avdd) - v(xlampwake.xloops.xcore.sense1)
let drop2 = v(avdd) - v(xlampwake.xloops.xcore.sense2)
let vce1 = v(xlampwake.xloops.xcore.collector1) - v(xlampwake.xloops.xcore.emitter1)
let vce2 = v(xlampwake.xloops.xcore.collector2) - v(xlampwake.xloops.xcore.emitter2)
let vce3 = v(xlampwake.xloops.xcore.collector_sense) - v(xlampwake.xloops.xcore.emitter1)
wrdata line_code16.dat vref supply drop1 drop2 vce1 vce2 vce3

* Ramp at code 32
alterparam b5 = 1
alterparam b4 = 0
reset
run
let vref = v(vref)
let supply = v(supply)
let drop1 = v(avdd) - v(xlampwake.xloops.xcore.sense1)
let drop2 = v(avdd) - v(xlampwake.xloops.xcore.sense2)
let vce1 = v(xlampwake.xloops.xcore.collector1) - v(xlampwake.xloops.xcore.emitter1)
let vce2 = v(xlampwake.xloops.xcore.collector2) - v(xlampwake.xloops.xcore.emitter2)
let vce3 = v(xlampwake.xloops.xcore.collector_sense) - v(xlampwake.xloops.xcore.emitter1)
wrdata line_code32.dat vref supply drop1 drop2 vce1 vce2 vce3

* Ramp at code 47
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
run
let vref = v(vref)
let supply = v(supply)
let drop1 = v(avdd) - v(xlampwake.xloops.xcore.sense1)
let drop2 = v(avdd) - v(xlampwake.xloops.xcore.sense2)
let vce1 = v(xlampwake.xloops.xcore.collector1) - v(xlampwake.xloops.xcore.emitter1)
let vce2 = v(xlampwake.xloops.xcore.collector2) - v(xlampwake.xloops.xcore.emitter2)
let vce3 = v(xlampwake.xloops.xcore.collector_sense) - v(xlampwake.xloops.xcore.emitter1)
wrdata line_code47.dat vref supply drop1 drop2 vce1 vce2 vce3
.endc

.end
