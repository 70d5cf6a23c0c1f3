# Design failures

Each entry records a failure met while designing lampwake, its cause and its fix. Block-level figures come from scratch schematic simulations of the block alone, which are not kept in the project. Whole-macro figures come from the project's benches.

## Core PSRR with the Miller capacitor on the folding node

The first error amplifier returned its Miller capacitor to the upper folding node. AVDD ripple then reached vref_core through the folding sources, and the core alone gave 32 dB of rejection at 10 kHz (scratch simulation of lw_core, tt). The capacitor now returns to the source of the output-side NMOS cascode, a node referred to AVSS, which gave 60.5 dB in the same simulation and 57.5 dB for the whole macro at ss_cold in the psrr bench.

## Slow core wake-up from the folding nodes

On PD release the amplifier's tail current pulled the discharged folding nodes down, and the output stage took 14 us to recover (scratch simulation of lw_core, ss_cold). The folding nodes are now held at AVDD in power-down, and the tail gate comes up through an RC of about 0.5 us, so the core settles in about 3.4 us.

## Buffer overshoot after the wake boost

The first wake boost kept sourcing until VREF reached vref_core, so the charge still in flight overshot by 10 to 40 mV (scratch simulation of lw_buf). A 54 fF capacitor from the buffer's feedback input to the lag detector now ends the boost early, and no overshoot remains. A replica hold also keeps the detector node just below turn-on, which removed the delay while that node charged by about 0.4 V.

## Timestep too small in the wake bench

The whole-macro wake bench at tt and 27 C stopped at 3.7 us with "timestep too small" in a Q1 unit, while the runs at -20 and 85 C passed. The default absolute current tolerance of 1 pA is coarse beside the nanoamp currents of the start-up and of power-down. The wake and ramp benches now set abstol to 1e-14 and chgtol to 1e-16, and every corner runs.

## Power-down operating point at ss, -20 C

At ss_cold every kind of stepping failed on the power-down operating point, and ngspice fell back to its transient operating point. The first wake-up then started from an unsettled state, and the power-down current read 1.38 nA instead of 0.047 nA. The wake and ramp benches now shunt every node with 1e14 ohm, which adds at most a few tens of picoamps and lets the operating point converge at every corner.

## Noise analysis without an AC source

The noise bench stopped with "too many iterations without convergence" in the operating point of the noise analysis, although the preceding operating point had converged. With an AC value on the AVDD source, which the noise analysis names as its input, the analysis ran at every corner. The cause inside ngspice was not investigated further.

## Trim bench stopped on a recovered warning

The trim bench treated a "singular matrix" warning as a failure, although gmin stepping then converged and the cell was live. The bench now fails only on errors, aborted analyses and timestep failures, and it still fails on a dead cell or a missing reading.

## Blocks hidden from the sign-off netlist

The first top level used loop-open variants of the core and the buffer, while the sign-off configuration listed the closed wrappers. The sign-off netlist then held no core or buffer at all, and the line bench failed with an unknown subcircuit. The listed cells lw_core and lw_buf now carry the probe pins themselves (divider_top and feedback), and the top level closes both loops.

## Wake figures lost to one failed measure

With the output gate left floating in power-down, VREF never settled after the second release, and the wake bench's figure script stopped at the settling measure. The power-down current, the figure that shows the fault, was then never printed. The script now prints each wake figure on its own and states why a figure is missing, so a missing figure still fails its row while the others are judged.
