* lampwake DVDD loss bench

.include circuit/lampwake.sp
* Solve with KLU, which took half the time of the default solver and agreed with it within
* 0.1 pA and 0.2 ns at every corner and temperature end.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14 klu
.csparam half_avdd = {vdd/2}

* Supplies through their source resistance
* AVDD ramps up in 1 us while DVDD is still missing. DVDD then rises at 12 us, and falls to
* 0 V in 1 us at 30 us while the macro runs and AVDD stays up.
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply avdd 2
Vlogic logic 0 PWL(0 0 12u 0 13u {dvdd} 30u {dvdd} 31u 0)
Rlogic logic dvdd 10

* PD held low, so only a missing DVDD keeps the macro asleep
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* HOLD and SAMPLE low
Vhold hold_drive 0 0
Rhold hold_drive hold 1k
Vsample sample_drive 0 0
Rsample sample_drive sample 1k

* Mid trim code from DVDD
Vtrim_low trim_low 0 0
Rtrim5 dvdd trim5 1k
Rtrim4 trim_low trim4 1k
Rtrim3 trim_low trim3 1k
Rtrim2 trim_low trim2 1k
Rtrim1 trim_low trim1 1k
Rtrim0 trim_low trim0 1k

Xlampwake avdd 0 dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 vref lampwake

* ADC input load
Cload vref 0 20p

.tran 10n 50u 0 50n

.control
save v(xlampwake.xloops.pd_h) v(vref) i(vsupply)
run

* Measure the supply current while DVDD is missing
let iavdd_na = -1e9 * i(vsupply)
meas tran iavdd_missing_na avg iavdd_na from=8u to=11u

* Check that the macro wakes once DVDD is up
meas tran vref_awake_v avg v(vref) from=27u to=29u

* Time power-down from the start of the DVDD fall
* The measure fails and prints no figure when pd_h never rises.
let delay_us = 1e6 * (time - 30e-6)
meas tran pd_delay_us find delay_us when v(xlampwake.xloops.pd_h)=$&half_avdd rise=1 td=30u
.endc

.end
