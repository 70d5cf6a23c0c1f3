# Design failures

Each entry records a failure met while designing lampwake, its cause and its fix. Every figure here is a schematic figure. A block-level figure comes from a scratch schematic simulation of that block alone, a run outside the project whose deck is not kept. A whole-macro figure names the project bench run that made it.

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

The noise bench stopped with "too many iterations without convergence" in the operating point of the noise analysis, although the preceding operating point had converged. With an AC value on the AVDD source, which the noise analysis names as its input, the analysis ran at every corner. The cause inside ngspice was not investigated further. Note that the noise analysis solves its own operating point, while the live-cell check reads the operating point solved just before it, so a noise analysis that landed on the dead cell would not be caught. The noise row is a stretch row and gates nothing.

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

## Power-down missed after DVDD is lost

lw_ctl sees PD as asserted only once leakage has charged its DVDD detector node. In a scratch schematic simulation of lw_ctl in which DVDD fell while AVDD stayed up, pd_h rose within 20 ms at ff_hot but not at tt or ss_cold. A missing DVDD at power-up is detected at every corner, through the coupling capacitor. The case is still open and is listed in the pending list.

## Fault patch out of date

After reasons were added beside the devices of lw_bias, the planted fault cut_startup no longer applied, because its context lines had changed, and the sign-off run on a fresh clone stopped with an error in its faults check. Both fault patches were made again from the current circuits, and both now apply without fuzz.
