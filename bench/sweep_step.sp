* lampwake supply and load steps

.include circuit/lampwake.sp
* Use the wake bench's options, with KLU as in the other sweeps
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14 klu

* AVDD through its source resistance
* Step AVDD to 2.7 V and then to 3.6 V, each in 1 us, and back to the corner's supply.
Vsupply supply 0 PWL(0 {vdd} 20u {vdd} 21u 2.7 35u 2.7 36u 3.6 50u 3.6 51u {vdd})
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
* Draw 10 uA from 60 to 70 us with 10 ns edges.
Vload vref load 0
Iload load 0 PWL(0 0 60u 0 60.01u 10u 70u 10u 70.01u 0)

.tran 10n 80u 0 50n

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(avdd) v(xlampwake.vref_core) i(vload)
run
let vref = v(vref)
let avdd = v(avdd)
let core = v(xlampwake.vref_core)
let load = i(vload)
wrdata sweep_step.dat vref avdd core load

* Read each excursion against the level before its step
meas tran before_down_v avg v(vref) from=18u to=20u
meas tran low_down_v min v(vref) from=20u to=35u
meas tran before_up_v avg v(vref) from=33u to=35u
meas tran high_up_v max v(vref) from=35u to=50u
meas tran before_load_v avg v(vref) from=58u to=60u
meas tran low_load_v min v(vref) from=60u to=70u
meas tran before_release_v avg v(vref) from=68u to=70u
meas tran high_release_v max v(vref) from=70u to=80u
let supply_down_mv = 1e3 * (before_down_v - low_down_v)
let supply_up_mv = 1e3 * (high_up_v - before_up_v)
let load_step_mv = 1e3 * (before_load_v - low_load_v)
let load_release_mv = 1e3 * (high_release_v - before_release_v)
print supply_down_mv supply_up_mv load_step_mv load_release_mv
.endc

.end
