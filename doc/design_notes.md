# Design notes

## Zero-TC cell voltage

The divider ratio of the core depends on the zero-TC voltage V0 of the plain Brokaw cell on this kit, so V0 was found before the divider was sized. You can repeat the run with `make v0`. It builds the cell at the typical corner with the divider shorted, sweeps R2 at a collector current of about 2 uA, and reports the R2 at which dVBG/dT is zero at 27 C.

| Quantity | Result | Source |
|---|---|---|
| V0 | 1.0648 V | schematic, `make v0` (bench/v0_sweep.sp), tt |
| R2 at zero TC | 104.8 kohm | same run |
| R1 | 27.0 kohm | VT ln 8 at 2 uA |
| R4/R5 | 0.1270 | 1.200/V0 - 1 |
| R5 | 560 kohm | 2 uA of divider current, 63 rppd units of 8.88 kohm |
| R4 | 71.0 kohm | R5 times the ratio, 8 of the same units |

The result agrees with the hand estimate of about 1.065 V from the npn13G2 card's TNF. Trimming the cell to 1.200 V by PTAT alone would leave a large TC, which is why the amplifier output drives a divider whose tap is the base node.

## Trim step

The R2 trim has six binary rsil segments with an LSB of 460 ohm at the ground end of R2. The trim bench of the whole macro read 1.16496 V at code 16 and 1.23635 V at code 48 at tt, a step of 2.23 mV a code, and the same step to within 0.01 mV at ss_cold and ff_hot (extracted core, CI run of commit 0588d08). The trim procedure uses 2.33 mV a code as its nominal slope, and its window of 0.1 to 3 times nominal covers every corner.

## Resistor units

Each matched set of resistors is drawn from one unit, so that the schematic and the layout hold the same units. circuit/units.tcl types out the unit lists of lw_core and lw_trim. The unit values are typical figures, from the rsil figure of 13.46 ohm/um plus 18 ohm of heads used for the first cut and from a scratch simulation of one rppd unit at tt (schematic).

| Set | Unit | Units |
|---|---|---|
| R1, R2 and the trim | rsil, w 0.5 um, l 32.8 um, 460 ohm | R1 59, R2 197, trim 63 |
| RL1, RL2 | rsil, w 0.5 um, l 329 um, 4.45 kohm | 22 each |
| R4, R5 | rppd, w 1 um, l 34.3 um, 8.88 kohm | R4 8, R5 63 |

The divider is rppd, not rsil. In rsil its 560 kohm carried about 4 pF of its own capacitance, and charging that line through R4 after each wake-up held vref_core high for microseconds. The ratio R4/R5 needs matched units, not rsil, so rppd keeps it at 8/63 with about 0.1 pF. The cell's own resistors (R1, R2, the trim and the loads) stay rsil.

## Start-up and wake-up

lw_bias releases the start-up kick once the two sense units carry about 90 nA, 36 % of their 250 nA. The sink currents behind these figures (78 nA a threshold unit, 13 nA a hysteresis unit) come from a scratch operating point of lw_bias at tt (schematic). The sense diode carries a 78 nA bleed, so that it is biased within about 0.6 us of a release (scratch run of the wake deck at tt, schematic), and the detector copies the sense current four times over, so that its node swings fast. The detector node shunts the kick directly as soon as it moves, ahead of the inverters, and a clamp holds the kick gate at AVSS once released. Before the release the kick has already faded out. A 4:1 copy of the sense diode, less four bleed units, drives a 1:3 mirror that sinks twelve times the sense current from the start pin, so the kick falls from about 0.5 uA to nothing by about 80 nA of sense current. A kick that was cut while it still flowed left the amplifier slewing, with its output gate floating, and vref_core fell by 57 to 76 mV before the loop took over (failures, "Dip after the start-up kick"). While the cell is still off, lw_bias also adds about 0.25 uA to the amplifier bias, which two more units of the same mirror fade out before about 30 nA of sense current. The amplifier's bias nodes then settle sooner, and vref_core reaches 2 mV of its final value 0.06 to 0.24 us sooner than with the abrupt kick (extracted core, scratch runs of a copy of the model bench's core deck at tt, ss_cold and ff_hot, each at -20 and 85 C too). The taper's copies and the added bias are switched off once released, so they draw nothing while the macro is awake. In the buffer, the lag detector and its hold are clamped until vcn, the buffer's slowest bias node, passes an NMOS threshold. Every node of the amplifier and the buffer that the bias clamps left floating has its own power-down switch, so every wake-up starts from the same state.

