# Model bench tests

source [file join $root bench model.tcl]

proc model_close {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Step a follower of vref_core by the model's own rate law with a 1 ns step, with the boost
# acting both ways.
proc model_follower_record {t0 from to tau threshold boost_tau slew sink stop} {
    set times {}
    set values {}
    set level $from
    set step 1e-9
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values $level
        if {$t < $t0} {
            continue
        }
        set lag [expr {$to - $level}]
        set rate [expr {$lag / $tau}]
        if {abs($lag) > $threshold} {
            set rate [expr {$rate + ($lag - ($lag > 0 ? $threshold : -$threshold)) / $boost_tau}]
        }
        set rate [expr {min(max($rate, -$sink), $slew)}]
        set level [expr {$level + $step * $rate}]
    }
    return [list $times $values]
}

# Sample the model's core: a kick from the delay after t0 at slew up to final + peak, then a loop
# from final + dip with time constant tau that first aims above final by overshoot, fading with
# overshoot_tau. The start column is high while the kick lasts.
proc model_kick_record {t0 delay slew peak dip tau overshoot overshoot_tau final stop} {
    set times {}
    set core {}
    set start {}
    set t_peak [expr {$t0 + $delay + ($final + $peak) / $slew}]
    set slow [expr {$overshoot * $overshoot_tau / ($overshoot_tau - $tau)}]
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$stop * $i / 8000.0}]
        if {$t <= $t0 + $delay} {
            set v 0.0
        } elseif {$t <= $t_peak} {
            set v [expr {$slew * ($t - $t0 - $delay)}]
        } else {
            set since [expr {$t - $t_peak}]
            set v [expr {$final + $slow * exp(-$since / $overshoot_tau) + ($dip - $slow) * exp(-$since / $tau)}]
        }
        lappend times $t
        lappend core $v
        lappend start [expr {$t > $t0 && $t <= $t_peak ? 0.8 : 0.0}]
    }
    return [list $times $core $start]
}

# Sample PD released at t0 and the level-shifted pd_h that follows it.
proc model_pd_columns {times t0 level} {
    set pd {}
    set pd_h {}
    foreach t $times {
        lappend pd [expr {$t < $t0 ? $level : 0.0}]
        lappend pd_h [expr {$t < $t0 + 20e-9 ? 3.3 : 0.0}]
    }
    return [list $pd $pd_h]
}

proc model_constant {times value} {
    lmap t $times {set value}
}

# Build the static record of a reference with the given coefficients.
proc model_static_record {base tempco curvature slope line} {
    set record [dict create]
    foreach point {{27 3.3 32} {-20 3.3 32} {85 3.3 32} {27 3.3 16} {27 3.3 48} {27 2.7 32} {27 3.6 32}} {
        lassign $point temperature supply code
        set offset [expr {$temperature - 27.0}]
        set value [expr {$base * (1.0 + 1e-6 * ($tempco * $offset + $curvature * $offset * $offset))
            + 1e-3 * $slope * ($code - 32) + 1e-3 * $line * ($supply - 3.3)}]
        dict lappend record temperature $temperature
        dict lappend record avdd $supply
        dict lappend record code $code
        dict lappend record vref $value
        dict lappend record drop1 0.1956
        dict lappend record drop2 0.1956
    }
    return $record
}

# Run the model's wake bench in a scratch folder and return the wake time and the record.
proc model_run {values avdd dvdd temperature} {
    set here [pwd]
    cd [makeDirectory model_run]
    try {
        set wake [model_bench::run_model $values $avdd $dvdd $temperature]
        set record [measure::read_table model_run.dat]
    } finally {
        cd $here
    }
    return [list $wake $record]
}

proc model_values {args} {
    set values [dict create \
        vref_27_v 1.2 tempco_ppm_per_c 0.0 curvature_ppm_per_c2 0.0 slope_mv_per_code 2.0 line_mv_per_v 0.0 \
        core_delay_us 1.0 core_slew_v_per_us 1000.0 core_handover_mv 0.0 core_tau_us 0.01 \
        core_overshoot_mv 0.0 core_overshoot_tau_us 1.0 \
        buffer_hold_us 0.0 buffer_slew_v_per_us 0.5 buffer_tau_us 0.01 buffer_boost_lag_mv 10000.0 \
        buffer_boost_tau_us 1.0 buffer_sink_v_per_us 0.5 output_resistance_ohm 0.0 \
        hold_droop_mv_per_ms 0.0 hold_step_mv 0.0 refresh_step_mv 0.0 sample_tau_us 5.0]
    return [dict merge $values $args]
}

# Line and parabola

test model_line_fit {a known line in any order} -body {
    lassign [measure::line_fit {3 1 2} {-1 3 1}] intercept slope
    list [model_close $intercept 5.0 1e-12] [model_close $slope -2.0 1e-12]
} -result {1 1}

