* lampwake model bench, buffer steps

* Tighten abstol and chgtol for the nanoamp currents of power-down, and shunt every node with
* 1e14 ohm, as in the wake bench.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* PD released at 2 us, trim at code 0 because the buffer does not use it
Vpd pd_drive 0 PWL(0 {dvdd} 2u {dvdd} 2.01u 0)
Rpd pd_drive pd 1k

* HOLD and SAMPLE low
Vhold hold_drive 0 0
Rhold hold_drive hold 1k
Vsample sample_drive 0 0
Rsample sample_drive sample 1k
Vtrim_low trim_low 0 0
Rtrim trim_low trim 1k

* Control, bias and buffer
Xcontrol avdd 0 dvdd pd hold sample trim trim trim trim trim trim pd_h pdb_h
+ core_pd_h core_pdb_h direct_h direct_b coarse_h coarse_b fine_h fine_b short5 short4 short3 short2 short1 short0 bias_ctl lw_ctl
Xbias avdd 0 pd_h pdb_h core_pd_h core_pdb_h sense start bias_ea bias_buf bias_ctl lw_bias
Xbuffer avdd 0 pd_h pdb_h bias_buf vin vref vref lw_buf

* Wire loads of lampwake_loops
Xwire_pd pd_h 0 cparasitic c=60f
Xwire_pdb pdb_h 0 cparasitic c=60f
Xwire_core_pd core_pd_h 0 cparasitic c=60f
Xwire_core_pdb core_pdb_h 0 cparasitic c=60f
Xwire_core vin 0 cparasitic c=30f
Xwire_bias_buf bias_buf 0 cparasitic c=30f
Xwire_vref vref 0 cparasitic c=50f

* Hold the input at 0.4 V through the release, ramp it to 1.2 V, then step it down by 0.2 V
* The source resistance stands for the core amplifier's output. VREF catches up with the input
* after the release as it catches up with vref_core in a wake-up, and the ramps of 0.25 and
* 0.5 V/us are the rates at which VREF follows vref_core late in a wake-up. bench/model.tcl holds
* the same times and checks them.
Vstep step 0 PWL(0 0.4 6u 0.4 7.6u 0.8 8.4u 1.2 34u 1.2 34.01u 1.0)
Rstep step vin 1k

* ADC input load
Cload vref 0 20p

* Load current, positive when drawn from VREF
* Draw 10 uA from 20 us to 32 us. VREF moves by less than a microvolt, so its level is read over
* the 2 us before each change of the load, at least 11 us after the last change, when its slowest
* tail has died out.
Vload vref load 0
Iload load 0 PWL(0 0 20u 0 20.01u 10u 32u 10u 32.01u 0)

.tran 10n 40u 0 5n

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(vin) v(pd) i(vload)
run
let vref = v(vref)
let vin = v(vin)
let pd = v(pd)
let load = i(vload)
wrdata model_buffer.dat vref vin pd load
.endc

.end
