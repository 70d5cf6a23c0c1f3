* lampwake model bench, hold and refresh

* Use the wake bench's options
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* PD released at 2 us, trim at code 0 because the hold path does not use it
Vpd pd_drive 0 PWL(0 {dvdd} 2u {dvdd} 2.01u 0)
Rpd pd_drive pd 1k
Vtrim_low trim_low 0 0
Rtrim trim_low trim 1k

* First sample from 12 us to 70 us, hold from 71 us to 271 us, refresh sample from 279 us to 289 us
Vsample sample_drive 0 PWL(0 0 12u 0 12.01u {dvdd} 70u {dvdd} 70.01u 0 279u 0 279.01u {dvdd} 289u {dvdd} 289.01u 0)
Rsample sample_drive sample 1k
Vhold hold_drive 0 PWL(0 0 71u 0 71.01u {dvdd} 271u {dvdd} 271.01u 0)
Rhold hold_drive hold 1k

* Control, bias, hold capacitor and buffer
Xcontrol avdd 0 dvdd pd hold sample trim trim trim trim trim trim pd_h pdb_h
+ core_pd_h core_pdb_h direct_h direct_b coarse_h coarse_b fine_h fine_b short5 short4 short3 short2 short1 short0 bias_ctl lw_ctl
Xbias avdd 0 pd_h pdb_h core_pd_h core_pdb_h sense start bias_ea bias_buf bias_ctl lw_bias
Xhold avdd 0 direct_h direct_b coarse_h coarse_b fine_h fine_b core vref buffer_in lw_sh
Xbuffer avdd 0 pd_h pdb_h bias_buf buffer_in vref vref lw_buf

* Wire loads of lampwake_loops
Xwire_pd pd_h 0 cparasitic c=60f
Xwire_pdb pdb_h 0 cparasitic c=60f
Xwire_core_pd core_pd_h 0 cparasitic c=60f
Xwire_core_pdb core_pdb_h 0 cparasitic c=60f
Xwire_core core 0 cparasitic c=30f
Xwire_bias_buf bias_buf 0 cparasitic c=30f
Xwire_vref vref 0 cparasitic c=50f

* Stand in for vref_core
* Rise to 1.2 V after the release, step up by 10 mV in the first sample so that the capacitor's
* approach shows its time constant, fall to 0 V while the core sleeps, and wake to the sampled
* level for the refresh. The source resistance stands for the core amplifier's output. bench/model.tcl
* holds the same times and checks them.
Vcore core_drive 0 PWL(0 0 2u 0 4u 1.2 14u 1.2 14.01u 1.21 72u 1.21 72.1u 0 271u 0 272u 1.21)
Rcore core_drive core 1k

* ADC input load
Cload vref 0 20p

* Run the hold at steps of up to 2 us
.tran 10n 292u 0 2u

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(core) v(xhold.held) v(pd) v(hold) v(sample)
run
let vref = v(vref)
let core = v(core)
let held = v(xhold.held)
let pd = v(pd)
let hold = v(hold)
let sample = v(sample)
wrdata model_hold.dat vref core held pd hold sample
.endc

.end