test model_line_fit_same_abscissa {points at one abscissa fail} -body {
    measure::line_fit {2 2 2} {1 2 3}
} -returnCodes error -match glob -result {*same abscissa*}

test model_line_fit_garbled {a garbled value fails} -body {
    measure::line_fit {1 2 3} {1 2x 3}
} -returnCodes error -match glob -result {*not a finite number*}

test model_line_fit_short {one point fails} -body {
    measure::line_fit {1} {1}
} -returnCodes error -match glob -result {*at least 2*}

test model_parabola_fit {a known parabola through three and five points} -body {
    set results {}
    foreach xs {{-47 0 58} {58 -47 10 0 -20}} {
        set ys [lmap x $xs {expr {1.2 + 6e-6 * $x - 4e-7 * $x * $x}}]
        lassign [measure::parabola_fit $xs $ys] a b c
        lappend results [model_close $a 1.2 1e-10] [model_close $b 6e-6 1e-12] [model_close $c -4e-7 1e-13]
    }
    set results
} -result {1 1 1 1 1 1}

test model_parabola_fit_repeated {three points at two abscissae fail} -body {
    measure::parabola_fit {0 0 10} {1.2 1.2 1.3}
} -returnCodes error -match glob -result {*three distinct*}

test model_parabola_fit_short {two points fail} -body {
    measure::parabola_fit {0 10} {1.2 1.3}
} -returnCodes error -match glob -result {*at least 3*}

# Crossings and slopes

test model_first_crossing {the first rise after the start counts} -body {
    set times {0 1 2 3 4 5}
    set values {0 2 0 2 0 2}
    measure::first_crossing $times $values 1.5 1.0 rise
} -result 2.5

test model_first_crossing_none {a level never crossed fails} -body {
    measure::first_crossing {0 1 2} {0 1 2} 0 3.0 rise
} -returnCodes error -match glob -result {*no rise*}

test model_crossing_slope {the slope of a ramp, up and down} -body {
    set times {}
    set up {}
    set down {}
    for {set i 0} {$i <= 100} {incr i} {
        set t [expr {1e-8 * $i}]
        lappend times $t
        lappend up [expr {min(2e6 * $t, 1.2)}]
        lappend down [expr {max(1.2 - 2e6 * $t, 0.0)}]
    }
    list [model_close [measure::crossing_slope $times $up 0 0.3 0.9] 2e6 1.0] \
        [model_close [measure::crossing_slope $times $down 0 0.9 0.3] -2e6 1.0]
} -result {1 1}

test model_crossing_slope_missing {a level the signal never reaches fails} -body {
    measure::crossing_slope {0 1e-6 2e-6} {0 0.5 1.0} 0 0.2 1.5
} -returnCodes error -match glob -result {*no rise through 1.5*}

test model_crossing_slope_equal {equal levels fail} -body {
    measure::crossing_slope {0 1e-6 2e-6} {0 0.5 1.0} 0 0.5 0.5
} -returnCodes error -match glob -result {*both levels*}

# Approach

test model_approach_tau {the time constant of a rising and a falling step} -body {
    set results {}
    foreach {from to} {0.0 1.2 1.2 0.0} {
        lassign [model_follower_record 1e-6 $from $to 0.4e-6 10.0 1.0 1e9 1e9 8e-6] times values
        lappend results [model_close [measure::approach_tau $times $values 1e-6 $to 0.02 0.002] 0.4e-6 0.004e-6]
    }
    set results
} -result {1 1}

test model_approach_tau_unsettled {a signal that ends outside the band fails} -body {
    lassign [model_follower_record 1e-6 0.0 1.2 4e-6 10.0 1.0 1e9 1e9 8e-6] times values
    measure::approach_tau $times $values 1e-6 1.2 0.02 0.002
} -returnCodes error -match glob -result {*ends outside the band*}

test model_approach_tau_bands {swapped bands fail} -body {
    lassign [model_follower_record 1e-6 0.0 1.2 0.4e-6 10.0 1.0 1e9 1e9 8e-6] times values
    measure::approach_tau $times $values 1e-6 1.2 0.002 0.02
} -returnCodes error -match glob -result {*bands*}

# Extremes and exponentials

test model_extreme {the highest and lowest sample inside the window, in either order} -body {
    set times {0 1 2 3 4 5}
    list [measure::extreme $times {0 5 1 3 9 2} 0.5 3.5 max] [measure::extreme $times {0 3 1 5 9 2} 0.5 3.5 max] \
        [measure::extreme $times {0 5 1 3 -9 2} 0.5 3.5 min]
} -result {{1 5} {3 5} {2 1}}

test model_extreme_which {an unknown kind of extreme fails} -body {
    measure::extreme {0 1 2} {0 1 2} 0 2 peak
} -returnCodes error -match glob -result {*max or min*}

