# lampwake datasheet

## Design

lampwake is a 1.200 V bandgap reference for IHP SG13G2, delivered as a hard macro with a buffered output. You switch it off between conversion bursts of a sensor ADC. After you release PD, VREF comes within 2 mV of its final value in less than 10 us into 20 pF, and in power-down the macro draws a few nanoamps from AVDD.

The core is an npn13G2 Brokaw cell at a 1:8 emitter ratio with rsil resistors and sg13_hv cascodes. Its two-stage Miller error amplifier drives an rppd divider whose tap is the base node, so its output, vref_core, sits at 1.200 V. A folded-cascode amplifier buffers vref_core into the load through an NMOS source follower, so the load current comes from the follower. A lag detector in the buffer charges the follower's gate while VREF lags vref_core, which lets the buffer slew into the load without raising its quiescent current. A 6-bit trim switches binary rsil segments of the PTAT resistor.

A hold capacitor in lw_sh lets the core sleep between conversions while the buffer keeps VREF driven, refreshed from the core at a programmed period.

A small sequencer, lampwake_seq, goes beside the macro on DVDD. It releases PD on a request, raises READY a programmed number of clock cycles later, latches the trim code only while the macro sleeps, and runs the holds and refreshes when you enable them.

Unless a figure says otherwise, it comes from the CI run of `.ci/run` on a clean clone of commit 9c442c3 with an empty HOME (run folder build/signoff/lampwake), called the CI run below. In that run the core (lw_core, lw_trim and lw_ea) is simulated from its extracted layout and the other blocks (lw_ctl, lw_bias, lw_sh and lw_buf) from their schematics. Such figures are marked "extracted core".

## Normal operation

You hold PD high while AVDD comes up, and you write the trim code of the part on TRIM[5:0]. To wake the macro, you set PD low. The bias comes up and the start-up kick drives vref_core, which starts to rise 0.1 to 0.8 us after PD falls (the model bench's core_delay_us, extracted core, CI run). The kick fades out as the cell comes alive, so vref_core passes to its loop without a dip and approaches its final value from below. The buffer holds VREF at 0 V until its own bias has settled, 0.66 to 1.46 us after PD falls (the model bench's buffer_hold_us), then catches up with vref_core and follows it. Into 20 pF, VREF is within 2 mV of its final value 2.0 to 5.3 us after PD falls, depending on corner and temperature. On its way up it never falls more than 0.72 mV below its highest value so far, and it rises at most 1.39 mV above its final value (extracted core, CI run). You can start conversions when READY from lampwake_seq rises.

Once awake, VREF drives your ADC's reference input or an excitation resistor. The buffer's NMOS source follower carries the load current, so VREF moves by less than a microvolt from 1 uA pushed in to 10 uA drawn (extracted core, CI run). A step of the load current is first taken by the load capacitance, and VREF then recovers within a few microseconds (see Load and supply steps).

To put the macro to sleep, you set PD high. VREF then falls below 10 mV within 0.2 us (wake bench, extracted core, CI run), and the macro draws its power-down current. If DVDD is lost while AVDD stays up, the macro asserts power-down by itself within 10 us. After a slow loss of DVDD, some level shifters can stay half forced until leakage lifts the detector node, and the macro then draws microamps from AVDD, briefly at 85 C and for much longer at -20 C.

If you enable the hold in lampwake_seq, the core sleeps between refreshes while VREF stays driven from the hold capacitor (see Hold mode). Keep HOLD and SAMPLE low if you drive the macro without lampwake_seq and do not use the mode.

TRIM[5:0] is a static input. Change it only while PD is high, which lampwake_seq does for you.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD | supply | 2.7 to 3.6 V | analog supply |
| AVSS | ground | 0 V | analog and substrate ground |
| DVDD | supply | 1.08 to 1.32 V | logic supply of PD and TRIM |
| PD | input | DVDD | high puts the macro in power-down, and it reads as high while DVDD is missing |
| HOLD | input | DVDD | high puts the core to sleep while the buffer drives VREF from the hold capacitor, once the macro has taken a sample |
| SAMPLE | input | DVDD | high connects the hold capacitor to vref_core through 1 Mohm, and its fall after a sample arms the hold |
| TRIM[5:0] | input | DVDD | trim code, 32 at the centre, a higher code gives a higher VREF |
| VREF | output | 1.200 V | buffered reference into 5 to 50 pF |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 2.7 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Load capacitance on VREF | 5 | 20 | 50 | pF |
| Load current drawn from VREF, negative when pushed in | -1 | 0 | 10 | uA |
| Source resistance of PD, HOLD, SAMPLE and TRIM | | 1 | | kohm |

