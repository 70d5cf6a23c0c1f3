# Design failures

Each entry records a failure met while designing lampwake, its cause and its fix. Every figure says whether it is a schematic figure or comes from the extracted core. A block-level figure comes from a scratch simulation of that block alone, and a scratch run is a run outside the project whose deck is not kept. A whole-macro figure names the project bench run that made it.

## Core PSRR with the Miller capacitor on the folding node

The first error amplifier returned its Miller capacitor to the upper folding node. AVDD ripple then reached vref_core through the folding sources, and the core alone gave 32 dB of rejection at 10 kHz (scratch schematic simulation of lw_core, tt). The capacitor now returns to the source of the output-side NMOS cascode, a node referred to AVSS, which gave 60.5 dB in the same simulation. The whole macro gives 57.5 dB at ss_cold in the psrr bench of the CI run of commit b0f5c46.

## Slow core wake-up from the folding nodes

On PD release the amplifier's tail current pulled the discharged folding nodes down, and the output stage took 14 us to recover (scratch schematic simulation of lw_core, ss_cold). The folding nodes are now held at AVDD in power-down, and the tail gate comes up through an RC of about 0.5 us, so the core settles in about 3.4 us in the same simulation.

## Buffer overshoot after the wake boost

The first wake boost kept sourcing until VREF reached vref_core, so the charge still in flight overshot by 10 to 40 mV (scratch schematic simulation of lw_buf). A 54 fF capacitor from the buffer's feedback input to the lag detector now ends the boost early, and no overshoot remains. A replica hold also keeps the detector node just below turn-on, which removed the delay while that node charged by about 0.4 V.

## Timestep too small in the wake bench

The whole-macro wake bench (`signoff sim signoff/lampwake.toml wake --corner tt`) at 27 C stopped at 3.7 us with "timestep too small" in a Q1 unit, while the runs at -20 and 85 C passed. The default absolute current tolerance of 1 pA is coarse beside the nanoamp currents of the start-up and of power-down. The wake and ramp benches now set abstol to 1e-14 and chgtol to 1e-16, and every corner runs.

## Power-down operating point at ss, -20 C

At ss_cold every kind of stepping failed on the power-down operating point, and ngspice fell back to its transient operating point. The first wake-up then started from an unsettled state, and the power-down current read 1.38 nA instead of 0.047 nA (wake bench, `signoff sim signoff/lampwake.toml wake --corner ss_cold --samples 0`, before and after the fix). Two mismatch samples at ss_cold still fell back with a 1e15 ohm shunt in the first full sign-off run, so the shunt was lowered to 1e14 ohm. The wake and ramp benches now shunt every node with 1e14 ohm, which adds at most a few tens of picoamps and lets the operating point converge at every corner.

## Noise analysis without an AC source

The noise bench stopped with "too many iterations without convergence" in the operating point of the noise analysis, although the preceding operating point had converged. With an AC value on the AVDD source, which the noise analysis names as its input, the analysis ran at every corner. The cause inside ngspice was not investigated further. The live-cell check of this bench then read the operating point solved before the analysis, which the entry "Noise check on the wrong operating point" below mends.

## Trim bench stopped on a recovered warning

The trim bench treated a "singular matrix" warning as a failure, although gmin stepping then converged and the cell was live. The bench now fails only on errors, aborted analyses and timestep failures, and it still fails on a dead cell or a missing reading.

## Blocks hidden from the sign-off netlist

The first top level used loop-open variants of the core and the buffer, while the sign-off configuration listed the closed wrappers. The sign-off netlist then held no core or buffer at all, and the line bench failed with an unknown subcircuit. The listed cells lw_core and lw_buf now carry the probe pins themselves (divider_top and feedback), and the top level closes both loops.

## Wake figures lost to one failed measure

With the output gate left floating in power-down (the planted fault float_output_gate, in the first CI run on a clean clone), VREF never settled after the second release, and the wake bench's figure script stopped at the settling measure. The power-down current, the figure that shows the fault, was then never printed. The script now prints each wake figure on its own and states why a figure is missing, so a missing figure still fails its row while the others are judged.

## Line figure read as a missing unit prefix

The sign-off command judged the line regulation of 0.045 mV at tt as a figure that seemed to lack its unit prefix, and left the row unmeasured (`signoff sim signoff/lampwake.toml line --corner tt`). The figure is right, because the switches and the cell reject the supply well. The line bench now lists dvref_mv under as_printed.

## Budgets missed by the blocks

These misses break no row of the specification, but they move budgets of the plan:

| Block | Budget | Result | Source |
|---|---|---|---|
| lw_buf quiescent current | 8 uA | 9.1 uA at tt | scratch schematic simulation of lw_buf |
| lw_buf input capacitance at 1 MHz | about 50 fF | about 140 fF | scratch schematic simulation of lw_buf |
| whole macro active current | 20 uA | 20.6 uA at tt | wake bench, CI run of commit b0f5c46 |

The buffer's tail was raised from 4 to 4.6 uA to shorten its final settling at ss and 85 C. Its input pair stays large for offset, and its gate is no longer bootstrapped above the buffer's loop bandwidth. The core loop, loaded by that input, keeps 65.4 deg of phase margin at worst in the stab bench of the same CI run.

The plan later raised the buffer's budget to 12 uA and the macro's to 25 uA for the follower output stage. The follower buffer draws 9.94 uA at tt with 0.95 uA of bias from lw_bias (scratch schematic operating point of lw_ctl, lw_bias and lw_buf), and the macro 23.6 uA (wake bench, CI run of commit ae46528), so both now lie within their budgets. Its input pair, now at 1.5 uA of tail, loads vref_core with about 50 fF.

## Power-down missed after DVDD is lost

lw_ctl saw PD as asserted only once leakage had charged its DVDD detector node. In a scratch schematic simulation of lw_ctl in which DVDD fell while AVDD stayed up, pd_h rose within 20 ms at ff_hot but not at tt or ss_cold. lw_bias now sources 36 to 60 nA into that node while the macro is awake, and XMND sinks it while DVDD is up, so a falling DVDD forces the PD latch within 1.5 to 3.0 us (schematic, ctl bench and corner crossings). In the first sizing XMND tripped at 0.529 V at ff, 85 C, only about 36 mV below the level at which the PD input releases the latch again, so a slowly moving DVDD could make pd_h oscillate. XMND was widened to 1u/2u, which moved the trip point to 0.45 V (schematic, scratch simulation of lw_ctl with a 200 us DVDD ramp).

