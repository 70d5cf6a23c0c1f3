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

* Mode logic on AVDD
* Every gate is static CMOS, so no state draws current once its inputs settle. Give the middle node of
* every series pair a weak keeper to the level that the gate's output takes whenever the rail-side
* device is off. Left floating, these nodes held only junction leakage at ss, -20 C, and the operating
* point of every deck fell back to a transient solution that left nanoamps flowing.
.subckt lw_ctl_mode avdd avss pd_h hold_h sample_h core_pd_h core_pdb_h direct_h direct_b coarse_h coarse_b fine_h fine_b

* Invert power-down and sample
XMPPL pd_low pd_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ drives two small gates
XMNPL pd_low pd_h avss avss sg13_hv_nmos w=0.5u l=0.45u $ drives two small gates
XMPSL sample_low sample_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ drives two small gates
XMNSL sample_low sample_h avss avss sg13_hv_nmos w=0.5u l=0.45u $ drives two small gates

* Sample taken, set while sample_h is high and PD low, cleared by pd_h
* Make the latch asymmetric so that it powers up cleared: taken_b has a strong pull-up and weak
* pull-downs, taken the reverse, and each node has a capacitor to the rail it powers up at.
XMPTU taken_up taken avdd avdd sg13_hv_pmos w=2u l=0.45u $ strong, taken_b powers up high
XMPTS taken_b sample_h taken_up avdd sg13_hv_pmos w=2u l=0.45u $ strong, taken_b powers up high
XMPTP taken_b pd_low taken_up avdd sg13_hv_pmos w=2u l=0.45u $ strong, taken_b powers up high
XMNTS taken_b sample_h taken_set avss sg13_hv_nmos w=0.5u l=1u $ weak set stack, meets no opposing pull-up
XMNTP taken_set pd_low avss avss sg13_hv_nmos w=0.5u l=1u $ weak set stack, meets no opposing pull-up
XMNTK taken_b taken avss avss sg13_hv_nmos w=0.5u l=2u $ weak keeper
XMKTU taken_up taken avss avss sg13_hv_nmos w=0.3u l=0.45u $ middle-node keeper, minimum size, meets the output only while the gate switches
XMKTS taken_set pd_low avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ middle-node keeper, minimum size, meets the output only while the gate switches
XMPTC taken_clear pd_h avdd avdd sg13_hv_pmos w=0.5u l=4u $ weak, taken powers up low
XMPTB taken taken_b taken_clear avdd sg13_hv_pmos w=0.5u l=4u $ weak, taken powers up low
XMKTC taken_clear pd_h avss avss sg13_hv_nmos w=0.3u l=0.45u $ middle-node keeper, minimum size, meets the output only while the gate switches
XMNTC taken pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ clears on power-down
XMNTB taken taken_b avss avss sg13_hv_nmos w=2u l=0.45u $ strong, taken powers up low
XCTB taken_b avdd cap_cmim w=4u l=4u $ about 25 fF, follows a fast AVDD ramp
XCTT taken avss cap_cmim w=4u l=4u $ about 25 fF, stays at AVSS on a fast AVDD ramp

* Armed, set once sample_h falls after a sample was taken, cleared while no sample is taken
XMPAU armed_up armed avdd avdd sg13_hv_pmos w=2u l=0.45u $ strong, armed_b powers up high
XMPAT armed_b taken armed_up avdd sg13_hv_pmos w=2u l=0.45u $ strong, armed_b powers up high
XMPAS armed_b sample_low armed_up avdd sg13_hv_pmos w=2u l=0.45u $ strong, armed_b powers up high
XMNAS armed_b sample_low armed_set avss sg13_hv_nmos w=0.5u l=1u $ weak set stack, meets no opposing pull-up
XMNAT armed_set taken avss avss sg13_hv_nmos w=0.5u l=1u $ weak set stack, taken on the rail side for its keeper
XMNAK armed_b armed avss avss sg13_hv_nmos w=0.5u l=2u $ weak keeper
XMKAU armed_up armed avss avss sg13_hv_nmos w=0.3u l=0.45u $ middle-node keeper, minimum size, meets the output only while the gate switches
XMKAS armed_set taken avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ middle-node keeper, minimum size, meets the output only while the gate switches
XMPAC armed_clear taken_b avdd avdd sg13_hv_pmos w=0.5u l=4u $ weak, armed powers up low
XMPAB armed armed_b armed_clear avdd sg13_hv_pmos w=0.5u l=4u $ weak, armed powers up low
XMKAC armed_clear taken_b avss avss sg13_hv_nmos w=0.3u l=0.45u $ middle-node keeper, minimum size, meets the output only while the gate switches
XMNAC armed taken_b avss avss sg13_hv_nmos w=1u l=0.45u $ clears while no sample is taken
XMNAB armed armed_b avss avss sg13_hv_nmos w=2u l=0.45u $ strong, armed powers up low
XCAB armed_b avdd cap_cmim w=4u l=4u $ about 25 fF, follows a fast AVDD ramp
XCAA armed avss cap_cmim w=4u l=4u $ about 25 fF, stays at AVSS on a fast AVDD ramp