## Electrical characteristics

The typical figure is the one at tt, 27 C and 3.3 V. Minimum and maximum are taken over the corners tt, ss_cold and ff_hot and over the mismatch runs where the row has them. Every figure is from the extracted core in the run named above.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification |
|---|---|---|---|---|---|---|
| VREF, untrimmed | code 32, after wake-up, -20 and 85 C, and 27 C at tt | 1.1964 | 1.2007 | 1.2065 | V | 1.152 to 1.248, 1.188 to 1.212 at tt |
| VREF, untrimmed, mismatch | code 32, ss_cold, 10 samples | 1.1999 | | 1.2147 | V | 1.152 to 1.248 |
| VREF error after trim | 27 C, 3.3 V, corners and 10 mismatch samples | 0.02 | 0.69 | 0.89 | mV | at most 3 |
| Trimmed code | corners and 10 mismatch samples | 26 | 32 | 34 | | |
| Trim range left beyond the trimmed code | corners and 10 mismatch samples | 26 | 31 | 31 | codes | at least 16 |
| Temperature coefficient after trim | box method, -20 to 85 C | 8.7 | 9.0 | 9.4 | ppm/C | at most 60 |
| Temperature coefficient after trim, mismatch | tt, 20 samples | 8.8 | | 23.2 | ppm/C | at most 100 (stretch) |
| Line regulation | AVDD 2.7 to 3.6 V | 0.028 | 0.043 | 0.060 | mV | at most 2 |
| Supply rejection | worst from DC to 10 kHz | 51.1 | 52.5 | 53.6 | dB | at least 40 |
| Load regulation, source | VREF change from no load to 10 uA drawn, -20 and 85 C | 0.40 | 0.44 to 0.77 | 0.92 | uV | at most 1 mV |
| Load regulation, sink | VREF change from no load to 1 uA pushed in, -20 and 85 C | 0.07 | 0.09 to 0.15 | 0.18 | uV | at most 1 mV |
| Output resistance | DC, 0 to 10 uA drawn, 27 C at ss_cold, 85 C at ff_hot | 0.055 | 0.055 | 0.084 | ohm | |
| Load step settling | 0 to 10 uA and back, 10 ns edges, to 1 mV, 20 pF, -20 and 85 C | 1.07 | 1.49 to 1.50 | 2.06 | us | at most 5 |
| Wake-up time | PD release to 2 mV of final, 20 pF, -20 and 85 C | 2.02 | 3.04 to 3.68 | 5.26 | us | at most 10 |
| Overshoot after wake-up | 20 pF, -20 and 85 C | 0.00 | 0.03 to 0.22 | 1.39 | mV | at most 20 |
| Fall of VREF during the wake-up | below its highest value so far, 20 pF, -20 and 85 C | 0.38 | 0.51 to 0.54 | 0.72 | mV | at most 5 |
| VREF error after an AVDD ramp | 1 us and 1 ms ramps, 20 us after AVDD settles | 4.1e-9 | 6.5e-9 to 1.3e-8 | 6.7e-8 | % | at most 1 |
| AVDD current, awake | tt, 27 C, 3.3 V | | 23.5 | | uA | at most 40 |
| AVDD current, power-down | ff_hot, 85 C, 3.6 V | | | 4.6 | nA | at most 200 |
| Phase margin, error-amplifier loop | 5, 20 and 50 pF | 66.5 | 72.7 | 79.0 | deg | at least 50 |
| Phase margin, buffer | 5, 20 and 50 pF | 57.5 | 81.3 | 100.3 | deg | at least 50 |
| Phase margin, buffer, 10 uA drawn | 5, 20 and 50 pF | 75.4 | 98.6 | 112.1 | deg | at least 50 |
| Output noise | 0.1 to 10 Hz, estimated from .noise | 36.3 | 38.9 | 42.6 | uVrms | at most 50 (stretch) |
| Largest npn13G2 collector-emitter voltage | DC, wake-up and AVDD ramps | | | 0.82 | V | at most 1.2 |
| PD asserted after DVDD is lost | DVDD falling to 0 V in 1 us, -20 and 85 C | 1.84 | 2.15 to 2.62 | 3.20 | us | at most 10 |
| AVDD current while DVDD is missing | AVDD ramped up while DVDD is missing, -20 and 85 C | 0.11 | 0.12 to 0.85 | 3.86 | nA | at most 200 |