test model_exponential_fit {time constant and distance from below and from above} -body {
    set results {}
    foreach distance {-0.1 0.05} {
        set times {}
        set values {}
        for {set i 0} {$i <= 200} {incr i} {
            set t [expr {1e-8 * $i}]
            lappend times $t
            lappend values [expr {1.2 + $distance * exp(-($t - 0.5e-6) / 0.2e-6)}]
        }
        lassign [measure::exponential_fit $times $values 0.5e-6 1.5e-6 1.2] tau start
        lappend results [model_close $tau 0.2e-6 1e-10] [model_close $start [expr {abs($distance)}] 1e-6]
    }
    set results
} -result {1 1 1 1}

test model_exponential_fit_crossing {a signal that crosses its final value fails} -body {
    measure::exponential_fit {0 1 2 3} {1.0 1.1 1.3 1.25} 0 3 1.2
} -returnCodes error -match glob -result {*crosses its final value*}

test model_exponential_fit_growing {a signal that moves away fails} -body {
    measure::exponential_fit {0 1 2 3} {1.19 1.18 1.16 1.12} 0 3 1.2
} -returnCodes error -match glob -result {*does not approach*}

# Bench fits

test model_static_fit {coefficients come back from the operating points} -body {
    set values [model_bench::static_fit [model_static_record 1.2007 5.0 -0.32 2.23 -0.05]]
    list [model_close [dict get $values vref_27_v] 1.2007 1e-9] \
        [model_close [dict get $values tempco_ppm_per_c] 5.0 1e-6] \
        [model_close [dict get $values curvature_ppm_per_c2] -0.32 1e-7] \
        [model_close [dict get $values slope_mv_per_code] 2.23 1e-6] \
        [model_close [dict get $values line_mv_per_v] -0.05 1e-6]
} -result {1 1 1 1 1}

test model_static_fit_dead {a dead cell fails} -body {
    set record [model_static_record 1.2007 5.0 -0.32 2.23 -0.05]
    dict set record drop1 [lreplace [dict get $record drop1] 2 2 0.01]
    model_bench::static_fit $record
} -returnCodes error -match glob -result {*dead cell*}

test model_static_fit_missing {a record without the base point fails} -body {
    set record [model_static_record 1.2007 5.0 -0.32 2.23 -0.05]
    foreach column [dict keys $record] {
        dict set record $column [lrange [dict get $record $column] 1 end]
    }
    model_bench::static_fit $record
} -returnCodes error -match glob -result {*no operating point at 27 C*}

# Build a core record from a kick record.
proc model_core_record {times core start} {
    lassign [model_pd_columns $times 2e-6 1.2] pd pd_h
    return [dict create time $times core $core pd $pd pd_h $pd_h start $start \
        drop1 [model_constant $times 0.1956] drop2 [model_constant $times 0.1956]]
}

test model_core_fit {a kick that fades out without a dip hands over at 90 %} -body {
    lassign [model_kick_record 2e-6 0.7e-6 1e6 -0.12 -0.12 0.2e-6 0.0 1e-6 1.2 16e-6] times core start
    set values [model_bench::core_fit [model_core_record $times $core $start]]
    list [model_close [dict get $values core_delay_us] 0.7 0.01] \
        [model_close [dict get $values core_slew_v_per_us] 1.0 0.01] \
        [model_close [dict get $values core_handover_mv] -120.0 2.0] \
        [model_close [dict get $values core_tau_us] 0.2 0.004] \
        [dict get $values core_overshoot_mv]
} -result {1 1 1 1 0.0}

test model_core_fit_overshoot {a slow overshoot comes back as the loop's offset} -body {
    lassign [model_kick_record 2e-6 0.4e-6 1.4e6 -0.12 -0.12 0.1e-6 0.013 0.3e-6 1.2 16e-6] times core start
    set values [model_bench::core_fit [model_core_record $times $core $start]]
    list [model_close [dict get $values core_delay_us] 0.4 0.01] \
        [model_close [dict get $values core_slew_v_per_us] 1.4 0.014] \
        [model_close [dict get $values core_handover_mv] -120.0 2.0] \
        [model_close [dict get $values core_tau_us] 0.1 0.005] \
        [model_close [dict get $values core_overshoot_mv] 13.0 1.5] \
        [model_close [dict get $values core_overshoot_tau_us] 0.3 0.03]
} -result {1 1 1 1 1 1}

test model_core_fit_dip {a kick that is cut and leaves a dip fails} -body {
    lassign [model_kick_record 2e-6 0.7e-6 1e6 -0.01 -0.1 0.2e-6 0.0 1e-6 1.2 16e-6] times core start
    model_bench::core_fit [model_core_record $times $core $start]
} -returnCodes error -match glob -result {*falls by 89.0 mV after the kick*}

test model_core_fit_awake {a record that was awake before the release fails} -body {
    lassign [model_kick_record 2e-6 0.7e-6 1e6 -0.12 -0.12 0.2e-6 0.0 1e-6 1.2 16e-6] times core start
    set record [model_core_record $times $core $start]
    dict set record pd_h [model_constant $times 0.0]
    model_bench::core_fit $record
} -returnCodes error -match glob -result {*not in power-down*}

