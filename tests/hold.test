# Hold and mode-change measurement tests

source [file join $root bench measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Sample times every 50 ns from 0 to stop.
proc grid {stop} {
    set times {}
    set count [expr {int(round($stop / 50e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$stop * $i / $count}]
    }
    return $times
}

# Sample a 1.2 V logic pin that is high over each {from to} span, with 0.6 V on the sample at
# each edge, so that the edge crosses mid-level exactly at its time.
proc pin {times spans} {
    set values {}
    foreach t $times {
        set v 0.0
        foreach span $spans {
            lassign $span from to
            if {abs($t - $from) < 1e-12 || abs($t - $to) < 1e-12} {
                set v 0.6
            } elseif {$t > $from && $t < $to} {
                set v 1.2
            }
        }
        lappend values $v
    }
    return $values
}

# Hold record

# Build a hold record with a 300 us hold: PD released at 2 us, SAMPLE high from 12 to 22 us,
# HOLD high from 23 to 323 us, SAMPLE high again from 331 to 341 us and HOLD from 342 us.
# VREF steps by step at the hold, droops linearly by droop over it, and approaches 1.2 V with
# time constant tau once SAMPLE connects the capacitor. A glitch of glitch volts sits at 325 us,
# a spike of spike volts on the one sample at spike_at, and a step of second volts 2 us into
# the second hold.
proc hold_record {args} {
    set options [dict merge {step 0.2e-3 droop -0.9e-3 tau 2e-6 glitch -3e-3 spike 0.0 spike_at 332e-6 second 0.7e-3 sample_spans {{12e-6 22e-6} {331e-6 341e-6}} hold_spans {{23e-6 323e-6} {342e-6 1}}} $args]
    dict with options {}
    set times [grid 372e-6]
    set rate [expr {$droop / 300e-6}]
    set held [expr {1.2 + $step + $rate * 300e-6}]
    set vref {}
    set current {}
    foreach t $times {
        if {$t < 12e-6} {
            set v 1.19
        } elseif {$t < 22e-6} {
            set v [expr {1.2 - 0.01 * exp(-($t - 12e-6) / 0.4e-6)}]
        } elseif {$t < 23e-6} {
            set v 1.2
        } elseif {$t < 323e-6} {
            set v [expr {1.2 + $step * (1 - exp(-($t - 23e-6) / 0.5e-6)) + $rate * ($t - 23e-6)}]
        } elseif {$t < 331e-6} {
            set v $held
            if {$t >= 325e-6 && $t < 325.2e-6} {
                set v [expr {$v + $glitch}]
            }
        } else {
            set v [expr {1.2 + ($held - 1.2) * exp(-($t - 331e-6) / $tau)}]
            if {abs($t - $spike_at) < 1e-12} {
                set v [expr {$v + $spike}]
            }
            if {$t >= 344e-6} {
                set v [expr {$v + $second}]
            }
        }
        lappend vref $v

        # Draw 20 uA awake and 12 uA in hold, with a 100 uA spike as the core sleeps
        if {$t >= 23e-6 && $t < 24e-6} {
            lappend current 100e-6
        } elseif {$t >= 23e-6 && $t < 323e-6} {
            lappend current 12e-6
        } else {
            lappend current 20e-6
        }
    }
    dict create time $times vref $vref iavdd $current pd [pin $times {{0 2e-6}}] \
        sample [pin $times $sample_spans] hold [pin $times $hold_spans]
}

proc hold_figure {name args} {
    set record [hold_record {*}$args]
    set times [dict get $record time]
    set edges [measure::hold_edges $record]
    switch $name {
        step { measure::hold_step $times [dict get $record vref] $edges }
        droop { measure::hold_droop $times [dict get $record vref] $edges }
        refresh_step { measure::refresh_step $times [dict get $record vref] $edges }
        refresh_departure { measure::refresh_departure $times [dict get $record vref] $edges }
        refresh_time { measure::refresh_settle $times [dict get $record vref] $edges 0.5e-3 }
        current { measure::hold_current $times [dict get $record iavdd] $edges }
    }
}

test hold_edges_times {every edge is found at its time} -body {
    set edges [measure::hold_edges [hold_record]]
    set results {}
    foreach {name expected} {release 2e-6 sample_rise 12e-6 sample_fall 22e-6 hold_rise 23e-6 refresh 323e-6 refresh_sample 331e-6 refresh_end 341e-6 second_hold 342e-6} {
        lappend results [near [dict get $edges $name] $expected 1e-12]
    }
    lappend results [near [dict get $edges end] 372e-6 1e-12]
} -result {1 1 1 1 1 1 1 1 1}

test hold_edges_missing_pulse {a record with one SAMPLE pulse fails} -body {
    measure::hold_edges [hold_record sample_spans {{12e-6 22e-6}}]
} -returnCodes error -match glob -result {hold SAMPLE: expected 2 rise edges through 0.6, found 1}

test hold_edges_order {HOLD rising before SAMPLE falls fails} -body {
    measure::hold_edges [hold_record hold_spans {{20e-6 323e-6} {342e-6 1}}]
} -returnCodes error -match glob -result {hold: hold_rise at * does not follow sample_fall at *}

test hold_edges_missing_column {a record without HOLD fails} -body {
    measure::hold_edges [dict remove [hold_record] hold]
} -returnCodes error -match glob -result {*no column 'hold'*}

test hold_step_known {a 0.2 mV step read 10 us into a droop of 3 mV/ms gives 0.173 mV} -body {
    near [hold_figure step] 0.173e-3 0.2e-6
} -result 1

test hold_step_sign {a step down reads negative} -body {
    near [hold_figure step step -0.2e-3] -0.227e-3 0.2e-6
} -result 1

test hold_droop_known {a droop of 0.9 mV over 300 us reads 0.87 mV between its readings} -body {
    near [hold_figure droop] -0.87e-3 0.2e-6
} -result 1

test hold_droop_sign {a rise over the hold reads positive} -body {
    near [hold_figure droop droop 1.8e-3] 1.74e-3 0.2e-6
} -result 1

test hold_droop_garbled {a garbled VREF sample fails} -body {
    set record [hold_record]
    dict set record vref [lreplace [dict get $record vref] 3000 3000 nan]
    measure::hold_droop [dict get $record time] [dict get $record vref] [measure::hold_edges $record]
} -returnCodes error -match glob -result {*not a finite number*}

test hold_step_unsettled {a hold step still moving when it is read fails} -body {
    set record [hold_record]
    set times [dict get $record time]
    set vref {}
    foreach t $times v [dict get $record vref] {
        if {$t > 23e-6 && $t < 323e-6} {
            set v [expr {$v + 1e-3 * exp(-($t - 23e-6) / 5e-6)}]
        }
        lappend vref $v
    }
    measure::hold_step $times $vref [measure::hold_edges $record]
} -returnCodes error -match glob -result {*still moves*}

test refresh_step_approach {without a spike the approach of 0.7 mV sets the step} -body {
    near [hold_figure refresh_step] [expr {0.7e-3 * (1 - exp(-5))}] 0.1e-6
} -result 1

test refresh_step_spike {a spike of 1 mV 1 us after the connection adds to the approach} -body {
    near [hold_figure refresh_step spike 1e-3] [expr {0.7e-3 * (1 - exp(-0.5)) + 1e-3}] 0.1e-6
} -result 1

test refresh_step_sign {a spike of -2 mV reads negative} -body {
    near [hold_figure refresh_step spike -2e-3] [expr {0.7e-3 * (1 - exp(-0.5)) - 2e-3}] 0.1e-6
} -result 1

test refresh_step_window {spikes before the connection and after SAMPLE falls do not count} -body {
    list [near [hold_figure refresh_step glitch -5e-3] [expr {0.7e-3 * (1 - exp(-5))}] 0.1e-6] \
        [near [hold_figure refresh_step spike 3e-3 spike_at 341.5e-6] [expr {0.7e-3 * (1 - exp(-5))}] 0.1e-6]
} -result {1 1}

test refresh_departure_known {a glitch of -3 mV in the refresh reads against the held value} -body {
    near [hold_figure refresh_departure] -3.00075e-3 0.01e-6
} -result 1

test refresh_departure_orders {the larger departure wins with its sign in either order} -body {
    list [near [hold_figure refresh_departure glitch 0.0] 0.69639e-3 0.01e-6] \
        [near [hold_figure refresh_departure glitch 0.0 spike 1e-3] 1.27468e-3 0.01e-6] \
        [near [hold_figure refresh_departure glitch -1e-3 spike 1.5e-3] 1.77468e-3 0.01e-6]
} -result {1 1 1}

test refresh_departure_window {a step after the next hold does not count} -body {
    near [hold_figure refresh_departure glitch 0.0 second 5e-3] 0.69639e-3 0.01e-6
} -result 1

test refresh_time_known {0.7 mV approached with 2 us enters 0.5 mV 8.67 us after HOLD falls} -body {
    near [hold_figure refresh_time] [expr {8e-6 + 2e-6 * log(0.7 / 0.5)}] 5e-9
} -result 1

test refresh_time_tau {twice the time constant doubles the approach} -body {
    near [hold_figure refresh_time tau 4e-6] [expr {8e-6 + 4e-6 * log(0.7 / 0.5)}] 5e-9
} -result 1

test refresh_time_connect {a VREF already within the band counts from HOLD falling to the connection} -body {
    near [hold_figure refresh_time droop -0.4e-3] 8e-6 1e-12
} -result 1

test refresh_time_late {a late spike out of the band sets the time} -body {
    set inside [expr {0.7e-3 * exp(-5.0 / 2) - 1e-3}]
    set after [expr {-0.7e-3 * exp(-5.05 / 2)}]
    set fraction [expr {(abs($inside) - 0.5e-3) / (abs($inside) - 0.5e-3 + 0.5e-3 - abs($after))}]
    near [hold_figure refresh_time spike 1e-3 spike_at 336e-6] [expr {13e-6 + 50e-9 * $fraction}] 1e-10
} -result 1

test refresh_time_never {a VREF that has not come back by the next hold fails} -body {
    hold_figure refresh_time tau 40e-6 droop -3e-3
} -returnCodes error -match glob -result {*ends outside the band*}

test hold_current_known {the quiet hold draws 12 uA, and the spike at its start does not count} -body {
    near [hold_figure current] 12e-6 1e-12
} -result 1

# Largest departure

test departure_orders {the larger departure wins with its sign in either order} -body {
    set times {0 1 2 3 4}
    list [measure::largest_departure $times {1.0 2.0 -1.0 1.0 1.0} 0 4 1.0] \
        [measure::largest_departure $times {1.0 -1.0 2.0 1.0 1.0} 0 4 1.0] \
        [measure::largest_departure $times {1.0 1.5 0.0 1.0 1.0} 0 4 1.0] \
        [measure::largest_departure $times {1.0 0.0 1.5 1.0 1.0} 0 4 1.0]
} -result {-2.0 -2.0 -1.0 -1.0}

test departure_window {samples outside the window do not count} -body {
    measure::largest_departure {0 1 2 3 4} {9.0 1.25 1.0 1.0 -9.0} 1 3 1.0
} -result 0.25

test departure_garbled {a garbled sample or reference fails} -body {
    list [catch {measure::largest_departure {0 1 2} {1.0 x 1.0} 0 2 1.0}] \
        [catch {measure::largest_departure {0 1 2} {1.0 1.0 1.0} 0 2 {}}]
} -result {1 1}

test refresh_time_outside {a connection outside the window fails} -body {
    measure::refresh_time {0 1 2 3} {1.0 1.0 1.0 1.0} 1 0.5 3 1.0 0.1
} -returnCodes error -match glob -result {*outside*}

# Held noise

test held_noise_sampled {20 pF at 300.15 K held for 1 ms adds 2.03 uVrms in band} -body {
    near [measure::held_noise 0 20e-12 300.15 1e-3 0.1 10] 2.0255e-6 0.0005e-6
} -result 1

test held_noise_quadrature {40 uVrms awake becomes 40.051 uVrms} -body {
    near [measure::held_noise 40e-6 20e-12 300.15 1e-3 0.1 10] 40.0512e-6 0.0005e-6
} -result 1

test held_noise_capacitance {half the capacitance doubles the sampled power} -body {
    near [measure::held_noise 0 10e-12 300.15 1e-3 0.1 10] [expr {2.0255e-6 * sqrt(2)}] 0.001e-6
} -result 1

test held_noise_period {a period long against 1/f_high fails} -body {
    measure::held_noise 40e-6 20e-12 300.15 20e-3 0.1 10
} -returnCodes error -match glob -result {*not short against*}

test held_noise_bad {a missing, garbled or non-positive input fails} -body {
    list [catch {measure::held_noise 40e-6 {} 300.15 1e-3 0.1 10}] \
        [catch {measure::held_noise 40e-6 20e-12 nan 1e-3 0.1 10}] \
        [catch {measure::held_noise 40e-6 0 300.15 1e-3 0.1 10}] \
        [catch {measure::held_noise 40e-6 20e-12 300.15 1e-3 10 0.1}]
} -result {1 1 1 1}

# Mode-change record

# Build a mode-change record: PD released at 2 us, SAMPLE from 12 to 22 us, HOLD from 23 to
# 103 us, PD from 33 to 53 us, SAMPLE pulsed from 73 to 83 us, SAMPLE again from 111 us and PD
# from 115 us. The sleeps draw hold_sleep and refresh_sleep after a decaying microamp, VREF
# wakes from 53 us with time constant tau and steps by step when the pulse falls, drooping by
# 3 mV/ms after it, with a dip of dip volts from 84 to 84.2 us.
proc modes_record {args} {
    set options [dict merge {hold_sleep 5e-9 refresh_sleep 7e-9 tau 1e-6 step 0.3e-3 dip 0.0 pd_spans {{0 2e-6} {33e-6 53e-6} {115e-6 1}}} $args]
    dict with options {}
    set times [grid 135e-6]
    set vref {}
    set current {}
    foreach t $times {
        if {$t < 33e-6} {
            set v 1.2
            set i 20e-6
        } elseif {$t < 53e-6} {
            set v [expr {1.2 * exp(-($t - 33e-6) / 0.5e-6)}]
            set i [expr {$hold_sleep + 1e-6 * exp(-($t - 33e-6) / 1e-6)}]
        } elseif {$t < 83e-6} {
            set v [expr {1.2 - 1.2 * exp(-($t - 53e-6) / $tau)}]
            set i 20e-6
        } elseif {$t < 115e-6} {
            set v [expr {1.2 + $step * (1 - exp(-($t - 83e-6) / 0.5e-6)) - 3.0 * ($t - 83e-6)}]
            if {$t >= 84e-6 - 1e-12 && $t < 84.2e-6 - 1e-12} {
                set v [expr {$v + $dip}]
            }
            set i 12e-6
        } else {
            set v [expr {1.2 * exp(-($t - 115e-6) / 0.5e-6)}]
            set i [expr {$refresh_sleep + 1e-6 * exp(-($t - 115e-6) / 1e-6)}]
        }
        lappend vref $v
        lappend current $i
    }
    dict create time $times vref $vref iavdd $current pd [pin $times $pd_spans] \
        sample [pin $times {{12e-6 22e-6} {73e-6 83e-6} {111e-6 1}}] hold [pin $times {{23e-6 103e-6}}]
}

test modes_edges_times {every edge is found at its time} -body {
    set edges [measure::modes_edges [modes_record]]
    set results {}
    foreach {name expected} {release 2e-6 sample_rise 12e-6 sample_fall 22e-6 hold_rise 23e-6 hold_sleep 33e-6 wake_release 53e-6 pulse_rise 73e-6 pulse_fall 83e-6 refresh 103e-6 refresh_sample 111e-6 refresh_sleep 115e-6} {
        lappend results [near [dict get $edges $name] $expected 1e-12]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1}

test modes_edges_order {PD raised after the refresh has ended fails} -body {
    measure::modes_edges [modes_record pd_spans {{0 2e-6} {33e-6 53e-6} {100e-6 1}}]
} -returnCodes error -match glob -result {modes: refresh_sleep at * does not follow refresh_sample at *}

test modes_edges_missing {a record with one PD release fails} -body {
    measure::modes_edges [modes_record pd_spans {{0 2e-6} {33e-6 1}}]
} -returnCodes error -match glob -result {modes PD: expected 2 fall edges through 0.6, found 1}

test modes_sleep_currents {each sleep reads its own current in either order} -body {
    set results {}
    foreach {first second} {5e-9 7e-9 7e-9 5e-9} {
        set record [modes_record hold_sleep $first refresh_sleep $second]
        set times [dict get $record time]
        set current [dict get $record iavdd]
        set edges [measure::modes_edges $record]
        lappend results [near [measure::sleep_current $times $current [dict get $edges hold_sleep] [dict get $edges wake_release]] $first 0.01e-9]
        lappend results [near [measure::sleep_current $times $current [dict get $edges refresh_sleep] [dict get $edges end]] $second 0.01e-9]
    }
    set results
} -result {1 1 1 1}

test modes_sleep_short {a sleep shorter than the reading window fails} -body {
    measure::sleep_current {0 1e-6 2e-6 3e-6} {0 0 0 0} 0 3e-6
} -returnCodes error -match glob -result {*too short*}

test modes_wake_known {a wake-up of 1 us time constant reaches 2 mV in 6.4 us} -body {
    set record [modes_record]
    near [measure::wake_with_hold [dict get $record time] [dict get $record vref] [measure::modes_edges $record] 2e-3] [expr {1e-6 * log(600)}] 5e-9
} -result 1

test modes_wake_tau {twice the time constant about doubles the wake-up, whose final level is then 62 uV short} -body {
    set record [modes_record tau 2e-6]
    near [measure::wake_with_hold [dict get $record time] [dict get $record vref] [measure::modes_edges $record] 2e-3] [expr {2e-6 * log(1.2 / (2e-3 + 62e-6))}] 5e-9
} -result 1

test modes_hold_step {a 0.3 mV step read 10 us into a droop of 3 mV/ms gives 0.273 mV} -body {
    set record [modes_record]
    near [measure::hold_after_wake [dict get $record time] [dict get $record vref] [measure::modes_edges $record]] 0.273e-3 0.2e-6
} -result 1

test modes_hold_step_sign {a step down reads negative} -body {
    set record [modes_record step -0.3e-3]
    near [measure::hold_after_wake [dict get $record time] [dict get $record vref] [measure::modes_edges $record]] -0.327e-3 0.2e-6
} -result 1

proc arm_departure {args} {
    set record [modes_record {*}$args]
    measure::hold_arm_departure [dict get $record time] [dict get $record vref] [measure::modes_edges $record]
}

test modes_arm_dip {a dip of 2 mV 1 us after the pulse falls reads -1.744 mV against the step} -body {
    near [arm_departure dip -2e-3] -1.7436e-3 0.1e-6
} -result 1

test modes_arm_orders {the larger of a dip and the step's peak wins with its sign} -body {
    list [near [arm_departure dip -0.7e-3] -0.4436e-3 0.1e-6] [near [arm_departure dip -0.5e-3] 0.2906e-3 0.1e-6] \
        [near [arm_departure step -0.3e-3 dip 0.7e-3] 0.4376e-3 0.1e-6]
} -result {1 1 1}

test modes_garbled {a garbled current sample fails} -body {
    set record [modes_record]
    set edges [measure::modes_edges $record]
    measure::sleep_current [dict get $record time] [lreplace [dict get $record iavdd] 1000 1000 x] [dict get $edges hold_sleep] [dict get $edges wake_release]
} -returnCodes error -match glob -result {*not a finite number*}

# States

test state_high_low {a line high over a window passes as high and fails as low} -body {
    set times {0 1 2 3 4}
    set values {0 3.3 3.3 3.3 0}
    list [measure::require_state line $times $values 1 3 high 1.65] \
        [catch {measure::require_state line $times $values 1 3 low 1.65} message] $message
} -result {{} 1 {line is not low from 1 s to 3 s: 3.3 V at 1 s}}

test state_dip {a dip below the level inside the window fails} -body {
    measure::require_state line {0 1 2 3 4} {3.3 3.3 1.0 3.3 3.3} 0 4 high 1.65
} -returnCodes error -match glob -result {line is not high from 0 s to 4 s: 1 V at 2 s}

test state_window {an edge outside the window does not count} -body {
    measure::require_state line {0 1 2 3 4} {0 0 3.3 3.3 3.3} 2 4 high 1.65
} -result {}

test state_garbled {a garbled sample or side fails} -body {
    list [catch {measure::require_state line {0 1 2} {3.3 x 3.3} 0 2 high 1.65}] \
        [catch {measure::require_state line {0 1 2} {3.3 3.3 3.3} 0 2 up 1.65}]
} -result {1 1}

# Netlists

set units_netlist {.subckt lw_buf avdd avss vin
XC1 held avss cap_cmim w=20u l=20u
.ends lw_buf
.subckt lw_sh avdd avss vref_core buffer_in
XCH01 held avss cap_cmim w=20.5u l=20.5u
XCH02 avss HELD cap_cmim
+ w=20.5u l=20.5u
XCH03 held avss cap_cmim w=20.5u l=20.5u
XCF held_mid avss cap_cmim w=20.5u l=20.5u
XMH held direct_b buffer_in avss sg13_hv_nmos w=1u l=0.45u
.ends lw_sh
}

test units_count {units of the model on the node inside the subcircuit are counted} -body {
    measure::count_units $units_netlist lw_sh held cap_cmim
} -result 3

test units_other_node {a unit on another node or of another model does not count} -body {
    list [measure::count_units $units_netlist lw_sh held_mid cap_cmim] [measure::count_units $units_netlist lw_sh held sg13_hv_nmos]
} -result {1 1}

test units_missing {a netlist without the subcircuit fails} -body {
    measure::count_units $units_netlist lw_hold held cap_cmim
} -returnCodes error -match glob -result {*no subcircuit lw_hold*}

# Hold under load and supply steps

# Build the second hold of the hold bench from 0 to 85 us: 10 uA drawn from 20 to 30 us, then AVDD
# from 3.3 V to 2.7 V at 40 us, to 3.6 V at 55 us and back at 70 us, each in 1 us. VREF sits at
# 1.2 V, falls by drawn while the load is on, and moves by low and high on the two plateaus, with
# a spike of spike volts on the one sample at spike_at.
proc use_record {args} {
    set options [dict merge {drawn -0.3e-3 low -0.2e-3 high 0.4e-3 spike 0.0 spike_at 41e-6 steps {3.3 2.7 3.6 3.3}} $args]
    dict with options {}
    lassign $steps first second third fourth
    set times [grid 85e-6]
    set vref {}
    set load {}
    set avdd {}
    foreach t $times {
        # Load with 5 uA on the sample at each edge
        if {abs($t - 20e-6) < 1e-12 || abs($t - 30e-6) < 1e-12} {
            lappend load 5e-6
        } elseif {$t > 20e-6 && $t < 30e-6} {
            lappend load 10e-6
        } else {
            lappend load 0.0
        }

        # AVDD in linear steps
        set supply $first
        foreach {start from to} [list 40e-6 $first $second 55e-6 $second $third 70e-6 $third $fourth] {
            if {$t >= $start + 1e-6 - 1e-12} {
                set supply $to
            } elseif {$t > $start} {
                set supply [expr {$from + ($to - $from) * ($t - $start) / 1e-6}]
            }
        }
        lappend avdd $supply

        # VREF
        set v 1.2
        if {$t > 20e-6 && $t < 30e-6} {
            set v [expr {$v + $drawn}]
        }
        if {abs($supply - 2.7) < 1e-9} {
            set v [expr {$v + $low}]
        } elseif {abs($supply - 3.6) < 1e-9} {
            set v [expr {$v + $high}]
        }
        if {abs($t - $spike_at) < 1e-12} {
            set v [expr {$v + $spike}]
        }
        lappend vref $v
    }
    dict create time $times vref $vref load $load avdd $avdd
}

proc use_figure {name args} {
    set record [use_record {*}$args]
    set times [dict get $record time]
    set use [measure::hold_use_edges $record [dict create second_hold 0.0 end [lindex $times end]]]
    switch $name {
        load { measure::hold_load $times [dict get $record vref] $use }
        line { measure::hold_line $times [dict get $record vref] [dict get $record avdd] $use }
        peak { measure::hold_supply_peak $times [dict get $record vref] $use }
    }
}

test use_edges_times {the load edges and the rise to 3.6 V are found at their times} -body {
    set record [use_record]
    set use [measure::hold_use_edges $record [dict create second_hold 0.0 end 85e-6]]
    list [near [dict get $use load_on] 20e-6 1e-12] [near [dict get $use load_off] 30e-6 1e-12] \
        [near [dict get $use supply_rise] 55.5e-6 1e-12]
} -result {1 1 1}

test hold_load_known {0.3 mV drawn reads -0.3 mV, and 0.6 mV drawn twice that} -body {
    list [near [use_figure load] -0.3e-3 1e-9] [near [use_figure load drawn -0.6e-3] -0.6e-3 1e-9]
} -result {1 1}

test hold_line_known {-0.2 mV at 2.7 V and +0.4 mV at 3.6 V read +0.6 mV, and swapped -0.6 mV} -body {
    list [near [use_figure line] 0.6e-3 1e-9] [near [use_figure line low 0.4e-3 high -0.2e-3] -0.6e-3 1e-9]
} -result {1 1}

test hold_line_ss_start {a supply that starts at 2.7 V reads the same plateaus} -body {
    near [use_figure line steps {2.7 2.7 3.6 2.7}] 0.6e-3 1e-9
} -result 1

test hold_line_swapped_steps {AVDD stepping to 3.6 V before 2.7 V fails} -body {
    use_figure line steps {3.3 3.6 2.7 3.3}
} -returnCodes error -match glob -result {supply_plateaus: the 3.6 V plateau would end at * s, after the record}

test hold_line_wrong_level {a supply that rises to 3.3 V instead of 3.6 V fails} -body {
    use_figure line steps {3.3 2.7 3.3 3.3}
} -returnCodes error -match glob -result {supply_plateaus: AVDD reads 3.3 V before * s, expected 3.6 V}

test hold_supply_peak_orders {the larger departure wins with its sign in either order} -body {
    list [near [use_figure peak spike -1.5e-3] -1.7e-3 1e-9] \
        [near [use_figure peak spike 2e-3 spike_at 56e-6] 2.4e-3 1e-9] \
        [near [use_figure peak low -0.9e-3 spike 0.4e-3 spike_at 60e-6] -0.9e-3 1e-9]
} -result {1 1 1}

test hold_use_missing {a record without AVDD or without the load fails} -body {
    set record [use_record]
    set edges [dict create second_hold 0.0 end 85e-6]
    list [catch {measure::hold_use_edges [dict remove $record avdd] $edges} message] [string match "*no column 'avdd'*" $message] \
        [catch {measure::hold_use_edges [dict remove $record load] $edges} message] [string match "*no column 'load'*" $message]
} -result {1 1 1 1}

test hold_use_order {a load drawn before the second hold fails} -body {
    measure::hold_use_edges [use_record] [dict create second_hold 25e-6 end 85e-6]
} -returnCodes error -match glob -result {hold use: load_on at * does not follow second_hold at *}

test hold_use_garbled {every use figure fails on a garbled VREF sample} -body {
    set record [use_record]
    set times [dict get $record time]
    set use [measure::hold_use_edges $record [dict create second_hold 0.0 end 85e-6]]
    set messages {}
    foreach index {580 1090 820} script {
        {measure::hold_load $times $vref $use}
        {measure::hold_line $times $vref [dict get $record avdd] $use}
        {measure::hold_supply_peak $times $vref $use}
    } {
        set vref [lreplace [dict get $record vref] $index $index x]
        catch $script message
        lappend messages [string match "*not a finite number*" $message]
    }
    set messages
} -result {1 1 1}

# Garbled records

test hold_figures_garbled {every hold figure fails on a garbled VREF or current sample} -body {
    set record [hold_record]
    set times [dict get $record time]
    set edges [measure::hold_edges $record]
    set vref [lreplace [dict get $record vref] 20700 20700 x]
    set current [lreplace [dict get $record iavdd] 3000 3000 nan]
    set messages {}
    foreach script {
        {measure::hold_step $times $vref $edges}
        {measure::hold_droop $times $vref $edges}
        {measure::refresh_step $times $vref $edges}
        {measure::refresh_departure $times $vref $edges}
        {measure::refresh_settle $times $vref $edges 0.5e-3}
        {measure::hold_current $times $current $edges}
    } {
        catch $script message
        lappend messages [string match "*not a finite number*" $message]
    }
    set messages
} -result {1 1 1 1 1 1}

test modes_figures_garbled {every mode-change figure fails on a garbled VREF sample} -body {
    set record [modes_record]
    set times [dict get $record time]
    set edges [measure::modes_edges $record]
    set vref [lreplace [dict get $record vref] 1700 1700 x]
    set messages {}
    foreach script {{measure::wake_with_hold $times $vref $edges 2e-3} {measure::hold_after_wake $times $vref $edges}} {
        catch $script message
        lappend messages [string match "*not a finite number*" $message]
    }
    set vref [lreplace [dict get $record vref] 1680 1680 x]
    catch {measure::hold_arm_departure $times $vref $edges} message
    lappend messages [string match "*not a finite number*" $message]
} -result {1 1 1}