The typical figures of the phase margins are at 20 pF. The load regulation lies far inside its limit, because the buffer's loop has 91 to 98 dB of gain at 1 Hz. The output resistance comes from the model bench, which reads it from the buffer alone at each corner's own temperature. It leaves out the resistance of the route from the buffer to your load, which you add.

The noise figure is an estimate from the .noise analysis, because ngspice devices are silent in a transient.

## Wake-up timing

lampwake_seq releases PD on the second clock edge that sees request high and raises READY after the programmed number of further edges. With a 1 MHz clock and a READY count of 8, READY rises 8 us after PD falls. Use that clock and count, or any pair that gives at least 8 us. The request must be synchronous to the clock.

When the request falls, READY falls on the next edge and PD rises one edge later, so the ADC never sees READY while the reference is off. A request that falls during the wake-up asserts PD on the next edge, without READY. A request that rises while PD is being asserted lets the power-down complete and then starts a full wake-up with a full count.

The table gives the time from PD falling to VREF within 2 mV of its final value, and the margin from that point to READY, from the co-simulation of lampwake_seq in Icarus with the macro in ngspice (bench `ready`, extracted core, CI run). PD is driven through 1 kohm from the sequencer's output.

| Corner | Temperature | VREF within 2 mV | READY | Margin |
|---|---|---|---|---|
| tt | -20 C | 3.68 us | 8.0 us | 4.32 us |
| tt | 85 C | 3.04 us | 8.0 us | 4.96 us |
| ss_cold | -20 C | 5.26 us | 8.0 us | 2.74 us |
| ss_cold | 85 C | 4.34 us | 8.0 us | 3.66 us |
| ff_hot | -20 C | 2.54 us | 8.0 us | 5.46 us |
| ff_hot | 85 C | 2.02 us | 8.0 us | 5.98 us |

The wake bench, which drives PD from a source with 10 ns edges through 1 kohm into 20 pF, gives the same wake-up times within 0.01 us, and VREF rises at most 1.39 mV above its final value (ff_hot, 85 C, extracted core, CI run). The ten mismatch samples at ss_cold wake in 4.83 to 5.59 us, which still leaves 2.41 us before READY (wake bench, extracted core, CI run). A resistive load that stays on VREF through power-down slows the wake-up a little. With 120 kohm beside the 20 pF, 10 uA at 1.2 V, VREF is within 2 mV after 2.50 to 5.89 us, 0.36 to 0.52 us later than without it, and still 2.11 us before READY at ss_cold, -20 C (extracted core, a scratch copy of the wake deck with the resistor added, at every corner and temperature end, circuits of commit ae46528).

VREF stays at 0 V for 0.66 to 1.46 us after PD falls, while the buffer's bias settles, and then rises without a step of its own. Into 20 pF, it never falls by more than 0.72 mV below its highest value so far before it is within 2 mV of its final value (extracted core, CI run). Into 50 pF, VREF rises further above its final value before it settles than into 20 pF, and into 5 and 50 pF it can fall further on its way up. The CI run wakes the macro into 20 pF only, and this datasheet gives no wake-up figures for 5 or 50 pF. Do not read VREF before READY.

## Load and supply steps

VREF holds within a microvolt over the load range once it has settled, but a fast step of the load is first taken by the load capacitance. The corner sweeps of `make sweeps` step the load and AVDD on the awake macro into 20 pF at tt, ss_cold and ff_hot (extracted core, bench/sweep_step.sp).

| Event | Edge | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 10 uA drawn, VREF falls by | 10 ns | 23.8 mV | 23.6 mV | 24.4 mV |
| 10 uA released, VREF rises by | 10 ns | 21.8 mV | 21.6 mV | 22.6 mV |
| AVDD falls to 2.7 V, VREF falls by | 1 us | 24.5 mV | no step, AVDD is already 2.7 V | 37.2 mV |
| AVDD rises to 3.6 V, VREF rises by | 1 us | 26.7 mV | 26.9 mV | 26.9 mV |