test model_core_fit_endless_kick {a kick that never ends fails} -body {
    lassign [model_kick_record 2e-6 0.7e-6 1e6 -0.12 -0.12 0.2e-6 0.0 1e-6 1.2 16e-6] times core start
    set endless [lmap t $times {expr {$t > 2e-6 ? 0.8 : 0.0}}]
    model_bench::core_fit [model_core_record $times $core $endless]
} -returnCodes error -match glob -result {*no fall*}

# Return the buffer deck's input at time t: 0.4 V through the release, ramps of 0.25 and 0.5 V/us
# to 1.2 V, and a step down to 1.0 V at 34 us.
proc model_buffer_input {t} {
    if {$t < 6e-6} {
        return 0.4
    } elseif {$t < 7.6e-6} {
        return [expr {0.4 + 0.25e6 * ($t - 6e-6)}]
    } elseif {$t < 8.4e-6} {
        return [expr {0.8 + 0.5e6 * ($t - 7.6e-6)}]
    } elseif {$t < 34e-6} {
        return 1.2
    } elseif {$t < 34.01e-6} {
        return [expr {1.2 - 0.2 * ($t - 34e-6) / 0.01e-6}]
    }
    return 1.0
}

# Record the buffer deck by the model's own rate law with a 10 ns step, with 10 uA drawn from
# 20 to 32 us through the output resistance and PD released at 2 us.
proc model_buffer_record {hold slew tau threshold boost_tau sink resistance} {
    set times {}
    set vref {}
    set vin {}
    set load {}
    set level 0.0
    set step 1e-8
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * $step}]
        set input [model_buffer_input $t]
        set current [expr {$t > 20.005e-6 && $t < 32.005e-6 ? 10e-6 : 0.0}]
        set driving [expr {$t > 2e-6 + $hold}]
        lappend times $t
        lappend vin $input
        lappend load $current
        lappend vref [expr {$driving ? $level - $current * $resistance : $level}]
        if {$driving} {
            set lag [expr {$input - $level}]
            set rate [expr {$lag / $tau}]
            if {$lag > $threshold} {
                set rate [expr {$rate + ($lag - $threshold) / $boost_tau}]
            }
            set level [expr {$level + $step * min(max($rate, -$sink), $slew)}]
        }
    }
    lassign [model_pd_columns $times 2e-6 1.2] pd
    return [dict create time $times vref $vref vin $vin load $load pd $pd]
}

# Shift VREF by offset between t0 and t1.
proc model_shift {record t0 t1 offset} {
    set vref {}
    foreach t [dict get $record time] v [dict get $record vref] {
        lappend vref [expr {$t >= $t0 && $t <= $t1 ? $v + $offset : $v}]
    }
    dict set record vref $vref
    return $record
}

proc model_buffer_known {} {
    model_buffer_record 0.5e-6 1.5e6 0.4e-6 0.03 50e-9 0.1e6 0.1
}

test model_buffer_fit {the buffer's figures come back from its deck} -body {
    set values [model_bench::buffer_fit [model_buffer_known]]
    list [model_close [dict get $values buffer_hold_us] 0.5 0.02] \
        [model_close [dict get $values buffer_slew_v_per_us] 1.5 0.01] \
        [model_close [dict get $values buffer_tau_us] 0.4 0.01] \
        [model_close [dict get $values buffer_boost_lag_mv] 30.0 1.0] \
        [model_close [dict get $values buffer_boost_tau_us] 0.05 0.002] \
        [model_close [dict get $values buffer_sink_v_per_us] 0.1 0.001] \
        [model_close [dict get $values output_resistance_ohm] 0.1 0.002]
} -result {1 1 1 1 1 1 1}

test model_buffer_fit_slow {a buffer that does not keep up with the ramps fails} -body {
    model_bench::buffer_fit [model_buffer_record 0.5e-6 1.5e6 0.4e-6 1.0 50e-9 0.1e6 0.1]
} -returnCodes error -match glob -result {*on a ramp of 0.5 V/us*}

test model_buffer_fit_lags {ramp lags that no boost explains fail} -body {
    set results {}
    foreach offset {0.02 -0.05 -0.1} {
        catch {model_bench::buffer_fit [model_shift [model_buffer_known] 8.1e-6 8.4e-6 $offset]} message
        lappend results $message
    }
    set results
} -match glob -result {{*no larger lag} {*threshold of -* mV lies outside*} {*no faster than lag / tau}}

test model_buffer_fit_input {an input that is not the deck's fails} -body {
    set record [model_buffer_known]
    dict set record vin [lmap v [dict get $record vin] {expr {$v + 0.1}}]
    model_bench::buffer_fit $record
} -returnCodes error -match glob -result {*input sits at 0.5 V*}

test model_buffer_fit_garbled {a garbled sample fails} -body {
    set record [model_buffer_known]
    dict set record vref [lreplace [dict get $record vref] 700 700 1.2x]
    model_bench::buffer_fit $record
} -returnCodes error -match glob -result {*not a finite number*}

