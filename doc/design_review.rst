Design review
=============

The plan of lampwake was reviewed by reading it against the specification before any circuit was designed. The table below keeps each failing case that the review found, its severity, the fix that the design carries, the row or run that covers it, and the current result. A second reading of the plan added cases 11 to 13. Results are schematic figures from the CI run of ``.ci/run`` on a clean clone of commit b0f5c46, at the worst corner of the row, unless the entry says otherwise. A scratch schematic simulation is a run of one block alone outside the project, whose deck is not kept.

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
     - A lag detector in lw_buf drives a separate output pull-up whenever VREF lags vref_core, giving about 30 uA at ss_cold in a scratch schematic simulation of lw_buf.
     - wake_time at every corner and both temperature ends
     - met, 6.09 us at most
   * - 2
     - The kit draws a 10 % IS sigma for every npn13G2 instance whatever its Nx, so one unit per centroid position leaves about 25 mV of untrimmed sigma.
     - fatal
     - Q1 is 16 and Q2 is 128 separate Nx=1 instances, the trim LSB is 460 ohm, and the amplifier input pair is 100 um2 a side.
     - vref_trimmed_mismatch, trim_reach_mismatch
     - met, 1.13 mV and 24 codes of margin at worst over 10 samples
   * - 3
     - A start-up released on a vbase threshold can leave the cell parked at -20 C with less signal than the amplifier offset.
     - fatal
     - lw_bias releases the start current only when the mirrored sense current of two extra npn units passes about 75 nA. The start current enters the amplifier's folding node, so it drives vref_core up whatever the offset.
     - startup_cold_mismatch, and the planted fault cut_startup
     - met, 1.1905 V at worst over 10 samples at ss_cold, and the fault is caught
   * - 4
     - The npn13G2 card's TNF puts V0 near 1.065 V, so a divider sized for 1.11 V needs many codes and leaves a large TC.
     - serious
     - V0 was found by the R2 sweep (``make v0``) and the divider set to R4/R5 = 0.1270.
     - tc_trimmed, trim_reach, function_tt, and the V0 record in the design notes
     - met, 10.9 ppm/C and 30 codes of margin at worst
   * - 5
     - A buffer that follows the base node would give 1.06 to 1.12 V.
     - serious
     - lw_buf follows vref_core, the amplifier output.
     - function_tt, function
     - met, 1.2006 V at tt
   * - 6
     - Trim switches with gates at AVDD change their Ron with the supply and move VREF by more than the line limit.
     - serious
     - Every switch has at most 27 ohm at ss, 85 C, 2.7 V in a scratch schematic simulation of lw_trim.
     - line_regulation, worst of codes 16, 32 and 47
     - met, 0.062 mV at worst
   * - 7
     - A Miller capacitor to vref_core passes AVDD ripple across the output PMOS above the dominant pole.
     - serious
     - The Miller capacitor returns to the source of the output-side NMOS cascode. Returning it to the upper folding node, as first planned, gave 32 dB at 10 kHz in a scratch schematic simulation of the core alone.
     - psrr
     - met, 57.5 dB at worst
   * - 8
     - A vcas from lw_bias rises before the core runs and lets VCE reach about 1.5 V at each wake-up.
     - serious
     - vcas comes from a PMOS follower of vbase inside lw_core and sits at AVSS in power-down.
     - npn_vce, npn_vce_wake, npn_vce_ramp
     - met, 0.83 V at worst in any transient
   * - 9
     - The trim procedure rejected one slope sign, accepted a garbled pair and never checked its result.
     - minor
     - Signed slope, a magnitude window of 0.1 to 3 times nominal, and an error for a final reading more than 1.5 codes off.
     - trim tests in ``make unit``
     - 64 passed, 0 failed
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
     - met, 3.5 nA at ff_hot
   * - 12
     - VCE is limited only in a DC sweep, and trapped collector charge in power-down could exceed 1.2 V.
     - serious
     - NMOS switches discharge every npn collector in power-down. Two rows of the project hold the largest transient VCE to 1.2 V over the wake bench (release, assertion, release) and over both AVDD ramps. With the switches removed, VCE stayed at 0.81 V (schematic, wake bench at ss_cold on a copy without the switches, a run outside CI), so trapped charge alone did not break the limit in this design.
     - npn_vce_wake, npn_vce_ramp
     - met, 0.83 V and 0.78 V at worst
   * - 13
     - The sequencer latches TRIM only while the macro sleeps, so a trim procedure that writes the second code while the macro stays awake reads the first code twice and fails every part.
     - serious
     - Not built yet. The rule for each trim reading (drop the request, write the code, request again, wait for READY, read) is written into the pending entry of lampwake_seq.
     - the logic bench, once built
     - open, listed in the pending list