After a load step, VREF is back within 1 mV in 1.1 to 2.1 us (load bench, extracted core, CI run). If your ADC draws charge in steps, put the load capacitance near the top of its range, and wait a few microseconds after a large change of the load before a critical conversion. The excursions on an AVDD step come from the core, whose vref_core moves by about as much, not from the buffer. They fade within a few microseconds. The steps move AVDD by 0.6 to 0.9 V in 1 us, and a slower or smaller change of AVDD moves VREF less, but keep AVDD quiet during conversions.

## Hold mode

The hold mode lets the core sleep during your ADC's conversions while VREF stays driven. The buffer then follows a 10.14 pF hold capacitor instead of vref_core, and the Brokaw cell, its error amplifier and its start-up draw no current. The AVDD current in hold is 11.96 uA at tt, 27 C and 3.3 V, against 23.5 uA awake (extracted core, CI run).

You control the mode with HOLD and SAMPLE, which lampwake_seq drives for you once you set hold_enable. After a wake-up the capacitor first follows VREF through its coarse path. While SAMPLE is high it is connected to vref_core through 1 Mohm, which removes the buffer's offset from it with a time constant of about 12 us. When SAMPLE falls, the macro arms the hold. The direct switch from vref_core opens first, and the switch from the capacitor to the buffer's input closes after it. When HOLD rises one clock edge later, the core sleeps. If you hold HOLD high through a sample yourself, the core sleeps as soon as the capacitor has taken over. A refresh drops HOLD, so the core wakes with the capacitor still isolated, and raises SAMPLE after the settle count, once vref_core has settled. The capacitor then tops up its droop, and the next hold begins. The macro ignores HOLD until it has taken a sample after each PD release and each power-up, so a HOLD that is high at those moments keeps the core awake. Keep SAMPLE low while you release PD and raise it only once VREF is ready, as lampwake_seq does with READY. If SAMPLE is high at the release, the capacitor charges from 0 V through 1 Mohm alone, and a hold armed by a 10 us sample then serves 0.69 V at tt, 85 C and 0.43 V at ss_cold, -20 C (scratch runs of the mode-change deck, extracted core). Raise SAMPLE only once vref_core has settled after HOLD falls, as lampwake_seq does after its settle count. If SAMPLE is already high when HOLD falls, the capacitor follows the waking vref_core through 1 Mohm, and VREF falls by 103 to 119 mV and takes tens of microseconds to recover (scratch runs of the mode-change deck at tt, 85 C, ss_cold, -20 C and ff_hot, 85 C, extracted core). The macro guards neither order, and signoff/pending lists both.

| Event | lampwake_seq at 1 MHz | Effect on VREF (extracted core, CI run) |
|---|---|---|
| READY rises | SAMPLE rises with it | none, the capacitor starts to track vref_core |
| end of the first sample | SAMPLE falls after sample_cycles, 50 recommended | the hold step, which at ff_hot is larger after the recommended 50 cycles than the 0.13 mV measured after a 10 us sample |
| hold | HOLD rises one edge later and stays high for refresh_cycles, 1,000 recommended | the droop, at most 0.053 mV over 1 ms |
| refresh | HOLD falls, and SAMPLE rises after settle_cycles, 8 recommended | the core wakes in 4.46 us at most, and VREF moves by up to 0.94 mV for about 3 us |
| end of the refresh | SAMPLE falls after sample_cycles, and HOLD rises one edge later | the refresh step, at most 0.50 mV while the capacitor is connected |

The recommended refresh period of 1 ms follows from the droop at ff, 85 C, -0.053 mV in 1 ms, which would let a period many times longer keep the refresh step within its 1 mV. The droop figures also carry the leakage of the 1e14 ohm shunt that the benches put on every node for convergence. With 1e16 ohm, a scratch copy of the hold deck read -0.011 mV instead of -0.053 mV over 1 ms at ff_hot, 85 C (extracted core, circuits of commit 09938c9), so the macro droops less than the figures here give. A longer period would mean fewer refreshes, each of which starts the core's kick and moves VREF by up to 0.94 mV for about 3 us, but the in-band share of the sampled kT/C grows with the period, and the held noise below was estimated at 1 ms. READY stays high through a refresh, so if a conversion needs VREF better than 1 mV, start it outside the refresh, which keeps the core awake for the settle and sample counts, 58 us of each 1 ms period at the recommended counts.

