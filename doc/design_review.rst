Design review
=============

The plan of lampwake was reviewed by reading it against the specification before any circuit was designed. The table below keeps each failing case that the review found, its severity, the fix that the design carries, the row or run that covers it, and the current result. A second reading of the plan added cases 11 to 13, the work that repaired the wake-up, detected a lost DVDD and drew the core added cases 14 to 26, the work that added the model, the sequencer and the datasheet added cases 27 to 31, the work on the buffer's output stage and the kick's hand-over added cases 32 to 36, and the hold mode added cases 37 to 50. Results of cases 1 to 36 come from the CI run of ``.ci/run`` on a clean clone of commit ae46528, before the hold mode, and those of cases 37 to 50 from the CI run on a clean clone of commit 9c442c3, at the worst corner of the row, with the core simulated from its extracted layout and the other blocks from their schematics, unless the entry says otherwise. A scratch simulation is a run outside the project whose deck is not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - A folded cascode sources no more than its folding current, so an adaptive tail alone cannot slew 1.2 V into 20 pF in time at ss, -20 C, where the bias runs at 0.6 to 0.8 of nominal.
     - fatal
     - A lag detector in lw_buf charges the follower's gate whenever VREF lags vref_core, so the follower, not the folded cascode, charges the load (case 33).
     - wake_time at every corner and both temperature ends
     - met, 5.37 us at most
   * - 2
     - The kit draws a 10 % IS sigma for every npn13G2 instance whatever its Nx, so one unit per centroid position leaves about 25 mV of untrimmed sigma.
     - fatal
     - Q1 is 16 and Q2 is 128 separate Nx=1 instances, the trim LSB is 460 ohm, and the amplifier input pair is 100 um2 a side.
     - vref_trimmed_mismatch, trim_reach_mismatch
     - met, 0.98 mV and 18 codes of margin at worst over 10 samples
   * - 3
     - A start-up released on a vbase threshold can leave the cell parked at -20 C with less signal than the amplifier offset.
     - fatal
     - lw_bias releases the start current only when the mirrored sense current of two extra npn units passes about 90 nA, 36 % of their 250 nA. The start current enters the amplifier's folding node, so it drives vref_core up whatever the offset.
     - startup_cold_mismatch, and the planted fault cut_startup
     - met, 1.1792 to 1.2209 V over 10 samples at ss_cold, and the fault is caught by wake_time (case 22)
   * - 4
     - The npn13G2 card's TNF puts V0 near 1.065 V, so a divider sized for 1.11 V needs many codes and leaves a large TC.
     - serious
     - V0 was found by the R2 sweep (``make v0``) and the divider set to R4/R5 = 8/63 = 0.1270.
     - tc_trimmed, trim_reach, function_tt, and the V0 record in the design notes
     - met, 9.4 ppm/C and 29 codes of margin at worst
   * - 5
     - A buffer that follows the base node would give 1.06 to 1.12 V.
     - serious
     - lw_buf follows vref_core, the amplifier output.
     - function_tt, function
     - met, 1.2007 V at tt
   * - 6
     - Trim switches with gates at AVDD change their Ron with the supply and move VREF by more than the line limit.
     - serious
     - Every switch has at most 27 ohm at ss, 85 C, 2.7 V in a scratch schematic simulation of lw_trim.
     - line_regulation, worst of codes 16, 32 and 47
     - met, 0.060 mV at worst
   * - 7
     - A Miller capacitor to vref_core passes AVDD ripple across the output PMOS above the dominant pole.
     - serious
     - The Miller capacitor returns to the source of the output-side NMOS cascode. Returning it to the upper folding node, as first planned, gave 32 dB at 10 kHz in a scratch schematic simulation of the core alone.
     - psrr
     - met, 51.1 dB at worst
   * - 8
     - A vcas from lw_bias rises before the core runs and lets VCE reach about 1.5 V at each wake-up.
     - serious
     - vcas comes from a PMOS follower of vbase inside lw_core and sits at AVSS in power-down.
     - npn_vce, npn_vce_wake, npn_vce_ramp
     - met, 0.82 V at worst in any transient
   * - 9
     - The trim procedure rejected one slope sign, accepted a garbled pair and never checked its result.
     - minor
     - Signed slope, a magnitude window of 0.1 to 3 times nominal, and an error for a final reading more than 1.5 codes off.
     - trim tests in ``make unit``
     - met, 312 unit tests passed and 0 failed
   * - 10
     - A DC or AC deck can converge on the dead cell and report perfect line regulation.
     - serious
     - Every DC and AC deck and the trim bench check the collector current against 2 uA within 50 % and print no figure for a dead cell.
     - line_regulation, psrr, pm_core, pm_buffer, noise, the trim rows
     - met, every run found a live cell
   * - 11
     - The gate of the amplifier's output PMOS has no defined level in power-down, and no bench puts a running macro to sleep.
     - serious
     - A PMOS pulls that gate to AVDD in power-down. The wake bench releases PD, asserts it after a running state, measures the power-down current in that sleep, and releases PD again. With the pull-up removed, as the planted fault does, the sleep current was 415 uA (schematic, wake bench at ff_hot on a copy with the pull-up removed, a run outside CI).
     - pd_current, and the planted fault float_output_gate
     - met, 3.4 nA at ff_hot. The fault now fails overshoot instead (case 22)
   * - 12
     - VCE is limited only in a DC sweep, and trapped collector charge in power-down could exceed 1.2 V.
     - serious
     - NMOS switches discharge every npn collector in power-down. Two rows of the project hold the largest transient VCE to 1.2 V over the wake bench (release, assertion, release) and over both AVDD ramps. With the switches removed, VCE stayed at 0.81 V (schematic, wake bench at ss_cold on a copy without the switches, a run outside CI), so trapped charge alone did not break the limit in this design.
     - npn_vce_wake, npn_vce_ramp
     - met, 0.82 V and 0.81 V at worst
   * - 13
     - The sequencer latches TRIM only while the macro sleeps, so a trim procedure that writes the second code while the macro stays awake reads the first code twice and fails every part.
     - serious
     - Every trim reading drops the request, writes the code, requests again, waits for READY and then reads (trim::read_in_sequence). The trim bench reads the macro through a stand-in of the sequencer that latches the code only while asleep, and the logic bench trims the model through lampwake_seq itself. A unit test gives the procedure a macro that ignores a code written while awake, and a careless reader that skips the request drop fails it.
     - logic_bench, the trim rows, and the trim tests in ``make unit``
     - met, 0 failed checks in logic_bench, which trims the model to its nearest code through lampwake_seq, and the trim rows as in case 2
   * - 14
     - Every wake-up overshot, VREF peaking at 1.30 to 1.45 V. The start-up kick outlived the point where the cell came alive, and while it lasts it holds vref_core about 100 mV high.
     - serious
     - A 78 nA bleed biases the sense diode within about 0.6 us of a release, the detector copies the sense current four times over, its node shunts the kick directly, and a clamp holds the kick gate at AVSS once released.
     - project row overshoot, every corner and temperature end
     - met, 0.28 mV at worst (ff_hot, 85 C), wake time 2.09 to 5.37 us
   * - 15
     - After a run, nodes that power-down left floating differed from one sleep to the next. The buffer's mirror source rose to 3.5 V over a 20 us sleep, and the second wake-up overshot by 45 mV where the first did not.
     - serious
     - Power-down switches define the amplifier's mirror and both plates of its Miller capacitor, the buffer's mirror sources, folding nodes and tails, and the start-up feed.
     - overshoot, which the wake bench takes over a release from power-up and a release after a run
     - met, both wake-ups alike in every run
   * - 16
     - The 560 kohm divider in rsil carried about 4 pF of its own capacitance. Charging it through R4 held vref_core high for microseconds, and VREF overshot by up to 78 mV at ff_hot, 85 C.
     - serious
     - The divider is rppd, 8 and 63 units of one length, with about 0.1 pF.
     - overshoot, tc_trimmed and the trim rows
     - met, with tc_trimmed at 9.4 ppm/C
   * - 17
     - At PD release the buffer lifted VREF to 0.4 to 0.6 V before vref_core had moved (a false boost).
     - minor
     - The lag detector is held off until vcn, the buffer's slowest bias node, passes an NMOS threshold. The first boost still ends about 0.1 us late at ss_cold, so VREF leads vref_core by up to 0.2 V near 0.5 V, far below its final value.
     - the wake waveform at each corner, and overshoot
     - met as far as the wake waveforms at tt, ss_cold and ff_hot show. The late end of the first boost remains and is described in the design failures
   * - 18
     - After the macro has run, a DVDD that falls while AVDD stays up was seen only through leakage, so PD did not read as high at tt or ss_cold.
     - serious
     - lw_bias sources 36 to 60 nA into the DVDD detector node while the macro is awake, and a falling DVDD forces the PD latch.
     - project row dvdd_loss at every corner and temperature end
     - met, 3.05 us at worst (ss_cold, -20 C)
   * - 19
     - With DVDD missing at power-up, the trim level shifters sat near mid-rail and drew 0.2 to 0.8 mA.
     - serious
     - The trim latches take the DVDD detector node as their force input.
     - project row dvdd_missing_current at every corner and temperature end
     - met, 2.7 nA at worst (ff_hot, 85 C)
   * - 20
     - The noise bench checked the cell on an operating point solved before the noise analysis, which solves its own.
     - minor
     - The bench reads the collector currents from the device states that the noise analysis leaves. In a scratch run with PD asserted between the two, the old check passed a dead cell and the new one read 1.5e-22 A.
     - noise
     - met, live cell in every noise run, 42.6 uVrms at worst (stretch)
   * - 21
     - The review of case 3 asked for a wake-up at ss, -20 C with the amplifier offset at +3 and -3 sigma.
     - fatal if it parks
     - The offset sigma is 1.36 mV (400-sample mismatch run of lw_ea alone at ss, -20 C, 1.27 mV by hand from the kit's parameters), so the runs used +4.08 mV and -4.08 mV in series with the non-inverting input, at -20 C and 85 C.
     - recorded runs in the design notes
     - met, VREF 1.1925 to 1.2179 V with no parking (extracted core with the tapered kick and the follower buffer, runs recorded in the design notes)
   * - 22
     - Once lw_core is drawn, benches simulate its extracted netlist, so a fault patched into the core's schematic alone no longer reaches the simulation. With the power-down nodes defined, the floating output gate also no longer raised the sleep current (4.97 nA), and the cut start-up no longer failed function_tt, because the cell starts late without it.
     - serious
     - float_output_gate patches layout/lw_core.py as well and rebuilds the extracted netlist, and is held to overshoot, which it fails by 1.1 to 1.5 V. cut_startup is held to wake_time, which it fails with 18.7 us. The layout fault trim_ties_missing removes the trim row's substrate ties and fails lu_b.
     - the faults check of both configurations
     - met, each of the three faults fails its row
   * - 23
     - signoff writes each extracted npn13G2 with the kit's default selft=1, and 2,900 extracted capacitors under 0.1 fF slowed the core bench from 16 s to about 16 minutes.
     - serious
     - layout/extracted.tcl writes the simulation netlist from Magic's extraction with selft=0 on every unit and without the capacitors under 0.1 fF (74 fF of 5,814 fF), and refuses a unit without selft=0. Its tests cover a known case, a unit without selft=0, and garbled or missing input.
     - make unit, and every bench of both configurations
     - met, every bench ran on the project netlist, and the CI run took 25 min 44 s
   * - 24
     - DC decks landed on false operating points after ngspice fell back to a transient solution. The line sweep started at VREF 1.77 V at ff_hot, and a trim mismatch sample read 96 ppm/C.
     - serious
     - Every bench fails on that fallback. The trim bench solves one operating point a temperature, and the line bench steps AVDD in time from power-down.
     - line_regulation, npn_vce, the trim rows
     - met, no bench fell back to a transient operating point in the CI run
   * - 25
     - On the extracted core the kick ended 0.2 us late at ff, -20 C, and VREF overshot by 33 mV.
     - serious
     - The detector's 4:1 copy of the sense current, under case 14.
     - overshoot at ff_hot, -20 C
     - met, 0.13 mV at ff_hot, -20 C
   * - 26
     - The corner crossings (ss at -20 C and 3.6 V, ff at 85 C and 2.7 V, ss with bcs passives, ff with wcs passives) had not been run.
     - serious
     - Every block's benches were run at six crossing points outside CI (`make crossings`). No block stopped working and no figure missed its limit, so no project row was added.
     - the crossings table in the design notes
     - met at every crossing, schematic, `make crossings` on the circuits of commit a691110
   * - 27
     - The model's wake-up, built as a start-up delay plus the core's settling plus the buffer's slew, over-predicts the macro by more than half once the wake-up is near 3 us, because the buffer follows vref_core while it is still rising.
     - serious
     - The model steps vref_core's rise (delay, kick slew, dip and loop time constant) and VREF as the buffer's slew-limited first-order response to it in its own 10 ns loop. The model bench measures each of these from block simulations at the same corner.
     - model_wake at every corner
     - met, 2.18 % at tt, 1.69 % at ss_cold and 2.69 % at ff_hot (model against extracted core)
   * - 28
     - READY rises after a counted delay, while the transistors' wake-up moves with corner and temperature, and model_wake never runs at 85 C or -20 C.
     - serious
     - The ready deck co-simulates lampwake_seq in Icarus with the whole macro in ngspice, PD driven through 1 kohm, at every corner and both temperature ends. The datasheet recommends a 1 MHz clock and a READY count of 8.
     - project row ready_margin
     - met, 2.63 us at worst (ss_cold, -20 C), READY 8 us after PD falls against a wake-up of 5.37 us (extracted core with lampwake_seq in Icarus)
   * - 29
     - A circuit slip that only slows the wake-up, such as a halved buffer tail, would fail no row, because the wake-up stays under 10 us and the model, measured from the same circuit, follows it.
     - minor
     - The planted circuit fault trim_segment_half draws segment 5 of the trim with half its units, in the schematic and in the drawn core, which moves VREF at code 32 by about 36 mV and shows in the model's vref_27_v.
     - the faults check, trim_segment_half held to function_tt
     - met, the fault reads 1.16495 V at tt against 1.188 to 1.212 V (extracted core of the patched copy)
   * - 30
     - The co-simulation bridge read the clock as unknown between two thresholds and counted an extra edge, and d_cosim held PD low before its first event.
     - serious
     - One threshold at half of DVDD on every input bridge, and PD held high as an initial condition.
     - project row ready_margin
     - met, READY 8 us after PD falls in every run of the ready deck (extracted core with lampwake_seq in Icarus)
   * - 31
     - About 0.45 us after PD falls, the buffer's boost lifts VREF to 0.25 to 0.60 V for about 0.6 us while vref_core is near 0.1 V, and VREF then sags by up to 51 mV before the main rise (extracted core, `make sweeps` at tt into 50 and 5 pF, and 5.8 to 51 mV in a scratch run of the wake bench with its new dip figure on that buffer).
     - serious
     - The boost charges the follower's gate, the lag detector compares vref_core with a replica of the follower, and a clamp holds VREF at AVSS until the buffer's bias has settled.
     - project row wake_dip at every corner and temperature end, with the wake waveform at each corner
     - met, VREF stays at 0 V for 0.65 to 1.45 us and then rises without a step, falling by at most 1.02 mV below its running maximum (ff_hot, -20 C)
   * - 32
     - The buffer drove VREF straight from its folded-cascode OTA, whose closed-loop output resistance is 1/gm of its input pair, about 16 kohm. VREF moved by 19 to 26 mV for 1 uA drawn or pushed in and by 32 to 50 mV for 10 uA drawn (extracted core, a scratch run at the mid code into 20 pF).
     - serious
     - An NMOS source follower drives VREF, so the load current comes from the follower, and the loop holds VREF to the OTA's gain. Five 1 uA sink units under the follower take a microamp pushed in at every corner.
     - project rows load_source, load_sink and load_step, and the planted fault sink_single_unit
     - met, 0.93 uV for 10 uA drawn, 0.18 uV for 1 uA pushed in and 2.09 us to 1 mV after a 10 uA step at worst. The fault, a sink drawn 1:1, fails load_source with 14.8 to 17.6 mV
   * - 33
     - An output stage behind the OTA puts the loop's dominant pole on a node of about 0.2 pF. A Miller capacitor sized for the old input gm would be about 49 pF and slew at about 0.1 V/us, and the boost must then drive the new stage.
     - serious
     - The OTA's tail falls to 1.5 uA, so a 4.5 pF capacitor on the follower's gate sets the dominant pole, with a 33 kohm zero resistor near the follower's pole at 50 pF. The boost charges that capacitor directly. A PMOS common-source stage with indirect compensation was rejected, because its local loop kept only 9 to 27 deg over 5 to 50 pF in a small-signal model (design notes).
     - pm_buffer, project row pm_buffer_loaded, wake_time
     - met, 61.3 deg without load and 78.9 deg with 10 uA drawn at worst (ff_hot, 50 pF), and wake time 5.37 us at most
   * - 34
     - An inner loop of an output stage, such as a class-AB pair or a flipped voltage follower, is a feedback amplifier of its own and can ring with 5 to 50 pF while the outer loop looks stable.
     - serious
     - The source follower has no loop of its own, so the buffer has one loop, broken by the Tian probe at its feedback pin. The stab bench judges it at 5, 20 and 50 pF with no load and with 10 uA drawn.
     - pm_buffer, project row pm_buffer_loaded
     - met, 9 of 9 margins at least 61.3 deg without load and 78.9 deg with 10 uA drawn
   * - 35
     - vref_core fell by 57 to 76 mV after the start-up kick ended, because the kick left the amplifier slewing with its output gate floating, and a buffer that sinks follows that fall.
     - serious
     - lw_bias fades the kick out as the sense current rises, sinking twelve times that current from the start pin, so the kick has ended before the detector releases. A quarter of the amplifier bias is added while the cell is still off, to keep the wake-up as fast.
     - project row wake_dip, overshoot, startup_cold_mismatch, the offset runs of case 21
     - met, vref_core falls by at most 0.15 mV after the kick at every corner except ff_hot, 85 C, where its loop overshoots by 7.2 mV and falls back by 5.3 mV (scratch runs of the model bench's core deck). VREF falls by at most 1.02 mV
   * - 36
     - A 0.6 to 0.9 V step of AVDD in 1 us moves VREF by 24.5 to 37.2 mV through vref_core, and a 10 uA load step with 10 ns edges moves it by 21.6 to 24.4 mV before the loop recovers (extracted core, `make sweeps`).
     - moderate
     - None for the AVDD step, whose path is the core's and is kept as it is. The load step is limited by the load capacitance and the loop bandwidth, and VREF recovers to 1 mV within 2.1 us. The datasheet states both.
     - load_step, and the step sweep of ``make sweeps``
     - open for the AVDD step, documented in the datasheet
   * - 37
     - A hold capacitor of 10 to 20 pF on vref_core through a switch of 5 to 12 kohm puts a pole at 0.2 to 0.9 MHz on the amplifier's 2 uA output, near the core loop's crossover, so the phase margin falls to about 10 to 35 deg while the switch is closed.
     - fatal
     - The fine path of lw_sh connects the capacitor through 1 Mohm of rhigh, so the amplifier sees a resistive load above 16 kHz. The planted fault short_isolation leaves the resistance out.
     - project row pm_core_sample at every corner and both temperature ends, and the fault short_isolation
     - met, 66.7 deg at worst (ff_hot, 85 C), and the fault short_isolation fails it with 45.0 deg at ff_hot, 85 C in the same run
   * - 38
     - With one switch between vref_core and the buffer's input, a wake-up either follows an empty capacitor or charges 10 pF from the amplifier's 2 uA, 6 to 12 us more.
     - serious
     - Until the first sample the buffer's input takes vref_core directly and the capacitor follows VREF through the coarse path. SAMPLE then tops up only the remainder from vref_core.
     - wake_time, ready_margin, project row hold_step
     - met, wake-up at most 5.26 us and the hold step at most 0.133 mV
   * - 39
     - A held-noise target of 30 uVrms is below the noise that the held VREF must carry, because a refresh of 1 kHz passes the core's 0.1 to 10 Hz noise unchanged, 36 to 42 uVrms awake.
     - serious
     - The held noise is estimated as the awake in-band noise from .noise plus the in-band share of the sampled kT/C at the recommended period, and held to 50 uVrms.
     - project row hold_noise
     - met, 45.7 uVrms at most, estimated
   * - 40
     - The plan's droop budget of 20 fA was a thousand times too tight. 1 mV in 1 ms on 10 pF allows 10 pA, so the switches can be sized from their simulated leakage and injection.
     - minor
     - The switches next to the hold node are T switches whose middle node sits at VREF while open. The coarse switch's PMOS well was moved from AVDD to VREF after it leaked 2.9 pA at ff, 85 C.
     - project rows hold_droop and hold_step, and bench/sh.sp at ff_hot
     - met, droop at most 0.053 mV in 1 ms and hold step at most 0.133 mV
   * - 41
     - A HOLD that is high when PD is released, or while AVDD ramps, holds the 0 V that power-down left on the capacitor.
     - serious
     - Two latches in lw_ctl arm the hold only after SAMPLE has fallen after a sample, PD clears them, and they power up cleared.
     - project rows wake_hold_high, hold_after_wake and supply_ramp_hold
     - met, wake-up with HOLD high 5.22 us at most, a hold started by the first sample -0.132 mV at most, and supply_ramp_hold 8.3e-08 % at most
   * - 42
     - A core that sleeps on its power-down clamps alone still receives about 1 uA into bias_ea and about 1 uA of start current, so the hold current reaches about 14.4 uA.
     - minor
     - Series switches cut the amplifier's and the start-up's feeds at their sources while the core sleeps, and the start-up's enable is forced off.
     - project row hold_current
     - met, 11.96 uA at tt, 27 C
   * - 43
     - At a refresh period of 1 ms the droop alone could fill the refresh step's 1 mV before any injection.
     - minor
     - The recommended period comes from the droop measured at ff, 85 C.
     - project rows refresh_step and hold_droop
     - met, refresh step at most 0.498 mV at the 1 ms period, droop -0.053 mV in 1 ms at ff_hot, 85 C
   * - 44
     - The detect node of the start-up fell as the core went to sleep, reached vn through the threshold sinks' drains and moved the buffer's bias, so VREF moved by 1.5 mV at each hold.
     - serious
     - The threshold sinks hang below a cascode on bias_ea.
     - project row hold_step
     - met, hold step at most 0.133 mV
   * - 45
     - When a refresh wakes the core, the start and boost feeds of lw_bias swing by about 2.5 V and couple into vp, so VREF moves by up to 0.94 mV for about 3 us while READY is high.
     - moderate
     - None built. An own copy of vp for the core's feeds held VREF within 0.2 mV but stopped the stability bench's operating point at ss, -20 C, and was reverted. The glitch stays inside the 2 mV band that READY promises, and the datasheet tells you to convert outside a refresh where you need better than 1 mV.
     - project row refresh_departure, which holds VREF within 2 mV from HOLD falling to the next hold
     - met, 0.94 mV at most (ff_hot, 85 C), the glitch itself open and documented in doc/failures.md
   * - 46
     - A sequencer that connects the capacitor before the core has settled, or raises HOLD in the same edge as it drops SAMPLE, loads the capacitor with an unsettled vref_core.
     - serious
     - lampwake_seq drops SAMPLE one edge before HOLD rises and waits the settle count after HOLD falls. The READY deck co-simulates a hold and its refresh at every corner and both temperature ends. The planted fault refresh_early raises SAMPLE one cycle early.
     - logic_bench, project row refresh_margin, and the fault refresh_early
     - met, logic_bench 0 failed checks, refresh_margin 3.54 us at worst, and the fault refresh_early fails logic_bench with 5 checks
   * - 47
     - When SAMPLE falls while HOLD is already high, the hold arms and the core sleeps in the same moment. The direct switch and the hold switch conducted together for 10 to 18 ns, and the collapsing vref_core pulled the hold node down, so VREF dipped by 0.6 to 2.6 mV.
     - moderate
     - lw_ctl drives the hold switch's line from the direct switch's line, so the hold switch closes only after the direct switch has opened, and the core's sleep gate takes the hold switch's line, so the core sleeps only after that.
     - project rows hold_after_wake and hold_arm_departure
     - met, the hold step -0.132 mV and the largest departure -0.41 mV at ff_hot, 85 C
   * - 48
     - A hold that is only judged with no load and a quiet supply says nothing of the ADC's own use, which draws current from VREF and sees AVDD move while the core sleeps.
     - moderate
     - The hold bench's second hold draws 10 uA for 10 us and then steps AVDD to 2.7 and to 3.6 V in 1 us. The hold node moves with both through its switches' gate capacitance and comes back when they do.
     - project rows hold_load and hold_line, and the printed largest departure during the AVDD steps
     - met, 0.164 mV with 10 uA drawn and 0.575 mV from 2.7 to 3.6 V at ff_hot, 85 C, and at most 5.7 mV during the steps, against 25 to 37 mV awake in the step sweep of ``make sweeps`` (extracted core)
   * - 49
     - A user who raises SAMPLE before HOLD falls connects the capacitor to a core that is still waking, because the fine path takes only SAMPLE and the core's awake line.
     - serious
     - None built. lampwake_seq raises SAMPLE only after its settle count, and the datasheet forbids the order.
     - scratch runs of the mode-change deck with SAMPLE raised 4 us before HOLD falls, and the open item sample_before_refresh in signoff/pending
     - open, VREF falls by 103 to 119 mV (tt, 85 C, ss_cold, -20 C and ff_hot, 85 C, extracted core)
   * - 50
     - A user who holds SAMPLE high through a PD release takes the first sample from the 0 V of power-down through 1 Mohm, because the coarse path tracks VREF only while SAMPLE is low.
     - serious
     - None built. lampwake_seq raises SAMPLE only with READY, and the datasheet forbids the order.
     - scratch runs of the mode-change deck with SAMPLE high through a release and a 10 us sample, and the open item sample_at_release in signoff/pending
     - open, the hold serves 0.69 V at tt, 85 C and 0.43 V at ss_cold, -20 C (extracted core)