# Output resistance

test model_output_resistance {a known resistance, and the same with the sign swapped} -body {
    set resistance [model_bench::output_resistance [model_buffer_known]]
    list [model_close $resistance 0.1 0.002] \
        [catch {model_bench::output_resistance [model_buffer_record 0.5e-6 1.5e6 0.4e-6 0.03 50e-9 0.1e6 -0.1]} message] \
        [string match {*VREF rises by 1e-06 V when 1e-05 A is drawn*} $message]
} -result {1 1 1}

test model_output_resistance_unsettled {a VREF still moving before the reading fails} -body {
    set record [model_buffer_known]
    set vref {}
    foreach t [dict get $record time] v [dict get $record vref] {
        lappend vref [expr {$t > 28e-6 ? $v + 0.1 * ($t - 28e-6) : $v}]
    }
    dict set record vref $vref
    model_bench::output_resistance $record
} -returnCodes error -match glob -result {*still moves*}

test model_output_resistance_no_step {a record without a load step fails} -body {
    set record [model_buffer_known]
    dict set record load [model_constant [dict get $record time] 0.0]
    model_bench::output_resistance $record
} -returnCodes error -match glob -result {*not a load step*}

test model_output_resistance_missing {a record without the load column fails} -body {
    model_bench::output_resistance [dict remove [model_buffer_known] load]
} -returnCodes error -match glob -result {*no column 'load'*}

test model_output_resistance_garbled {a garbled load sample fails} -body {
    set record [model_buffer_known]
    dict set record load [lreplace [dict get $record load] 3100 3100 nan]
    model_bench::output_resistance $record
} -returnCodes error -match glob -result {*not a finite number*}

test model_macro_wake {the wake time of a first-order VREF} -body {
    lassign [model_follower_record 2e-6 0.0 1.2 0.5e-6 10.0 1.0 1e9 1e9 20e-6] times vref
    lassign [model_pd_columns $times 2e-6 1.2] pd pd_h
    set record [dict create time $times vref $vref pd $pd pd_h $pd_h start [model_constant $times 0.0] \
        drop1 [model_constant $times 0.1956] drop2 [model_constant $times 0.1956]]
    model_close [model_bench::macro_wake $record] [expr {0.5e-6 * log(1.2 / 0.002)}] 5e-9
} -result 1

test model_macro_wake_unsettled {a VREF still moving at the end fails} -body {
    lassign [model_follower_record 2e-6 0.0 1.2 5e-6 10.0 1.0 1e9 1e9 20e-6] times vref
    lassign [model_pd_columns $times 2e-6 1.2] pd pd_h
    set record [dict create time $times vref $vref pd $pd pd_h $pd_h start [model_constant $times 0.0] \
        drop1 [model_constant $times 0.1956] drop2 [model_constant $times 0.1956]]
    model_bench::macro_wake $record
} -returnCodes error -match glob -result {*still moves*}

test model_macro_wake_missing {a record without VREF fails} -body {
    set times {0 1e-6 2e-6 3e-6}
    model_bench::macro_wake [dict create time $times pd {1.2 1.2 0 0}]
} -returnCodes error -match glob -result {*no column*}

test model_macro_wake_file {a garbled record file fails} -body {
    measure::read_table [file join $root tests cases model_wake_garbled.dat]
} -returnCodes error -match glob -result {*not a finite number*}

# Model in Icarus

test model_slew_ramp {a slew-limited buffer ramps to 2 mV of 1.2 V at 0.5 V/us} -body {
    lassign [model_run [model_values] 3.3 1.2 27] wake record
    model_close $wake [expr {1e-6 + 1.198 / 0.5e6}] 0.02e-6
} -result 1

test model_first_order {a linear buffer settles at tau ln(1.2 / 2 mV)} -body {
    lassign [model_run [model_values buffer_tau_us 0.5 buffer_slew_v_per_us 1000.0] 3.3 1.2 27] wake
    model_close $wake [expr {1e-6 + 0.5e-6 * log(1.2 / 0.002)}] 0.06e-6
} -result 1

test model_catch_up {VREF catches up at the slew rate to the boost threshold, then settles at tau} -body {
    set values [model_values buffer_tau_us 0.5 buffer_boost_lag_mv 100.0]
    lassign [model_run $values 3.3 1.2 27] wake

    # Take the time constant of the model's 10 ns Euler step, 5 ns short of tau
    set tau [expr {-10e-9 / log(1.0 - 10e-9 / 0.5e-6)}]
    model_close $wake [expr {1e-6 + 1.1 / 0.5e6 + $tau * log(0.1 / 0.002)}] 0.03e-6
} -result 1

