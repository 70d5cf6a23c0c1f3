# Bench figures from simulation records

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Nominal collector current and load resistance of the cell
set nominal_collector 2e-6
set nominal_load 97.8e3

proc table {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [measure::read_table [file join $env(SIGNOFF_DIR) $name]]
}

proc figure {name value} {
    puts "$name = [format %.6g $value]"
}

# Print a figure, or leave it out with the reason, so that one failed measure still lets the others print.
proc try_figure {name script} {
    if {[catch {uplevel 1 $script} value]} {
        puts "no figure for $name, [string map {= {is}} $value]"
        return
    }
    figure $name $value
}

# Check the cell current from the load drops in an operating-point record.
proc check_cell {name} {
    global nominal_collector nominal_load
    set record [table $name]
    foreach drop {drop1 drop2} {
        foreach value [measure::column $record $drop] {
            measure::require_live_cell [expr {$value / $nominal_load}] $nominal_collector
        }
    }
    puts "live cell in $name"
}

# Check that an operating point is the awake macro: kick released, PD low, VREF near 1.2 V.
proc check_awake {name} {
    set record [table $name]
    set start [lindex [measure::column $record start] 0]
    set pd_h [lindex [measure::column $record pd_h] 0]
    set vref [lindex [measure::column $record vref] 0]
    if {$start > 0.1 || $pd_h > 0.1 || $vref < 1.1 || $vref > 1.3} {
        error "not the awake state in $name: start [format %.3g $start] V, pd_h [format %.3g $pd_h] V, VREF [format %.4g $vref] V"
    }
    puts "awake state in $name: start and pd_h low, VREF [format %.4f $vref] V"
}

# Check that a wake record starts in power-down: pd_h high and the kick off before the release.
proc check_asleep {name} {
    set record [table $name]
    set times [measure::column $record time]
    set pd_h [measure::window_mean $times [measure::column $record pd_h] 1.5e-6 1.9e-6]
    set start [measure::window_mean $times [measure::column $record start] 1.5e-6 1.9e-6]
    set level [measure::peak [measure::column $record pd_h]]
    if {$pd_h < 0.9 * $level || $start > 0.1} {
        error "not the power-down state in $name before the release: pd_h [format %.3g $pd_h] V, start [format %.3g $start] V"
    }
    puts "power-down state in $name before the release: pd_h [format %.3f $pd_h] V, start [format %.3g $start] V"
}

proc largest_vce {record} {
    set peaks {}
    foreach column {vce1 vce2 vce3} {
        lappend peaks [measure::peak [measure::column $record $column]]
    }
    return [measure::peak $peaks]
}

# Line regulation

proc post_line {} {
    set spans {}
    set vces {}
    foreach code {16 32 47} {
        set record [table line_code$code.dat]
        lappend vces [largest_vce $record]

        # Check the cell over the whole sweep
        foreach t [measure::column $record time] d1 [measure::column $record drop1] d2 [measure::column $record drop2] {
            if {$t >= 28e-6} {
                measure::require_live_cell [expr {$d1 / $::nominal_load}] $::nominal_collector
                measure::require_live_cell [expr {$d2 / $::nominal_load}] $::nominal_collector
            }
        }
        puts "live cell over the whole sweep of code $code"

        # Read the last 2 us of each supply step
        set times [measure::column $record time]
        set values {}
        for {set step 0} {$step < 10} {incr step} {
            set stop [expr {30e-6 + 10e-6 * $step}]
            set supply [measure::window_mean $times [measure::column $record supply] [expr {$stop - 2e-6}] $stop]
            if {abs($supply - (2.7 + 0.1 * $step)) > 1e-3} {
                error "line: step $step of code $code sits at [format %.4f $supply] V"
            }
            lappend values [measure::window_mean $times [measure::column $record vref] [expr {$stop - 2e-6}] $stop]
        }
        set span [measure::span $values]
        puts "code $code: VREF moves [format %.3f [expr {1e3 * $span}]] mV over the sweep"
        lappend spans $span
    }
    figure dvref_mv [expr {1e3 * [measure::peak $spans]}]
    figure vce_max_v [measure::peak $vces]
}