The buffer drives VREF in hold as it does awake, so a load current and a change of AVDD move VREF little. The hold node itself moves with them, through the gate capacitance of its switches, and comes back when they do. 10 uA drawn moves the held VREF by 0.12 to 0.16 mV, and AVDD at 3.6 V instead of 2.7 V moves it by 0.43 to 0.58 mV. While AVDD steps between 2.7 and 3.6 V in 1 us, VREF departs by at most 5.7 mV from its level before the steps (hold bench, second hold, extracted core, CI run), against 25 to 37 mV awake in the step sweep under Load and supply steps (extracted core, `make sweeps`), because the sleeping core no longer passes the step on. The plot shows the second hold at three corners.

![Held VREF under load and AVDD steps](plots/hold_use.png)

| Parameter | Conditions | Min | Typ | Max | Unit | Specification |
|---|---|---|---|---|---|---|
| Droop of the held VREF | 1 ms of hold, 20 pF, -20 and 85 C | -0.053 | | -0.016 | mV | at most 1 |
| Step of VREF when the hold starts | after a 10 us first sample, -20 and 85 C | -0.133 | | 0.066 | mV | at most 0.5 |
| Step of VREF while a refresh samples | -20 and 85 C | 0.187 | | 0.498 | mV | at most 1 |
| Departure of VREF over a whole refresh | HOLD falling to the next hold, -20 and 85 C | 0.63 | | 0.94 | mV | at most 2 |
| Refresh time | HOLD falling to VREF within 0.5 mV, settle count 8 us | 8.0 | | 8.0 | us | at most 20 |
| AVDD current in hold | -20 and 85 C, and 27 C at tt | 8.82 | 11.96 | 15.90 | uA | at most 15 at tt, 27 C |
| Held noise | 0.1 to 10 Hz, 1 ms period, estimated | 33.8 | | 45.7 | uVrms | at most 50 |
| Held VREF change with 10 uA drawn | settled levels, -20 and 85 C | 0.116 | | 0.164 | mV | at most 1 |
| Held VREF change from AVDD at 2.7 V to 3.6 V | settled levels, -20 and 85 C | 0.430 | | 0.575 | mV | at most 2 |
| Held VREF during AVDD steps of 0.6 to 0.9 V in 1 us | largest departure, -20 and 85 C | -5.70 | | 4.98 | mV | |
| Phase margin, error-amplifier loop while sampling | SAMPLE high, -20 and 85 C | 66.7 | | 79.1 | deg | at least 50 |
| AVDD current after PD rises in a hold | -20 and 85 C | 0.055 | | 4.55 | nA | at most 200 |
| AVDD current after PD rises in a refresh | -20 and 85 C | 0.080 | | 4.55 | nA | at most 200 |
| Wake-up time with HOLD high | PD release to 2 mV of final, -20 and 85 C | 2.02 | | 5.22 | us | at most 10 |
| Step of a hold that HOLD starts at the first sample | -20 and 85 C | -0.132 | | 0.068 | mV | at most 2 |
| Departure of VREF as that hold arms | 10 us after SAMPLE falls, -20 and 85 C | -0.41 | | 0.32 | mV | at most 2 |
| Core wake-up in a refresh | HOLD falling to vref_core within 2 mV, -20 and 85 C | 2.28 | | 4.46 | us | before the settle count |

The held noise is an estimate, because ngspice has no periodic noise analysis. It adds the in-band share of the kT/C sampled onto the hold capacitor at the 1 ms refresh period, 2 (kT/C) T (f2 - f1), to the awake macro's 0.1 to 10 Hz noise from .noise.

![VREF through a hold and its refresh](plots/hold.png)

## Trim procedure

Production trim reads VREF at two codes, fits a line through the two readings, and solves for the code that gives 1.200 V at 27 C and 3.3 V. It then reads VREF at that code and steps one code if a neighbour is closer. The procedure is trim::solve in trim/trim.tcl.

Take every reading through lampwake_seq, because the sequencer takes a new code only while the macro sleeps:

1. Drop request and wait for ready to fall and PD to rise.
2. Write the code to trim_code.
3. Raise request.
4. Wait for ready.
5. Read VREF.

trim::read_in_sequence does these steps for one reading. A code that you write while the macro is awake is ignored until its next wake-up, so a reader that skips the first step reads the previous code.

One code moves VREF by 2.23 mV on average at tt, from 1.1293 V at code 0 to 1.2695 V at code 63, and every step lies between 2.15 and 2.57 mV, so the trim is monotonic (extracted core, `make sweeps`). The trimmed code lies between 24 and 45 over the corners and the 10 mismatch samples of the trim rows, which leaves at least 18 codes of range on either side. The 20 samples of the mismatch temperature coefficient trimmed to the same range of codes (extracted core, CI run).