test model_hold {the buffer holds VREF at 0 V, then slews} -body {
    lassign [model_run [model_values buffer_hold_us 2.0] 3.3 1.2 27] wake record
    set held [lindex [measure::window [dict get $record time] [dict get $record vref] 2e-6 3.99e-6] 1]
    list [model_close $wake [expr {2e-6 + 1.198 / 0.5e6}] 0.02e-6] [expr {[measure::peak $held] == 0}]
} -result {1 1}

test model_static_level {VREF settles where its coefficients put it} -body {
    set values [model_values tempco_ppm_per_c 5.0 curvature_ppm_per_c2 -0.3 line_mv_per_v 2.0]
    lassign [model_run $values 3.6 1.2 85] wake record
    set expected [expr {1.2 * (1.0 + 1e-6 * (5.0 * 58 - 0.3 * 58 * 58)) + 2e-3 * 0.3}]
    model_close [lindex [dict get $record vref] end] $expected 1e-6
} -result 1

test model_missing_dvdd {VREF stays at 0 V while DVDD is missing} -body {
    lassign [model_run [model_values] 3.3 0.0 27] wake record
    expr {[measure::peak [dict get $record vref]] == 0}
} -result 1

test model_low_avdd {VREF stays at 0 V below the supply range} -body {
    lassign [model_run [model_values] 2.0 1.2 27] wake record
    expr {[measure::peak [dict get $record vref]] == 0}
} -result 1

test model_missing_parameter {a missing parameter fails} -body {
    model_run [dict remove [model_values] core_tau_us] 3.3 1.2 27
} -returnCodes error -match glob -result {*no value for core_tau_us*}

test model_garbled_parameter {a garbled parameter fails} -body {
    model_run [model_values buffer_tau_us 0.4x] 3.3 1.2 27
} -returnCodes error -match glob -result {*buffer_tau_us is not a finite number*}

# Write a bench that drives the model's pins and prints VREF at each check.
proc model_pin_bench {} {
    return {`timescale 1ns/1ps
module model_pins;
    real avdd = 3.3;
    real dvdd = 1.2;
    real temperature = 27.0;
    real iload = 1e-3;
    real vref;
    logic pd = 1'b1;
    logic [5:0] trim = 6'd48;
    lampwake_model #(.slope_mv_per_code(2.0), .tempco_ppm_per_c(0.0), .curvature_ppm_per_c2(0.0),
        .line_mv_per_v(0.0), .vref_27_v(1.2), .output_resistance_ohm(50.0)) model (.*);
    initial begin
        #1000 $display("asleep %.6f", vref);
        iload = 0.0;
        pd = 1'b0;
        #20000 $display("code48 %.6f", vref);
        trim = 6'd16;
        #20000 $display("code16 %.6f", vref);
        iload = 1e-3;
        #100 $display("drawn %.6f", vref);
        iload = -1e-4;
        #100 $display("pushed %.6f", vref);
        iload = 1e-3;
        pd = 1'b1;
        #100 $display("loadasleep %.6f", vref);
        pd = 1'b0;
        dvdd = 0.0;
        #100 $display("nodvdd %.6f", vref);
        dvdd = 1.2;
        trim = 6'bx10000;
        #100 $display("unknown %.6f", vref);
        trim = 6'd32;
        pd = 1'bz;
        #100 $display("floating %.6f", vref);
        $finish;
    end
endmodule
}
}

test model_pins {code slope, load current, power-down and unknown controls} -body {
    set here [pwd]
    cd [makeDirectory model_pins]
    try {
        set channel [open model_pins.sv w]
        puts $channel [model_pin_bench]
        close $channel
        exec iverilog -g2012 -o model_pins.vvp model_pins.sv [file join $root model lampwake.sv]
        set output [exec vvp -n model_pins.vvp]
    } finally {
        cd $here
    }
    set readings [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) (-?[0-9.]+)$} $output] {
        dict set readings $name $value
    }
    list [dict get $readings asleep] [model_close [dict get $readings code48] 1.232 1e-5] \
        [model_close [dict get $readings code16] 1.168 1e-5] \
        [model_close [dict get $readings drawn] 1.118 1e-5] [model_close [dict get $readings pushed] 1.173 1e-5] \
        [dict get $readings loadasleep] [dict get $readings nodvdd] \
        [dict get $readings unknown] [dict get $readings floating]
} -result {0.000000 1 1 1 1 0.000000 0.000000 0.000000 0.000000}

# Hold mode

# Write a bench that takes the model through a hold, a refresh, a power-down and an unknown
# HOLD, and prints VREF and vref_core at each check. PD moves on the model's 10 ns grid and
# HOLD and SAMPLE 5 ns off it, so no step races an edge.
proc model_hold_bench {} {
    return {`timescale 1ns/1ps
module model_hold;
    real avdd = 3.3;
    real dvdd = 1.2;
    real temperature = 27.0;
    real iload = 0.0;
    real vref;
    logic pd = 1'b1;
    logic hold = 1'b1;
    logic sample = 1'b0;
    logic [5:0] trim = 6'd32;
    lampwake_model #(.slope_mv_per_code(2.0), .tempco_ppm_per_c(0.0), .curvature_ppm_per_c2(0.0),
        .line_mv_per_v(0.0), .vref_27_v(1.2), .output_resistance_ohm(0.0), .hold_droop_mv_per_ms(1.0),
        .hold_step_mv(0.3), .refresh_step_mv(-0.7), .sample_tau_us(2.0)) model (.*);
    initial begin
        #1000 pd = 1'b0;
        #10005 $display("ignored %.9f", vref);
        $display("ignoredcore %.9f", model.core);
        sample = 1'b1;
        #20000 $display("tracked %.9f", vref);
        sample = 1'b0;
        #3000 $display("heldstart %.9f", vref);
        $display("asleepcore %.9f", model.core);
        #1000000 $display("drooped %.9f", vref);
        hold = 1'b0;
        #150 $display("wakingcore %.9f", model.core);
        #5850 $display("refreshcore %.9f", model.core);
        $display("settling %.9f", vref);
        sample = 1'b1;
        #6000 $display("topping %.9f", vref);
        #20000 $display("refreshed %.9f", vref);
        #3995 pd = 1'b1;
        #5 sample = 1'b0;
        #500 $display("asleep %.9f", vref);
        #9500 pd = 1'b0;
        #20005 $display("released %.9f", vref);
        sample = 1'b1;
        #100 sample = 1'b0;
        #3000 $display("quickhold %.9f", vref);
        hold = 1'bx;
        #500 $display("unknownhold %.9f", vref);
        $finish;
    end
endmodule}
}