# Wake-up

proc post_wake {} {
    set record [table wake.dat]
    set times [measure::column $record time]
    set vref [measure::column $record vref]
    set current [measure::column $record iavdd]
    set pd [measure::column $record pd]
    set level [expr {0.5 * [measure::peak $pd]}]

    # Find the PD edges
    set releases [measure::crossings $times $pd $level fall]
    set asserts [measure::crossings $times $pd $level rise]
    if {[llength $releases] != 2 || [llength $asserts] != 1} {
        error "wake: expected two releases and one assertion of PD, found [llength $releases] and [llength $asserts]"
    }
    lassign $releases first_release second_release
    set sleep [lindex $asserts 0]
    set end [lindex $times end]
    puts "PD released at [format %.2f [expr {1e6 * $first_release}]] us and [format %.2f [expr {1e6 * $second_release}]] us, asserted at [format %.2f [expr {1e6 * $sleep}]] us"

    # Split off the first wake-up
    set first_final [measure::window_mean $times $vref [expr {$sleep - 2e-6}] $sleep]
    lassign [measure::window $times $vref [lindex $times 0] $sleep] first_times first_values

    # Judge the first wake-up
    try_figure settle_first_us {
        expr {1e6 * [measure::settle_time $first_times $first_values $first_release $first_final 0.002]}
    }

    # Measure the sleep after a running state
    try_figure iavdd_pd_na {
        expr {1e9 * [measure::window_mean $times $current [expr {$second_release - 5e-6}] [expr {$second_release - 0.2e-6}]]}
    }

    # Judge the second wake-up
    set final [measure::window_mean $times $vref [expr {$end - 2e-6}] $end]
    try_figure settle_us {
        expr {1e6 * [measure::settle_time $times $vref $second_release $final 0.002]}
    }

    # Take the larger overshoot of the two wake-ups
    try_figure overshoot_mv {
        set first [measure::overshoot $times $vref $first_release $sleep $first_final]
        set second [measure::overshoot $times $vref $second_release $end $final]
        puts "VREF rises [format %.2f [expr {1e3 * $first}]] mV and [format %.2f [expr {1e3 * $second}]] mV above final"
        expr {1e3 * max($first, $second)}
    }

    # Take the larger sag of the two wake-ups, from the release until VREF stays within 2 mV
    try_figure dip_mv {
        set first_settled [expr {$first_release + [measure::settle_time $first_times $first_values $first_release $first_final 0.002]}]
        set second_settled [expr {$second_release + [measure::settle_time $times $vref $second_release $final 0.002]}]
        set first [measure::running_dip $times $vref $first_release $first_settled]
        set second [measure::running_dip $times $vref $second_release $second_settled]
        puts "VREF falls [format %.2f [expr {1e3 * $first}]] mV and [format %.2f [expr {1e3 * $second}]] mV below its running maximum"
        expr {1e3 * [measure::peak [list $first $second]]}
    }
    figure vref_v $final
    figure iavdd_on_ua [expr {1e6 * [measure::window_mean $times $current [expr {$end - 2e-6}] $end]}]
    figure vce_max_v [largest_vce $record]
}

# Load on VREF

# Edge times of the load deck and the window that reads each settled level
set load_release 2e-6
set load_edges {20e-6 30e-6 40e-6}
set load_end 50e-6
set load_window 2e-6

# Read a level only when it moves by less than a tenth of the rows' 1 mV across its window
set load_drift 0.1e-3

