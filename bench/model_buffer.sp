* lampwake model bench, buffer steps

* Tighten abstol and chgtol for the nanoamp currents of power-down, and shunt every node with
* 1e14 ohm, as in the wake bench.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e14

* Supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply avdd 2
Vlogic logic 0 {dvdd}
Rlogic logic dvdd 10

* PD released at 2 us, trim at code 0 because the buffer does not use it
Vpd pd_drive 0 PWL(0 {dvdd} 2u {dvdd} 2.01u 0)
Rpd pd_drive pd 1k
Vtrim_low trim_low 0 0
Rtrim trim_low trim 1k

* Control, bias and buffer
Xcontrol avdd 0 dvdd pd trim trim trim trim trim trim pd_h pdb_h short5 short4 short3 short2 short1 short0 bias_ctl lw_ctl
Xbias avdd 0 pd_h pdb_h sense start bias_ea bias_buf bias_ctl lw_bias
Xbuffer avdd 0 pd_h pdb_h bias_buf vin vref vref lw_buf

* Wire loads of lampwake_loops
Xwire_pd pd_h 0 cparasitic c=60f
Xwire_pdb pdb_h 0 cparasitic c=60f
Xwire_core vin 0 cparasitic c=30f
Xwire_bias_buf bias_buf 0 cparasitic c=30f
Xwire_vref vref 0 cparasitic c=50f

* Step the input up to 1.2 V once the bias has settled, then down by 0.2 V
* The source resistance stands for the core amplifier's output.
Vstep step 0 PWL(0 0 7u 0 7.01u 1.2 12u 1.2 12.01u 1.0)
Rstep step vin 1k

* ADC input load
Cload vref 0 20p

.tran 10n 20u 0 5n

.control
set wr_vecnames
set wr_singlescale
save v(vref) v(vin) v(pd)
run
let vref = v(vref)
let vin = v(vin)
let pd = v(pd)
wrdata model_buffer.dat vref vin pd
.endc

.end
