# Measurement tests

source [file join $root bench measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Sample a first-order step from t0 with time constant tau.
proc step_record {t0 tau from to stop} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$stop * $i / 4000.0}]
        if {$t < $t0} {
            set v $from
        } else {
            set v [expr {$to + ($from - $to) * exp(-($t - $t0) / $tau)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Build the probe readings of an amplifier of gain A and output impedance zo driving zi.
proc probe_readings {gain zo zi} {
    set vb [measure::complex_divide {1 0} [list [expr {1.0 + $gain + [lindex [measure::complex_divide [list $zo 0] $zi] 0]}] [lindex [measure::complex_divide [list $zo 0] $zi] 1]]]
    set va [list [expr {[lindex $vb 0] - 1.0}] [lindex $vb 1]]
    set admittance [measure::complex_divide {1 0} $zi]
    set v [measure::complex_divide {1 0} [list [expr {[lindex $admittance 0] + (1.0 + $gain) / $zo}] [lindex $admittance 1]]]
    set current [list [expr {(1.0 + $gain) * [lindex $v 0] / $zo}] [expr {(1.0 + $gain) * [lindex $v 1] / $zo}]]
    return [list $va $vb $current]
}

# Settling

test settle_rising {a rising step settles at tau ln(1.2 / 2 mV)} -body {
    lassign [step_record 1e-6 1e-6 0.0 1.2 20e-6] times values
    near [measure::settle_time $times $values 1e-6 1.2 0.002] [expr {1e-6 * log(1.2 / 0.002)}] 2e-8
} -result 1

test settle_falling {a falling step settles the same way} -body {
    lassign [step_record 1e-6 1e-6 1.2 0.0 20e-6] times values
    near [measure::settle_time $times $values 1e-6 0.0 0.002] [expr {1e-6 * log(1.2 / 0.002)}] 2e-8
} -result 1

test settle_start {the time counts from the release} -body {
    lassign [step_record 3e-6 1e-6 0.0 1.2 20e-6] times values
    near [measure::settle_time $times $values 3e-6 1.2 0.002] [expr {1e-6 * log(1.2 / 0.002)}] 2e-8
} -result 1

test settle_last_exit {a late excursion sets the time} -body {
    lassign [step_record 1e-6 1e-6 0.0 1.2 20e-6] times values
    set spoiled {}
    foreach t $times v $values {
        if {$t > 12e-6 && $t < 13e-6} {
            set v [expr {$v + 0.005}]
        }
        lappend spoiled $v
    }
    near [measure::settle_time $times $spoiled 1e-6 1.2 0.002] 12e-6 1e-8
} -result 1

test settle_band {a wider band settles sooner} -body {
    lassign [step_record 1e-6 1e-6 0.0 1.2 20e-6] times values
    near [measure::settle_time $times $values 1e-6 1.2 0.004] [expr {1e-6 * log(1.2 / 0.004)}] 2e-8
} -result 1

test settle_never {a signal that ends outside the band fails} -body {
    lassign [step_record 1e-6 10e-6 0.0 1.2 20e-6] times values
    measure::settle_time $times $values 1e-6 1.2 0.002
} -returnCodes error -match glob -result {*ends outside the band*}

# READY margin

# Sample a READY line that rises from 0 to 1.2 V at t_rise with a 10 ns edge.
proc ready_record {times t_rise} {
    set values {}
    foreach t $times {
        if {$t < $t_rise} {
            lappend values 0.0
        } elseif {$t < $t_rise + 10e-9} {
            lappend values [expr {1.2 * ($t - $t_rise) / 10e-9}]
        } else {
            lappend values 1.2
        }
    }
    return $values
}

test ready_margin_late {READY 2 us after VREF settles gives a 2 us margin} -body {
    lassign [step_record 1e-6 1e-6 0.0 1.2 20e-6] times values
    set settled [expr {1e-6 + 1e-6 * log(1.2 / 0.002)}]
    set ready [ready_record $times [expr {$settled + 2e-6}]]
    near [measure::ready_margin $times $values $ready 1e-6 1.2 0.002 0.6] [expr {2e-6 + 5e-9}] 3e-8
} -result 1

test ready_margin_early {READY 2 us before VREF settles gives a negative margin} -body {
    lassign [step_record 1e-6 1e-6 0.0 1.2 20e-6] times values
    set settled [expr {1e-6 + 1e-6 * log(1.2 / 0.002)}]
    set ready [ready_record $times [expr {$settled - 2e-6}]]
    near [measure::ready_margin $times $values $ready 1e-6 1.2 0.002 0.6] [expr {-2e-6 + 5e-9}] 3e-8
} -result 1

test settle_margin_cut {a record cut before a later step reads the first settling and its margin} -body {
    lassign [step_record 1e-6 1e-6 0.0 1.2 20e-6] times values
    set ready [ready_record $times 10e-6]
    set stepped [lmap t $times v $values {expr {$t > 15e-6 ? $v + 0.1 : $v}}]
    lassign [measure::settle_margin $times $stepped $ready 0 1e-6 15e-6 0.6] settle margin final
    set settled [expr {1e-6 * log(1.2 / 0.002)}]
    list [near $settle $settled 3e-8] [near $margin [expr {10e-6 + 5e-9 - 1e-6 - $settled}] 3e-8] [near $final 1.2 1e-5]
} -result {1 1 1}

test settle_margin_gate_order {a gate that rises before the signal settles gives a negative margin} -body {
    lassign [step_record 1e-6 1e-6 0.0 1.2 20e-6] times values
    set ready [ready_record $times 4e-6]
    lassign [measure::settle_margin $times $values $ready 0 1e-6 15e-6 0.6] settle margin
    near $margin [expr {4e-6 + 5e-9 - 1e-6 - 1e-6 * log(1.2 / 0.002)}] 3e-8
} -result 1

test settle_margin_garbled {a garbled sample inside the cut fails} -body {
    lassign [step_record 1e-6 1e-6 0.0 1.2 20e-6] times values
    set ready [ready_record $times 10e-6]
    measure::settle_margin $times [lreplace $values 100 100 x] $ready 0 1e-6 15e-6 0.6
} -returnCodes error -match glob -result {*not a finite number*}

test ready_margin_before_release {a READY edge before the release does not count} -body {
    lassign [step_record 3e-6 1e-6 0.0 1.2 20e-6] times values
    set ready [ready_record $times 1e-6]
    measure::ready_margin $times $values $ready 3e-6 1.2 0.002 0.6
} -returnCodes error -match glob -result {*never rises after the release*}

test ready_margin_never {a READY that never rises fails} -body {
    lassign [step_record 1e-6 1e-6 0.0 1.2 20e-6] times values
    set ready [ready_record $times 1.0]
    measure::ready_margin $times $values $ready 1e-6 1.2 0.002 0.6
} -returnCodes error -match glob -result {*never rises*}

test ready_margin_garbled {a garbled READY sample fails} -body {
    lassign [step_record 1e-6 1e-6 0.0 1.2 20e-6] times values
    set ready [lreplace [ready_record $times 15e-6] 10 10 x]
    measure::ready_margin $times $values $ready 1e-6 1.2 0.002 0.6
} -returnCodes error -match glob -result {*not a finite number*}

test settle_garbled {a garbled sample fails} -body {
    measure::settle_time {0 1 2} {0 nan 1.2} 0 1.2 0.002
} -returnCodes error -match glob -result {*not a finite number*}

test settle_lengths {unequal columns fail} -body {
    measure::settle_time {0 1 2} {0 1.2} 0 1.2 0.002
} -returnCodes error -match glob -result {*against*}

test settle_empty {an empty record fails} -body {
    measure::settle_time {} {} 0 1.2 0.002
} -returnCodes error -match glob -result {*at least 2*}

# Temperature coefficient

test box_line {a line of 12 uV/K on 1.2 V is 10 ppm/K} -body {
    set temperatures {-20 0 27 50 85}
    set values {}
    foreach t $temperatures {
        lappend values [expr {1.2 + 12e-6 * ($t - 27)}]
    }
    near [measure::box_tc $temperatures $values 1.2] 10.0 1e-9
} -result 1

test box_bow_orders {a bowed curve gives the same figure in either order} -body {
    set temperatures {-20 5 30 55 85}
    set values {1.1990 1.2003 1.2008 1.2001 1.1985}
    set forward [measure::box_tc $temperatures $values 1.2]
    set backward [measure::box_tc [lreverse $temperatures] [lreverse $values] 1.2]
    list [near $forward [expr {1e6 * 0.0023 / (1.2 * 105)}] 1e-6] [near $backward $forward 1e-9]
} -result {1 1}

test box_one_temperature {a single temperature fails} -body {
    measure::box_tc {27 27} {1.2 1.2} 1.2
} -returnCodes error -match glob -result {*no temperature range*}

test box_garbled {a garbled value fails} -body {
    measure::box_tc {-20 85} {1.2 x} 1.2
} -returnCodes error -match glob -result {*not a finite number*}

test box_missing {a missing value fails} -body {
    measure::box_tc {-20 27 85} {1.2 1.2} 1.2
} -returnCodes error -match glob -result {*against*}

# Loop gain

test tian_resistive {the probe combination gives A zi / (zi + zo)} -body {
    lassign [probe_readings 100.0 100.0 {1000.0 0.0}] drive feedback current
    lassign [measure::tian_loop_gain $drive $feedback $current] re im
    list [near $re [expr {100.0 * 1000.0 / 1100.0}] 1e-9] [near $im 0.0 1e-9]
} -result {1 1}

test tian_complex {a complex load is handled} -body {
    lassign [probe_readings 50.0 200.0 {300.0 -400.0}] drive feedback current
    set expected [measure::complex_divide [measure::complex_multiply {50.0 0} {300.0 -400.0}] {500.0 -400.0}]
    lassign [measure::tian_loop_gain $drive $feedback $current] re im
    list [near $re [lindex $expected 0] 1e-9] [near $im [lindex $expected 1] 1e-9]
} -result {1 1}

test tian_swapped {swapped probe nodes give another answer} -body {
    lassign [probe_readings 100.0 100.0 {1000.0 0.0}] drive feedback current
    lassign [measure::tian_loop_gain $feedback $drive $current] re im
    near $re [expr {100.0 * 1000.0 / 1100.0}] 1.0
} -result 0

# Sample a loop gain of dc gain a0 with poles p1 and p2 in hertz.
proc loop_record {a0 p1 p2} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {10.0 ** ($i / 40.0)}]
        set value [measure::complex_divide [list $a0 0.0] \
            [measure::complex_multiply [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]]
        lappend frequencies $f
        lappend real [lindex $value 0]
        lappend imaginary [lindex $value 1]
    }
    return [list $frequencies $real $imaginary]
}

test margin_one_pole {one pole gives about 90 degrees} -body {
    lassign [loop_record 1000.0 1e3 1e12] f re im
    near [measure::phase_margin $f $re $im] 90.0 0.2
} -result 1

test margin_two_poles {a second pole at the crossing gives 51.8 degrees} -body {
    lassign [loop_record 1e5 1.0 1e5] f re im
    near [measure::phase_margin $f $re $im] 51.83 0.3
} -result 1

test margin_low_second_pole {a lower second pole gives less margin} -body {
    lassign [loop_record 1e5 1.0 2.5e4] f re im
    expr {[measure::phase_margin $f $re $im] < 40.0}
} -result 1

test margin_positive_feedback {a negative loop gain fails} -body {
    lassign [loop_record -1000.0 1e3 1e12] f re im
    measure::phase_margin $f $re $im
} -returnCodes error -match glob -result {*not positive*}

test margin_no_gain {a loop below one fails} -body {
    lassign [loop_record 0.5 1e3 1e12] f re im
    measure::phase_margin $f $re $im
} -returnCodes error -match glob -result {*below one*}

test margin_no_crossing {a loop that never falls to one fails} -body {
    measure::phase_margin {1 10 100} {10 10 10} {0 0 0}
} -returnCodes error -match glob -result {*never falls*}

test margin_garbled {a garbled column fails} -body {
    measure::phase_margin {1 10 100} {10 x 0.1} {0 0 0}
} -returnCodes error -match glob -result {*not a finite number*}

# Supply rejection

test rejection_worst {the worst gain up to fmax sets the figure} -body {
    set forward [measure::rejection_db {1 100 10000 1e5} {0.001 0.005 0.002 0.5} 1e4]
    set backward [measure::rejection_db {1 100 10000 1e5} {0.005 0.001 0.002 0.5} 1e4]
    list [near $forward 46.0206 1e-3] [near $backward 46.0206 1e-3]
} -result {1 1}

test rejection_garbled {a garbled gain fails} -body {
    measure::rejection_db {1 100} {0.001 inf} 1e4
} -returnCodes error -match glob -result {*not a finite number*}

test rejection_no_band {a record above fmax fails} -body {
    measure::rejection_db {1e5 1e6} {0.001 0.001} 1e4
} -returnCodes error -match glob -result {*no frequency*}

# Overshoot

# Sample the step response of a second-order loop of damping zeta from 1 us.
proc ringing_record {zeta final} {
    set omega [expr {2 * acos(-1) * 1e6}]
    set damped [expr {$omega * sqrt(1 - $zeta * $zeta)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {20e-6 * $i / 8000.0}]
        set v 0.0
        if {$t > 1e-6} {
            set x [expr {$t - 1e-6}]
            set v [expr {$final * (1 - exp(-$zeta * $omega * $x) * (cos($damped * $x) + $zeta / sqrt(1 - $zeta * $zeta) * sin($damped * $x)))}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test overshoot_ringing {a loop with a damping of 0.5 rises 16.3 % above final} -body {
    lassign [ringing_record 0.5 1.2] times values
    set expected [expr {1.2 * exp(-acos(-1) * 0.5 / sqrt(0.75))}]
    near [measure::overshoot $times $values 1e-6 20e-6 1.2] $expected 1e-4
} -result 1

test overshoot_none {a first-order rise has no overshoot} -body {
    lassign [step_record 1e-6 1e-6 0.0 1.2 20e-6] times values
    measure::overshoot $times $values 1e-6 20e-6 1.2
} -result 0.0

test overshoot_final_matters {the figure is the peak less the final value} -body {
    lassign [ringing_record 0.5 1.2] times values
    set high [measure::overshoot $times $values 1e-6 20e-6 1.2]
    set low [measure::overshoot $times $values 1e-6 20e-6 1.1]
    near [expr {$low - $high}] 0.1 1e-9
} -result 1

test overshoot_window {a peak outside the window is not counted} -body {
    set times {0 1 2 3 4 5}
    set values {1.5 1.0 1.21 1.2 1.3 1.2}
    list [format %.3f [measure::overshoot $times $values 1 3.5 1.2]] [format %.3f [measure::overshoot $times $values 1 5 1.2]]
} -result {0.010 0.100}

test overshoot_orders {the higher of two peaks wins in either order} -body {
    set first [measure::overshoot {0 1 2 3 4} {1.2 1.25 1.2 1.22 1.2} 0 4 1.2]
    set second [measure::overshoot {0 1 2 3 4} {1.2 1.22 1.2 1.25 1.2} 0 4 1.2]
    list [format %.3f $first] [format %.3f $second]
} -result {0.050 0.050}

test overshoot_garbled {a garbled sample fails} -body {
    measure::overshoot {0 1 2} {0 nan 1.2} 0 2 1.2
} -returnCodes error -match glob -result {*not a finite number*}

test overshoot_lengths {unequal columns fail} -body {
    measure::overshoot {0 1 2} {0 1.2} 0 2 1.2
} -returnCodes error -match glob -result {*against*}

test overshoot_outside {a window beyond the record fails} -body {
    measure::overshoot {0 1 2} {0 1.2 1.2} 0 3 1.2
} -returnCodes error -match glob -result {*outside the record*}

# Simulator log

test converged_clean {a log whose gmin stepping completed passes} -body {
    set path [makeFile "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 1\n" clean.log]
    measure::require_converged $path
} -result {}

test converged_fallback {a log with a transient operating point fails} -body {
    set path [makeFile "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n" fallback.log]
    measure::require_converged $path
} -returnCodes error -match glob -result {*did not converge*}

test fell_back_orders {the fallback is found whichever marker comes first} -body {
    set first [makeFile "Note: Transient op started\n" first.log]
    set second [makeFile "Warning: source stepping failed\n" second.log]
    set clean [makeFile "Note: Dynamic gmin stepping completed\n" plain.log]
    list [measure::fell_back $first] [measure::fell_back $second] [measure::fell_back $clean]
} -result {1 1 0}

test converged_missing {a missing log fails} -body {
    measure::require_converged [file join [temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {*missing log*}

test converged_empty {an empty log fails} -body {
    set path [makeFile "" empty.log]
    measure::require_converged $path
} -returnCodes error -match glob -result {*empty log*}

# Averages and extremes

test window_ramp {the mean of a ramp is its midpoint} -body {
    near [measure::window_mean {0 10} {0 10} 2 4] 3.0 1e-12
} -result 1

test window_steps {a two-level record averages by time} -body {
    near [measure::window_mean {0 1 1.000001 4} {1 1 4 4} 0 4] 3.25 1e-5
} -result 1

test window_outside {a window beyond the record fails} -body {
    measure::window_mean {0 10} {0 10} 5 12
} -returnCodes error -match glob -result {*outside the record*}

test peak_orders {the peak is found in either order} -body {
    list [measure::peak {0.6 1.1 0.9}] [measure::peak {1.1 0.6 0.9}] [measure::peak {0.9 0.6 1.1}]
} -result {1.1 1.1 1.1}

test span_orders {the span is found in either order} -body {
    list [measure::span {2.0 1.0 1.5}] [measure::span {1.0 2.0 1.5}]
} -result {1.0 1.0}

test peak_garbled {a garbled value fails} -body {
    measure::peak {0.6 - 0.9}
} -returnCodes error -match glob -result {*not a finite number*}

# Live cell

test live_nominal {a nominal current passes} -body {
    measure::require_live_cell 2.1e-6 2e-6
} -result {}

test live_dead {a dead cell fails} -body {
    measure::require_live_cell 1e-9 2e-6
} -returnCodes error -match glob -result {dead cell*}

test live_high {a current far over nominal fails} -body {
    measure::require_live_cell 3.5e-6 2e-6
} -returnCodes error -match glob -result {dead cell*}

# Tables

test table_read {a wrdata table is read by column} -body {
    set path [file join [tcltest::temporaryDirectory] good.dat]
    set channel [open $path w]
    puts $channel " time v(vref) \n 0.0e0 1.0e-3\n 1.0e-6 1.2e0"
    close $channel
    measure::column [measure::read_table $path] v(vref)
} -result {1.0e-3 1.2e0}

test table_missing {a missing file fails} -body {
    measure::read_table [file join [tcltest::temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {*missing file*}

test table_garbled {a garbled field fails} -body {
    set path [file join [tcltest::temporaryDirectory] bad.dat]
    set channel [open $path w]
    puts $channel "time v(vref)\n0.0 1.0\n1.0 nan"
    close $channel
    measure::read_table $path
} -returnCodes error -match glob -result {*not a finite number*}

test table_short_line {a short line fails} -body {
    set path [file join [tcltest::temporaryDirectory] short.dat]
    set channel [open $path w]
    puts $channel "time v(vref)\n0.0 1.0\n1.0"
    close $channel
    measure::read_table $path
} -returnCodes error -match glob -result {*fields*}

test table_read_columns {each named column lands in a variable of its name} -body {
    apply {{} {
        measure::read_columns [dict create time {0 1} vref {1.1 1.2} pd {1.2 0}] {vref pd}
        list $vref $pd
    }}
} -result {{1.1 1.2} {1.2 0}}

test table_read_columns_missing {an absent column among the names fails} -body {
    apply {{} {
        measure::read_columns [dict create time {0 1} vref {1.1 1.2}] {vref hold}
    }}
} -returnCodes error -match glob -result {*no column 'hold'*}

test table_column {an absent column fails} -body {
    measure::column [dict create time {0 1}] v(vref)
} -returnCodes error -match glob -result {*no column*}

# Edges

test crossings_rise_fall {rising and falling edges are told apart} -body {
    set times {0 1 2 3 4 5}
    set values {0 0 1 1 0 0}
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall]
} -result {1.5 3.5}

test crossings_level {the crossing is interpolated at the level} -body {
    measure::crossings {0 10} {0 1} 0.25 rise
} -result 2.5

test crossings_direction {an unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test value_at_ramp {a ramp is interpolated} -body {
    measure::value_at {0 1 3} {0 2 0} 2.5
} -result 0.5

test value_at_outside {a time beyond the record fails} -body {
    measure::value_at {0 1} {0 1} 2
} -returnCodes error -match glob -result {*outside the record*}

# Phase unwrapping and probe records

proc phase_points {degrees} {
    set real {}
    set imaginary {}
    foreach angle $degrees {
        set radians [expr {$angle * acos(-1) / 180.0}]
        lappend real [expr {cos($radians)}]
        lappend imaginary [expr {sin($radians)}]
    }
    return [list $real $imaginary]
}

proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values want $expected {
        if {![near $value $want $tolerance]} {
            return 0
        }
    }
    return 1
}

test unwrap_falling {a phase falling past -180 deg keeps falling} -body {
    lassign [phase_points {-10 -100 -170 -200 -260}] real imaginary
    all_near [measure::unwrap_phase $real $imaginary] {-10 -100 -170 -200 -260} 1e-9
} -result 1

test unwrap_rising {a phase rising past 180 deg keeps rising} -body {
    lassign [phase_points {10 100 170 200 260}] real imaginary
    all_near [measure::unwrap_phase $real $imaginary] {10 100 170 200 260} 1e-9
} -result 1

test unwrap_within {a phase within one turn is left alone} -body {
    lassign [phase_points {-45 -90 -135}] real imaginary
    all_near [measure::unwrap_phase $real $imaginary] {-45 -90 -135} 1e-9
} -result 1

test unwrap_garbled {a garbled point fails} -body {
    measure::unwrap_phase {1.0 nan} {0.0 1.0}
} -returnCodes error -match glob -result {*not a finite number*}

test unwrap_lengths {columns of unequal length fail} -body {
    measure::unwrap_phase {1.0 0.0} {0.0}
} -returnCodes error -match glob -result {*unequal length}

proc probe_tables {frequencies gains zo zi {current_frequencies {}}} {
    if {$current_frequencies eq ""} {
        set current_frequencies $frequencies
    }
    set voltage [dict create frequency $frequencies drive_re {} drive_im {} feedback_re {} feedback_im {}]
    set current [dict create frequency $current_frequencies current_re {} current_im {}]
    foreach gain $gains {
        lassign [probe_readings $gain $zo $zi] drive feedback through
        dict lappend voltage drive_re [lindex $drive 0]
        dict lappend voltage drive_im [lindex $drive 1]
        dict lappend voltage feedback_re [lindex $feedback 0]
        dict lappend voltage feedback_im [lindex $feedback 1]
        dict lappend current current_re [lindex $through 0]
        dict lappend current current_im [lindex $through 1]
    }
    return [list $voltage $current]
}

test tian_loop_records {the probe records give A zi / (zi + zo) at each frequency} -body {
    lassign [probe_tables {10 100} {1000.0 10.0} 100.0 {1000.0 0.0}] voltage current
    lassign [measure::tian_loop $voltage $current] frequencies real imaginary
    list $frequencies [all_near $real [list [expr {1000.0 * 1000.0 / 1100.0}] [expr {10.0 * 1000.0 / 1100.0}]] 1e-9] [all_near $imaginary {0.0 0.0} 1e-9]
} -result {{10 100} 1 1}

test tian_loop_frequencies {runs on different frequencies fail} -body {
    lassign [probe_tables {10 100} {1000.0 10.0} 100.0 {1000.0 0.0} {10 200}] voltage current
    measure::tian_loop $voltage $current
} -returnCodes error -match glob -result {*different frequencies}

test tian_loop_missing {a record without the current column fails} -body {
    lassign [probe_tables {10} {1000.0} 100.0 {1000.0 0.0}] voltage current
    measure::tian_loop $voltage [dict remove $current current_im]
} -returnCodes error -match glob -result {*no column 'current_im'*}

# Simulator logs

test clean_log_pass {a log without errors passes} -body {
    measure::require_clean_log [makeFile "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 10\n" clean_sim.log]
} -result {}

test clean_log_error {a log with an error fails} -body {
    measure::require_clean_log [makeFile "Note: Dynamic gmin stepping completed\nError: no such vector vref\n" error_sim.log]
} -returnCodes error -match glob -result {ngspice reported in error_sim.log: Error: no such vector vref}

test clean_log_timestep {a log whose time step became too small fails} -body {
    measure::require_clean_log [makeFile "doAnalyses: TRAN:  Timestep too small; time = 2e-06\n" step_sim.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test clean_log_fallback {a log whose operating point fell back to a transient fails} -body {
    measure::require_clean_log [makeFile "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n" fallback_sim.log]
} -returnCodes error -match glob -result {*transient fallback*}

test clean_log_missing {a missing log fails} -body {
    measure::require_clean_log [file join [temporaryDirectory] no_such_sim.log]
} -returnCodes error -match glob -result {*missing log*}

# Macro decks

test trim_level_bits {code 37 drives bits 5, 2 and 0 high and the others low} -body {
    set levels {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend levels [measure::trim_level 37 $bit 1.2]
    }
    set levels
} -result {1.2 0 0 1.2 0 1.2}

test trim_level_range {a code beyond 63 fails} -body {
    measure::trim_level 64 0 1.2
} -returnCodes error -match glob -result {*not a trim code*}

test trim_level_garbled {a code that is not a number fails} -body {
    measure::trim_level 3x 0 1.2
} -returnCodes error -match glob -result {*not a trim code*}

test awake_macro_sources {the deck drives each trim pin at its bit's level, PD, HOLD and SAMPLE low} -body {
    set lines [measure::awake_macro 3.6 1.2 37]
    list [lsearch -exact $lines "Vtrim5 trim5_drive 0 1.2"] [lsearch -exact $lines "Vtrim3 trim3_drive 0 0"] \
        [lsearch -exact $lines "Vtrim2 trim2_drive 0 1.2"] [lsearch -exact $lines "Vtrim0 trim0_drive 0 1.2"] \
        [lsearch -exact $lines "Vsupply supply 0 3.6"] [lsearch -exact $lines "Vpd pd_drive 0 0"] \
        [lsearch -exact $lines "Vhold hold_drive 0 0"] [lsearch -exact $lines "Vsample sample_drive 0 0"] \
        [llength [lsearch -all -glob $lines "Xlampwake avdd 0 dvdd pd hold sample trim5 * vref lampwake"]] \
        [string match "*detect)=3.6 *" [join $lines]] [string match "*armed_b)=3.6 *" [join $lines]]
} -match glob -result {[0-9]* [0-9]* [0-9]* [0-9]* [0-9]* [0-9]* [0-9]* [0-9]* 1 1 1}

test awake_macro_supply {a supply that is not a number fails} -body {
    measure::awake_macro {} 1.2 32
} -returnCodes error -match glob -result {*awake_macro*}

# Load steps and sags

# Sample a record that starts at start and approaches each step's level from its time with its
# time constant, given as {time level tau}, every 10 ns up to stop.
proc steps_record {start steps stop} {
    set times {}
    set values {}
    set count [expr {int(round($stop / 10e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$stop * $i / $count}]

        # Follow each segment from the value that the one before reached at its start
        set v $start
        set segment {}
        foreach step $steps {
            lassign $step t0 level tau
            if {$t < $t0} {
                break
            }
            if {$segment ne ""} {
                lassign $segment s0 from to span
                set v [expr {$to + ($from - $to) * exp(-($t0 - $s0) / $span)}]
            }
            set segment [list $t0 $v $level $tau]
        }
        if {$segment ne ""} {
            lassign $segment s0 from to span
            set v [expr {$to + ($from - $to) * exp(-($t - $s0) / $span)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Draw 30 mV from 20 us, release it at 30 us and push 22 mV up at 40 us, as the load bench does.
proc load_vref {draw_tau release_tau} {
    steps_record 1.2 [list [list 20e-6 1.17 $draw_tau] [list 30e-6 1.2 $release_tau] {40e-6 1.222 0.3e-6}] 50e-6
}

test step_change_levels {each step reads its own change with its sign} -body {
    lassign [load_vref 0.5e-6 1e-6] times values
    list [near [measure::step_change $times $values 20e-6 30e-6 2e-6 1e-4] -0.030 3e-5] \
        [near [measure::step_change $times $values 30e-6 40e-6 2e-6 1e-4] 0.030 3e-5] \
        [near [measure::step_change $times $values 40e-6 50e-6 2e-6 1e-4] 0.022 3e-5]
} -result {1 1 1}

test step_change_window {the levels are read in the windows before the step and before the end} -body {
    set times {0 10 10.001 20 20.001 30}
    set values {1.0 1.0 2.0 2.0 5.0 5.0}
    list [format %.3f [measure::step_change $times $values 10 20 5 0.01]] [format %.3f [measure::step_change $times $values 10 30 5 0.01]]
} -result {1.000 4.000}

test step_change_fit {a window longer than the hold fails} -body {
    lassign [load_vref 0.5e-6 1e-6] times values
    measure::step_change $times $values 20e-6 30e-6 12e-6 1e-4
} -returnCodes error -match glob -result {*does not fit*}

test step_change_outside {a hold beyond the record fails} -body {
    lassign [load_vref 0.5e-6 1e-6] times values
    measure::step_change $times $values 40e-6 60e-6 2e-6 1e-4
} -returnCodes error -match glob -result {*outside the record*}

test step_change_garbled {a garbled sample fails} -body {
    measure::step_change {0 1 2 3} {1.2 1.2 x 1.17} 1 3 1 0.01
} -returnCodes error -match glob -result {*not a finite number*}

test step_settle_known {a 30 mV step settles to 1 mV at tau ln 30} -body {
    lassign [load_vref 0.5e-6 1e-6] times values
    list [near [measure::step_settle $times $values 20e-6 30e-6 2e-6 1e-4 0.001] [expr {0.5e-6 * log(30)}] 2e-8] \
        [near [measure::step_settle $times $values 30e-6 40e-6 2e-6 1e-4 0.001] [expr {1e-6 * log(30)}] 2e-8]
} -result {1 1}

test step_settle_orders {the slower step is found whichever comes first} -body {
    set worst {}
    foreach taus {{0.5e-6 1e-6} {1e-6 0.5e-6}} {
        lassign [load_vref {*}$taus] times values
        set on [measure::step_settle $times $values 20e-6 30e-6 2e-6 1e-4 0.001]
        set off [measure::step_settle $times $values 30e-6 40e-6 2e-6 1e-4 0.001]
        lappend worst [near [measure::peak [list $on $off]] [expr {1e-6 * log(30)}] 2e-8]
    }
    set worst
} -result {1 1}

test step_settle_band {a band of 3 mV settles at tau ln 10} -body {
    lassign [load_vref 0.5e-6 1e-6] times values
    near [measure::step_settle $times $values 20e-6 30e-6 2e-6 1e-4 0.003] [expr {0.5e-6 * log(10)}] 2e-8
} -result 1

test step_settle_drift {a level still drifting at the end of the hold fails} -body {
    lassign [steps_record 1.2 {{2e-6 1.1 10e-6}} 12e-6] times values
    measure::step_settle $times $values 2e-6 12e-6 2e-6 1e-4 0.001
} -returnCodes error -match glob -result {*still moves*}

test step_settle_late {a late excursion beyond the band sets the time} -body {
    lassign [load_vref 0.5e-6 1e-6] times values
    set spoiled {}
    foreach t $times v $values {
        if {$t > 24e-6 && $t < 24.5e-6} {
            set v [expr {$v - 0.002}]
        }
        lappend spoiled $v
    }
    near [measure::step_settle $times $spoiled 20e-6 30e-6 2e-6 1e-4 0.001] 4.5e-6 2e-8
} -result 1

test step_settle_fit {a window longer than the hold fails} -body {
    lassign [load_vref 0.5e-6 1e-6] times values
    measure::step_settle $times $values 20e-6 30e-6 11e-6 1e-4 0.001
} -returnCodes error -match glob -result {*does not fit*}

test step_settle_garbled {a garbled sample fails} -body {
    lassign [load_vref 0.5e-6 1e-6] times values
    measure::step_settle $times [lreplace $values 2500 2500 nan] 20e-6 30e-6 2e-6 1e-4 0.001
} -returnCodes error -match glob -result {*not a finite number*}

test settled_flat {a flat level reads its value} -body {
    lassign [load_vref 0.5e-6 1e-6] times values
    near [measure::settled_level $times $values 30e-6 2e-6 1e-4] 1.17 1e-6
} -result 1

test settled_ramp {a level that creeps by 0.33 mV/us fails} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {50e-6 * $i / 100}]
        lappend values [expr {1.23 + 330.0 * 50e-6 * $i / 100}]
    }
    measure::settled_level $times $values 50e-6 2e-6 1e-4
} -returnCodes error -match glob -result {*still moves by 0.00033*}

test settled_slow {a creep under the drift passes with its mean} -body {
    set times {0 48e-6 50e-6}
    set values {1.2 1.2 1.20005}
    near [measure::settled_level $times $values 50e-6 2e-6 1e-4] 1.200025 1e-9
} -result 1

test settled_garbled {a garbled sample fails} -body {
    measure::settled_level {0 1 2} {1.2 inf 1.2} 2 1 0.01
} -returnCodes error -match glob -result {*not a finite number*}

test settled_outside {a window beyond the record fails} -body {
    measure::settled_level {0 1 2} {1.2 1.2 1.2} 2 3 0.01
} -returnCodes error -match glob -result {*outside the record*}

test dip_known {a sag of 30 mV in the rise reads 30 mV} -body {
    format %.4f [measure::running_dip {0 1 2 3 4 5 6 7} {0 0.4 0.37 0.5 1.0 0.99 1.2 1.2} 0 7]
} -result 0.0300

test dip_orders {the larger of two sags wins in either order} -body {
    set first [measure::running_dip {0 1 2 3 4 5 6} {0 0.4 0.37 1.0 0.99 1.2 1.2} 0 6]
    set second [measure::running_dip {0 1 2 3 4 5 6} {0 0.4 0.39 1.0 0.97 1.2 1.2} 0 6]
    list [format %.4f $first] [format %.4f $second]
} -result {0.0300 0.0300}

test dip_rise {a rise without a sag reads zero} -body {
    measure::running_dip {0 1 2 3} {0 0.5 1.0 1.2} 0 3
} -result 0.0

test dip_fall {a plain fall reads its whole depth} -body {
    format %.4f [measure::running_dip {0 1 2} {1.2 1.19 1.18} 0 2]
} -result 0.0200

test dip_window {a peak before the window does not count} -body {
    set times {0 1 2 3 4}
    set values {1.5 0 0.4 0.37 1.2}
    list [format %.4f [measure::running_dip $times $values 1 4]] [format %.4f [measure::running_dip $times $values 0 4]]
} -result {0.0300 1.5000}

test dip_outside {a window beyond the record fails} -body {
    measure::running_dip {0 1 2} {0 0.5 1.2} 0 3
} -returnCodes error -match glob -result {*outside the record*}

test dip_garbled {a garbled sample fails} -body {
    measure::running_dip {0 1 2} {0 nan 1.2} 0 2
} -returnCodes error -match glob -result {*not a finite number*}

test dip_lengths {unequal columns fail} -body {
    measure::running_dip {0 1 2} {0 1.2} 0 2
} -returnCodes error -match glob -result {*against*}

# Sample a load current of 10 uA drawn from 20 to 30 us and 1 uA pushed in from 40 us, with 10 ns edges.
proc load_current {} {
    list {0 20e-6 20.01e-6 30e-6 30.01e-6 40e-6 40.01e-6 50e-6} {0 0 10e-6 10e-6 0 0 -1e-6 -1e-6}
}

test edges_where_expected {edges at their times pass} -body {
    lassign [load_current] times values
    list [measure::require_edges load $times $values 5e-6 rise {20.005e-6} 2e-9] \
        [measure::require_edges load $times $values 5e-6 fall {30.005e-6} 2e-9] \
        [measure::require_edges load $times $values -0.5e-6 fall {40.005e-6} 2e-9] \
        [measure::require_edges load $times $values -0.5e-6 rise {} 2e-9]
} -result {{} {} {} {}}

test edges_swapped {a rise expected where the record falls fails} -body {
    lassign [load_current] times values
    measure::require_edges load $times $values 5e-6 rise {30.005e-6} 2e-9
} -returnCodes error -match glob -result {load: rise edge through 5e-6 at 2.0005e-05 s, expected at 3.0005e-05 s}

test edges_late {an edge 20 ns late fails} -body {
    lassign [load_current] times values
    measure::require_edges load $times $values 5e-6 rise {19.985e-6} 2e-9
} -returnCodes error -match glob -result {*at 2.0005e-05 s, expected at 1.9985e-05 s}

test edges_count {a missing or an extra edge fails} -body {
    lassign [load_current] times values
    set results {}
    foreach expected {{} {20.005e-6 25e-6}} {
        catch {measure::require_edges load $times $values 5e-6 rise $expected 2e-9} message
        lappend results $message
    }
    set results
} -result {{load: expected 0 rise edges through 5e-6, found 1} {load: expected 2 rise edges through 5e-6, found 1}}

test edges_sign {a current pushed in where one is drawn fails} -body {
    lassign [load_current] times values
    set pushed {}
    foreach value $values {
        lappend pushed [expr {-$value}]
    }
    measure::require_edges load $times $pushed 5e-6 rise {20.005e-6} 2e-9
} -returnCodes error -match glob -result {*found 0}

test edges_garbled {a garbled sample fails} -body {
    measure::require_edges load {0 1 2} {0 x 1} 0.5 rise {1.5} 0.1
} -returnCodes error -match glob -result {*not a finite number*}