## Supply current with DVDD missing at power-up

With DVDD held at 0 V while AVDD ramped up, PD was held high, but the six trim level shifters had no input drive and their latches sat near mid-rail. Their output inverters then drew 451 uA at tt, 205 uA at ss_cold and 799 uA at ff_hot (schematic, scratch simulation of the whole macro). The trim latches now take the DVDD detector node as their force input, like the PD latch. The ctl bench ramps AVDD with DVDD missing and holds the current to 200 nA in the project row dvdd_missing_current.

## Wake-up overshoot from the start-up kick

Every wake-up overshot, VREF peaking at 1.30 to 1.45 V. The kick into the amplifier's folding node outlived the point where the cell came alive, because the sense diode in lw_bias first had to slew down from AVDD on the cell current alone, and a kick that is still on holds vref_core about 100 mV high. The sense diode now carries a 78 nA bleed that biases it within about 0.6 us of a release, the detector node shunts the kick directly, and a clamp holds the kick gate at AVSS once released (schematic, `signoff sim signoff/lampwake.toml wake --corner tt`).

## Second wake-up unlike the first

With the kick mended, the second wake-up of the wake bench still overshot by 45 mV at tt while the first did not. Comparing every node just before the two releases showed nodes left floating in power-down: the buffer's mirror source top2 had risen to 3.5 V, above AVDD, and the mirror and both plates of the error amplifier's Miller capacitor held whatever the last run had left (schematic, scratch run of the wake deck saving every node). The power-down switches of lw_ea and lw_buf now define these nodes, and both wake-ups are alike.

## Divider capacitance held vref_core high

After those repairs VREF still rose 26 mV above its final value at tt, 85 C and 78 mV at ff_hot, 85 C, on a slow hump after the kick ended. The 560 kohm of rsil in the divider carried about 4 pF of its own capacitance, and charging that line through R4 held vref_core high for microseconds while the loop regulated vbase. With ideal resistors in place of R4 and R5 the hump vanished in a scratch simulation. The divider is now rppd, whose 71 units carry about 0.1 pF, and no wake-up overshoots at any corner (schematic, wake bench at tt, ss_cold and ff_hot).

## Early boost in the buffer

At PD release the buffer lifted VREF to 0.5 V before vref_core had moved. The lag detector's reference came up with pb, while the detector pair had still to charge its tail, so the lag node rose first (schematic, scratch run of the wake deck at ss_cold). The lag and hold nodes are now clamped until vcn, the slowest bias node of the buffer, passes an NMOS threshold. The first boost after a release still ends about 0.1 us late at ss_cold, so VREF leads vref_core by up to 0.2 V near 0.5 V for about 0.2 us. It stays far below the final value, and a sink path tried against it did not help, because the boost is stronger than any sink that fits the budget.

## DC decks on false operating points

The line bench wandered by 4 mV from one supply step to the next at tt, and at ff_hot its sweep started on a false solution with VREF at 1.77 V. A mismatch sample of the trim bench read 96 ppm/C because its temperature sweep wandered by 14 mV. In both, ngspice had failed every kind of stepping and fallen back to a transient operating point, and the following points did not satisfy the cell's own relations (schematic, `signoff run signoff/lampwake.toml`, and scratch copies of both decks). The fix has three parts. Every bench now fails when its log shows that fallback. The trim bench solves a separate operating point at each temperature with a starting guess of the live state. The line bench steps AVDD in time from power-down, whose operating point converges everywhere, and reads each 0.1 V step once it has settled. A continuous ramp read 0.3 mV high from its ramp rate, so the steps are held for 10 us.

## Noise check on the wrong operating point

The noise bench checked the cell on an operating point solved before the noise analysis, while the analysis solves its own. In a scratch run the cell was live at the first operating point, PD was then asserted, and the noise analysis ran on a dead cell while the old check would still have passed. The bench now reads the collector currents of one Q1 and one Q2 unit from the device states that the noise analysis leaves, which read 1.5e-22 A in that scratch run.

## Extracted core too slow to simulate

The first extracted netlist of lw_core took about 16 minutes for the 22 us core bench, against 10 s for the schematic. Of its 4,608 capacitors, 2,900 are under 0.1 fF, most of them on the inner nodes of the resistor chains, and they forced tiny time steps. layout/extracted.tcl drops them, which removes 74 fF of the 5,814 fF that Magic extracted, and turns self-heating off on each npn13G2 unit, which the extraction leaves at the kit's default. The core bench then ran in 16 s and gave the same 1.200683 V with the drop threshold at 0.1 fF or at 1 fF (extracted, scratch runs of the core bench at tt). A run that kept every capacitor had reached 2.0 us after 3 minutes and was stopped.

## Layout rule bench refused by signoff

signoff refused the first rules bench, because a command bench must read the netlist it judges. rules.py now reads the core's simulation netlist as well and fails unless every port of the netlist is labelled in the GDS and every pin label is a port, so the figures belong to the layout that the benches simulate.

## Planted faults that stopped failing their rows

After the power-down repairs, the floating output gate of float_output_gate drew only 4.97 nA in the sleep after a run, against 3.5 nA without it, so pd_current no longer caught it. Without the start-up switch of cut_startup the cell still woke in 9.1 us at tt, so function_tt no longer caught it either (first full sign-off run of this work, schematic). float_output_gate now fails overshoot, by 1.1 to 1.5 V, and cut_startup fails wake_time, with 18.7 us at ff_hot, -20 C. In the first CI run on a clean clone, the fault copy of float_output_gate also failed to converge on its power-down operating point at ss_cold, 85 C, and the bench refused that run, which made the whole row an error rather than a catch. The wake bench now accepts a transient operating point when the record shows pd_h high and the kick off before the release.

## AC decks at a corner crossing

At ss MOS, wcs passives, -20 C and 3.6 V, the operating point of the stab bench fell back to a transient solution even with a starting guess of the live state, and the bench refused the run (schematic, `make crossings`). The psrr and stab benches now accept such an operating point when it is the awake state, with the kick released, pd_h low and VREF between 1.1 and 1.3 V, and they fail otherwise. The noise, line, ramp and trim benches still fail on any fallback. The ctl bench has no figure script and does not look for one.

