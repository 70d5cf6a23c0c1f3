# Design notes

## Zero-TC cell voltage

The divider ratio of the core depends on the zero-TC voltage V0 of the plain Brokaw cell on this kit, so V0 was found before the divider was sized. You can repeat the run with `make v0`. It builds the cell at the typical corner with the divider shorted, sweeps R2 at a collector current of about 2 uA, and reports the R2 at which dVBG/dT is zero at 27 C.

| Quantity | Result | Source |
|---|---|---|
| V0 | 1.0648 V | schematic, `make v0` (bench/v0_sweep.sp), tt |
| R2 at zero TC | 104.8 kohm | same run |
| R1 | 27.0 kohm | VT ln 8 at 2 uA |
| R4/R5 | 0.1270 | 1.200/V0 - 1 |
| R5 | 560 kohm | 2 uA of divider current |
| R4 | 71.1 kohm | R5 times the ratio |

The result agrees with the hand estimate of about 1.065 V from the npn13G2 card's TNF. Trimming the cell to 1.200 V by PTAT alone would leave a large TC, which is why the amplifier output drives a divider whose tap is the base node.

## Trim step

The R2 trim has six binary rsil segments with an LSB of 460 ohm at the ground end of R2. The step measured at codes 16 and 48 in a scratch schematic simulation of the core alone is 2.33 mV a code at tt, 1.94 mV at ss_cold and 2.82 mV at ff_hot (schematic). The trim bench of the whole macro read 1.16466 V at code 16 and 1.23636 V at code 48 at tt, a step of 2.24 mV (schematic, `signoff sim signoff/lampwake.toml trim --corner tt`). The trim procedure uses 2.33 mV a code as its nominal slope, and its window of 0.1 to 3 times nominal covers every corner.
