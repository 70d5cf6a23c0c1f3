# lampwake

lampwake is a duty-cycled 1.200 V bandgap reference, delivered as a hard macro for IHP SG13G2. It wakes from power-down to within 2 mV of its final value in less than 10 us, so a sensor ADC can switch it off between conversion bursts. It runs from 2.7 to 3.6 V over -20 to 85 C and drives 5 to 50 pF.

The core is an npn13G2 Brokaw cell at a 1:8 emitter ratio with rsil resistors and sg13_hv cascodes. Its two-stage error amplifier drives an rppd divider whose tap is the base node, because the zero-TC cell voltage on this kit is 1.0648 V (schematic, `make v0`). A start-up kick in the bias block drives the amplifier until the cell's own sense units carry about a third of their current, and it ends on that current, so the core approaches its final value from below. A folded-cascode follower buffers the amplifier output into the load. While VREF lags the core's output by more than a few tens of millivolts, a lag detector in the buffer switches on a separate output pull-up, which lets the buffer slew into 20 pF without raising its quiescent current. Every wake-up reaches 2 mV of its final value in 2.3 to 5.5 us and rises at most 0.06 mV above it (extracted core, CI run of commit 0588d08).

The core (lw_core with its trim and error amplifier) is drawn in KLayout from the kit's PCells, and every bench simulates its extracted netlist. It measures 168.5 um by 371.9 um, 62,644 um2 (layout, the same run).

![The drawn core](doc/lw_core.png)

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

The table gives the worst figure of each row over the corners tt, ss_cold and ff_hot, from the CI run of `.ci/run` on a clean clone of commit 0588d08 with an empty HOME, which took 20 min 55 s on 8 cores. The core (lw_core, lw_trim and lw_ea) is simulated from its extracted layout in every bench, and lw_ctl, lw_bias and lw_buf from their schematics, so every figure of the macro is marked "extracted core". signoff prints these rows as "met on the schematic", because three of the four blocks are schematics. The rows that are not built yet are listed in signoff/pending, and `signoff run signoff/lampwake.toml` ends SIGNOFF OPEN.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| vref_trimmed | at most 3 mV | 0.75 mV | ss_cold | met, extracted core |
| vref_trimmed_mismatch | at most 3 mV | 0.80 mV | tt, 10 samples | met, extracted core |
| trim_reach | at least 16 codes | 29 codes | ss_cold | met, extracted core |
| trim_reach_mismatch | at least 16 codes | 28 codes | tt, 10 samples | met, extracted core |
| tc_trimmed | at most 60 ppm/C | 9.4 ppm/C | ss_cold | met, extracted core |
| tc_mismatch (stretch) | at most 100 ppm/C | 20.2 ppm/C | tt, 20 samples | met, extracted core |
| line_regulation | at most 2 mV | 0.062 mV | ff_hot | met, extracted core |
| npn_vce | at most 1.2 V | 0.78 V | ss_cold | met, extracted core |
| psrr | at least 40 dB | 53.0 dB | ss_cold | met, extracted core |
| supply_ramp | at most 1 % | 1.6e-7 % | ss_cold, 1 ms ramp | met, extracted core |
| wake_time | at most 10 us | 5.50 us | ss_cold, -20 C | met, extracted core |
| function_tt | 1.188 to 1.212 V | 1.2007 V | tt | met, extracted core |
| function | 1.152 to 1.248 V | 1.1965 to 1.2065 V | every corner and temperature end | met, extracted core |
| startup_cold_mismatch | 1.152 to 1.248 V | 1.1973 to 1.2101 V | ss_cold, 10 samples | met, extracted core |
| active_current | at most 40 uA | 21.3 uA | tt | met, extracted core |
| pd_current | at most 200 nA | 3.5 nA | ff_hot | met, extracted core |
| pm_core | at least 50 deg | 66.7 deg | ff_hot, 50 pF | met, extracted core |
| pm_buffer | at least 50 deg | 82.1 deg | ff_hot, 5 pF | met, extracted core |
| noise (stretch) | at most 50 uVrms | 42.1 uVrms | ff_hot | met, extracted core, estimated from .noise |
| overshoot (project) | at most 20 mV | 0.06 mV | ff_hot, 85 C | met, extracted core |
| dvdd_loss (project) | at most 10 us | 3.05 us | ss_cold, -20 C | met, extracted core |
| dvdd_missing_current (project) | at most 200 nA | 2.9 nA | ff_hot, 85 C | met, extracted core |
| npn_vce_wake (project) | at most 1.2 V | 0.80 V | ff_hot, -20 C | met, extracted core |
| npn_vce_ramp (project) | at most 1.2 V | 0.80 V | ss_cold, 1 us ramp | met, extracted core |
| model_wake | at most 15 % |  |  | not built |
| logic_bench, logic_reset | 0 |  |  | not built |
| flow_slack_slow, flow_slack_fast, flow_route | 0 |  |  | not built |

The drawn core has its own configuration, signoff/lampwake_core.toml, which ends SIGNOFF PASS in the same run.

| Check or row | Limit | Result | Where |
|---|---|---|---|
| DRC, the kit's KLayout deck | no error | no error | |
| LVS against lw_core, lw_trim and lw_ea | match | match | |
| core_output, vref_core after PD release, lw_core alone | 1.152 to 1.248 V | 1.1964 to 1.2041 V | every corner, extracted |
| lu_b, N+ regions beyond 20 um of a substrate tie | 0 | 0 | layout |
| metal_spacing, wide-metal space violations | 0 | 0 | layout |
| lw_core.area_um2 | | 62,644 um2 | layout |

Three planted faults are caught in that run. cut_startup fails wake_time (18.7 us at ff_hot, -20 C), float_output_gate fails overshoot (1.53 V at tt, -20 C, extracted core), and trim_ties_missing, the layout fault, fails lu_b with 5 regions.

## Running it

You set up and run the main job on a fresh machine with these two commands:

```
.ci/run
make sim
```

`.ci/run` installs the packages that the project uses, draws and extracts the core, runs the unit tests and `signoff run` on every configuration in signoff/ through `make test`, and prints the open items. `make sim` wakes the whole macro at the typical corner and prints its figures. You can also run these targets on their own:

| Target | What it does |
|---|---|
| `make layout` | draws the core into build/gds/lw_core.gds |
| `make extracted` | extracts the core and writes its simulation netlist, build/extracted/lw_core_sim.spice |
| `make picture` | writes doc/lw_core.png from the drawn core |
| `make unit` | runs the unit tests |
| `make crossings` | runs every block's benches at the corner crossings, outside CI |
| `make v0` | repeats the zero-TC sweep of the cell |

The project needs the `signoff` command, the project's sign-off tool, as well as ngspice 45, KLayout with its Python module, Magic, Netgen and the ihp-sg13g2 kit under `$PDK_ROOT`. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. Every part of the specification that is not met or not built yet is listed in signoff/pending with its reason.

## Files

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level lampwake.sp |
| bench/ | the ngspice decks, the trim bench, and the Tcl measurements that turn their records into figures |
| trim/ | the production trim procedure |
| layout/ | the drawing script of the core, the project's measurement of LU.b and the wide-metal spacing rules, the writer of the core's simulation netlist, and the picture script |
| tests/ | the unit tests (`make unit`), their inputs in tests/cases/, and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the design notes, the record of design failures and the picture of the core |