## Drawing the core

These DRC and LVS errors were met while drawing lw_core, each with its fix:

| Error | Cause | Fix |
|---|---|---|
| LVS, short5 to short0 unlabelled | labels 0.3 um beside a track with only one stub | labels on the stub's pad |
| DRC NW.e1 | 0.5 um of NWell around each ntap | 0.7 um |
| DRC pSD.b, 91 places | 0.18 um pSD gaps between the npn tie columns and the units | pSD filled over each tie column |
| DRC LU.a | middle folding-source units more than 20 um from an ntap | an ntap at the centre of the ABBA row |
| DRC Act.b | the ties of the two rhigh strips 0.12 um apart | XRcas moved |
| DRC V2.b | two avss stubs 0.4 um apart on one track | same-net stubs that land close together joined in Metal3 to one via |
| DRC EXTB.b | rsil EXTBlock gaps too narrow at 0.9 um pitch | 0.7 um pitch, which merges them |

## Fault patch out of date

After reasons were added beside the devices of lw_bias, the planted fault cut_startup no longer applied, because its context lines had changed, and the sign-off run on a fresh clone stopped with an error in its faults check. Both fault patches were made again from the current circuits, and both now apply without fuzz.

## Clock edges counted twice in the co-simulation

The first READY deck bridged the clock into Icarus through an adc_bridge with two thresholds, at 0.3 and 0.7 of DVDD. While the clock passed between them its digital state was unknown, and the sequencer took the step from unknown to high as a second rising edge, so READY rose before its count had passed (extracted core, scratch runs of the ready deck at tt). The bridges of the clock, reset and request now have one threshold at half of DVDD.

## Power-down pulse at the start of the co-simulation

The d_cosim outputs read low until Icarus has processed its first event, so PD was low at the operating point and in the first instant of the run, and the macro started awake. The ready deck now sets PD high as an initial condition, and the READY measurement ignores PD crossings in the first 0.1 us. The pin still dips for under a nanosecond at time zero, which pulls pd_h down to 2.2 V at worst, while VREF stays below 30 uV and the start-up kick below 3 mV, so the macro stays asleep until the sequencer releases it (extracted core, scratch runs of the ready deck at ss_cold and ff_hot).

## Boost step in the first microsecond of a wake-up

The false boost of the schematic (see "Early boost in the buffer") is still there on the extracted core. About 0.45 us after PD falls, vcn passes its threshold and releases the lag detector while vref_core is only near 0.1 V, and the boost lifts VREF to 0.25, 0.38 or 0.60 V into 50, 20 or 5 pF for about 0.6 us, before vref_core catches up (extracted core, `make sweeps` at tt). At ss_cold the step into 20 pF reaches 0.42 V and lasts about 1.1 us (extracted core, scratch run of the model bench at ss_cold). It neither lengthens the wake-up nor raises the overshoot, so it is kept and documented in the datasheet. The model does not reproduce it, and its wake-up times still agree with the transistors' within 4 % at every corner (model bench, CI run of commit cfdd786).

The follower buffer removed the step. Its boost charges the follower's gate against a replica of the follower, and a clamp holds VREF at AVSS until the buffer's bias has settled, so VREF stays at 0 V for 0.65 to 1.45 us and then rises without a step. The project row wake_dip now holds the largest fall of VREF during a wake-up to 5 mV, and it reads 1.02 mV at worst (extracted core, CI run of commit ae46528).

## KLU in the wake deck

The wake and ready decks were first given the KLU solver, which ran them about a sixth faster with the same figures on the working circuit. In the CI run on a clean clone of commit b7e8967, the fault copy of float_output_gate then failed every operating-point method at ss_cold, 85 C, on a singular matrix, so its overshoot row gave no value and the fault was not caught. With the default solver the same copy solved and read 284.8 mV of overshoot (extracted core of the patched copy, scratch run of `signoff sim signoff/lampwake.toml wake --corner ss_cold --at temp=85` on a patched copy). The wake and ready decks use the default solver again. The trim bench and the sweeps outside CI keep KLU.

## Negative spike at PD release