# Run the hold bench with droop 1 mV/ms, hold step 0.3 mV, refresh step -0.7 mV and a sample
# time constant of 2 us, and return its readings.
proc model_hold_readings {} {
    set here [pwd]
    cd [makeDirectory model_hold]
    try {
        set channel [open model_hold.sv w]
        puts $channel [model_hold_bench]
        close $channel
        exec iverilog -g2012 -o model_hold.vvp model_hold.sv [file join $::root model lampwake.sv]
        set output [exec vvp -n model_hold.vvp]
    } finally {
        cd $here
    }
    set readings [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) (-?[0-9.]+)$} $output] {
        dict set readings $name $value
    }
    return $readings
}

# Give VREF of a first-order buffer (tau_b) whose input approaches final with tau_s from a
# step, t after the step, from the input's and VREF's distances at the step.
proc model_two_pole {final input_gap output_gap tau_s tau_b t} {
    set slow [expr {$input_gap * $tau_s / ($tau_s - $tau_b)}]
    set fast [expr {$output_gap - $slow}]
    expr {$final + $slow * exp(-$t / $tau_s) + $fast * exp(-$t / $tau_b)}
}

test model_hold_ignored {HOLD high at PD release is ignored until a sample is taken} -body {
    set readings [model_hold_readings]
    list [model_close [dict get $readings ignored] 1.2 1e-6] [model_close [dict get $readings ignoredcore] 1.2 1e-6] \
        [model_close [dict get $readings tracked] 1.2 1e-6]
} -result {1 1 1}

test model_hold_step {the hold step raises VREF by 0.3 mV as SAMPLE falls, and the core sleeps} -body {
    set readings [model_hold_readings]

    # Take 3 us of droop at 1 mV/ms after the step
    list [model_close [dict get $readings heldstart] [expr {1.2 + 0.3e-3 - 3e-6}] 1e-6] \
        [dict get $readings asleepcore]
} -result {1 0.000000000}

test model_hold_droop {VREF droops by 1 mV over 1 ms of hold, downwards} -body {
    set readings [model_hold_readings]
    model_close [dict get $readings drooped] [expr {1.2 + 0.3e-3 - 1.003e-3}] 1e-6
} -result 1

test model_hold_core_restart {the core restarts its wake-up when HOLD falls, and the capacitor stays isolated} -body {
    set readings [model_hold_readings]
    list [dict get $readings wakingcore] [model_close [dict get $readings refreshcore] 1.2 1e-6] \
        [model_close [dict get $readings settling] [expr {1.2 + 0.3e-3 - 1.009e-3}] 1e-6]
} -result {0.000000000 1 1}

test model_hold_refresh {the refresh steps by -0.7 mV and tops up with a 2 us time constant} -body {
    set readings [model_hold_readings]

    # Start from the settling reading, with the refresh step on the input only
    set before [expr {1.2 + 0.3e-3 - 1.009e-3}]
    set expected [model_two_pole 1.2 [expr {$before - 0.7e-3 - 1.2}] [expr {$before - 1.2}] 2.0 0.364 6.0]
    list [model_close [dict get $readings topping] $expected 3e-6] [model_close [dict get $readings refreshed] 1.2 2e-6]
} -result {1 1}

test model_hold_after_pd {power-down clears the armed state and empties the capacitor} -body {
    set readings [model_hold_readings]
    list [dict get $readings asleep] [model_close [dict get $readings released] 1.2 1e-6]
} -result {0.000000000 1}