* Core awake unless pd_h, or hold_h once the hold switch has taken over
* Take direct_b, not armed, so that the core sleeps only after direct_h has opened the direct
* switch. Taken from armed, core_pd_h rose before direct_h fell when SAMPLE fell with HOLD high,
* and the collapsing vref_core pulled the hold node down.
XMPKP core_up pd_h avdd avdd sg13_hv_pmos w=2u l=0.45u $ in series, twice the NMOS
XMPKH core_awake hold_h core_up avdd sg13_hv_pmos w=2u l=0.45u $ in series, twice the NMOS
XMPKA core_awake direct_b core_up avdd sg13_hv_pmos w=2u l=0.45u $ in series, twice the NMOS
XMNKP core_awake pd_h avss avss sg13_hv_nmos w=1u l=0.45u $ drives two inverters
XMNKA core_awake direct_b core_stack avss sg13_hv_nmos w=1u l=0.45u $ in series, twice the single NMOS
XMNKH core_stack hold_h avss avss sg13_hv_nmos w=1u l=0.45u $ in series, hold_h on the rail side for its keeper
XMKKU core_up pd_h avss avss sg13_hv_nmos w=0.3u l=0.45u $ middle-node keeper, minimum size, meets the output only while the gate switches
XMKKS core_stack hold_h avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ middle-node keeper, minimum size, meets the output only while the gate switches
XMPKI core_asleep core_awake avdd avdd sg13_hv_pmos w=1u l=0.45u $ drives three gates
XMNKI core_asleep core_awake avss avss sg13_hv_nmos w=0.5u l=0.45u $ drives three gates

* Capacitor untracked while no sample is taken and sample_h is low
XMPUT untracked_up taken avdd avdd sg13_hv_pmos w=1u l=0.45u $ in series
XMPUS untracked sample_h untracked_up avdd sg13_hv_pmos w=1u l=0.45u $ in series
XMNUT untracked taken avss avss sg13_hv_nmos w=0.5u l=0.45u $ drives one gate pair
XMNUS untracked sample_h avss avss sg13_hv_nmos w=0.5u l=0.45u $ drives one gate pair
XMKUT untracked_up taken avss avss sg13_hv_nmos w=0.3u l=0.45u $ middle-node keeper, minimum size, meets the output only while the gate switches

* Coarse switch off unless pd_h or untracked
* Take the taken latch here, not armed, so that the coarse switch does not close for the
* moment between sample_h falling and armed rising.
XMPCP coarse_up pd_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ in series
XMPCU coarse_off untracked coarse_up avdd sg13_hv_pmos w=1u l=0.45u $ in series
XMNCP coarse_off pd_h avss avss sg13_hv_nmos w=0.5u l=0.45u $ drives two inverters
XMNCU coarse_off untracked avss avss sg13_hv_nmos w=0.5u l=0.45u $ drives two inverters
XMKCP coarse_up pd_h avss avss sg13_hv_nmos w=0.3u l=0.45u $ middle-node keeper, minimum size, meets the output only while the gate switches
XMPCI coarse_on coarse_off avdd avdd sg13_hv_pmos w=1u l=0.45u $ drives one inverter
XMNCI coarse_on coarse_off avss avss sg13_hv_nmos w=0.5u l=0.45u $ drives one inverter

