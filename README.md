# lampwake

lampwake is a duty-cycled 1.200 V bandgap reference, delivered as a hard macro for IHP SG13G2. It wakes from power-down to within 2 mV of its final value in less than 10 us, so a sensor ADC can switch it off between conversion bursts. It runs from 2.7 to 3.6 V over -20 to 85 C and drives 5 to 50 pF.

The core is an npn13G2 Brokaw cell at a 1:8 emitter ratio with rsil resistors and sg13_hv cascodes. Its two-stage error amplifier drives a divider whose tap is the base node, because the zero-TC cell voltage on this kit is 1.065 V. A folded-cascode follower buffers the amplifier output into the load. While VREF lags the core's output by more than about 30 to 50 mV, a lag detector in the buffer switches on a separate output pull-up of more than 20 uA. This wake boost lets the buffer slew 1.2 V into 20 pF in about a microsecond at the slow corner without raising its quiescent current.

## Block diagram

```
  DVDD domain                    AVDD domain, 2.7 to 3.6 V
               +--------+ pd_h, pdb_h  +---------+ bias_buf     +-----------+
  PD --------->| lw_ctl |------------->| lw_bias |------------->| lw_buf    |--> VREF
  TRIM[5:0] -->| level  |--+           | bias,   |              | follower, |
               | shift  |  | short     | start-up|--+           | wake boost|
               +--------+  v           +---------+  | bias_ea,  +-----------+
                      +---------------------------+ | sense,          ^
                      | lw_core: Brokaw cell, R2  |<+ start           | vref_core
                      | trim, cascodes, two-stage |-------------------+
                      | Miller error amplifier    |
                      +---------------------------+
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD | supply | 2.7 to 3.6 V | analog supply |
| AVSS | ground | 0 V | analog and substrate ground |
| DVDD | supply | 1.08 to 1.32 V | logic supply of PD and TRIM |
| PD | input | DVDD | high puts the macro in power-down, and it reads as high while DVDD is missing |
| TRIM[5:0] | input | DVDD | static trim code, 32 at the centre, a higher code gives a higher VREF |
| VREF | output | 1.200 V | buffered reference into 5 to 50 pF |

## Results

RESULTS_TABLE

## Running it

You set up and run the main job on a fresh machine with these two commands:

```
.ci/run
make sim
```

`.ci/run` installs the packages that the project uses, runs the unit tests and `signoff run` on every configuration in signoff/ through `make test`, and prints the open items. `make sim` wakes the whole macro at the typical corner and prints its figures. `make v0` repeats the zero-TC sweep of the cell.

The project needs the `signoff` command, the project's sign-off tool, as well as ngspice 45 and the ihp-sg13g2 kit under `$PDK_ROOT`. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. Every part of the specification that is not met or not built yet is listed in signoff/pending with its reason.

## Files

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level lampwake.sp |
| bench/ | the ngspice decks, the trim bench, and the Tcl measurements that turn their records into figures |
| trim/ | the production trim procedure |
| tests/ | the unit tests (`make unit`) and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the design notes and the record of design failures |
