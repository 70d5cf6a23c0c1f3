* lampwake load bench

.include circuit/lampwake.sp
* Use the wake bench's options, but solve with KLU, which took half the time of the default
* solver and agreed with it within a microvolt at every corner and temperature end. The wake
* deck keeps the default solver, because KLU found no operating point in the copy of a planted
* fault.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14 klu

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* PD released once
* Wake the macro from power-down, because that operating point converges at every corner.
Vpd pd_drive 0 PWL(0 {dvdd} 2u {dvdd} 2.01u 0)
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

* ADC input load
Cload vref 0 20p

* Load current, positive when drawn from VREF
* Hold no load until 20 us, draw 10 uA until 30 us, no load until 40 us, then push 1 uA in.
* bench/post.tcl holds the same edge times and checks them against the record.
Vload vref load 0
Iload load 0 PWL(0 0 20u 0 20.01u 10u 30u 10u 30.01u 0 40u 0 40.01u -1u)

.tran 10n 50u 0 50n

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) i(vload) v(xlampwake.xloops.pd_h) v(xlampwake.xloops.start)
run
let vref = v(vref)
let pd = v(pd)
let load = i(vload)
let pd_h = v(xlampwake.xloops.pd_h)
let start = v(xlampwake.xloops.start)
wrdata load.dat vref pd load pd_h start
.endc

.end