## Layout

The core (lw_core with lw_trim and lw_ea) is drawn in KLayout from the kit's PCells by layout/lw_core.py. It measures 168.5 um by 371.9 um, 62,644 um2 (layout, CI run), and passes the kit's DRC and LVS against its schematic in the same run. The npn units sit in a 3x3 common centroid with Q1 in the centre, the rsil units are interdigitated with dummies at the ends, and the amplifier's input pairs are drawn in common centroid. lw_ctl, lw_bias, lw_sh and lw_buf are not drawn yet, so the macro's final area is not known.

![The drawn core](lw_core.png)

## Model

model/lampwake.sv is a real-number SystemVerilog model of the macro's pins (module lampwake_model), with the temperature and the load current as real inputs.

| Port | Direction | Type | Function |
|---|---|---|---|
| avdd | input | real | AVDD in volts |
| dvdd | input | real | DVDD in volts |
| pd | input | logic | PD |
| hold | input | logic | HOLD, low when left unconnected |
| sample | input | logic | SAMPLE, low when left unconnected |
| trim | input | logic [5:0] | TRIM[5:0] |
| temperature | input | real | die temperature in C |
| iload | input | real | load current in amperes, positive when drawn from VREF |
| vref | output | real | VREF in volts |

In power-down, or while AVDD is below 2.7 V or DVDD below 0.5 V, VREF is 0 V. An unknown PD, TRIM, HOLD or SAMPLE also holds VREF at 0 V, and the model prints a warning for an unknown TRIM, HOLD or SAMPLE, so that a bench which expects 1.2 V sees the fault. While the macro is awake, the static value of VREF is

VREF = vref_27_v (1 + tempco (T - 27) + curvature (T - 27)^2) + slope (code - 32) + line (AVDD - 3.3).

Connect iload to the current that your ADC draws from VREF, or tie it to 0. Once the buffer drives VREF, the model takes the load's drop across the output resistance off the output level that the wake-up below gives,

VREF = output level - iload output_resistance_ohm.

