* lampwake loop stability bench

.include circuit/lampwake.sp
* Tighten abstol for the nanoamp currents of the bias and DVDD detector nodes. With the default
* 1 pA, the DC solution of the line sweep wandered by 4 mV from one supply step to the next.
* Solve with KLU, which halves the time of the five operating points and gave the same margins.
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 klu

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* Awake at the mid trim code
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* HOLD low, SAMPLE low unless a row sets sample
.param sample=0
Vhold hold_drive 0 0
Rhold hold_drive hold 1k
Vsample sample_drive 0 {dvdd * sample}
Rsample sample_drive sample 1k
Vtrim5 trim5_drive 0 {dvdd}
Vtrim_low trim_low 0 0
Rtrim5 trim5_drive trim5 1k
Rtrim4 trim_low trim4 1k
Rtrim3 trim_low trim3 1k
Rtrim2 trim_low trim2 1k
Rtrim1 trim_low trim1 1k
Rtrim0 trim_low trim0 1k

Xlampwake avdd 0 dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 core_drive core_feedback vref buffer_feedback lampwake_loops

* Tian probes, one loop at a time
Vcore_probe core_feedback core_drive DC 0 AC 0
Icore_probe 0 core_feedback DC 0 AC 0
Vbuffer_probe buffer_feedback vref DC 0 AC 0
Ibuffer_probe 0 buffer_feedback DC 0 AC 0

* Give the operating point the live state as its starting guess
* Without it the operating point fell back to a transient solution at ss, -20 C and 3.6 V. Start the
* mode latches of lw_ctl as they power up, with a sample taken only while SAMPLE is high, and never armed.
.nodeset v(core_drive)=1.2 v(vref)=1.2 v(xlampwake.xcore.vbase)=1.065
+ v(xlampwake.xbias.flag)=0 v(xlampwake.xbias.detect)={vdd} v(xlampwake.xbias.enable_b)={vdd}
+ v(xlampwake.xcontrol.xmode.taken)={vdd * sample} v(xlampwake.xcontrol.xmode.taken_b)={vdd * (1 - sample)}
+ v(xlampwake.xcontrol.xmode.armed)=0 v(xlampwake.xcontrol.xmode.armed_b)={vdd} v(xlampwake.xhold.held)=1.2

* ADC input load, 20 pF unless a row sets cload
.param cload=20p
Cload vref 0 {cload}

* DC load drawn from VREF, none unless a row sets iload
.param iload=0
Iload vref 0 {iload}

.control
set wr_vecnames
set wr_singlescale
op
let drop1 = v(avdd) - v(xlampwake.xcore.sense1)
let drop2 = v(avdd) - v(xlampwake.xcore.sense2)
let start = v(xlampwake.start)
let pd_h = v(xlampwake.pd_h)
let vref = v(vref)
let load = @iload[dc]
wrdata op.dat drop1 drop2 start pd_h vref load

* Inject voltage into the core loop
alter vcore_probe acmag = 1
ac dec 20 1 1g
let drive_re = real(v(core_drive))
let drive_im = imag(v(core_drive))
let feedback_re = real(v(core_feedback))
let feedback_im = imag(v(core_feedback))
wrdata stab_core_voltage.dat drive_re drive_im feedback_re feedback_im

* Inject current into the core loop
alter vcore_probe acmag = 0
alter icore_probe acmag = 1
ac dec 20 1 1g
let current_re = real(i(vcore_probe))
let current_im = imag(i(vcore_probe))
wrdata stab_core_current.dat current_re current_im

* Inject voltage into the buffer loop
alter icore_probe acmag = 0
alter vbuffer_probe acmag = 1
ac dec 20 1 1g
let drive_re = real(v(vref))
let drive_im = imag(v(vref))
let feedback_re = real(v(buffer_feedback))
let feedback_im = imag(v(buffer_feedback))
wrdata stab_buffer_voltage.dat drive_re drive_im feedback_re feedback_im

* Inject current into the buffer loop
alter vbuffer_probe acmag = 0
alter ibuffer_probe acmag = 1
ac dec 20 1 1g
let current_re = real(i(vbuffer_probe))
let current_im = imag(i(vbuffer_probe))
wrdata stab_buffer_current.dat current_re current_im
.endc

.end
