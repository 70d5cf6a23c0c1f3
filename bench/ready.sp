* lampwake READY and refresh co-simulation bench

.include circuit/lampwake.sp
* Use the wake bench's options with the default chgtol, because this bench reads no nanoamp figure.
* Solve with KLU, which took half the time of the default solver and agreed with it within 3 ns
* at every corner and temperature end.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-14 rshunt=1e14 klu

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* Clock, reset and request from the SoC
Vclock clock_drive 0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)
Rclock clock_drive clock 100
Cclock clock 0 10f
Vreset reset_drive 0 PWL(0 0 0.2u 0 0.205u {dvdd})
Rreset reset_drive reset_n 1k
Creset reset_n 0 10f
Vrequest request_drive 0 PWL(0 0 1.2u 0 1.205u {dvdd})
Rrequest request_drive request 1k
Crequest request 0 10f

* Sequencer in Icarus, built by make cosim
Ainputs [clock reset_n request] [clock_d reset_n_d request_d] input_bridge
* Give the input bridges one threshold, as in the READY deck
.model input_bridge adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
Asequencer [clock_d reset_n_d request_d] [pd_d ready_d hold_d sample_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ready_seq"]
Aoutputs [pd_d ready_d hold_d sample_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [pd_out ready hold_out sample_out trim5_out trim4_out trim3_out trim2_out trim1_out trim0_out] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd} t_rise=2n t_fall=2n

* Sequencer outputs through the logic's output resistance
Rpd pd_out pd 1k
* Hold PD high for the operating point, which is solved before the sequencer's reset state is known
.ic v(pd)={dvdd}
Rhold hold_out hold 1k
Rsample sample_out sample 1k
Rtrim5 trim5_out trim5 1k
Rtrim4 trim4_out trim4 1k
Rtrim3 trim3_out trim3 1k
Rtrim2 trim2_out trim2 1k
Rtrim1 trim1_out trim1 1k
Rtrim0 trim0_out trim0 1k

Xlampwake avdd 0 dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 vref lampwake

* ADC input load
Cload vref 0 20p

.tran 10n 32.5u 0 50n

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) v(ready) v(hold) v(sample) v(trim5) v(xlampwake.vref_core) v(xlampwake.xloops.pd_h) v(xlampwake.xloops.start)
run
let vref = v(vref)
let pd = v(pd)
let ready = v(ready)
let hold = v(hold)
let sample = v(sample)
let trim5 = v(trim5)
let core = v(xlampwake.vref_core)
let pd_h = v(xlampwake.xloops.pd_h)
let start = v(xlampwake.xloops.start)
wrdata ready.dat vref pd ready hold sample trim5 core pd_h start
.endc

.end