The output resistance is a DC figure, and the model shows no transient when the load changes. In the buffer deck of the CI run, drawing 10 uA with a 10 ns edge pulls VREF down by 24 mV, and VREF is back within 1 mV of its level after 1.1 to 2.1 us (schematic of lw_buf, read from that deck's records). In power-down and during the hold after a release, VREF stays at 0 V whatever the load current, because the model leaves out the resistance of the clamps that hold it there. The load bench judges the transistors from 1 uA pushed in to 10 uA drawn, so keep iload within that range.

### Wake-up

The wake-up is stepped in the model's own 10 ns time loop, in the two parts of the circuit.

After core_delay_us, vref_core ramps at the start-up kick's slew. At core_handover_mv from its static value, about 90 % of it, the core's loop takes over without a jump and approaches the static value with time constant core_tau_us, aiming above it by an overshoot of core_overshoot_mv that fades with core_overshoot_tau_us. The kick fades out as the cell's sense current rises, so vref_core has no dip after it, and the model bench fails if vref_core falls by 1 mV or more after the kick.

The buffer holds VREF at 0 V for buffer_hold_us after the release, while its bias settles and the follower's gate climbs from AVSS. VREF then follows vref_core at the rate

rate = lag / buffer_tau_us + (lag - buffer_boost_lag_mv) / buffer_boost_tau_us,

where lag is vref_core less the output level, and the second term counts only while the lag exceeds buffer_boost_lag_mv. The rate is limited to buffer_slew_v_per_us rising and buffer_sink_v_per_us falling. Once the rate reaches the slew rate, the lag detector saturates, and VREF slews on until it comes within buffer_boost_lag_mv of vref_core. This is how VREF catches up with vref_core after the hold. VREF is not a sum of block times, because the buffer follows vref_core while it is still rising.

### Hold and refresh

The model keeps the macro's two latches. The first sets while SAMPLE is high and PD low, and the second arms the hold once SAMPLE has fallen after that. Power-down clears both. Until the hold is armed, the buffer follows vref_core and the capacitor's voltage, held, follows VREF while SAMPLE is low. While SAMPLE is high and the core is awake, held approaches vref_core,

d held / dt = (vref_core - held) / sample_tau_us,

and while the fine path is open, once armed, it droops,

d held / dt = -hold_droop_mv_per_ms.

held steps by refresh_step_mv when SAMPLE connects the capacitor and by hold_step_mv when it disconnects it. Once armed, the buffer follows held with the same rate law as in the wake-up. HOLD, once armed, puts the core to sleep, and its wake-up in a refresh repeats the kick and the loop's approach from 0 V. The model leaves out the glitch that the kick of a refresh puts on VREF.

### Measuring the parameters

The model bench (`model`) measures every parameter at each corner from simulations of the blocks, and then compares the model's wake-up with the whole macro's at the same corner.

| Deck | Blocks | What it gives |
|---|---|---|
| static operating points | whole macro | the static terms, from seven points of temperature, AVDD and code |
| core | lw_ctl, lw_bias and lw_core | the core's terms, from the ramp of vref_core through 20 % and 90 % of its final value and exponential fits of its approach from there |
| buffer | lw_ctl, lw_bias and lw_buf into 20 pF, its input driven through 1 kohm | the buffer's terms and the output resistance |
| hold | lw_ctl, lw_bias, lw_sh and lw_buf into 20 pF, vref_core driven through 1 kohm | the capacitor's time constant from a 10 mV step of its source while SAMPLE is high, the steps of VREF when SAMPLE falls and rises, and the droop over 190 us of a 200 us hold with the source at 0 V |
| wake | whole macro into 20 pF | the transistors' wake-up time |

The buffer deck holds the input at 0.4 V through the release, ramps it to 1.2 V at 0.25 V/us and then at 0.5 V/us, the rates at which VREF follows vref_core late in a wake-up, and steps it down to 1.0 V at the end. The catch-up with 0.4 V after the release gives the hold and the slew rate, extended back to 0 V. The line through the two lags at which VREF follows the ramps gives the boost's threshold and time constant, the approach after the ramps the time constant, and the fall after the step down the sink rate. 10 uA drawn from 20 to 32 us gives the output resistance from the settled levels before and after, each read over 2 us that end at least 11 us after the last change, because VREF moves by less than a microvolt. The bench fails on a negative or infinite resistance, or on a level whose window halves differ by more than 50 nV.

The boost is fitted to ramps and not to a step, because after a step VREF slews on while the follower catches up with its gate, which would make the boost look stronger than it is. At ff_hot the fitted threshold lies above the slower ramp's lag, because the transistors' rate grows less than linearly with the lag there, so the model follows a ramp of 0.25 V/us there with 56 mV of lag where the transistors take 70 mV.

### Results

The parameters and wake-up times below come from the model bench of the CI run. The parameters are measured on the blocks with the core extracted, wake_model_us comes from the model, and wake_transistor_us from the whole macro with the core extracted.

| Parameter | Quantity | Unit | tt, 27 C | ss_cold, -20 C | ff_hot, 85 C |
|---|---|---|---|---|---|
| vref_27_v | VREF at code 32, 27 C and 3.3 V | V | 1.2007 | 1.2062 | 1.1980 |
| tempco_ppm_per_c | linear temperature coefficient | ppm/C | 5.03 | 21.60 | -3.40 |
| curvature_ppm_per_c2 | curvature | ppm/C2 | -0.318 | -0.314 | -0.321 |
| slope_mv_per_code | trim slope | mV/code | 2.231 | 2.231 | 2.231 |
| line_mv_per_v | line term | mV/V | -0.045 | -0.047 | -0.043 |
| core_delay_us | delay before vref_core rises | us | 0.258 | 0.752 | 0.136 |
| core_slew_v_per_us | vref_core slew under the kick | V/us | 0.704 | 0.508 | 1.056 |
| core_handover_mv | level from the final value where the loop takes over | mV | -118.9 | -120.0 | -119.0 |
| core_tau_us | loop time constant | us | 0.202 | 0.311 | 0.132 |
| core_overshoot_mv | fading overshoot of the loop target | mV | 0.0 | 0.0 | 54.3 |
| core_overshoot_tau_us | time constant of that overshoot | us | 0.202 | 0.311 | 0.199 |
| buffer_hold_us | VREF held at 0 V after the release | us | 0.904 | 1.463 | 0.657 |
| buffer_slew_v_per_us | buffer slew rate | V/us | 1.92 | 1.11 | 2.53 |
| buffer_tau_us | buffer time constant | us | 0.364 | 0.540 | 0.225 |
| buffer_boost_lag_mv | lag at which the boost starts | mV | 47.9 | 14.9 | 94.0 |
| buffer_boost_tau_us | boost time constant | us | 0.319 | 0.506 | 0.408 |
| buffer_sink_v_per_us | buffer sink rate | V/us | 0.189 | 0.140 | 0.246 |
| output_resistance_ohm | DC output resistance of VREF | ohm | 0.055 | 0.056 | 0.084 |
| hold_droop_mv_per_ms | droop of the held voltage, positive when it falls | mV/ms | 0.0256 | 0.0268 | 0.0238 |
| hold_step_mv | step of VREF when SAMPLE disconnects the capacitor | mV | 0.057 | 0.116 | 0.053 |
| refresh_step_mv | step of VREF when SAMPLE connects it | mV | 0.200 | 0.082 | 0.318 |
| sample_tau_us | time constant of the capacitor's approach to vref_core | us | 12.1 | 18.6 | 7.1 |
| wake_model_us | wake-up time of the model, 20 pF | us | 3.57 | 5.33 | 2.03 |
| wake_transistor_us | wake-up time of the transistors, 20 pF | us | 3.37 | 5.27 | 2.02 |
| wake_error_pct | difference as a share of the transistors' time | % | 5.87 | 1.23 | 0.23 |

The output resistance is read from changes of 0.55 to 0.84 uV, which the record gives to 10 nV. The model's vref_core rises on a straight line where the transistors' bends, which accounts for most of the difference in wake-up time. The hold defaults in model/lampwake.sv are first-cut figures, and the other defaults are the tt column of an earlier run, so override the parameters with the column of your corner.

## Curves

Every plot is drawn by doc/plots.tcl (`make plots`) from the records of a named run, which its title gives. The temperature, hold, hold under use, supply rejection, loop gain and noise plots come from the CI run above. The trim code plot comes from `make sweeps`, a run of bench/sweeps.toml at tt outside CI, and the load and step plots from its runs at every corner, whose figures are recorded here.

### VREF against temperature after trim

Each corner is trimmed at 27 C and 3.3 V and then swept from -20 to 85 C. The curves bow by 1.09 to 1.19 mV over the range, 8.7 to 9.4 ppm/C by the box method, at codes 32 (tt), 29 (ss_cold) and 33 (ff_hot) (extracted core, CI run).

![VREF against temperature after trim](plots/temperature.png)

### VREF against trim code

VREF at tt, 27 C and 3.3 V for every code (extracted core, `make sweeps`).

![VREF against trim code](plots/code.png)

### VREF against load current

The change of VREF from its level without load, from 1 uA pushed in to 10 uA drawn, into 20 pF at each corner, read over the last microsecond of each 6 us level (extracted core, `make sweeps`). VREF moves by at most 0.84 uV over the range. Changes this small lie near the resolution of the simulation, which is why the ss_cold curve bends.

![VREF against load current](plots/load.png)

### AVDD and load steps

The steps of the table under Load and supply steps, at each corner (extracted core, `make sweeps`).

![AVDD and load steps](plots/steps.png)

### Supply rejection

Rejection of AVDD ripple at VREF into 20 pF. It is 77 to 91 dB at low frequency and falls above about 1 kHz, to 51.1 dB at 10 kHz at worst (ss_cold) (extracted core, CI run).

![Supply rejection against frequency](plots/psrr.png)

### Loop gains

The error-amplifier loop and the buffer loop at tt into 20 pF, each measured with a Tian probe in its own feedback path. The low-frequency gains are 114.7 dB and 96.5 dB, and the phase margins 72.7 and 81.3 degrees (extracted core, CI run). The buffer has one loop, because its follower stage has no feedback of its own.

![Loop gains with phase](plots/stab.png)

### Output noise density

Output noise density of VREF at tt from the .noise analysis, 65.1 uV/sqrt(Hz) at 0.1 Hz falling to 5.0 uV/sqrt(Hz) at 10 Hz, 38.9 uVrms from 0.1 to 10 Hz (extracted core, CI run).

![Output noise density](plots/noise.png)

The trim code, load and step sweeps of `make sweeps` met all of their own rows: a monotonic trim whose largest step is under 6 mV, live collector currents at every code, and VREF within 1 mV of its level without load at 1 uA pushed in and 10 uA drawn at every corner. No sweep failed.