test model_hold_follows_vref {before arming the capacitor follows VREF, so a short sample holds near 1.2 V} -body {
    set readings [model_hold_readings]

    # Take ten 10 ns steps of the 2 us top-up, the 0.3 mV hold step and 3 us of droop
    set expected [expr {1.2 - 0.7e-3 * (1.0 - 0.01 / 2.0) ** 10 + 0.3e-3 - 3e-6}]
    model_close [dict get $readings quickhold] $expected 2e-6
} -result 1

test model_hold_unknown {an unknown HOLD holds VREF at 0 V} -body {
    dict get [model_hold_readings] unknownhold
} -result 0.000000000

# Hold fit

# Sample the hold deck's record for a capacitor with time constant tau, the given steps of VREF as
# the fine switch opens and closes, and a droop in volts a second.
proc model_hold_record {tau hold_step refresh_step droop} {
    set record [dict create]
    set held 1.2
    for {set i 0} {$i <= 2920} {incr i} {
        set t [expr {$i * 0.1e-6}]
        set sample [expr {($t > 12.005e-6 && $t < 70.005e-6) || ($t > 279.005e-6 && $t < 289.005e-6) ? 1.2 : 0.0}]
        set hold [expr {$t > 71.005e-6 && $t < 271.005e-6 ? 1.2 : 0.0}]
        if {$t < 2e-6} {
            set core 0.0
        } elseif {$t < 4e-6} {
            set core [expr {0.6 * ($t - 2e-6) / 1e-6}]
        } elseif {$t < 14e-6} {
            set core 1.2
        } elseif {$t < 72e-6 || $t >= 272e-6} {
            set core 1.21
        } else {
            set core 0.0
        }

        # Follow the core, open the fine switch at 70 us, droop, and close it at 279 us
        if {$t < 14e-6} {
            set held $core
            set vref $core
        } elseif {$t < 70.005e-6} {
            set held [expr {1.21 - 0.01 * exp(-($t - 14e-6) / $tau)}]
            set opened $held
            set vref $core
        } elseif {$t < 279.005e-6} {
            set held [expr {$opened + $hold_step - $droop * ($t - 70.005e-6)}]
            set closed $held
            set vref $held
        } else {
            set start [expr {$closed + $refresh_step}]
            set held [expr {1.21 + ($start - 1.21) * exp(-($t - 279.005e-6) / $tau)}]
            set vref $held
        }
        dict lappend record time $t
        dict lappend record vref $vref
        dict lappend record core $core
        dict lappend record held $held
        dict lappend record sample $sample
        dict lappend record hold $hold
    }
    return $record
}

test model_hold_fit {the hold's figures come back, with either sign of the steps and the droop} -body {
    set results {}
    foreach case {{10e-6 -0.1e-3 0.2e-3 0.05} {5e-6 0.1e-3 -0.2e-3 -0.05}} {
        lassign $case tau hold_step refresh_step droop
        set values [model_bench::hold_fit [model_hold_record {*}$case]]
        lappend results [model_close [dict get $values sample_tau_us] [expr {1e6 * $tau}] [expr {0.02e6 * $tau}]] \
            [model_close [dict get $values hold_step_mv] [expr {1e3 * $hold_step}] 0.005] \
            [model_close [dict get $values refresh_step_mv] [expr {1e3 * $refresh_step}] 0.01] \
            [model_close [dict get $values hold_droop_mv_per_ms] $droop 0.002]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test model_hold_fit_edges {a refresh that starts away from the deck's time fails} -body {
    set record [model_hold_record 10e-6 -0.1e-3 0.2e-3 0.05]
    set sample [lmap t [dict get $record time] v [dict get $record sample] {
        expr {$t > 275.005e-6 && $t < 279.005e-6 ? 1.2 : $v}
    }]
    dict set record sample $sample
    model_bench::hold_fit $record
} -returnCodes error -match glob -result {*rise edge through 0.6 at 0.000275* expected at 0.000279*}

test model_hold_fit_no_step {a capacitor that does not follow the stepped source fails} -body {
    set record [model_hold_record 10e-6 -0.1e-3 0.2e-3 0.05]
    dict set record held [dict get $record core]
    model_bench::hold_fit $record
} -returnCodes error -match glob -result {*reaches its final value*}

test model_hold_fit_missing {a record without the hold node fails} -body {
    set record [model_hold_record 10e-6 -0.1e-3 0.2e-3 0.05]
    dict unset record held
    model_bench::hold_fit $record
} -returnCodes error -match glob -result {*held*}

test model_hold_fit_garbled {a garbled VREF sample in the hold fails} -body {
    set record [model_hold_record 10e-6 -0.1e-3 0.2e-3 0.05]
    dict set record vref [lreplace [dict get $record vref] 1500 1500 1.2x]
    model_bench::hold_fit $record
} -returnCodes error -match glob -result {*not a finite number*}