proc post_load {} {
    global load_release load_edges load_end load_window load_drift
    set record [table load.dat]
    set times [measure::column $record time]
    set vref [measure::column $record vref]
    set load [measure::column $record load]
    set pd [measure::column $record pd]
    lassign $load_edges drawn released pushed
    if {abs([lindex $times end] - $load_end) > 1e-9} {
        error "load: the record ends at [lindex $times end] s, expected $load_end s"
    }

    # Check the release and the load edges
    set pd_level [expr {0.5 * [measure::peak $pd]}]
    measure::require_edges "load PD" $times $pd $pd_level fall [list $load_release] 0.1e-6
    measure::require_edges "load PD" $times $pd $pd_level rise {} 0.1e-6

    # Find each load edge at the middle of its 10 ns ramp
    set edge_middle 5e-9
    measure::require_edges "load current" $times $load 5e-6 rise [list [expr {$drawn + $edge_middle}]] 2e-9
    measure::require_edges "load current" $times $load 5e-6 fall [list [expr {$released + $edge_middle}]] 2e-9
    measure::require_edges "load current" $times $load -0.5e-6 fall [list [expr {$pushed + $edge_middle}]] 2e-9
    measure::require_edges "load current" $times $load -0.5e-6 rise {} 2e-9
    puts "PD released at [format %.2f [expr {1e6 * $load_release}]] us, 10 uA drawn at [format %.2f [expr {1e6 * $drawn}]] us and released at [format %.2f [expr {1e6 * $released}]] us, 1 uA pushed in at [format %.2f [expr {1e6 * $pushed}]] us"

    # Check the load levels in each reading window
    foreach stop [concat $load_edges $load_end] expected {0 10e-6 0 -1e-6} {
        set level [measure::window_mean $times $load [expr {$stop - $load_window}] $stop]
        if {abs($level - $expected) > 0.01e-6} {
            error "load: the load reads [format %.4g $level] A before [format %.2f [expr {1e6 * $stop}]] us, expected $expected A"
        }
    }

    # Check that the macro is awake with the kick released before the first step
    set pd_h [lindex [measure::extreme $times [measure::column $record pd_h] [expr {$drawn - $load_window}] $drawn max] 1]
    set start [lindex [measure::extreme $times [measure::column $record start] [expr {$drawn - $load_window}] $drawn max] 1]
    set idle [measure::window_mean $times $vref [expr {$drawn - $load_window}] $drawn]
    if {$pd_h > 0.1 || $start > 0.1 || $idle < 1.1 || $idle > 1.3} {
        error "load: not awake before the first step: pd_h [format %.3g $pd_h] V, start [format %.3g $start] V, VREF [format %.4g $idle] V"
    }
    puts "awake before the first step: pd_h and start below 0.1 V, VREF [format %.5f $idle] V"

    # Read the level changes
    try_figure source_mv {
        expr {1e3 * abs([measure::step_change $times $vref $drawn $released $load_window $load_drift])}
    }
    try_figure sink_mv {
        expr {1e3 * abs([measure::step_change $times $vref $pushed $load_end $load_window $load_drift])}
    }

    # Take the slower settling of the two 10 uA steps
    try_figure settle_us {
        set on [measure::step_settle $times $vref $drawn $released $load_window $load_drift 0.001]
        set off [measure::step_settle $times $vref $released $pushed $load_window $load_drift 0.001]
        puts "VREF settles to 1 mV in [format %.3f [expr {1e6 * $on}]] us after the 10 uA step and [format %.3f [expr {1e6 * $off}]] us after its release"
        expr {1e6 * [measure::peak [list $on $off]]}
    }
}

# READY and the refresh against the transistor wake-up

