# lampwake

lampwake is a duty-cycled 1.200 V bandgap reference, delivered as a hard macro for IHP SG13G2. It wakes from power-down to within 2 mV of its final value in less than 10 us, so a sensor ADC can switch it off between conversion bursts. It runs from 2.7 to 3.6 V over -20 to 85 C and drives 5 to 50 pF. The [datasheet](doc/datasheet.md) gives its pins, characteristics, wake-up timing, trim procedure and model.

The core is an npn13G2 Brokaw cell at a 1:8 emitter ratio with rsil resistors and sg13_hv cascodes. Its two-stage error amplifier drives an rppd divider whose tap is the base node, because the zero-TC cell voltage on this kit is 1.0648 V (schematic, `make v0`). A start-up kick in the bias block drives the amplifier and fades as the cell's own sense units take up their current, so that it has ended when they carry about a third of it, and vref_core passes to its loop without a dip. The buffer is a folded-cascode amplifier that drives VREF through an NMOS source follower, so a load current comes from the follower and not from the amplifier's input pair, and its loop holds VREF within a microvolt from 1 uA pushed in to 10 uA drawn (extracted core, CI run named under Results). While VREF lags the core's output by more than a few tens of millivolts, a lag detector in the buffer charges the follower's gate directly, which lets the buffer slew into 20 pF without raising its quiescent current. Every wake-up into 20 pF reaches 2 mV of its final value in 2.0 to 5.3 us, rises at most 1.39 mV above it and never falls more than 0.72 mV on its way up (extracted core, CI run named under Results). Into 50 pF VREF rises further above its final value, and into 5 and 50 pF it can fall further on its way up. A hold capacitor lets the core sleep between conversions while the buffer keeps VREF driven, refreshed from the core at a programmed period.

The core (lw_core with its trim and error amplifier) is drawn in KLayout from the kit's PCells, and every bench simulates its extracted netlist. It measures 168.5 um by 371.9 um, 62,644 um2 (layout, the same run).

![The drawn core](doc/lw_core.png)

## Block diagram