## Extracted core

Every bench of both configurations simulates the netlist that `make extracted` writes. It extracts lw_core with `signoff extract` into build/extracted/magic/, and layout/extracted.tcl then writes build/extracted/lw_core_sim.spice from it. The script sets selft=0 on every npn13G2 unit, because the extraction leaves the kit's default selft=1 and self-heating at these currents is about a millikelvin. It drops the 2,900 extracted capacitors under 0.1 fF, which hold 74 fF of the 5,814 fF that Magic extracted. With them the 22 us core bench took about 16 minutes, and without them 16 s, with the same 1.200683 V at a threshold of 0.1 fF or 1 fF (extracted, scratch runs of the core bench at tt). The script also names each npn unit after its collector, so that the noise bench can read the collector currents of XQ1_01 and XQ2_1_01 as in the schematic.

## Corner crossings

Every block's benches were run once at six crossing points of the specification's ranges, outside CI, with `make crossings` (bench/crossings.toml, schematic, circuits of commit a691110). Passives means the res, cap and hbt corners together. No block stopped working and no figure missed its limit, so no project row was added.

| Crossing | MOS | Passives | AVDD | Temperature |
|---|---|---|---|---|
| ss_wcs_cold_high | ss | wcs | 3.6 V | -20 C |
| ff_bcs_hot_low | ff | bcs | 2.7 V | 85 C |
| ss_bcs_mid | ss | bcs | 3.3 V | 27 C |
| ss_bcs_cold_low | ss | bcs | 2.7 V | -20 C |
| ff_wcs_mid | ff | wcs | 3.3 V | 27 C |
| ff_wcs_hot_high | ff | wcs | 3.6 V | 85 C |

| Figure | Limit | ss_wcs_cold_high | ff_bcs_hot_low | ss_bcs_mid | ss_bcs_cold_low | ff_wcs_mid | ff_wcs_hot_high |
|---|---|---|---|---|---|---|---|
| VREF at code 32 | 1.152 to 1.248 V | 1.2041 V | 1.1965 V | 1.1980 V | 1.1974 V | 1.2061 V | 1.2064 V |
| wake time | at most 10 us | 4.48 us | 3.03 us | 2.90 us | 3.32 us | 4.17 us | 3.93 us |
| overshoot | at most 20 mV | 0.00 mV | 0.00 mV | 0.00 mV | 0.00 mV | 0.00 mV | 0.00 mV |
| active current | at most 40 uA | 17.7 uA | 25.8 uA | 23.8 uA | 20.7 uA | 19.3 uA | 21.9 uA |
| power-down current | at most 200 nA | 0.04 nA | 2.10 nA | 0.04 nA | 0.03 nA | 0.45 nA | 3.70 nA |
| line regulation | at most 2 mV | 0.029 mV | 0.062 mV | 0.065 mV | 0.044 mV | 0.032 mV | 0.052 mV |
| largest VCE | at most 1.2 V | 0.80 V | 0.66 V | 0.74 V | 0.80 V | 0.74 V | 0.68 V |
| core phase margin | at least 50 deg | 92.4 deg | 85.6 deg | 88.0 deg | 90.0 deg | 90.3 deg | 88.4 deg |
| buffer phase margin | at least 50 deg | 85.0 deg | 82.9 deg | 83.9 deg | 84.8 deg | 84.5 deg | 83.1 deg |
| supply rejection | at least 40 dB | 66.7 dB | 67.6 dB | 68.6 dB | 68.0 dB | 66.8 dB | 65.4 dB |
| PD after DVDD loss | at most 10 us | 3.00 us | 1.72 us | 2.08 us | 2.28 us | 2.46 us | 2.21 us |
| current with DVDD missing | at most 200 nA | 0.08 nA | 1.76 nA | 0.10 nA | 0.08 nA | 0.40 nA | 3.07 nA |