proc post_ready {} {
    set record [table ready.dat]
    set times [measure::column $record time]
    measure::read_columns $record {vref pd ready hold sample trim5 core}
    set level [expr {0.5 * [measure::peak $pd]}]
    set end [lindex $times end]

    # Find the one release of PD
    # Skip the first 0.1 us, because the co-simulation drives the sequencer's outputs low until its
    # first event at time zero, a 2 ns pulse that the sequencer never makes.
    set releases {}
    foreach t [measure::crossings $times $pd $level fall] {
        if {$t > 0.1e-6} {
            lappend releases $t
        }
    }
    if {[llength $releases] != 1} {
        error "ready: expected one release of PD, found [llength $releases]"
    }
    set release [lindex $releases 0]
    puts "the sequencer released PD at [format %.3f [expr {1e6 * $release}]] us"

    # Check that the sequencer held the mid code
    if {[measure::value_at $times $trim5 $end] < $level} {
        error "ready: TRIM5 is low at the end, so the sequencer did not apply the mid code"
    }

    # Find the first sample, the hold, its refresh and the second hold
    set sample_falls [measure::crossings $times $sample $level fall]
    set hold_rises [measure::crossings $times $hold $level rise]
    set hold_falls [measure::crossings $times $hold $level fall]
    if {[llength $sample_falls] != 2 || [llength $hold_rises] != 2 || [llength $hold_falls] != 1} {
        error "ready: expected two falls of SAMPLE and two rises and one fall of HOLD, found [llength $sample_falls], [llength $hold_rises] and [llength $hold_falls]"
    }
    lassign $sample_falls first_sample_end sample_end
    set hold_fall [lindex $hold_falls 0]
    puts "HOLD fell at [format %.3f [expr {1e6 * $hold_fall}]] us and the refresh's sample ended at [format %.3f [expr {1e6 * $sample_end}]] us"

    # Check that READY stayed high through the hold and the refresh
    if {[llength [measure::crossings $times $ready $level fall]] > 0} {
        error "ready: READY fell during the hold or the refresh"
    }

    # Measure READY against VREF settling in the wake-up
    # Cut the record where the first sample ends, because the deck's short sample count leaves the
    # hold to start with part of the coarse path's lag at ss, -20 C, which the hold bench judges.
    lassign [measure::settle_margin $times $vref $ready 0 $release $first_sample_end $level] settle margin final
    puts "VREF settles [format %.3f [expr {1e6 * $settle}]] us after the release, READY follows [format %.3f [expr {1e6 * $margin}]] us later"
    figure settle_us [expr {1e6 * $settle}]
    figure ready_margin_us [expr {1e6 * $margin}]
    figure vref_v $final

    # Measure SAMPLE's rise against vref_core settling after HOLD fell
    # Cut the record where the sample ends, because the core sleeps again one cycle later.
    lassign [measure::settle_margin $times $core $sample $hold_fall $hold_fall $sample_end $level] core_settle refresh_margin
    puts "vref_core settles [format %.3f [expr {1e6 * $core_settle}]] us after HOLD fell, SAMPLE rises [format %.3f [expr {1e6 * $refresh_margin}]] us later"
    figure core_settle_us [expr {1e6 * $core_settle}]
    figure refresh_margin_us [expr {1e6 * $refresh_margin}]
}

# Supply ramp

proc post_ramp {} {
    set record [table ramp.dat]
    set times [measure::column $record time]
    set vref [measure::column $record vref]
    set supply [measure::column $record supply]
    set end [lindex $times end]

    # Find where AVDD settles
    set top [measure::window_mean $times $supply [expr {$end - 2e-6}] $end]
    set settled [lindex [measure::crossings $times $supply [expr {0.999 * $top}] rise] 0]
    if {$settled eq ""} {
        error "ramp: AVDD never reaches 99.9 % of [format %.3f $top] V"
    }
    puts "AVDD settles at [format %.3f [expr {1e6 * $settled}]] us"

    # Compare VREF 20 us later with its final value
    set final [measure::window_mean $times $vref [expr {$end - 2e-6}] $end]
    set reading [measure::value_at $times $vref [expr {$settled + 20e-6}]]
    figure error_pct [expr {100.0 * abs($reading - $final) / $final}]
    figure vref_v $final
    figure vce_max_v [largest_vce $record]
}

# Supply rejection

proc post_psrr {} {
    check_cell op.dat
    set record [table psrr.dat]
    figure psrr_db [measure::rejection_db [measure::column $record frequency] [measure::column $record gain] 10e3]
}

# Stability

proc loop_margin {loop} {
    lassign [measure::tian_loop [table stab_${loop}_voltage.dat] [table stab_${loop}_current.dat]] frequencies real imaginary
    puts "$loop loop gain at [format %.3g [lindex $frequencies 0]] Hz is [format %.1f [expr {20 * log10(hypot([lindex $real 0], [lindex $imaginary 0]))}]] dB"
    return [measure::phase_margin $frequencies $real $imaginary]
}

