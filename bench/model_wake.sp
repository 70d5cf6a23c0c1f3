* lampwake model bench, whole macro wake-up

* Tighten abstol and chgtol for the nanoamp currents of the cell and of power-down, and shunt
* every node with 1e14 ohm, as in the wake bench.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* PD released at 2 us, as in the first release of the wake bench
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

.tran 10n 20u 0 50n

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) v(xlampwake.vref_core) v(xlampwake.xloops.pd_h) v(xlampwake.xloops.start) v(avdd) v(xlampwake.xloops.xcore.sense1) v(xlampwake.xloops.xcore.sense2)
run
let vref = v(vref)
let core = v(xlampwake.vref_core)
let pd = v(pd)
let pd_h = v(xlampwake.xloops.pd_h)
let start = v(xlampwake.xloops.start)
let drop1 = v(avdd) - v(xlampwake.xloops.xcore.sense1)
let drop2 = v(avdd) - v(xlampwake.xloops.xcore.sense2)
wrdata model_wake.dat vref core pd pd_h start drop1 drop2
.endc

.end