The phase margins are the worst of 5, 20 and 50 pF. At ss_wcs_cold_high the operating point of the stab bench came from a transient solution, so the bench checked that it is the awake state (kick released, pd_h low, VREF 1.2042 V) before judging it.

## Amplifier offset at start-up

The design review asked for a wake-up at ss, -20 C with the error amplifier's input offset at plus and minus 3 sigma. The offset sigma is 1.36 mV from a 400-sample mismatch run of lw_ea alone at ss, -20 C, and 1.27 mV by hand from the kit's mismatch parameters (input pair 0.99 mV, folding sources 0.72 mV, mirror 0.31 mV). A voltage source of plus or minus 4.08 mV was put in series with the amplifier's non-inverting input, at the gates of its four input fingers in the extracted netlist, in scratch copies of the wake deck of `signoff sim signoff/lampwake.toml wake --corner ss_cold --samples 0 --at temp=-20,85` (extracted core, with the tapered start-up kick and the follower buffer of commit ae46528). Both wake-ups of each run reached their final value without parking, and VREF moved by about 2.8 mV per mV of offset. The wake time and the fall are those of the wake bench's figures, the fall being the largest drop of VREF below its running maximum before it settles.

| Temperature | Offset | Final VREF | Wake time | Overshoot | Fall |
|---|---|---|---|---|---|
| -20 C | 0 | 1.20414 V | 5.37 us | 0.00 mV | 0.47 mV |
| -20 C | +4.08 mV | 1.21553 V | 5.36 us | 0.00 mV | 0.47 mV |
| -20 C | -4.08 mV | 1.19246 V | 5.39 us | 0.00 mV | 0.47 mV |
| 85 C | 0 | 1.20647 V | 4.53 us | 0.00 mV | 0.48 mV |
| 85 C | +4.08 mV | 1.21792 V | 4.53 us | 0.00 mV | 0.48 mV |
| 85 C | -4.08 mV | 1.19481 V | 4.53 us | 0.00 mV | 0.48 mV |

## Buffer output stage

The first buffer drove VREF straight from the output of its folded-cascode OTA, so its closed-loop output resistance was 1/gm of its input pair, about 16 kohm, and 10 uA drawn moved VREF by 32 to 50 mV. lw_buf now keeps the folded cascode as its input stage and drives VREF from an NMOS source follower, XMf, above five 1 uA sink units. The OTA drives the follower's gate, the node drive, and the loop holds VREF to the OTA's DC gain, so no load current comes from the input pair. The follower conducts at every load from 1 uA pushed in to 10 uA drawn, so there is no dead zone.

### Compensation

The compensation was chosen before the sizing, for loads of 5 to 50 pF and load currents from 1 uA pushed in to 10 uA drawn. The dominant pole is a 4.5 pF cap_cmim capacitor from drive to AVSS, and the follower's own pole, (gm + gmb)/CL, is the second pole. A follower has a gain below one and no loop of its own, so a larger load or a smaller current only moves its pole lower. The loop then needs its crossover below the follower's pole at 50 pF with the least bias, which is ss_cold with no load. The input pair's 1.5 uA tail gives gm1 of 16 uS at tt and a crossover of 300 to 450 kHz. A 33 kohm rhigh resistor in series with the capacitor puts a zero near 1 MHz, close to the follower's pole at 50 pF. gm1 times that resistance stays near 0.5, so the loop gain does not level off at one above the crossover. The capacitor returns to AVSS, because the follower's gate sits a gate-source voltage above VREF and must not move with AVDD.

Three other output stages were analysed first and rejected. The figures come from a small-signal model of ideal transconductors and capacitors, solved in a scratch Python script, and from hand analysis, not from circuit simulation.

