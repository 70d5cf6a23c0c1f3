* lampwake wake-up against load

.include circuit/lampwake.sp
* Tighten abstol and chgtol for the nanoamp currents of the cell and of power-down, and shunt
* every node with 1e14 ohm so that the power-down operating point converges at ss, -20 C.
* The shunts add at most a few tens of picoamps. KLU solves the deck a sixth faster than the
* default solver, with the same figures at the typical corner. The wake bench keeps the default
* solver, because KLU met a singular matrix in the copy of a planted fault.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14 klu
.csparam half_dvdd = {dvdd/2}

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
Cload vref 0 {cload}

.tran 10n 24u 0 50n

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) v(xlampwake.xloops.pd_h) v(xlampwake.xloops.start)
run
let vref = v(vref)
let pd = v(pd)
wrdata sweep_wake.dat vref pd

* Check the power-down state before the release
meas tran pd_h_asleep_v avg v(xlampwake.xloops.pd_h) from=1.5u to=1.9u
meas tran start_asleep_v avg v(xlampwake.xloops.start) from=1.5u to=1.9u

* Find the release and the final value
meas tran release_s when v(pd)=$&half_dvdd fall=1
meas tran vref_v avg v(vref) from=22u to=24u

* Time the last exit from the 2 mV band
* The last crossing is the entry into the band only while VREF ends inside it, so no settling
* time is printed otherwise.
let band_error = abs(v(vref) - vref_v)
meas tran end_error_v find band_error at=24u
meas tran band_entry_s when band_error=2m cross=last
if end_error_v < 2m
  let settle_us = 1e6 * (band_entry_s - release_s)
  print settle_us
else
  echo "no settle_us, VREF ends $&end_error_v V from its final value"
end

* Take the peak above final
meas tran vref_peak_v max v(vref) from=$&release_s to=24u
let overshoot_mv = 1e3 * (vref_peak_v - vref_v)
print overshoot_mv
.endc

.end
