* lampwake wake-up bench

.include circuit/lampwake.sp
* Hold abstol at 1e-13, a thousandth of the smallest power-down current read here, and shunt every
* node with 1e14 ohm so that the power-down operating point converges at ss, -20 C. The shunts
* add at most a few tens of picoamps. With abstol at 1e-14 and chgtol at 1e-16 or 1e-15, the
* simulator cut its time step to 1e-19 s on an npn of the core a few nanoseconds into the PD edge,
* in one mismatch sample and in two copies of planted faults.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-15 rshunt=1e14

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* PD released, asserted after a running state, and released again
* Give each wake-up 16 us, because VREF has settled within 0.2 uV 14 us after a release at every
* corner and mismatch sample, and the sleep 12 us, whose current then reads within 0.05 nA of
* its value 20 us into a sleep.
Vpd pd_drive 0 PWL(0 {dvdd} 2u {dvdd} 2.01u 0 18u 0 18.01u {dvdd} 30u {dvdd} 30.01u 0)
Rpd pd_drive pd 1k

* HOLD and SAMPLE low
Vhold hold_drive 0 0
Rhold hold_drive hold 1k
Vsample sample_drive 0 0
Rsample sample_drive sample 1k

* Mid trim code through the logic's output resistance
Vtrim5 trim5_drive 0 {dvdd}
Vtrim_low trim_low 0 0
Rtrim5 trim5_drive trim5 1k
Rtrim4 trim_low trim4 1k
Rtrim3 trim_low trim3 1k
Rtrim2 trim_low trim2 1k
Rtrim1 trim_low trim1 1k
Rtrim0 trim_low trim0 1k

Xlampwake avdd 0 dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 vref lampwake

* Give the power-down operating point its state as the starting guess, the mode logic's lines too
* Without the guesses, the copy of the planted fault float_output_gate, whose amplifier gate floats
* in power-down, found no operating point at ss, 85 C.
.nodeset v(xlampwake.xloops.pd_h)={vdd} v(xlampwake.xloops.core_pd_h)={vdd} v(xlampwake.vref_core)=0 v(vref)=0
+ v(xlampwake.xloops.core_pdb_h)=0 v(xlampwake.xloops.direct_h)={vdd} v(xlampwake.xloops.direct_b)=0
+ v(xlampwake.xloops.xcontrol.xmode.taken)=0 v(xlampwake.xloops.xcontrol.xmode.armed)=0

* ADC input load
Cload vref 0 20p

.tran 10n 46u 0 50n

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) i(vsupply) v(xlampwake.xloops.pd_h) v(xlampwake.xloops.start) v(xlampwake.xloops.xcore.collector1) v(xlampwake.xloops.xcore.emitter1) v(xlampwake.xloops.xcore.collector2) v(xlampwake.xloops.xcore.emitter2) v(xlampwake.xloops.xcore.collector_sense)
run
let vref = v(vref)
let pd = v(pd)
let iavdd = -i(vsupply)
let vce1 = v(xlampwake.xloops.xcore.collector1) - v(xlampwake.xloops.xcore.emitter1)
let vce2 = v(xlampwake.xloops.xcore.collector2) - v(xlampwake.xloops.xcore.emitter2)
let vce3 = v(xlampwake.xloops.xcore.collector_sense) - v(xlampwake.xloops.xcore.emitter1)
let pd_h = v(xlampwake.xloops.pd_h)
let start = v(xlampwake.xloops.start)
wrdata wake.dat vref iavdd pd vce1 vce2 vce3 pd_h start
.endc

.end
