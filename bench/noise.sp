* lampwake output noise bench

.include circuit/lampwake.sp
* Tighten abstol for the nanoamp currents of the bias and DVDD detector nodes. With the default
* 1 pA, the DC solution of the line sweep wandered by 4 mV from one supply step to the next.
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14

* Supplies through their source resistance
Vsupply supply 0 DC {vdd} AC 1
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* Awake at the mid trim code
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* HOLD and SAMPLE low
Vhold hold_drive 0 0
Rhold hold_drive hold 1k
Vsample sample_drive 0 0
Rsample sample_drive sample 1k
Vtrim5 trim5_drive 0 {dvdd}
Vtrim_low trim_low 0 0
Rtrim5 trim5_drive trim5 1k
Rtrim4 trim_low trim4 1k
Rtrim3 trim_low trim3 1k
Rtrim2 trim_low trim2 1k
Rtrim1 trim_low trim1 1k
Rtrim0 trim_low trim0 1k

Xlampwake avdd 0 dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 vref lampwake

* Give the operating point the live state as its starting guess
* Without it the operating point fell back to a transient solution at ss, -20 C and 3.6 V.
.nodeset v(xlampwake.vref_core)=1.2 v(vref)=1.2 v(xlampwake.xloops.xcore.vbase)=1.065
+ v(xlampwake.xloops.xbias.flag)=0 v(xlampwake.xloops.xbias.detect)={vdd} v(xlampwake.xloops.xbias.enable_b)={vdd}

* ADC input load
Cload vref 0 20p

.control
set wr_vecnames
set wr_singlescale
noise v(vref) vsupply dec 20 0.1 10

* Keep the output noise density
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum

* Read the collector currents of the operating point that the noise analysis solved
* The analysis solves its own operating point, so an op run before it proves nothing. The device
* states still hold that solution once the analysis ends.
setplot noise2
let ic1 = 16 * @q.xlampwake.xloops.xcore.xq1_01.qnpn13g2[ic]
let ic2 = 128 * @q.xlampwake.xloops.xcore.xq2_1_01.qnpn13g2[ic]
wrdata noise_cell.dat ic1 ic2
wrdata noise.dat inoise_total onoise_total
.endc

.end