| Output stage | Finding | Why it was rejected |
|---|---|---|
| PMOS common source, Cc from VREF into the output-side folding node (indirect compensation) | With gm1 18 uS, a cascode gm of 60 uS, Cc 3 pF and 0.15 pF on the gate, the outer loop keeps 97 to 108 deg, but the loop broken at the output device's gate keeps only 9 to 27 deg over 5 to 50 pF (model) | That loop crosses near gm_out Cc/(C_gate CL), which moves tenfold over the load range and up to threefold more with the load current, while the cascode's pole gm_cascode/Cc stays put. Every loop kept 50 deg only with a cascode gm about 30 times gm1 and about 5 pF on each of Cc and the gate (model scan). |
| PMOS common source, Cc from VREF to the gate with a series resistor (Miller) | Every loop keeps 70 deg or more with Cc 10 pF and gm1 6 uS (model) | The capacitor ties the gate to VREF, so AVDD ripple reaches VREF reduced only by the loop gain, about 20 to 24 dB at 10 kHz (hand analysis), against the 40 dB of the psrr row. |
| Flipped voltage follower | Its inner loop has two poles, at the follower's drain and at VREF. A damping factor of 0.6 at 50 pF needs about 70 pF on the drain node (hand analysis). | The capacitor does not fit. |

Because the follower stage has no loop of its own, lw_buf keeps its pins and the buffer has one loop. The stab bench breaks it at the feedback pin, without load for the row pm_buffer and with 10 uA drawn for the row pm_buffer_loaded.

### Headroom at 2.7 V

The follower's gate sits at VREF plus a gate-source voltage raised by the body effect, 2.14 V at ss, -20 C and 2.7 V with 10 uA drawn (scratch operating point of lw_ctl, lw_bias and lw_buf, schematic). At 2.7 V the OTA's output must therefore reach within 0.55 V of AVDD. The cascodes of the PMOS mirror take their gate from XRk, 195 kohm under the mirror diode, which leaves the mirror devices about 0.25 V instead of the 0.8 V that the stacked diodes of the first buffer left them.

### Wake boost

The lag detector now charges the dominant-pole capacitor rather than VREF. The follower then charges the load from AVDD, so a boost of a few microamps lifts the gate at 1.7 to 3.4 V/us, and VREF rose at up to 1.0 to 2.7 V/us into 5 to 50 pF (extracted core, scratch runs of the wake deck). The detector compares vin with a replica of the follower, XMfr over one sink unit, instead of with VREF. While the follower charges the load its gate-source voltage grows by up to 90 mV, and a detector that watched VREF kept boosting by that much, so VREF overshot by 46 mV into 50 pF at tt (scratch run of the same blocks with an ideal 1.2 V ramp on vin, schematic). The replica gives the level that VREF settles to, and it does not move when a load step moves VREF, so a load step never fires the boost.

The reference in the detector is 0.85 of its tail. With mismatch the boost stays off at rest up to 20 to 38 mV of lag at ss, -20 C and 25 to 44 mV at tt, measured as the lag at which the boost moves VREF by 1 mV (12 mismatch samples each, scratch DC sweeps of the same blocks, schematic). The detector's devices were made four times larger in area for that. With the first sizes the margin at ss, -20 C spread from 12 to 51 mV with its mean only 2.2 standard deviations above zero, so about one part in seventy would have run the boost at rest.

### Power-down

In power-down the follower's gate, the replica and VREF sit at AVSS, so the follower is off, and the mirror's gate and cascode gate sit at AVDD. The dominant-pole capacitor discharges through the zero resistor into the clamped gate. After a release, XMoutq holds VREF at AVSS until the detector's quiet signal falls, so the charge that the bias nodes couple into VREF while they come up does not lift it by several millivolts into a small load.

### Results