```
  DVDD domain                    AVDD domain, 2.7 to 3.6 V
               +--------+ pd_h, pdb_h  +---------+ bias_buf     +-----------+
  PD --------->| lw_ctl |------------->| lw_bias |------------->| lw_buf    |--+--> VREF
  HOLD ------->| level  | core_pd_h    | bias,   |              | follower, |  |
  SAMPLE ----->| shift, |------------->| start-up|--+           | wake boost|  |
  TRIM[5:0] -->| mode   |--+           +---------+  | bias_ea,  +-----------+  |
               | latches|  | short                  | sense,          ^ buffer_in
               +--------+  v                        | start     +-----------+  |
                  |   +---------------------------+ |           | lw_sh:    |<-+
                  |   | lw_core: Brokaw cell, R2  |<+           | hold      |
                  |   | trim, cascodes, two-stage |------------>| capacitor,|
                  |   | Miller error amplifier    | vref_core   | switches  |
                  |   +---------------------------+             +-----------+
                  +-----------------------------------------------> direct, coarse, fine
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD | supply | 2.7 to 3.6 V | analog supply |
| AVSS | ground | 0 V | analog and substrate ground |
| DVDD | supply | 1.08 to 1.32 V | logic supply of PD and TRIM |
| PD | input | DVDD | high puts the macro in power-down, and it reads as high while DVDD is missing |
| HOLD | input | DVDD | high puts the core to sleep while the buffer drives VREF from the hold capacitor, once the macro has taken a sample |
| SAMPLE | input | DVDD | high connects the hold capacitor to vref_core through the isolating resistance, and its fall after a sample arms the hold |
| TRIM[5:0] | input | DVDD | static trim code, 32 at the centre, a higher code gives a higher VREF |
| VREF | output | 1.200 V | buffered reference into 5 to 50 pF |

## Wake-up sequencer

lampwake_seq (rtl/lampwake_seq.sv) goes beside the macro on DVDD and drives its PD, HOLD, SAMPLE and TRIM pins. It releases PD on a request, raises READY a programmed number of clock cycles later, drops READY one edge before it asserts PD again, and takes a new trim code only while the macro sleeps. The request must be synchronous to the clock, because lampwake_seq does not synchronise it. With a 1 MHz clock and a READY count of 8, READY rises 8 us after PD falls, which covers the slowest wake-up of the transistors at every corner and both temperature ends (2.74 us of margin at worst, extracted core with lampwake_seq in Icarus, CI run named under Results). The [datasheet](doc/datasheet.md) gives the timing.

With the hold enabled, lampwake_seq keeps SAMPLE high once READY is up, so the hold capacitor tracks vref_core. After the sample count it drops SAMPLE, raises HOLD one edge later, and holds for the refresh count. A refresh drops HOLD, waits the settle count while the core wakes, raises SAMPLE for the sample count and holds again. READY stays high through every hold and refresh. Disabling the hold ends a hold as a refresh does and leaves SAMPLE high.

| Port | Direction | Width | Function |
|---|---|---|---|
| clock | input | 1 | sequencer clock, 1 MHz recommended |
| reset_n | input | 1 | asynchronous reset, active low, released through two flip-flops |
| request | input | 1 | high asks for the reference, low lets it sleep |
| ready_cycles | input | 10 | clock cycles from PD release to READY, 8 recommended, 0 gives 1024 |
| trim_code | input | 6 | trim code of the part |
| hold_enable | input | 1 | high lets the core sleep between refreshes while READY is up |
| refresh_cycles | input | 16 | clock cycles of each hold, 1,000 recommended, 0 gives 65,536 |
| settle_cycles | input | 10 | clock cycles from HOLD falling to SAMPLE rising in a refresh, 8 recommended, 0 gives 1024 |
| sample_cycles | input | 10 | clock cycles of SAMPLE before each hold, 50 recommended, 0 gives 1024 |
| pd | output | 1 | to the macro's PD pin |
| ready | output | 1 | VREF is settled and the ADC may convert |
| hold | output | 1 | to the macro's HOLD pin |
| sample | output | 1 | to the macro's SAMPLE pin |
| trim | output | 6 | to the macro's TRIM pins |

| Register | Width | Reset | Function |
|---|---|---|---|
| reset_meta_n, reset_sync_n | 1 each | 0 | reset synchroniser |
| state | 3 | ASLEEP | sequence state |
| count | 16 | 0 | cycles left in the current wait, shared by every count |
| pd | 1 | 1 | PD output |
| ready | 1 | 0 | READY output |
| hold | 1 | 0 | HOLD output |
| sample | 1 | 0 | SAMPLE output |
| trim | 6 | 32 | latched trim code |

| State | PD | READY | HOLD | SAMPLE | Leaves for |
|---|---|---|---|---|---|
| ASLEEP | 1 | 0 | 0 | 0 | ARMING on a request, and follows trim_code on every edge |
| ARMING | 1 | 0 | 0 | 0 | WAKING, releasing PD and loading the count, if the request is still high, or else ASLEEP |
| WAKING | 0 | 0 | 0 | 0 | AWAKE with READY and SAMPLE when the count runs out, or ASLEEP with PD if the request falls |
| AWAKE | 0 | 1 | 0 | 1 | ENTERING, dropping SAMPLE, after the sample count with the hold enabled, or LEAVING when the request falls |
| ENTERING | 0 | 1 | 0 | 0 | HOLDING, raising HOLD, on the next edge, or AWAKE with SAMPLE if the hold was disabled |
| HOLDING | 0 | 1 | 1 | 0 | SETTLING, dropping HOLD, after the refresh count or when the hold is disabled |
| SETTLING | 0 | 1 | 0 | 0 | AWAKE, raising SAMPLE, after the settle count |
| LEAVING | 0 | 0 | as before | as before | ASLEEP, asserting PD and dropping HOLD and SAMPLE, on the next edge whatever the request |

Yosys maps the sequencer to 254 cells of the sg13g2 standard cells, 36 of them flip-flops, in 3,871 um2 (flow report of the run named under Results). flow/flow.tcl takes it through the kit's stock OpenROAD flow at 50 MHz with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners and a 5 % derate, in a 140 um by 140 um die. The flow uses the platform's one set of wire parasitics at both corners, and the sequencer's GDS is not checked by DRC or LVS in this project. An asynchronous reset asserts PD and drops READY, HOLD and SAMPLE on the same instant.

## Model

model/lampwake.sv is a real-number SystemVerilog model of the macro's pins. It gives VREF against temperature, AVDD, trim code, PD and load current, its timed wake-up after PD release or an AVDD ramp, and the hold mode: the armed state, the core's sleep and its wake-up in a refresh, the capacitor's droop, the steps of VREF when the fine switch opens and closes, and the capacitor's approach to vref_core while SAMPLE is high. The model bench measures its parameters from block simulations at each corner and compares its wake-up with the whole macro's. The datasheet lists the parameters.

## Results

The table gives the worst figure of each row over the corners tt, ss_cold and ff_hot, from the CI run of `.ci/run` on a clean clone of commit 9c442c3 with an empty HOME. The core (lw_core, lw_trim and lw_ea) is simulated from its extracted layout in every bench, and lw_ctl, lw_bias, lw_sh and lw_buf from their schematics, so every figure of the macro is marked "extracted core". signoff prints these rows as "met on the schematic", because four of the five blocks are schematics. The model, logic and flow rows judge the model, the RTL and the routed sequencer. `signoff run` ends SIGNOFF PASS on both configurations. signoff/pending holds five open items of the project's own. The macro does not guard against SAMPLE rising before HOLD falls or SAMPLE held high through a PD release, two orders that lampwake_seq never gives (sample_before_refresh and sample_at_release, datasheet, Hold mode). After a slow loss of DVDD, level shifters can stay half forced and draw microamps from AVDD (slow_dvdd_loss_current, datasheet, Normal operation). The hold droop figures carry the leakage of the simulator's node shunts and overstate the droop (hold_droop_shunt, datasheet, Hold mode). CI ran over its 30 minutes on this machine (ci_time).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| vref_trimmed | at most 3 mV | 0.76 mV | ss_cold | met, extracted core |
| vref_trimmed_mismatch | at most 3 mV | 0.89 mV | tt, mismatch samples | met, extracted core |
| trim_reach | at least 16 codes | 29 codes | ss_cold | met, extracted core |
| trim_reach_mismatch | at least 16 codes | 26 codes | tt, mismatch samples | met, extracted core |
| tc_trimmed | at most 60 ppm/C | 9.4 ppm/C | ss_cold | met, extracted core |
| tc_mismatch (stretch) | at most 100 ppm/C | 23.2 ppm/C | tt, mismatch samples | met, extracted core |
| line_regulation | at most 2 mV | 0.060 mV | ff_hot | met, extracted core |
| npn_vce | at most 1.2 V | 0.80 V | ss_cold | met, extracted core |
| psrr | at least 40 dB | 51.1 dB | ss_cold | met, extracted core |
| supply_ramp | at most 1 % | 6.7e-08 % | ss_cold, 1 ms ramp | met, extracted core |
| wake_time | at most 10 us | 5.26 us | ss_cold, -20 C | met, extracted core |
| function_tt | 1.188 to 1.212 V | 1.2007 V | tt | met, extracted core |
| function | 1.152 to 1.248 V | 1.1964 to 1.2065 V | every corner and temperature end | met, extracted core |
| startup_cold_mismatch | 1.152 to 1.248 V | 1.1999 to 1.2147 V | ss_cold, 10 samples | met, extracted core |
| active_current | at most 40 uA | 23.5 uA | tt | met, extracted core |
| pd_current | at most 200 nA | 4.6 nA | ff_hot | met, extracted core |
| pm_core | at least 50 deg | 66.5 deg | ff_hot, 50 pF | met, extracted core |
| pm_buffer | at least 50 deg | 57.5 deg | ff_hot, 50 pF | met, extracted core |
| noise (stretch) | at most 50 uVrms | 42.6 uVrms | ff_hot | met, extracted core |
| overshoot (project) | at most 20 mV | 1.39 mV | ff_hot, 85 C, 20 pF | met, extracted core |
| wake_dip (project) | at most 5 mV | 0.72 mV | ff_hot, -20 C, 20 pF | met, extracted core |
| load_source (project) | at most 1 mV | 0.00092 mV | ss_cold, 85 C | met, extracted core |
| load_sink (project) | at most 1 mV | 0.00018 mV | ff_hot, 85 C | met, extracted core |
| load_step (project) | at most 5 us | 2.06 us | ss_cold, -20 C | met, extracted core |
| pm_buffer_loaded (project) | at least 50 deg | 75.4 deg | ff_hot, 50 pF, 10 uA drawn | met, extracted core |
| pm_core_sample (project) | at least 50 deg | 66.7 deg | ff_hot, 85 C, SAMPLE high | met, extracted core |
| supply_ramp_hold (project) | at most 1 % | 8.3e-08 % | ss_cold, HOLD high, 1 us ramp | met, extracted core |
| dvdd_loss (project) | at most 10 us | 3.20 us | ss_cold, -20 C | met, extracted core |
| dvdd_missing_current (project) | at most 200 nA | 3.9 nA | ff_hot, 85 C, AVDD ramped up while DVDD is missing | met, extracted core |
| npn_vce_wake (project) | at most 1.2 V | 0.82 V | ff_hot, -20 C | met, extracted core |
| npn_vce_ramp (project) | at most 1.2 V | 0.82 V | ss_cold, 1 us ramp | met, extracted core |
| ready_margin (project) | at least 0 us | 2.74 us | ss_cold, -20 C | met, extracted core with lampwake_seq in Icarus |
| refresh_margin (project) | at least 0 us | 3.54 us | ss_cold, -20 C | met, extracted core with lampwake_seq in Icarus |
| hold_droop (project) | at most 1 mV | -0.053 mV | ff_hot, 85 C | met, extracted core |
| hold_step (project) | at most 0.5 mV | -0.133 mV | ff_hot, 85 C, after a 10 us first sample | met, extracted core |
| refresh_step (project) | at most 1 mV | 0.498 mV | ff_hot, 85 C | met, extracted core |
| refresh_departure (project) | at most 2 mV | 0.94 mV | ff_hot, 85 C | met, extracted core |
| refresh_time (project) | at most 20 us | 8.0 us | every corner and temperature end | met, extracted core |
| hold_current (project) | at most 15 uA | 11.96 uA | tt | met, extracted core |
| hold_noise (project) | at most 50 uVrms | 45.7 uVrms, estimated | ss_cold, 85 C | met, extracted core, estimated from .noise and kT/C |
| hold_load (project) | at most 1 mV | 0.164 mV | ff_hot, 85 C | met, extracted core |
| hold_line (project) | at most 2 mV | 0.575 mV | ff_hot, 85 C | met, extracted core |
| pd_current_hold (project) | at most 200 nA | 4.5 nA | ff_hot, 85 C | met, extracted core |
| pd_current_refresh (project) | at most 200 nA | 4.5 nA | ff_hot, 85 C | met, extracted core |
| wake_hold_high (project) | at most 10 us | 5.22 us | ss_cold, -20 C | met, extracted core |
| hold_after_wake (project) | at most 2 mV | -0.132 mV | ff_hot, 85 C | met, extracted core |
| hold_arm_departure (project) | at most 2 mV | -0.41 mV | ff_hot, 85 C | met, extracted core |
| model_wake | at most 15 % | 5.87 % | tt | met, model against extracted core |
| logic_bench | 0 failed checks | 0 | Icarus | met, RTL around the model |
| logic_reset | 0 unknown output bits | 0 | Icarus | met, RTL |
| flow_slack_slow | at least 0 ns | 0.512 ns | slow corner, 5 % derate | met, routed sequencer |
| flow_slack_fast | at least 0 ns | 0.151 ns | fast corner, 5 % derate | met, routed sequencer |
| flow_route | 0 markers | 0 | detailed routing | met, routed sequencer |

The load rows hold VREF to far less than their limits, because the buffer's loop has 91 to 98 dB of gain at 1 Hz (stab bench of the same run). signoff judges those figures as printed. The mismatch figures moved against the run of commit cfdd786 because the tapered kick added devices to lw_bias, which shifts the seeded mismatch draw of every device after them (doc/failures.md). Three budgets of the plan are no rows of the specification:

| Budget | Target | Result | Source |
|---|---|---|---|
| buffer quiescent current at tt | at most 12 uA | 9.94 uA, and 0.95 uA of bias from lw_bias | schematic, a scratch operating point of lw_ctl, lw_bias and lw_buf |
| macro active current at tt | at most 25 uA | 23.5 uA | active_current above |
| macro current in hold at tt | at most 15 uA | 11.96 uA, of which lw_buf 9.94 uA and lw_bias 2.02 uA | hold_current above, and a scratch operating point for the split |

The drawn core has its own configuration, signoff/lampwake_core.toml, which ends SIGNOFF PASS in the same run.

| Check or row | Limit | Result | Where |
|---|---|---|---|
| DRC, the kit's KLayout deck | no error | no error | |
| LVS against lw_core, lw_trim and lw_ea | match | match | |
| core_output, vref_core after PD release, lw_core alone | 1.152 to 1.248 V | 1.1964 to 1.2041 V | every corner, extracted |
| lu_b, N+ regions beyond 20 um of a substrate tie | 0 | 0 | layout |
| metal_spacing, wide-metal space violations | 0 | 0 | layout |
| lw_core.area_um2 | | 62,644 um2 | layout |

Eight planted faults are caught in that run, each with the figure that the run printed for it.

| Fault | Slip | Caught by |
|---|---|---|
| cut_startup | the start-up switch of lw_bias wired to its own source node instead of the start pin | wake_time, 13.5 us at ff_hot, -20 C, and over 10 us at three of the six corners and temperature ends |
| float_output_gate | the power-down pull-up of the amplifier's output gate left out, in the schematic and the drawn core | overshoot, 1.08 V at tt, -20 C, and over 20 mV at four of the six corners and temperature ends |
| trim_segment_half | segment 5 of the trim drawn with half its units, in the schematic and the drawn core | function_tt, 1.16495 V at tt |
| sink_single_unit | the follower sink of lw_buf drawn as one unit, a 1:1 mirror of the bias diode, instead of five | load_source, 14.8 to 17.6 mV at every corner and temperature end |
| trim_ties_missing | the substrate ties of the trim row left out of the drawn core | lu_b, 5 regions |
| ready_early | READY raised one clock cycle early in lampwake_seq | logic_bench, 2 failed checks |
| short_isolation | the isolating resistance of the hold capacitor left out of lw_sh | pm_core_sample, 45.0 and 49.6 deg at ff_hot, 85 and -20 C |
| refresh_early | SAMPLE raised one clock cycle before the settle count ends in a refresh of lampwake_seq | logic_bench, 5 failed checks |

cut_startup, float_output_gate, trim_segment_half, sink_single_unit and short_isolation are circuit faults, trim_ties_missing is the layout fault, and ready_early and refresh_early are logic faults. trim_segment_half also moves the model's vref_27_v, which the model bench measures from the same circuit.

## Running it

You set up and run the main job on a fresh machine with these two commands:

```
.ci/run
make sim
```

`.ci/run` installs the packages that the project uses, draws and extracts the core, compiles the sequencer for the co-simulation, runs the unit tests and `signoff run` on every configuration in signoff/ through `make test`, draws the temperature, hold, hold under use, supply rejection, loop gain and noise plots from that run into build/plots, and prints the open items. `make test` runs the unit tests and the core's configuration beside the main configuration, writes their output to build/logs and prints it once the main run has ended. `make sim` wakes the whole macro at the typical corner and prints its figures. You can also run these targets on their own:

| Target | What it does |
|---|---|
| `make layout` | draws the core into build/gds/lw_core.gds |
| `make extracted` | extracts the core and writes its simulation netlist, build/extracted/lw_core_sim.spice |
| `make picture` | writes doc/lw_core.png from the drawn core |
| `make unit` | runs the unit tests |
| `make crossings` | runs every block's benches at the corner crossings, outside CI |
| `make v0` | repeats the zero-TC sweep of the cell |
| `make cosim` | compiles lampwake_seq with its co-simulation wrapper for the ready deck |
| `make logic` | runs the sequencer's logic bench and reset test in Icarus into build/logic |
| `make flow` | takes the sequencer through the OpenROAD flow into build/flow |
| `make sweeps` | sweeps the wake-up load and the trim code at tt into build/sweeps, and the load current and the AVDD and load steps at every corner into build/sweeps_corners, outside CI |
| `make plots` | draws the datasheet plots into doc/plots from build/signoff/lampwake, build/sweeps and build/sweeps_corners |

The project needs the `signoff` command, the project's sign-off tool, as well as ngspice 45, KLayout with its Python module, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), gnuplot and the ihp-sg13g2 kit under `$PDK_ROOT`. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. Every part of the specification that is not met or not built yet is listed in signoff/pending with its reason.

## Files

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level lampwake.sp |
| bench/ | the ngspice decks, the trim, model and logic benches, the sequencer's testbenches, and the Tcl measurements that turn their records into figures |
| trim/ | the production trim procedure |
| layout/ | the drawing script of the core, the project's measurement of LU.b and the wide-metal spacing rules, the writer of the core's simulation netlist, and the picture script |
| model/ | the real-number SystemVerilog model of the macro |
| rtl/ | the wake-up sequencer lampwake_seq |
| flow/ | the OpenROAD flow script of the sequencer, its configuration, constraints and report readers |
| tests/ | the unit tests (`make unit`), their inputs in tests/cases/, and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet with its plots and plot script, the design review table, the design notes, the record of design failures and the picture of the core |