proc post_stab {} {
    check_cell op.dat
    figure pm_core_deg [loop_margin core]
    set buffer [loop_margin buffer]
    figure pm_buffer_deg $buffer

    # Judge the loaded buffer only in a run that draws current from VREF
    # The follower stage has no loop of its own, so the buffer's one loop is its worst.
    set load [lindex [measure::column [table op.dat] load] 0]
    if {$load > 0} {
        puts "VREF supplies [format %.3g [expr {1e6 * $load}]] uA"
        figure pm_buffer_loaded_deg $buffer
    }
}

# Noise

proc post_noise {} {
    global nominal_collector
    set record [table noise_cell.dat]
    foreach column {ic1 ic2} {
        measure::require_live_cell [lindex [measure::column $record $column] 0] $nominal_collector
    }
    puts "live cell in the operating point of the noise analysis"
    set record [table noise.dat]
    figure vn_uvrms [expr {1e6 * [lindex [measure::column $record onoise_total] 0]}]
}

# Hold mode

# Band of the refresh time around the awake value
set refresh_band 0.5e-3

# Band of the noise analysis
set noise_band {0.1 10}

proc print_edges {edges} {
    set words {}
    dict for {name t} $edges {
        lappend words "$name [format %.2f [expr {1e6 * $t}]]"
    }
    puts "edges in us: [join $words {, }]"
}

# Check that the core sleeps while its line says so, from a microsecond after each edge.
proc check_core {times core_pd_h pd_h spans} {
    set level [expr {0.5 * [measure::peak $pd_h]}]
    foreach {side t0 t1} $spans {
        measure::require_state "core_pd_h" $times $core_pd_h [expr {$t0 + 1e-6}] $t1 $side $level
    }
}

proc post_hold {} {
    global refresh_band noise_band
    set record [table hold.dat]
    set times [measure::column $record time]
    measure::read_columns $record {vref core_pd_h pd_h}
    set edges [measure::hold_edges $record]
    print_edges $edges

    # Check that the core sleeps in each hold and is awake around it
    dict with edges {
        set spans [list low $release $hold_rise high $hold_rise $refresh low $refresh $second_hold high $second_hold $end]
    }
    check_core $times $core_pd_h $pd_h $spans
    puts "core_pd_h low until the hold, high through it, low through the refresh and high again"

    # Read the hold figures
    set awake [measure::awake_level $times $vref $edges]
    puts "VREF [format %.6f $awake] V before SAMPLE falls"
    try_figure step_mv {
        expr {1e3 * [measure::hold_step $times $vref $edges]}
    }
    try_figure droop_mv {
        expr {1e3 * [measure::hold_droop $times $vref $edges]}
    }
    try_figure refresh_step_mv {
        set departure [measure::refresh_step $times $vref $edges]
        puts "VREF departs by [format %+.4f [expr {1e3 * $departure}]] mV while the refresh samples"
        expr {1e3 * abs($departure)}
    }
    try_figure refresh_departure_mv {
        expr {1e3 * [measure::refresh_departure $times $vref $edges]}
    }
    try_figure refresh_us {
        expr {1e6 * [measure::refresh_settle $times $vref $edges $refresh_band]}
    }
    try_figure current_ua {
        expr {1e6 * [measure::hold_current $times [measure::column $record iavdd] $edges]}
    }

    # Read the second hold under load and supply steps
    try_figure load_mv {
        set use [measure::hold_use_edges $record $edges]
        puts "second hold: 10 uA drawn at [format %.2f [expr {1e6 * [dict get $use load_on]}]] us,\
            released at [format %.2f [expr {1e6 * [dict get $use load_off]}]] us, AVDD rising to 3.6 V at [format %.2f [expr {1e6 * [dict get $use supply_rise]}]] us"
        expr {1e3 * [measure::hold_load $times $vref $use]}
    }
    try_figure line_mv {
        set use [measure::hold_use_edges $record $edges]
        expr {1e3 * [measure::hold_line $times $vref [measure::column $record avdd] $use]}
    }
    try_figure supply_peak_mv {
        set use [measure::hold_use_edges $record $edges]
        expr {1e3 * [measure::hold_supply_peak $times $vref $use]}
    }

    # Estimate the held noise
    try_figure noise_uvrms {
        set noise [table hold_noise.dat]
        foreach column {ic1 ic2} {
            measure::require_live_cell [lindex [measure::column $noise $column] 0] $::nominal_collector
        }
        puts "live cell in the operating point of the noise analysis"
        set temperatures [measure::column $record temperature]
        if {[measure::span $temperatures] > 1e-6} {
            error "the temperature record is not constant"
        }
        set kelvin [expr {[lindex $temperatures 0] + 273.15}]
        set awake_noise [lindex [measure::column $noise onoise_total] 0]
        set capacitance [lindex [measure::column $noise capacitance] 0]

        # Check that the deck summed every unit of the hold capacitor in the simulated netlist
        set units [expr {int(round([lindex [measure::column $noise units] 0]))}]
        set channel [open [file join $::env(SIGNOFF_DIR) cells.spice] r]
        set netlist [read $channel]
        close $channel
        set drawn [measure::count_units $netlist lw_sh held cap_cmim]
        if {$units != $drawn} {
            error "the deck sums $units units of the hold capacitor, and lw_sh has $drawn"
        }
        set period [lindex [measure::column $noise period] 0]
        set held [measure::held_noise $awake_noise $capacitance $kelvin $period {*}$noise_band]
        puts "held noise, an estimate: [format %.2f [expr {1e6 * $awake_noise}]] uVrms awake from .noise,\
            [format %.2f [expr {1e6 * sqrt($held * $held - $awake_noise * $awake_noise)}]] uVrms of kT/C on\
            [format %.2f [expr {1e12 * $capacitance}]] pF held for [format %.3g [expr {1e3 * $period}]] ms at [format %.1f $kelvin] K"
        expr {1e6 * $held}
    }
}