| Figure | Target | Worst | Where | Source |
|---|---|---|---|---|
| load_source, VREF change from no load to 10 uA drawn | at most 1 mV | 0.93 uV | ss_cold, 85 C | extracted core, load bench, CI run |
| load_sink, VREF change from no load to 1 uA pushed in | at most 1 mV | 0.18 uV | ff_hot, 85 C | extracted core, load bench, CI run |
| load_step, to 1 mV after a 10 uA step and back | at most 5 us | 2.09 us | ss_cold, -20 C | extracted core, load bench, CI run |
| pm_buffer, no load | at least 50 deg | 61.3 deg | ff_hot, 50 pF | extracted core, stab bench, CI run |
| pm_buffer_loaded, 10 uA drawn | at least 50 deg | 78.9 deg | ff_hot, 50 pF | extracted core, stab bench, CI run |
| pm_core | at least 50 deg | 66.7 deg | ff_hot, 50 pF | extracted core, stab bench, CI run |
| wake_time, 20 pF | at most 10 us | 5.37 us | ss_cold, -20 C | extracted core, wake bench, CI run |
| overshoot, 20 pF | at most 20 mV | 0.28 mV | ff_hot, 85 C | extracted core, wake bench, CI run |
| wake_dip, 20 pF | at most 5 mV | 1.02 mV | ff_hot, -20 C | extracted core, wake bench, CI run |
| psrr | at least 40 dB | 51.1 dB | ss_cold | extracted core, psrr bench, CI run |
| noise, 0.1 to 10 Hz | at most 50 uVrms | 42.6 uVrms | ff_hot | extracted core, noise bench, CI run |
| line_regulation | at most 2 mV | 0.060 mV | ff_hot | extracted core, line bench, CI run |
| active_current | at most 25 uA at tt | 23.6 uA | tt | extracted core, wake bench, CI run |
| buffer current, AVDD pin of lw_buf | at most 12 uA at tt | 9.94 uA, and 0.95 uA of bias from lw_bias | tt | schematic, scratch operating point |
| pd_current | at most 200 nA | 3.35 nA | ff_hot | extracted core, wake bench, CI run |

The CI run is the run of `.ci/run` on a clean clone of commit ae46528. Before the load bench existed, a scratch load deck on the same circuits also ran into 5 and 50 pF. It woke the whole macro, drew 10 uA from VREF and pushed 1 uA into it, each with 10 ns edges, and read VREF over the last 3 us before each change. Its worst settling was 2.29 us, at ss_cold, 85 C into 50 pF, and the fall of VREF during a wake-up into 5 pF was 2.7 mV at ss_cold, -20 C and 1.2 mV at tt.

## Hold mode

The hold mode lets the core, its error amplifier and its start-up sleep while the buffer drives VREF from a hold capacitor. You control it through two DVDD pins, HOLD and SAMPLE, which lw_ctl shifts like PD. lampwake_seq drives both.

### Signal path

lw_sh holds a 10.14 pF capacitor of sixteen equal cap_cmim units, enough for a kT/C of 20 uVrms. Until the macro has taken its first sample after a PD release or a power-up, the buffer's input takes vref_core directly through a T switch, so a wake-up is no slower than before, and the capacitor follows VREF through the coarse path, a transmission gate of 2 um devices. The capacitor on VREF costs the buffer some phase margin at 50 pF, 57.5 deg at ff_hot against 61.3 deg without it, which still meets pm_buffer. A 50 kohm resistor in series restored the margin but slowed the wake-up at ff_hot, 85 C by 1 us (doc/failures.md). SAMPLE then connects the capacitor to vref_core through 1 Mohm of rhigh and a T switch (the fine path). The resistance makes the capacitor a resistive load on the amplifier's output above 16 kHz, far below the core loop's crossover, so the loop keeps its margin while a refresh samples. The top-up time constant is about 12 us (model bench). When SAMPLE falls after a sample, lw_ctl arms the hold, and from then until the next PD the buffer's input stays on the capacitor. HOLD then puts the core to sleep.

