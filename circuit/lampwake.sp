* lampwake bandgap reference

* Blocks with both loops open at their probe points
.subckt lampwake_loops avdd avss dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 core_drive core_feedback vref buffer_feedback
Xcontrol avdd avss dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 pd_h pdb_h
+ core_pd_h core_pdb_h direct_h direct_b coarse_h coarse_b fine_h fine_b short5 short4 short3 short2 short1 short0 bias_ctl lw_ctl
Xbias avdd avss pd_h pdb_h core_pd_h core_pdb_h sense start bias_ea bias_buf bias_ctl lw_bias
Xcore avdd avss core_pd_h core_pdb_h short5 short4 short3 short2 short1 short0 bias_ea sense start core_drive core_feedback lw_core
Xhold avdd avss direct_h direct_b coarse_h coarse_b fine_h fine_b core_drive vref buffer_in lw_sh
Xbuffer avdd avss pd_h pdb_h bias_buf buffer_in buffer_feedback vref lw_buf

* Estimated wire loads between blocks
Xwire_pd pd_h avss cparasitic c=60f $ estimated route to about 30 switch gates across the macro
Xwire_pdb pdb_h avss cparasitic c=60f $ estimated route to about 30 switch gates across the macro
Xwire_core_pd core_pd_h avss cparasitic c=60f $ estimated route to about 30 sleep switches in the core and the bias block
Xwire_core_pdb core_pdb_h avss cparasitic c=60f $ estimated route to about 30 sleep switches in the core and the bias block
Xwire_direct direct_h avss cparasitic c=40f $ estimated route from the control block to the hold block
Xwire_direct_b direct_b avss cparasitic c=40f $ estimated route from the control block to the hold block
Xwire_coarse coarse_h avss cparasitic c=40f $ estimated route from the control block to the hold block
Xwire_coarse_b coarse_b avss cparasitic c=40f $ estimated route from the control block to the hold block
Xwire_fine fine_h avss cparasitic c=40f $ estimated route from the control block to the hold block
Xwire_fine_b fine_b avss cparasitic c=40f $ estimated route from the control block to the hold block
Xwire_core core_drive avss cparasitic c=30f $ estimated route from the core to the buffer
Xwire_core_hold core_drive avss cparasitic c=20f $ estimated route from the core to the hold block
Xwire_buffer_in buffer_in avss cparasitic c=20f $ estimated route from the hold block to the buffer
Xwire_sense sense avss cparasitic c=20f $ estimated route from the core to the bias block
Xwire_start start avss cparasitic c=20f $ estimated route from the bias block to the core
Xwire_bias_ea bias_ea avss cparasitic c=20f $ estimated route from the bias block to the core
Xwire_bias_buf bias_buf avss cparasitic c=30f $ estimated route from the bias block to the buffer
Xwire_vref vref avss cparasitic c=50f $ estimated route from the buffer to the pin
Xwire_vref_hold vref avss cparasitic c=20f $ estimated route from the buffer to the hold block
.ends lampwake_loops

* Macro with both loops closed
.subckt lampwake avdd avss dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 vref
Xloops avdd avss dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 vref_core vref_core vref vref lampwake_loops
.ends lampwake
