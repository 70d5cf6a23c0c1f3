* lampwake bandgap reference

* Blocks with both loops open at their probe points
.subckt lampwake_loops avdd avss dvdd pd trim5 trim4 trim3 trim2 trim1 trim0 core_drive core_feedback vref buffer_feedback
Xcontrol avdd avss dvdd pd trim5 trim4 trim3 trim2 trim1 trim0 pd_h pdb_h short5 short4 short3 short2 short1 short0 bias_ctl lw_ctl
Xbias avdd avss pd_h pdb_h sense start bias_ea bias_buf bias_ctl lw_bias
Xcore avdd avss pd_h pdb_h short5 short4 short3 short2 short1 short0 bias_ea sense start core_drive core_feedback lw_core
Xbuffer avdd avss pd_h pdb_h bias_buf core_drive buffer_feedback vref lw_buf

* Estimated wire loads between blocks
Xwire_pd pd_h avss cparasitic c=60f $ estimated route to about 30 switch gates across the macro
Xwire_pdb pdb_h avss cparasitic c=60f $ estimated route to about 30 switch gates across the macro
Xwire_core core_drive avss cparasitic c=30f $ estimated route from the core to the buffer
Xwire_sense sense avss cparasitic c=20f $ estimated route from the core to the bias block
Xwire_start start avss cparasitic c=20f $ estimated route from the bias block to the core
Xwire_bias_ea bias_ea avss cparasitic c=20f $ estimated route from the bias block to the core
Xwire_bias_buf bias_buf avss cparasitic c=30f $ estimated route from the bias block to the buffer
Xwire_vref vref avss cparasitic c=50f $ estimated route from the buffer to the pin
.ends lampwake_loops

* Macro with both loops closed
.subckt lampwake avdd avss dvdd pd trim5 trim4 trim3 trim2 trim1 trim0 vref
Xloops avdd avss dvdd pd trim5 trim4 trim3 trim2 trim1 trim0 vref_core vref_core vref vref lampwake_loops
.ends lampwake
