* lampwake model bench, core wake-up

* Tighten abstol and chgtol for the nanoamp currents of the cell and of power-down, and shunt
* every node with 1e14 ohm, as in the wake bench.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* PD released at 2 us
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

* Blocks up to the buffer's input
Xcontrol avdd 0 dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 pd_h pdb_h
+ core_pd_h core_pdb_h direct_h direct_b coarse_h coarse_b fine_h fine_b short5 short4 short3 short2 short1 short0 bias_ctl lw_ctl
Xbias avdd 0 pd_h pdb_h core_pd_h core_pdb_h sense start bias_ea bias_buf bias_ctl lw_bias
Xcore avdd 0 core_pd_h core_pdb_h short5 short4 short3 short2 short1 short0 bias_ea sense start vref_core vref_core lw_core

* Wire loads of lampwake_loops
Xwire_pd pd_h 0 cparasitic c=60f
Xwire_pdb pdb_h 0 cparasitic c=60f
Xwire_core_pd core_pd_h 0 cparasitic c=60f
Xwire_core_pdb core_pdb_h 0 cparasitic c=60f
Xwire_core vref_core 0 cparasitic c=30f
Xwire_sense sense 0 cparasitic c=20f
Xwire_start start 0 cparasitic c=20f
Xwire_bias_ea bias_ea 0 cparasitic c=20f
Xwire_bias_buf bias_buf 0 cparasitic c=30f

* Buffer input
Xbuffer_input vref_core 0 cparasitic c=50f $ input pair, lag detector and route of lw_buf, from the charge that a 1.2 V step draws at tt

.tran 10n 16u 0 50n

.control
set wr_vecnames
set wr_singlescale
save v(vref_core) v(pd) v(pd_h) v(start) v(avdd) v(xcore.sense1) v(xcore.sense2)
run
let core = v(vref_core)
let pd = v(pd)
let pd_h = v(pd_h)
let start = v(start)
let drop1 = v(avdd) - v(xcore.sense1)
let drop2 = v(avdd) - v(xcore.sense2)
wrdata model_core.dat core pd pd_h start drop1 drop2
.endc

.end
