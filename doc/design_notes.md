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

The design review asked for a wake-up at ss, -20 C with the error amplifier's input offset at plus and minus 3 sigma. The offset sigma is 1.36 mV from a 400-sample mismatch run of lw_ea alone at ss, -20 C, and 1.27 mV by hand from the kit's mismatch parameters (input pair 0.99 mV, folding sources 0.72 mV, mirror 0.31 mV). A voltage source of plus or minus 4.08 mV was put in series with the amplifier's non-inverting input, at the gates of its four input fingers in the extracted netlist, in scratch copies of the wake deck of `signoff sim signoff/lampwake.toml wake --corner ss_cold --samples 0` (extracted core, with the tapered start-up kick). Both wake-ups of each run reached their final value without parking, VREF moved by about 2.8 mV per mV of offset, and vref_core fell by at most 0.07 mV below its running maximum once it had passed 0.3 V. The wake time is that of the second wake-up.

| Temperature | Offset | Final VREF | Wake time | Overshoot |
|---|---|---|---|---|
| -20 C | 0 | 1.20415 V | 5.25 us | 0.00 mV |
| -20 C | +4.08 mV | 1.21554 V | 5.23 us | 0.00 mV |
| -20 C | -4.08 mV | 1.19247 V | 5.26 us | 0.00 mV |
| 85 C | 0 | 1.20648 V | 4.69 us | 0.00 mV |
| 85 C | +4.08 mV | 1.21793 V | 4.68 us | 0.00 mV |
| 85 C | -4.08 mV | 1.19482 V | 4.69 us | 0.00 mV |