| Device | Size | Reason |
|---|---|---|
| hold capacitor | 16 units of cap_cmim 20.5 by 20.5 um, 10.14 pF | kT/C of 20 uVrms, about 6,700 um2 |
| isolating resistance | rhigh 0.5 by 368 um, 1 Mohm | the core loop's margin while sampling |
| fine switch, inner and outer | sg13_hv_nmos 1/0.45 and 0.6/0.45 um | the narrow outer switch takes its channel charge from the capacitor when the path closes, and cuts the step at a refresh |
| dummy | sg13_hv_nmos 0.5/0.45 um | half the inner switch, clear of the narrow-width effect |
| coarse path | transmission gate of 2 um devices with the PMOS well on VREF | about 5 kohm at 1.2 V, follows VREF's rise within tens of millivolts, and the well sees only the buffer's offset |
| shunts and direct switches | minimum size | they drive only the buffer's input |

Each T switch shunts its middle node to VREF while it is open, so the switch beside the hold node sees only the buffer's offset, and its leakage stays below 0.05 pA at ff, 85 C. bench/sh.sp drives lw_sh from lw_ctl's mode logic and measures the hold node alone (`signoff sim bench/sweeps.toml sh --corner ff_hot,tt,ss_cold`, schematic).

| Figure | ff_hot | tt | ss_cold | Limit |
|---|---|---|---|---|
| pedestal on the hold node when the fine switch opens | -0.015 mV | +0.056 mV | +0.095 mV | 0.5 mV |
| droop over 1 ms of hold | 0.004 mV | 0.001 mV | 0.005 mV | 1 mV |

### Mode logic

lw_ctl keeps two latches on AVDD. The first records that SAMPLE was high while PD was low, and the second arms the hold once SAMPLE has fallen after that. PD clears both, and both are drawn asymmetric with a capacitor to the rail they power up at, so they power up cleared. They stayed below 0.11 V in all 24 power-up cases (tt, ss_cold and ff_hot, -20 and 85 C, 1 us and 1 ms ramps, DVDD present and missing, scratch runs of the mode logic). The macro therefore ignores HOLD until it has taken a sample, so a HOLD that is high at a PD release or a power-up never holds the 0 V that power-down left. The coarse line follows the first latch rather than the armed one, so the coarse switch cannot close in the moment between SAMPLE falling and the hold arming. fine_b follows fine_h through one inverter, so the dummy turns on only after the switch is off. In the same way direct_b, which closes the hold switch, follows direct_h through one inverter, so the hold switch closes only after the direct switch has opened.

### Sleep of the core

core_pd_h is pd_h, or HOLD once the hold is armed and direct_b has closed the hold switch, so that the core never sleeps while the direct switch still joins vref_core to the buffer's input. It drives lw_core and lw_ea in place of pd_h, and in lw_bias the sense, detect, taper, boost and feed clamps. Series PMOS switches cut the amplifier's and the start-up's feeds at their sources while the core sleeps, and the start-up's enable gets core_pdb_h as a third input, so a refresh wakes the core at once, with the multiplier already running. The threshold sinks of the start-up detector hang below a cascode on bias_ea, because the swing of the detect node otherwise reached vn and moved the buffer's bias (doc/failures.md).

The AVDD current in hold at tt, 27 C and 3.3 V, 20 pF and no load, splits as follows (scratch operating point of the whole macro in hold, schematic leaves with the extracted core).

| Block | Current |
|---|---|
| lw_buf | 9.94 uA |
| lw_bias | 2.02 uA (multiplier 0.94 uA, buffer bias 1.0 uA, detector and bleed 0.13 uA) |
| lw_ctl | 0.04 nA |
| lw_core | 0.014 nA |
| lw_sh | 0.03 pA |
| total | 11.96 uA |

### Sequencer counts

At a 1 MHz clock, a settle count of 8 covers the core's wake-up in a refresh at every corner with the margin that the refresh_margin row prints. The first sample after a wake-up must remove the buffer's offset that the coarse path leaves on the capacitor, so give it about four time constants, 50 cycles. A refresh only tops up the droop and the steps, and the same count serves it. The droop at ff, 85 C allows a far longer period than 1 ms, so the recommended period of 1,000 cycles is set by the refresh steps and the glitch of a refresh, not by the droop.
