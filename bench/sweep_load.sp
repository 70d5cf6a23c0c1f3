* lampwake VREF against load current

.include circuit/lampwake.sp
* Use the wake bench's options, with KLU as in the other sweeps
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14 klu

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* PD released once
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
* Step from 1 uA pushed in to 10 uA drawn in eight levels of 6 us each, from 14 us on.
Vload vref load 0
Iload load 0 PWL(0 0 14u 0 14.01u -1u 20u -1u 20.01u 0 26u 0 26.01u 1u 32u 1u 32.01u 2u
+ 38u 2u 38.01u 4u 44u 4u 44.01u 6u 50u 6u 50.01u 8u 56u 8u 56.01u 10u 62u 10u)

.tran 10n 62u 0 50n

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) i(vload)
run
let vref = v(vref)
let pd = v(pd)
let load = i(vload)
wrdata sweep_load.dat vref pd load

* Read the last microsecond of each level
meas tran vref_pushed_v avg v(vref) from=19u to=20u
meas tran vref_none_v avg v(vref) from=25u to=26u
meas tran vref_drawn_v avg v(vref) from=61u to=62u
let rise_mv = 1e3 * abs(vref_pushed_v - vref_none_v)
let drop_mv = 1e3 * abs(vref_none_v - vref_drawn_v)
print rise_mv drop_mv
.endc

.end