Within 10 ns of the edge that releases PD, vref_core dips to between -54 and -67 mV and VREF to between -0.5 and -0.8 mV, and vref_core stays below -5 mV for 0.17 to 0.42 us, before the bias has come up (extracted core, scratch runs of the model bench at tt, ss_cold and ff_hot, 20 pF). The dip is far from forward-biasing any junction and ends before vref_core starts its rise, so nothing was changed. The charge comes mostly from the routes of pd_h and pdb_h in the drawn core, which the extraction couples to vref_core with 8.4 fF and 4.5 fF. The edge swings them by 3.3 V in opposite directions, and the difference lands on vref_core after its power-down switch has opened. With those two capacitors taken out of a scratch copy of the extracted netlist, vref_core dipped to -13.8 mV instead of -70.2 mV (scratch run of a copy of the model bench's core deck at tt). A balanced route of the two, or a shield, would belong to the layout of the core.

## Kit library lost in parallel layout builds

The project's CI run of commit 651cdbe failed the faults check, because the build of the float_output_gate copy stopped with "no SG13_dev library". The kit's PCell library writes each preprocessed device module to a fixed name in the temporary folder, such as bondpad_code_pre.py, runs it and deletes it, so two KLayout runs that start together can delete each other's file. The fault copies of float_output_gate and trim_segment_half both run `make extracted` at once. Scratch runs here showed the cause. Six KLayout runs that only load the library, started within 0.8 s of each other on one core, lost the library once in 18 with FileNotFoundError on /tmp/bondpad_code_pre.py. Six `make layout` copies on two cores failed once in 18. The Makefile now gives each KLayout run its own temporary folder under build/tmp, and the same two scratch tests then passed 36 and 24 runs without a loss.

## Output stage with indirect compensation

The first plan for the buffer's output stage was a PMOS common-source device whose compensation capacitor ran from VREF into the output-side folding node. A small-signal model of that plan, with gm1 of 18 uS, a cascode gm of 60 uS, Cc of 3 pF and 0.15 pF on the gate, kept 97 to 108 deg on the outer loop, but the loop broken at the output device's gate kept only 9 to 27 deg over 5 to 50 pF (scratch Python model of ideal transconductors, not a circuit simulation). That loop crosses near gm_out Cc/(C_gate CL), which moves tenfold over the load range, while the cascode's pole gm_cascode/Cc stays put. The buffer now drives VREF from an NMOS source follower, which has no loop of its own, and its dominant pole sits on the follower's gate (design notes, "Buffer output stage").

## Wake-up overshoot from the follower's gate-source voltage

With the follower stage in place, the lag detector first compared vin with VREF. While the follower charged the load its gate-source voltage grew by up to 90 mV, the detector kept boosting the gate by that much, and VREF overshot by 46 mV into 50 pF at tt and 40 mV at ff_hot (scratch schematic simulation of lw_ctl, lw_bias and lw_buf with a 1.2 V ramp on vin). The detector now compares vin with a replica follower that carries one sink unit and gives the level that VREF settles to. The overshoot into 50 pF fell to 4 to 6 mV in the same runs, and to at most 1.8 mV once the zero resistor was added.

## Boost at rest with mismatch

With the detector's first sizes, 4u by 2u pairs and mirrors and a replica a tenth of the follower, a 12-sample mismatch DC sweep of the buffer at ss, -20 C put the lag at which the boost moves VREF by 1 mV between 12 and 51 mV. The mean lay only 2.2 standard deviations above zero, so about one part in seventy would have run the boost at rest and lifted VREF (scratch schematic simulation of lw_ctl, lw_bias and lw_buf). The detector's devices are now four times larger in area, the replica is a fifth of the follower, and the detector's reference was raised from 0.75 to 0.85 of its tail to bring the threshold back down. The same sweep now gives 20 to 38 mV, with the mean 5.3 standard deviations above zero.

## Early boost after the detector grew

The larger detector was slower. At ss, -20 C the first boost after a release carried VREF to 0.35 V while vref_core sat at 0.19 V in the kick's plateau, and the amplifier then pulled VREF down by 6 mV while vref_core caught up (extracted core, scratch run of the wake deck into 20 pF). The boost now sources as much as its mirror diode instead of twice as much, and the anticipating capacitor from the replica to the sense node grew from 54 to 100 fF. VREF then fell by at most 0.9 mV below its running maximum into 20 pF at every corner and temperature end (same deck).

## Slower wake-up with the zero resistor

The 33 kohm resistor in series with the buffer's dominant-pole capacitor raised the phase margin at 50 pF from about 60 to 68 deg or more, but it slowed the last approach of VREF, and the wake-up at ss_cold, -20 C grew from 5.56 to 6.25 us (extracted core, scratch runs of the wake deck). After the detector changes above it stood at 6.10 us, and raising the input pair's tail from 1 to 1.5 uA brought it to 5.55 us, for 0.5 uA more current and a phase margin of 61 deg at ff_hot, 50 pF (stab bench, extracted core).

## Charge at the start of a wake-up into 5 pF

Into 5 pF at ss, -20 C, VREF rose to 10.6 mV while the buffer's bias came up, before the follower conducted, and fell back to 4 mV, a sag of 6.6 mV below its running maximum (extracted core, scratch run of the wake deck). About 40 fC reach VREF in that interval, and their path was not traced further. XMoutq now holds VREF at AVSS until the detector's quiet signal falls, and the same run gives a sag of 2.7 mV.

## Dip after the start-up kick

vref_core fell by 57 to 76 mV from its kick peak before the loop brought it back, at every corner and temperature end (extracted core, scratch runs of a copy of the model bench's core deck at tt, ss_cold and ff_hot, each at -20 and 85 C too). A buffer that follows vref_core would carry that dip onto VREF. Currents read through zero-volt sources in a scratch copy of the extracted netlist at tt gave the mechanism.

| Instant | What the amplifier does |
|---|---|
| kick on, vref_core ramping at 1.2 V/us | the kick takes 0.47 uA and the input pair 0.44 uA from fold_b, so the cascode into the output gate `first` carries 15 nA |
| same | the Miller capacitor carries 0.76 uA into mirror_b, as much as the mirror sinks, so mirror_b rises to 1.03 V and the mirror's cascode carries 30 nA |
| same | with both cascodes nearly off, `first` floats at 2.53 V and the output transistor carries 3.1 uA |
| kick shunted within about 30 ns | fold_b's current returns to its cascode, 0.4 to 0.5 uA into `first`, which rises by 60 mV in 40 ns |
| next 50 ns | the output transistor falls from 3.1 to 1.4 uA, below the divider's 1.9 uA, and vref_core falls by 66 mV until mirror_b has come down by 100 mV through the Miller capacitor and the mirror's cascode closes the loop again |
| next 0.6 us | the loop brings vref_core back at 0.1 to 0.2 V/us, while its tail current is still rising through its RC |

The dip is the amplifier's slewing state at the instant the kick is cut, not an error of the detector. lw_bias now tapers the kick instead. A 4:1 copy of the sense diode, less the copied bleed, drives a 1:3 mirror that sinks twelve times the sense current from the start pin, so the kick fades to nothing between the cell's first sense current and about 80 nA, just before the detector releases. vref_core then slows down while the cascodes come back on, and the loop takes over without a fall. The taper slowed the wake-up by up to 0.2 us on vref_core and 0.45 us on VREF, so lw_bias also adds about a quarter to the amplifier bias while the cell is still off and fades it out with the same taper before about 30 nA of sense current.

| Corner | Fall before | Fall after | Overshoot after | vref_core to 2 mV before | after |
|---|---|---|---|---|---|
| tt, 27 C | 66.0 mV | 0.09 mV | 0.21 mV | 2.65 us | 2.48 us |
| tt, -20 C | 65.7 mV | 0.12 mV | 0.13 mV | 3.04 us | 2.80 us |
| tt, 85 C | 73.9 mV | 0.05 mV | 1.10 mV | 2.26 us | 2.13 us |
| ss_cold, -20 C | 57.2 mV | 0.10 mV | 0.00 mV | 4.34 us | 4.11 us |
| ss_cold, 85 C | 60.9 mV | 0.04 mV | 0.00 mV | 3.31 us | 3.18 us |
| ff_hot, -20 C | 75.2 mV | 0.15 mV | 2.12 mV | 2.23 us | 2.17 us |
| ff_hot, 85 C | 75.9 mV | 5.34 mV | 7.21 mV | 2.05 us | 1.96 us |

The falls are the largest fall of vref_core below its running maximum from 0.5 us after the release until it enters the 2 mV band, from the same scratch runs, which load vref_core with the buffer's input capacitance. Through the buffer into 20 pF, VREF reaches 2 mV of its final value in 2.54 to 5.25 us, against 2.27 to 5.50 us before, and rises at most 0.04 mV above it (extracted core, `signoff sim signoff/lampwake.toml wake ramp ctl --corner tt,ss_cold,ff_hot`). Every wake-up is faster except at ff_hot, where VREF took 2.72 us instead of 2.71 us at -20 C and 2.54 us instead of 2.27 us at 85 C. The present buffer settles VREF's last 50 mV slowly once its boost has ended, and the old kick's overshoot of vref_core used to carry VREF through that range. In the full wake bench at ss_cold, vref_core fell by at most 0.07 mV below its running maximum once it had passed 0.3 V. Below that, about 0.55 us after the release, it rises to 0.12 V and drops back by up to 32 mV at -20 C, against 41 mV with the abrupt kick in the same deck. The copy of the core deck, which loads vref_core with a capacitor in place of the buffer, shows at most 2.4 mV there, so this step came with the buffer's own start-up. With the follower buffer it is gone: from 0.5 us after the release vref_core falls by at most 0.06 mV below its running maximum at ss_cold, -20 and 85 C (extracted core, the zero-offset runs of the design notes' offset table, circuits of commit ae46528). Two tries failed on the way. A dead zone that held the kick full up to about 20 nA of sense current, and then cut it more steeply, brought dips of 4 to 22 mV back at -20 C, because the taper then started late and ended in a fast cut at about the detector's release. Doubling the amplifier bias during the kick and cutting it at the release made vref_core settle 0.4 to 0.9 us sooner than the taper alone, but it overshot by 33 mV at ff_hot, 85 C and stepped vref_core down by 6 mV at tt when the bias was cut. The added bias is therefore a quarter of the bias, and the taper fades it out early.

With mismatch, 10 samples at each corner, vref_core fell by at most 0.11 mV at tt and 0.12 mV at ss_cold once it had passed 0.3 V (extracted core, the same deck under `signoff sim` with a scratch configuration). At ff_hot, 85 C vref_core still rises 7.2 mV above its final value after the kick has ended, and falls by 5.3 mV before it enters the 2 mV band, and 3.0 to 8.0 mV over the 10 mismatch samples. The loop makes this overshoot, not the kick. With the start current cut off entirely, the loop alone started the cell at ff_hot, 85 C after 7 us and overshot by 12 mV. A larger amplifier bias raises it (24 mV at 1.5 times the bias). Through the wake-up the loop's mirror lags the folding node's current as the input pair comes out of its full swing, and the surplus mirror current keeps vref_core rising through the Miller capacitor. In scratch copies of the extracted netlist with the new lw_bias at ff_hot, 85 C, a Miller capacitor of 1.35 pF in place of 0.75 pF removed the overshoot but settled 1.1 us later, and the mirror devices of lw_ea at a fifth of their length and width removed it and settled 0.27 us later. The remedy lies in lw_ea, in its compensation or its mirror pole, which is a layout change of the core, so it is left open here.

## Model bench on a kick without a dip

With the tapered kick, the model bench stopped at tt with "the fitted ramp starts 0.09 us before the release" (`signoff sim signoff/lampwake.toml model --corner tt`). Its core fit drew the kick's ramp from 40 % of the final value to the kick's peak and then looked for the dip, but a kick that fades out has no dip, and vref_core slows down well before it ends. The fit now recognises a kick whose peak and dip lie within 1 mV of each other, draws its ramp through 20 % and 90 % of the final value, and lets the model's loop take over at 90 % without a jump. The kick with a dip is fitted as before, and a unit test covers each. The model bench then gave a wake-up error of 0.93 % at tt, 1.87 % at ss_cold and 14.98 % at ff_hot against the limit of 15 % (extracted core, `signoff sim signoff/lampwake.toml model --corner tt,ss_cold,ff_hot`). At ff_hot the model wakes in 2.16 us and the transistors in 2.54 us, because the buffer now takes VREF through its last 50 mV slowly, which the old kick's overshoot used to hurry. The model's defaults and the datasheet's model table still hold the figures of the kick with a dip from the CI run of commit cfdd786.

## Mismatch samples moved by added devices

After the taper was added, startup_cold_mismatch read 1.1782 to 1.2207 V over its 10 samples, against 1.1973 to 1.2101 V in the CI run of commit cfdd786 (`signoff sim signoff/lampwake.toml wake --corner ss_cold --samples 10`). The seeded mismatch draws follow the order of the instances in the netlist, and lw_bias comes before lw_core, so 20 more devices in lw_bias gave every core device of a sample a different draw. Sample 5 read 1.17822 V with the new lw_bias, 1.20637 V with the old one, and 1.17822 V again with the new devices in place but tied off (scratch copies of that sample's deck, first wake-up only). The spread is therefore the core's own, drawn anew, and the row holds.


## Model buffer fitted to a step after the follower stage

With the follower output stage, the model bench still fitted the buffer's boost to the falling branch of a step of its input. There VREF slews on while the follower catches up with its gate, so the fitted boost let the model follow a ramp about three times as fast as the transistors at the same lag, and the model left out the 0.6 to 1.4 us for which the buffer holds VREF at 0 V after a release. model_wake read 2.13, 3.54 and 4.76 % at tt, ss_cold and ff_hot (extracted core, `signoff sim signoff/lampwake.toml model --corner tt,ss_cold,ff_hot` at commit de37a00), but only because the errors of the two parts partly cancelled. Driven with the transistors' own vref_core, the model's buffer settled 19 % early at ff_hot (scratch script on the records of the same run). The buffer deck now holds its input at 0.4 V through the release and then ramps it at 0.25 and 0.5 V/us. The model holds VREF for the measured hold, catches up at the slew measured after the release, and follows vref_core with the boost fitted to the lags on the two ramps. Since the kick no longer dips at any corner, the model's core lost its dip, and the core fit now fails on a dip instead of fitting it. model_wake reads 2.18, 1.69 and 2.69 % (the model bench run named in the datasheet).

## Output resistance read before VREF had settled

A first version of the buffer deck drew the 10 uA 5 us after a step of its input. At ss_cold VREF still moved by tens of microvolts then, against a change of about half a microvolt from the load, and the fitted resistance came out at -6.9 ohm (scratch run of that deck, schematic of lw_buf). VREF's slowest tail takes about 10 us to fall below 50 nV. The deck now reads each level at least 11 us after the last change, and the bench fails when the halves of a reading window differ by more than 50 nV or the resistance is negative.

## CI time over 30 minutes

The clean-clone CI run of commit ae46528 took 25 min 44 s on 8 cores, and a run of the same circuits at commit 2eb4ad9, whose change touched only documents, took 32 min 3 s. Its simulations used 182.6 CPU minutes against 155.1, with the same figures, so the machine was slower for that run, not the work larger. The stability bench was its largest share that could be cut without a coarser measurement: every one of its five analyses solves the operating point again with gmin stepping, and its 18 runs took 1,194 CPU seconds. It now solves with KLU, which gave the same margins to 0.0001 degree at every corner and took 604 CPU seconds for the 18 runs (`signoff sim signoff/lampwake.toml stab --corner tt,ss_cold,ff_hot`). The clean-clone run of commit 20e98b2 with that change took 25 min 36 s.

With the hold mode, the clean-clone run of commit 33a848d took 2,371 s and failed. A full `signoff run` of commit a42b788 outside the project took 1,782 s for its rows alone: the trim bench used 5,383 CPU seconds of the 12,900, the wake bench 1,699, and the hold and mode-change benches 942 and 872, with the hold and mode-change runs started last. The trim bench now sweeps temperature (its own entry below), the wake deck gives each wake-up 16 us instead of 22 us, the mode-change deck shortens its sleeps and steps at up to 200 ns, the hold deck holds chgtol at 1e-15, and the project rows of the longest runs come first in signoff/lampwake.toml, because signoff started the runs in the order of the rows. The rows of the clean-clone run of commit 2ada89a then took 1,042 s and 8,200 CPU seconds, and the planted faults 365 s, which are six wake runs in a row, two at a time, for each of the two faults that the wake bench catches. The clean-clone run of commit 9c442c3 passed whole in 1,670 s (27 min 50 s), with 1,082 s for the rows and 473 s for the faults, because the fault copies' wake runs at 85 C took 120 to 185 s against 45 to 55 s for the same runs without a fault. Three more clean-clone runs of the same simulations took 28 min 5 s, 26 min 44 s and 31 min 52 s, with 160 to 197 CPU minutes for the same work, so the machine's own speed moves the total by about five minutes, and the run of commit b0d983e went over the 30 minutes. CI needs a larger cut than this, for example in the fault stage, whose two longest chains run six wake decks each.

## VREF moved when the core went to sleep

In the first cut of the hold mode, VREF moved by 1.5 mV each time the core went to sleep (schematic leaves with the extracted core, scratch hold runs at tt). The detect node of lw_bias fell as the sense current stopped, and its swing reached vn through the drains of the threshold sinks, whose gates are vn. vn moved by 35 mV, and the buffer's bias, which the same multiplier sets, moved with it. The sinks now hang below a cascode whose gate is bias_ea, and VREF moves by about 0.3 mV at the start of a hold.

## Filter on the buffer's bias

A 2 Mohm resistor in the buffer's bias line, tried against the same coupling, dropped about 2 V at the bias current and pushed the mirror out of saturation (scratch operating point). It was removed.

## Own copy of vp for the core's feeds

Feeding the amplifier, start and boost currents from their own copy of vp kept the buffer's bias still at a refresh, within 0.2 mV at tt. The copy first carried about 30 % too much current, because its drain sat high, and a wider diode mended that. It then stopped the stability bench's operating point from converging at ss, -20 C with SAMPLE high, so it was reverted. The refresh glitch that it cured is open (next entry).

## Glitch of VREF when a refresh starts the core

When a refresh wakes the core, the start and boost feeds of lw_bias swing by about 2.5 V, couple into vp and move the buffer's bias. VREF moves by +0.77 and -0.65 mV at tt and by +0.94 and -0.84 mV at ff_hot for about 3 us after HOLD falls (scratch hold runs, schematic leaves with the extracted core). This stays inside the 2 mV band that READY promises, and no row judges it. Its cure is the own copy of vp of the entry above with operating-point guesses in every DC deck, or a charge compensation of the feeds. It is not built.

## Leakage of the coarse switch into the hold node

The coarse switch of lw_sh first had its PMOS well on AVDD. Its drain junction then leaked 2.9 pA into the hold node at ff, 85 C, and the held voltage rose by 0.29 mV in 1 ms (bench/sh.sp at ff_hot). The well now sits on VREF, so the junction sees only the buffer's offset, and the leakage is below 0.05 pA.

## Buffer margin with the hold capacitor on VREF

With the hold capacitor on VREF through the coarse switch alone, the buffer's phase margin at 50 pF falls from 61.3 to 57.5 deg at ff_hot (stab bench, schematic leaves with the extracted core). A 50 kohm rhigh resistor in series with the switch restored 61.7 deg, but the capacitor then charged with a time constant of 0.5 us, the wake-up at ff_hot, 85 C slowed from 2.0 to 3.1 us and overshot by 3.8 mV, and the model's wake-up, which leaves that charge out, came out 34 % faster than the transistors' at ff_hot (model bench of a clean-clone run of commit 37186b9, which was stopped before its end). The resistor was taken out again. The margin of 57.5 deg still meets pm_buffer.

## READY deck with a short first sample

With the 50 kohm in the coarse path, VREF stepped down by 2.4 mV at ss_cold, -20 C when the READY deck's first sample of 4 cycles ended, and stayed there through the hold while READY was high (READY deck of the same run). The capacitor had not caught up with VREF through the coarse path by READY, and 4 us of sample removes only about a third of the difference. The READY deck now judges ready_margin on the wake-up up to the end of the first sample, and the hold bench, whose first sample lasts 10 us, judges the hold step. lampwake_seq's recommended sample count of 50 gives the first sample about four time constants.

## Operating points of the mode logic

The series stacks of the mode logic in lw_ctl first left their middle nodes floating. At ss_cold, -20 C the operating point of every deck then fell back to a transient solution, pd_current read 2.7 nA instead of 0.05 nA, and the stability bench failed at ss_cold, 85 C with SAMPLE high. Every middle node now has a minimum-size keeper to the level that the gate's output takes whenever the rail-side device is off, and the stability, hold and awake decks guess the latch states as they power up.

## Awake macro without its new pins

The awake macro that the trim and model benches share still instantiated lampwake without HOLD and SAMPLE after the pins were added, and the model bench's static operating point then fell back to a transient solution at -20 C. measure::awake_macro now drives both pins low through 1 kohm and guesses the mode latches cleared.

## Hold bench with the default charge tolerance

The hold bench first ran with ngspice's default chgtol, which halved its time, but at one corner the core's start-up then stopped (scratch runs of the hold bench). The bench keeps the wake bench's 1e-16. The mode-change bench met a time step too small at tt, -20 C and now limits its step to 50 ns, as the wake bench does.

## Sequencer die for the hold mode

With the hold mode, lampwake_seq grew to 254 cells, and placement in the 110 um die failed at 105 % utilisation. The die is now 140 um.

## Overlap of the direct and hold switches when the hold arms

When SAMPLE falls while HOLD is already high, the hold arms and the core goes to sleep at once. armed rises through the latch's weak 0.5/4 um PMOS, and direct_h, its inverse, fell 10 to 18 ns after direct_b rose, so the direct T switch, its shunt and the hold switch all conducted for that time. core_pd_h rose before direct_h fell, and the collapsing vref_core pulled the hold node down, so the hold began 2.6 to 5.7 mV low at tt and ff_hot (mode-change bench, first two cuts of the mode logic). The keepers of the mode logic moved the edges, and the figure of hold_after_wake is now -0.46 to +0.05 mV, but direct_h still falls together with core_pd_h, 10 ns after direct_b, and VREF dips by 0.6 to 2.6 mV for less than 5 us at that moment (mode-change bench at every corner, schematic leaves with the extracted core). lampwake_seq never raises HOLD before SAMPLE has fallen, so the dip only occurs when you drive HOLD high through a first sample.

lw_ctl now drives direct_b from direct_h instead of from the latch, so the hold switch closes only after the direct switch has opened, and the core's sleep gate takes direct_b instead of armed, so the core sleeps only after that. At tt, VREF then moves by 0.23 to 0.28 mV when the pulse falls and settles within about 2 us, and hold_after_wake reads -0.03 mV (`signoff sim signoff/lampwake.toml modes --corner tt`, schematic leaves with the extracted core). The clean-clone run of commit 9c442c3 gives -0.41 to +0.32 mV and -0.13 to +0.07 mV over every corner and temperature end (extracted core). The new row hold_arm_departure holds that movement to 2 mV.

## Charge of the fine switch at a refresh

When SAMPLE connects the capacitor at a refresh, the hold node jumps by +0.20 to +0.50 mV from the switches' channel charge, and the 12 us top-up then pulls it back. This jump, not the droop, sets the figure of refresh_step. When SAMPLE disconnects it, the hold node steps by -0.11 to -0.44 mV, which is most of hold_step (hold bench at every corner, schematic leaves with the extracted core).

## Trim mismatch samples lost to the operating point

In the clean-clone run of commit 37186b9, which carried the 50 kohm coarse resistor, two mismatch samples of the trim bench (4 and 14) lost their temperature sweep: at 50 C the operating point fell back to a transient solution that failed with a time step too small. The run of commit c25c79f, without the resistor, solved every sample. The awake macro's operating point now also guesses every line of the mode logic, and sample 4's deck of the failing run then solved at every temperature (scratch run of that deck). A run of the trim bench at commit c3e0e2d solved sample 4 with that guess (`signoff sim signoff/lampwake.toml trim --corner tt,ss_cold,ff_hot`, which was still running when this entry was written).

## Operating-point guesses that broke the model bench

The guesses for every line of the mode logic, added for the trim samples above, stopped the model bench's static operating point at ss, -20 C from converging in the clean-clone run of commit 33a848d. Its -20 C point fell back to a transient solution, and the bench fails on that. Each of the three new guess lines alone let it converge, so the guesses were not wrong, only unlucky for the default solver. The static deck now solves with KLU, as the trim bench does, and then converged at every point in half the time (scratch copy of the failing deck, extracted core).

## Time step too small at the PD edge of a mismatch sample

In the same run, mismatch sample 1 of the wake bench at ss_cold stopped at 24.003 us, as PD rose, with a time step of 6e-20 s on an npn of the core. The deck then held chgtol at 1e-16. With chgtol at 1e-15, with trtol at 10 or with KLU, the sample ran through (scratch copies of the failing deck to 27 us, extracted core), and the wake deck took chgtol at 1e-15. In the next clean-clone run, of commit 2ada89a, the copy of the planted fault float_output_gate found no operating point at ss_cold, 85 C, so its overshoot item gave no value and the fault was not counted as caught. Its amplifier gate floats in power-down. Guesses of the power-down state and of the mode logic's lines let it converge, but the copy at ff_hot, -20 C then stopped on the same npn at the PD edge with chgtol at 1e-15. More Newton iterations (itl4 at 100) and a first-order method did not help, and trtol at 10 let that copy through but stopped the cut_startup copy at tt, -20 C in the same way. chgtol at 1e-14 passed all three failing decks, but stopped seven of 39 wake runs, six of them in a start-up, as the hold deck had earlier. abstol at 1e-13 instead of 1e-14 passed all three (scratch copies of the failing decks, extracted core). The wake deck now holds the guesses, abstol at 1e-13 and chgtol at 1e-15, and the default solver, because KLU once met a singular matrix in a fault copy. The cause inside the npn model was not found, so a new circuit or corner may meet the same stop.

## Trim temperature runs solved afresh at each step

The trim bench solved a fresh operating point at each of 22 temperatures, each with gmin stepping, which took about 200 s of its 230 s a run, 23 runs in CI. It now sweeps temperature with two DC sweeps up and down from 25 C, each starting from its own operating point, and a separate operating point at 27 C checks the trimmed reading. On mismatch sample 11 at tt, the sweeps agreed with the separate operating points within 0.4 uV at every step and took 26 s instead of 217 s (scratch copy of that sample's deck, extracted core). An earlier DC sweep that began at -20 C had wandered by 14 mV after a transient fallback on one sample, and a sweep that falls back now fails the bench.

## Temperature plot after the trim bench's sweeps

The datasheet's temperature plot read one table of separate operating points from each trim run. Once the trim bench swept temperature instead, the plot found no temperature column, and .ci/run would have failed on it after a passing sign-off. The plot now joins the two sweeps and the 27 C point, and tests/plots.test covers the join.

## SAMPLE raised before HOLD falls

Driving the mode-change deck in an order that lampwake_seq never gives, SAMPLE raised 4 us before HOLD falls, showed that the fine path closes as soon as the core wakes, because it takes only SAMPLE and the core's awake line. The capacitor then follows vref_core up from 0 V through 1 Mohm, and VREF fell by 103 mV at tt, 85 C, 109 mV at ss_cold, -20 C and 119 mV at ff_hot, 85 C, and was still 32 to 74 mV low 12 us after HOLD fell (scratch runs, extracted core). The cure is a latch that lets the fine path close only on a SAMPLE rise after the core has woken. It must not leave the capacitor unsampled after a PD release with SAMPLE high, where the first sample now arms the hold. It is not built. The datasheet forbids the order, and signoff/pending lists it.

## SAMPLE held high through a PD release

In the same way, PD released with SAMPLE already high, then SAMPLE dropped after 10 us and HOLD raised 1 us later, armed a hold on a capacitor that held 0.63 V at tt, 85 C and 0.38 V at ss_cold, -20 C, and VREF followed it down to 0.69 and 0.43 V (scratch runs of the mode-change deck, extracted core). The coarse path tracks VREF only while no sample is taken and SAMPLE is low, so with SAMPLE high from the release the capacitor charges from the 0 V of power-down through 1 Mohm alone, with a time constant of about 12 us. The cure is to start the first sample only on a SAMPLE rise after the release, so that the coarse path has tracked VREF first. It is not built. The datasheet forbids the order, and signoff/pending lists it.


## Level shifters half forced after a slow loss of DVDD

A slow fall of DVDD with AVDD up, simulated outside the project's benches and not repeated here, left the macro drawing microamps from AVDD after DVDD had gone, briefly at ff, 85 C and for much longer at ss, -20 C, in some mismatch samples only. Once pd_h rises, lw_bias stops the current that lifts dvdd_low, and only leakage drives the node after that, because XMND's gate is the missing DVDD and XMPD is off. The node peaks within a few tens of millivolts of the level at which XMNF overcomes XMPR in each shifter whose input was low, so mismatch decides whether each latch flips, and a latch that does not flip stays half forced until leakage lifts the node further. The DVDD-loss bench drops DVDD in 1 us and reads the current only after AVDD ramps up with DVDD missing, so it does not see this. The cure is a detector that drives dvdd_low to AVDD once it trips instead of leaving it to leakage. It is not built. The datasheet warns of the slow loss, and signoff/pending lists it.

## CI time over 30 minutes on a slower machine

The clean-clone run of commit 9c7b486, whose change touched only documents and signoff/pending, passed but took 2,122 s (35 min 22 s), with 1,374 s for the rows and 615 s for the planted faults. A lone run of the wake deck at tt took 80.6 s on the same machine, against 45 to 55 s in the earlier records, so the machine was slower, not the work larger.

Four cuts were tried on copies of that run's decks and dropped. KLU ran the wake deck in 56 s instead of 81 s with the same figures at tt, but the copy of the planted fault float_output_gate again found no operating point at ss_cold, 85 C, also with a guess of the floating gate at AVDD, so the wake deck keeps the default solver. KLU halved the hold deck's time, and the deck can switch back to the default solver for its noise analysis, which KLU lacks, but it read the 1 ms droop 5.7 uV more negative at tt at both temperature ends (-0.0247 against -0.0189 mV at 85 C), so the hold deck keeps the default solver until the droop is understood. KLU in the model bench's transient decks saved little and gave a singular-matrix warning in the whole-macro deck. Guesses of every node from a solved operating point made the stability deck's operating point take 63 s instead of 10 s.

The DVDD-loss, line, load, mode-change, ramp and READY decks now solve with KLU. At ss_cold, -20 C, with eight runs at once, they took 98, 162, 47, 157, 42 and 149 s against 175, 292, 89, 299, 79 and 260 s with the default solver. At every corner and temperature end their figures agreed with that run within 0.2 pA, 2.2 uV and 2.2 ns, and the largest npn13G2 collector-emitter voltage within 0.04 mV (`signoff sim` of the six benches, extracted core). The copy of sink_single_unit still fails load_source with 14.8 to 17.6 mV. `make test` also runs the unit tests and the core's configuration beside the main configuration, because the main run's rows keep every core busy for most of the run.

The clean-clone run of commit 09938c9, with these changes, passed whole in 1,906 s (31 min 46 s), with 1,323 s for the rows and 573 s for the planted faults, so CI still went over its 30 minutes on this machine. The unchanged wake and trim decks used 21 % and 8 % more CPU time than in the run of commit 9c7b486, so the machine was slower again. The planted faults' longest chain is the six wake runs of the float_output_gate copy, two at a time, whose 85 C runs spend about 30 s of a lone run on the power-down operating point, against 3 s without the fault. A guess of the floating gate at AVDD made that copy's transient fail. signoff/pending lists the over-run as ci_time.

## Hold droop read from the simulator's node shunts

While the hold deck was tried with KLU, its droop figure moved by 5.7 uV with the solver but not with chgtol, which pointed at a leakage of the simulation and not at an integration error. The hold deck, like the others, puts 1e14 ohm from every node to ground so that the power-down operating point converges at ss, -20 C. With 1e16 ohm instead, a scratch copy of the hold deck read a droop of -0.0108 mV over 1 ms at ff_hot, 85 C instead of -0.0533 mV, and -0.0034 mV at tt, 85 C instead of -0.0189 mV (extracted core, circuits of commit 09938c9). Most of the droop that the hold rows and the model's hold_droop_mv_per_ms report is therefore the shunts' leakage. The figures overstate the droop, so the rows and the recommended refresh period err on the safe side. A smaller shunt in the hold decks, checked for convergence at every corner, is not built. signoff/pending lists it as hold_droop_shunt.