# Mode changes

set wake_band 2e-3

proc post_modes {} {
    global wake_band
    set record [table modes.dat]
    set times [measure::column $record time]
    measure::read_columns $record {vref iavdd core_pd_h pd_h}
    set edges [measure::modes_edges $record]
    print_edges $edges

    # Check that the core sleeps in each hold and wakes with HOLD high until the first sample
    dict with edges {
        set spans [list low $release $hold_rise high $hold_rise $wake_release low $wake_release $pulse_fall \
            high $pulse_fall $refresh low $refresh $refresh_sleep high $refresh_sleep $end]
    }
    check_core $times $core_pd_h $pd_h $spans
    puts "core_pd_h follows each hold and each sleep, and stays low after the release with HOLD high"

    # Read the sleeps, the wake-up with HOLD high and the hold that follows it
    try_figure pd_hold_na {
        expr {1e9 * [measure::sleep_current $times $iavdd [dict get $edges hold_sleep] [dict get $edges wake_release]]}
    }
    try_figure pd_refresh_na {
        expr {1e9 * [measure::sleep_current $times $iavdd [dict get $edges refresh_sleep] [dict get $edges end]]}
    }
    try_figure wake_hold_us {
        expr {1e6 * [measure::wake_with_hold $times $vref $edges $wake_band]}
    }
    try_figure hold_after_wake_mv {
        expr {1e3 * [measure::hold_after_wake $times $vref $edges]}
    }
    try_figure arm_departure_mv {
        expr {1e3 * [measure::hold_arm_departure $times $vref $edges]}
    }
}

# Run the bench named on the command line
set bench [lindex $argv 0]
if {[info commands post_$bench] eq ""} {
    puts stderr "post.tcl: unknown bench '$bench'"
    exit 1
}
if {[catch {
    set log [file join $env(SIGNOFF_DIR) run.log]
    if {$bench in {psrr stab} && [measure::fell_back $log]} {
        puts "the operating point came from a transient solution, so its state is checked"
        check_awake op.dat
    } elseif {$bench in {wake ready load hold modes} && [measure::fell_back $log]} {
        puts "the power-down operating point came from a transient solution, so its state is checked"
        check_asleep $bench.dat
    } else {
        measure::require_converged $log
        puts "every operating point converged"
    }
    post_$bench
} message]} {
    puts stderr "post.tcl $bench: $message"
    exit 1
}