* Fine path off unless sample_h while the core is awake
XMPFS fine_off sample_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ drives two inverters
XMPFA fine_off core_awake avdd avdd sg13_hv_pmos w=1u l=0.45u $ drives two inverters
XMNFS fine_off sample_h fine_stack avss sg13_hv_nmos w=1u l=0.45u $ in series, twice the PMOS share
XMNFA fine_stack core_awake avss avss sg13_hv_nmos w=1u l=0.45u $ in series, twice the PMOS share
XMKFA fine_stack core_awake avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ middle-node keeper, minimum size, meets the output only while the gate switches
XMPFI fine_on fine_off avdd avdd sg13_hv_pmos w=1u l=0.45u $ drives one inverter
XMNFI fine_on fine_off avss avss sg13_hv_nmos w=0.5u l=0.45u $ drives one inverter

* Drive the lines
* Size each inverter for its route, about 300 fF for the core lines and 60 fF for the lw_sh lines.
* fine_b follows fine_h by one inverter, so the dummy of lw_sh turns on after the switch is off.
XMPOC core_pd_h core_awake avdd avdd sg13_hv_pmos w=4u l=0.45u $ about 300 fF of route and gates in lw_core and lw_bias
XMNOC core_pd_h core_awake avss avss sg13_hv_nmos w=2u l=0.45u $ about 300 fF of route and gates in lw_core and lw_bias
XMPOD core_pdb_h core_asleep avdd avdd sg13_hv_pmos w=4u l=0.45u $ about 300 fF of route and gates in lw_core and lw_bias
XMNOD core_pdb_h core_asleep avss avss sg13_hv_nmos w=2u l=0.45u $ about 300 fF of route and gates in lw_core and lw_bias
XMPOE direct_h armed avdd avdd sg13_hv_pmos w=1u l=0.45u $ 60 fF of route, three switch gates and one inverter
XMNOE direct_h armed avss avss sg13_hv_nmos w=0.5u l=0.45u $ 60 fF of route, three switch gates and one inverter
* Drive direct_b from direct_h, so that the hold switch closes only after the direct switch opens.
* From armed_b, direct_b rose 10 to 18 ns before direct_h fell, and both switches conducted.
XMPOF direct_b direct_h avdd avdd sg13_hv_pmos w=1u l=0.45u $ 60 fF of route, two switch gates and the core gate
XMNOF direct_b direct_h avss avss sg13_hv_nmos w=0.5u l=0.45u $ 60 fF of route, two switch gates and the core gate
XMPOG coarse_h coarse_off avdd avdd sg13_hv_pmos w=1u l=0.45u $ 60 fF of route and one switch gate
XMNOG coarse_h coarse_off avss avss sg13_hv_nmos w=0.5u l=0.45u $ 60 fF of route and one switch gate
XMPOH coarse_b coarse_on avdd avdd sg13_hv_pmos w=1u l=0.45u $ 60 fF of route and one switch gate
XMNOH coarse_b coarse_on avss avss sg13_hv_nmos w=0.5u l=0.45u $ 60 fF of route and one switch gate
XMPOI fine_h fine_off avdd avdd sg13_hv_pmos w=1u l=0.45u $ 60 fF of route and two switch gates
XMNOI fine_h fine_off avss avss sg13_hv_nmos w=0.5u l=0.45u $ 60 fF of route and two switch gates
XMPOJ fine_b fine_on avdd avdd sg13_hv_pmos w=1u l=0.45u $ 60 fF of route, the shunt and the dummy
XMNOJ fine_b fine_on avss avss sg13_hv_nmos w=0.5u l=0.45u $ 60 fF of route, the shunt and the dummy
.ends lw_ctl_mode

.subckt lw_ctl avdd avss dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 pd_h pdb_h
+ core_pd_h core_pdb_h direct_h direct_b coarse_h coarse_b fine_h fine_b short5 short4 short3 short2 short1 short0 dvdd_low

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

* Shift hold and sample, forced like the trim bits
* Forced high while DVDD is missing, where the forced PD clears the mode latches anyway.
XH avdd avss dvdd hold hold_h hold_low dvdd_low lw_ctl_shifter
XS avdd avss dvdd sample sample_h sample_low dvdd_low lw_ctl_shifter

* Mode latches
Xmode avdd avss pd_h hold_h sample_h core_pd_h core_pdb_h direct_h direct_b coarse_h coarse_b fine_h fine_b lw_ctl_mode

* Wire loads
XCW1 pd_h avss cparasitic c=50f $ estimated route to every power-down switch
XCW2 pdb_h avss cparasitic c=50f $ estimated route to every power-down switch
XCW3 dvdd_low avss cparasitic c=20f $ estimated route from the bias block
.ends lw_ctl
