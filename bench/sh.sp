* lampwake hold block bench

* Drive lw_sh from the mode logic of lw_ctl, whose output inverters give the lines their real edges
.include circuit/lw_ctl.sp
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17 rshunt=1e15

* Supply through its source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2

* Shifted PD, HOLD and SAMPLE as the level shifters drive them
* PD falls at 2 us, SAMPLE is high from 10 us to 80 us, and HOLD rises at 90 us for 1 ms.
Vpd pd_drive 0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
Vhold hold_drive 0 PWL(0 0 90u 0 90.002u {vdd})
Vsample sample_drive 0 PWL(0 0 10u 0 10.002u {vdd} 80u {vdd} 80.002u 0)
Rpd pd_drive pd_h 2k
Rhold hold_drive hold_h 2k
Rsample sample_drive sample_h 2k

Xmode avdd 0 pd_h hold_h sample_h core_pd_h core_pdb_h direct_h direct_b coarse_h coarse_b fine_h fine_b lw_ctl_mode

* Wire loads of lampwake_loops
Xwire_direct direct_h 0 cparasitic c=40f
Xwire_direct_b direct_b 0 cparasitic c=40f
Xwire_coarse coarse_h 0 cparasitic c=40f
Xwire_coarse_b coarse_b 0 cparasitic c=40f
Xwire_fine fine_h 0 cparasitic c=40f
Xwire_fine_b fine_b 0 cparasitic c=40f
Xwire_core vref_core 0 cparasitic c=50f
Xwire_buffer_in buffer_in 0 cparasitic c=20f

* Amplifier output, awake from 2 us and asleep from 90 us
* The source resistance stands for the amplifier's output stage above its loop's bandwidth.
Vcore core_drive 0 PWL(0 0 2u 0 3u 1.2 90u 1.2 90.2u 0)
Rcore core_drive vref_core 10k

* Buffer output, 2 mV above the capacitor for its offset, into the ADC load
Vbuffer buffer_drive 0 PWL(0 0 2u 0 3u 1.202)
Rbuffer buffer_drive vref 100
Cload vref 0 20p

* Buffer input pair and lag detector
Cbuffer buffer_in 0 50f

Xhold avdd 0 direct_h direct_b coarse_h coarse_b fine_h fine_b vref_core vref buffer_in lw_sh

.tran 10n 1090u 0 1u

.control
save v(xhold.held) v(buffer_in) v(fine_h) v(fine_b) v(direct_h) v(coarse_h) v(vref_core) i(vsupply)
run

* Check the mode lines in each phase
meas tran coarse_on_v find v(coarse_h) at=9u
meas tran fine_on_v find v(fine_h) at=79u
meas tran direct_off_v find v(direct_h) at=89u

* Read the pedestal that the fine switch leaves as it opens
meas tran held_before_v find v(xhold.held) at=79.9u
meas tran held_after_v find v(xhold.held) at=84u
let pedestal = 1e3 * (held_after_v - held_before_v)
print pedestal
let pedestal_mv = abs(pedestal)
print pedestal_mv

* Read the droop over 1 ms of hold with the core asleep
meas tran held_start_v find v(xhold.held) at=89u
meas tran held_asleep_v find v(xhold.held) at=90u
meas tran held_end_v find v(xhold.held) at=1090u
let sleep_step = 1e3 * (held_asleep_v - held_start_v)
print sleep_step
let droop = 1e3 * (held_asleep_v - held_end_v)
print droop
let droop_mv = abs(droop)
print droop_mv

* Supply current of the mode logic and the switches in hold
let iavdd_na = -1e9 * i(vsupply)
meas tran iavdd_hold_na avg iavdd_na from=500u to=1000u
.endc

.end
