* lampwake mode-change bench

.include circuit/lampwake.sp
* Use the wake bench's options, but solve with KLU, which took half the time of the default
* solver and agreed with it within 3 uV, 0.2 pA and 2 ns at every corner and temperature end.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-15 rshunt=1e14 klu

* Sequence
* A hold ended by PD with HOLD left high, a release with HOLD still high, a SAMPLE pulse whose
* fall starts a hold at once, and a refresh ended by PD with SAMPLE left high. The pins stay
* where they were through each sleep, because the macro must not rely on lampwake_seq for that.
.param sample_time=10u settle_time=8u
.param t_release=2u t_sample=12u t_sample_end={t_sample + sample_time} t_hold={t_sample_end + 1u}
* Give each sleep 12 us and the wake-up 16 us, as the wake bench does, and the hold after the
* pulse 14 us, which leaves 4 us after its 10 us reading.
.param t_hold_sleep={t_hold + 10u} t_wake={t_hold_sleep + 12u} t_pulse={t_wake + 16u} t_pulse_end={t_pulse + sample_time}
.param t_refresh={t_pulse_end + 14u} t_refresh_sample={t_refresh + settle_time} t_refresh_sleep={t_refresh_sample + 4u}
.param t_stop={t_refresh_sleep + 12u}

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* PD, HOLD and SAMPLE through the logic's output resistance, with 10 ns edges
Vpd pd_drive 0 PWL(0 {dvdd} {t_release} {dvdd} {t_release + 10n} 0 {t_hold_sleep} 0 {t_hold_sleep + 10n} {dvdd}
+ {t_wake} {dvdd} {t_wake + 10n} 0 {t_refresh_sleep} 0 {t_refresh_sleep + 10n} {dvdd})
Rpd pd_drive pd 1k
Vsample sample_drive 0 PWL(0 0 {t_sample} 0 {t_sample + 10n} {dvdd} {t_sample_end} {dvdd} {t_sample_end + 10n} 0
+ {t_pulse} 0 {t_pulse + 10n} {dvdd} {t_pulse_end} {dvdd} {t_pulse_end + 10n} 0
+ {t_refresh_sample} 0 {t_refresh_sample + 10n} {dvdd})
Rsample sample_drive sample 1k
Vhold hold_drive 0 PWL(0 0 {t_hold} 0 {t_hold + 10n} {dvdd} {t_refresh} {dvdd} {t_refresh + 10n} 0)
Rhold hold_drive hold 1k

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

* Give the power-down operating point its state as the starting guess
* Without it every stepping method and the transient fallback failed at ss, -20 C.
.nodeset v(xlampwake.xloops.pd_h)={vdd} v(xlampwake.xloops.core_pd_h)={vdd} v(xlampwake.vref_core)=0 v(vref)=0

* ADC input load
Cload vref 0 20p

* Limit the step to 200 ns
* With chgtol at 1e-16, a 100 ns limit stopped the core's npn13G2 on a time step too small as PD
* rose at tt, -20 C. With 1e-15, a 200 ns limit ran every corner and temperature end 30 % faster
* than 50 ns, and moved no figure by more than 0.04 us or 10 uV.
.tran 10n {t_stop} 0 200n

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) v(hold) v(sample) i(vsupply) v(xlampwake.vref_core) v(xlampwake.xloops.xhold.held) v(xlampwake.xloops.pd_h) v(xlampwake.xloops.core_pd_h) v(xlampwake.xloops.start)
run
let vref = v(vref)
let pd = v(pd)
let hold = v(hold)
let sample = v(sample)
let iavdd = -i(vsupply)
let vref_core = v(xlampwake.vref_core)
let held = v(xlampwake.xloops.xhold.held)
let pd_h = v(xlampwake.xloops.pd_h)
let core_pd_h = v(xlampwake.xloops.core_pd_h)
let start = v(xlampwake.xloops.start)
wrdata modes.dat vref iavdd pd hold sample vref_core held pd_h core_pd_h start
.endc

.end
