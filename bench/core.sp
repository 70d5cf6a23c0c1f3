* lampwake core bench

* Drive the core from its own bias block and load it with the buffer, both as schematics
.include circuit/lw_bias.sp
.include circuit/lw_buf.sp
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14

* Supply through its source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2

* Power-down levels as the level shifters drive them
Vpd pd_drive 0 PWL(0 {vdd} 2u {vdd} 2.02u 0)
Vpdb pdb_drive 0 PWL(0 0 2u 0 2.02u {vdd})
Rpd pd_drive pd_h 2k
Rpdb pdb_drive pdb_h 2k

* Mid trim code, short follows the inverted code
Vshort_low short_low 0 0
Vshort_high short_high 0 {vdd}
Rshort5 short_low short5 2k
Rshort4 short_high short4 2k
Rshort3 short_high short3 2k
Rshort2 short_high short2 2k
Rshort1 short_high short1 2k
Rshort0 short_high short0 2k

Xbias avdd 0 pd_h pdb_h pd_h pdb_h sense start bias_ea bias_buf bias_ctl_unused lw_bias
Xcore avdd 0 pd_h pdb_h short5 short4 short3 short2 short1 short0 bias_ea sense start vref_core vref_core lw_core
Xbuffer avdd 0 pd_h pdb_h bias_buf vref_core vref vref lw_buf

* ADC input load
Cload vref 0 20p

.tran 10n 22u 0 50n

.control
save v(vref_core)
run
meas tran vref_core_v avg v(vref_core) from=20u to=22u
.endc

.end
