* Control level shifters

* One DVDD to AVDD shifter, high follows in and low is its complement
.subckt lw_ctl_shifter avdd avss dvdd in high low force

* Buffer the input on DVDD
XMPI inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ small lv inverter, drives one lv gate and one hv pull-down
XMNI inb in avss avss sg13_lv_nmos w=0.5u l=0.13u $ small lv inverter, drives one lv gate and one hv pull-down
XMPB inbuf inb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ second inverter, drives the other hv pull-down
XMNB inbuf inb avss avss sg13_lv_nmos w=0.5u l=0.13u $ second inverter, drives the other hv pull-down

* Pull the latch down differentially
* Size the pull-downs wide so that 1.08 V of gate drive beats the latch PMOS at ss, -20 C
XMNS latchb inbuf avss avss sg13_hv_nmos w=4u l=0.45u $ wide, so 1.08 V of gate drive beats the latch PMOS at ss, -20 C
XMNR latch inb avss avss sg13_hv_nmos w=4u l=0.45u $ wide, so 1.08 V of gate drive beats the latch PMOS at ss, -20 C

* Cross-coupled latch
* Keep the PMOS long and narrow, a 35:1 ratio to the pull-downs
XMPS latch latchb avdd avdd sg13_hv_pmos w=0.5u l=2u $ long and narrow, 35:1 weaker than the pull-downs
XMPR latchb latch avdd avdd sg13_hv_pmos w=0.5u l=2u $ long and narrow, 35:1 weaker than the pull-downs

* Set the latch while force is high
XMNF latchb force avss avss sg13_hv_nmos w=2u l=0.45u $ beats the latch PMOS with the gate at AVDD

* Drive the outputs, 200 fF each
XMPH high latchb avdd avdd sg13_hv_pmos w=2u l=0.45u $ output inverter, 2:1 for equal edges into 200 fF
XMNH high latchb avss avss sg13_hv_nmos w=1u l=0.45u $ output inverter, 2:1 for equal edges into 200 fF
XMPL low latch avdd avdd sg13_hv_pmos w=2u l=0.45u $ output inverter, 2:1 for equal edges into 200 fF
XMNL low latch avss avss sg13_hv_nmos w=1u l=0.45u $ output inverter, under 40 ns into 6 pF at ss, -20 C
.ends lw_ctl_shifter

.subckt lw_ctl avdd avss dvdd pd trim5 trim4 trim3 trim2 trim1 trim0 pd_h pdb_h short5 short4 short3 short2 short1 short0 dvdd_low

* Detect a missing DVDD
* While the macro is awake, lw_bias sources 36 to 60 nA into dvdd_low and XMND sinks it. Once
* DVDD falls below 0.45 to 0.62 V, the current lifts dvdd_low and forces the PD latch within
* about 2 us. Asleep the source is off and the latch already holds PD. At power-up the coupling
* to AVDD sets dvdd_low, and the PMOS leakage then holds it up while DVDD stays missing.
XMND dvdd_low dvdd avss avss sg13_hv_nmos w=1u l=2u $ trips at 0.45 V (ff, 85 C), below the 0.56 V where the PD input still releases the latch
XMPD dvdd_low avdd avdd avdd sg13_hv_pmos w=20u l=0.45u $ off, wide and short for leakage
XCD dvdd_low avdd cap_cmim w=6u l=6u $ 54 fF, lifts dvdd_low on any AVDD ramp

* Shift power-down, asserted while DVDD is missing
XPD avdd avss dvdd pd pd_h pdb_h dvdd_low lw_ctl_shifter

* Shift trim, short follows the inverted code
* Force the trim latches with PD while DVDD is missing. Left to themselves their latches sat
* near mid-rail at power-up without DVDD, and the output inverters drew 0.2 to 0.8 mA.
XT5 avdd avss dvdd trim5 trim5_h short5 dvdd_low lw_ctl_shifter
XT4 avdd avss dvdd trim4 trim4_h short4 dvdd_low lw_ctl_shifter
XT3 avdd avss dvdd trim3 trim3_h short3 dvdd_low lw_ctl_shifter
XT2 avdd avss dvdd trim2 trim2_h short2 dvdd_low lw_ctl_shifter
XT1 avdd avss dvdd trim1 trim1_h short1 dvdd_low lw_ctl_shifter
XT0 avdd avss dvdd trim0 trim0_h short0 dvdd_low lw_ctl_shifter

* Wire loads
XCW1 pd_h avss cparasitic c=50f $ estimated route to every power-down switch
XCW2 pdb_h avss cparasitic c=50f $ estimated route to every power-down switch
XCW3 dvdd_low avss cparasitic c=20f $ estimated route from the bias block
.ends lw_ctl
