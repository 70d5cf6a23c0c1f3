* lampwake hold bench

.include circuit/lampwake.sp
* Use the wake bench's options
* Keep its chgtol too. The default of 1e-14 halved the run time, but the core's start-up then
* stopped on a time step too small in four of nine corner runs. 1e-15 saved about 15 % against
* 1e-16 and moved no figure by more than 25 uV.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-15 rshunt=1e14

* Sequence
* SAMPLE for 10 us, a settle of 8 us, a hold of 1 ms for the droop row, and the recommended
* refresh period, which sets the held share of the sampled kT/C
.param sample_time=10u settle_time=8u hold_time=1m refresh_period=1m
.param t_release=2u t_sample=12u t_sample_end={t_sample + sample_time} t_hold={t_sample_end + 1u}
.param t_refresh={t_hold + hold_time} t_refresh_sample={t_refresh + settle_time}
.param t_refresh_end={t_refresh_sample + sample_time} t_second={t_refresh_end + 1u}
.csparam period={refresh_period}

* Use the second hold as the ADC would
* Draw 10 uA for 10 us, then step AVDD to 2.7 V and to 3.6 V and back to the corner's supply,
* each step in 1 us, as the supply step sweep does while the macro is awake.
.param t_load={t_second + 20u} t_load_end={t_load + 10u} t_supply_down={t_load_end + 10u}
.param t_supply_up={t_supply_down + 15u} t_supply_back={t_supply_up + 15u} t_stop={t_supply_back + 15u}

* Supplies through their source resistance
Vsupply supply 0 DC {vdd} AC 1 PWL(0 {vdd} {t_supply_down} {vdd} {t_supply_down + 1u} 2.7 {t_supply_up} 2.7
+ {t_supply_up + 1u} 3.6 {t_supply_back} 3.6 {t_supply_back + 1u} {vdd})
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* PD, HOLD and SAMPLE through the logic's output resistance, with 10 ns edges
* The DC values set the awake macro in tracking for the noise analysis, whose operating point
* takes a source's DC value, while the transient starts from the PWL's value at time zero.
Vpd pd_drive 0 DC 0 PWL(0 {dvdd} {t_release} {dvdd} {t_release + 10n} 0)
Rpd pd_drive pd 1k
Vsample sample_drive 0 DC {dvdd} PWL(0 0 {t_sample} 0 {t_sample + 10n} {dvdd} {t_sample_end} {dvdd} {t_sample_end + 10n} 0
+ {t_refresh_sample} 0 {t_refresh_sample + 10n} {dvdd} {t_refresh_end} {dvdd} {t_refresh_end + 10n} 0)
Rsample sample_drive sample 1k
Vhold hold_drive 0 DC 0 PWL(0 0 {t_hold} 0 {t_hold + 10n} {dvdd} {t_refresh} {dvdd} {t_refresh + 10n} 0
+ {t_second} 0 {t_second + 10n} {dvdd})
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

* Give the noise analysis's operating point the live, tracking state as its starting guess
* Guess the mode latches and lines too, without which it fell back to a transient solution with a
* dead cell at ss, -20 C. bench/post.tcl checks the cell current of the solution that it used.
* The power-down operating point of the transient still converges with these guesses.
.nodeset v(xlampwake.vref_core)=1.2 v(vref)=1.2 v(xlampwake.xloops.xcore.vbase)=1.065
+ v(xlampwake.xloops.xbias.flag)=0 v(xlampwake.xloops.xbias.detect)={vdd} v(xlampwake.xloops.xbias.enable_b)={vdd}
+ v(xlampwake.xloops.core_pd_h)=0 v(xlampwake.xloops.xhold.held)=1.2
+ v(xlampwake.xloops.xcontrol.xmode.taken)={vdd} v(xlampwake.xloops.xcontrol.xmode.armed)=0

* ADC input load
Cload vref 0 20p

* Load current in the second hold, positive when drawn from VREF
Vload vref load 0
Iload load 0 PWL(0 0 {t_load} 0 {t_load + 10n} 10u {t_load_end} 10u {t_load_end + 10n} 0)

* Record the simulator's temperature for the kT/C share
Btemperature temperature 0 V=temper

* Run the hold at microsecond steps
* The PWL corners are breakpoints, so every edge is taken at short steps.
.tran 10n {t_stop} 0 1u

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) v(hold) v(sample) i(vsupply) v(avdd) i(vload) v(temperature) v(xlampwake.vref_core) v(xlampwake.xloops.xhold.held) v(xlampwake.xloops.pd_h) v(xlampwake.xloops.core_pd_h) v(xlampwake.xloops.start)
run
let vref = v(vref)
let pd = v(pd)
let hold = v(hold)
let sample = v(sample)
let iavdd = -i(vsupply)
let avdd = v(avdd)
let load = i(vload)
let temperature = v(temperature)
let vref_core = v(xlampwake.vref_core)
let held = v(xlampwake.xloops.xhold.held)
let pd_h = v(xlampwake.xloops.pd_h)
let core_pd_h = v(xlampwake.xloops.core_pd_h)
let start = v(xlampwake.xloops.start)
wrdata hold.dat vref iavdd pd hold sample temperature vref_core held pd_h core_pd_h start avdd load

* Estimate the held noise
* ngspice has no periodic noise analysis, so bench/post.tcl adds the in-band share of the kT/C
* sampled onto the hold capacitor to the awake macro's 0.1 to 10 Hz noise from this .noise.
* Clear the transient's save list first, or the noise analysis finds nothing of its own to save.
delete all
noise v(vref) vsupply dec 20 0.1 10
setplot noise2
let ic1 = 16 * @q.xlampwake.xloops.xcore.xq1_01.qnpn13g2[ic]
let ic2 = 128 * @q.xlampwake.xloops.xcore.xq2_1_01.qnpn13g2[ic]

* Sum the hold capacitor's units as the simulator sized them at this corner
* bench/post.tcl checks the count against the units on the hold node in the simulated netlist.
let capacitance = 0
let units = 0
foreach unit xch01 xch02 xch03 xch04 xch05 xch06 xch07 xch08 xch09 xch10 xch11 xch12 xch13 xch14 xch15 xch16
  let capacitance = capacitance + @c.xlampwake.xloops.xhold.{$unit}.c1[capacitance]
  let units = units + 1
end
wrdata hold_noise.dat onoise_total capacitance units period ic1 ic2
.endc

.end
