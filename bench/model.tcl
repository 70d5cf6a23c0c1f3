# Model bench

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Nominal collector current and load resistance of the cell
    variable nominal_collector 2e-6
    variable nominal_load 97.8e3

    # Operating points of the static fit: temperature, AVDD and code
    variable points {
        {27 3.3 32} {-20 3.3 32} {85 3.3 32}
        {27 3.3 16} {27 3.3 48}
        {27 2.7 32} {27 3.6 32}
    }

    # Release of PD in every record and the settling band
    variable release 2e-6
    variable band 0.002
    variable stop 20e-6

    # Input of the buffer deck: the level through the release, the start, bend and end of its two
    # ramps, and the step down
    variable buffer_level 0.4
    variable buffer_ramps {6e-6 7.6e-6 8.4e-6}
    variable buffer_down 34e-6

    # Load drawn from VREF in the buffer deck, and the windows that read its settled levels
    # VREF moves by about a microvolt, so the halves of a window may differ by 50 nV at most.
    variable buffer_load {20e-6 32e-6}
    variable load_window 2e-6
    variable load_drift 5e-8

    # Hold deck: the source's step in the first sample, the fall of SAMPLE, the hold, and the
    # refresh's sample
    variable hold_step_at 14e-6
    variable hold_sample_end 70e-6
    variable hold_span {80e-6 270e-6}
    variable hold_refresh 279e-6

    # Order of the model's parameters
    variable parameters {
        vref_27_v tempco_ppm_per_c curvature_ppm_per_c2 slope_mv_per_code line_mv_per_v
        core_delay_us core_slew_v_per_us core_handover_mv core_tau_us core_overshoot_mv core_overshoot_tau_us
        buffer_hold_us buffer_slew_v_per_us buffer_tau_us buffer_boost_lag_mv buffer_boost_tau_us buffer_sink_v_per_us
        output_resistance_ohm
        hold_droop_mv_per_ms hold_step_mv refresh_step_mv sample_tau_us
    }
}
source [file join $model_bench::root bench measure.tcl]

proc model_bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Decks

# Return a deck of the given lines that includes the kit header, the blocks and, when asked, the top.
proc model_bench::deck_text {title lines {top 0}} {
    global env
    variable root
    set text "$title\n"
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    if {$top} {
        append text ".include [file join $root circuit lampwake.sp]\n"
    }
    append text [join $lines \n]
    append text \n
    return $text
}

# Write bench/NAME.sp into the run folder with the includes after its title line.
proc model_bench::template {name {top 0}} {
    variable root
    set path [file join $root bench $name.sp]
    if {![file exists $path]} {
        error "missing deck template $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    write_file $name.sp [deck_text [lindex $lines 0] [lrange $lines 1 end] $top]
}

# Write the operating points of the static fit at 3.3 V and its steps, one op each.
proc model_bench::static_deck {dvdd} {
    variable points
    set cell xlampwake.xloops.xcore
    set lines {}
    # Solve with KLU as the trim bench does, because the default solver fell back to a
    # transient solution at ss, -20 C once the mode logic had operating-point guesses.
    lappend lines ".option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 klu"
    lappend lines {*}[measure::awake_macro 3.3 $dvdd 0]
    lappend lines ".control"
    lappend lines "set wr_vecnames"
    lappend lines "set wr_singlescale"
    set count [llength $points]
    foreach vector {point temperature avdd code vref drop1 drop2} {
        lappend lines "let $vector = vector($count)"
    }
    set index 0
    foreach point $points {
        lassign $point temperature supply code
        lappend lines "option temp = $temperature"
        lappend lines "alter vsupply dc = $supply"
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend lines "alter vtrim$bit dc = [measure::trim_level $code $bit $dvdd]"
        }
        lappend lines "op"
        lappend lines "let const.point\[$index\] = $index"
        lappend lines "let const.temperature\[$index\] = $temperature"
        lappend lines "let const.avdd\[$index\] = $supply"
        lappend lines "let const.code\[$index\] = $code"
        lappend lines "let const.vref\[$index\] = v(vref)"
        lappend lines "let const.drop1\[$index\] = v(avdd) - v($cell.sense1)"
        lappend lines "let const.drop2\[$index\] = v(avdd) - v($cell.sense2)"
        lappend lines "setplot const"
        incr index
    }
    lappend lines "setscale point"
    lappend lines "wrdata model_static.dat temperature avdd code vref drop1 drop2"
    lappend lines ".endc"
    lappend lines ".end"
    write_file model_static.sp [deck_text "* lampwake model bench, static operating points" $lines 1]
}

# Simulation

# Run one deck and return its record, failing on any simulator error.
proc model_bench::simulate {name} {
    set log $name.log
    file delete -force $name.dat
    puts "simulating $name.sp"
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    measure::require_clean_log $log
    return [measure::read_table $name.dat]
}

proc model_bench::require_live {drops1 drops2} {
    variable nominal_collector
    variable nominal_load
    foreach drop [concat $drops1 $drops2] {
        measure::require_live_cell [expr {$drop / $nominal_load}] $nominal_collector
    }
}

# Return the PD release of a record and check that the macro slept before it.
proc model_bench::release_of {name record} {
    set times [measure::column $record time]
    set pd [measure::column $record pd]
    set release [measure::first_crossing $times $pd 0 [expr {0.5 * [measure::peak $pd]}] fall]
    if {[dict exists $record pd_h]} {
        set pd_h [measure::column $record pd_h]
        set asleep [measure::window_mean $times $pd_h [expr {$release - 0.5e-6}] [expr {$release - 0.1e-6}]]

        # Expect pd_h at AVDD, so above half of the lowest AVDD
        if {$asleep < 1.35} {
            error "$name: pd_h sits at [format %.3g $asleep] V before the release, not in power-down"
        }
    }
    if {[dict exists $record start]} {
        set start [measure::window_mean $times [measure::column $record start] [expr {$release - 0.5e-6}] [expr {$release - 0.1e-6}]]
        if {$start > 0.1} {
            error "$name: the start-up kick sits at [format %.3g $start] V before the release"
        }
    }
    return $release
}

# Return the mean of a column over the last 2 us of a record, and fail if it still moves by more
# than tolerance there.
proc model_bench::final_of {record column {tolerance {}}} {
    set times [measure::column $record time]
    set values [measure::column $record $column]
    set end [lindex $times end]
    set start [expr {$end - 2e-6}]
    if {$tolerance ne ""} {
        set movement [measure::span [lindex [measure::window $times $values $start $end] 1]]
        if {$movement > $tolerance} {
            error "$column still moves by [format %.3g [expr {1e3 * $movement}]] mV over the last 2 us"
        }
    }
    return [measure::window_mean $times $values $start $end]
}

# Fits

# Return VREF's dependence on temperature, code and AVDD from the static operating points.
proc model_bench::static_fit {record} {
    require_live [measure::column $record drop1] [measure::column $record drop2]
    set temperatures [measure::column $record temperature]
    set supplies [measure::column $record avdd]
    set codes [measure::column $record code]
    set values [measure::column $record vref]
    foreach value $values {
        if {$value < 0.5 || $value > 2.0} {
            error "static: VREF reads [format %.4g $value] V, not a live reference"
        }
    }

    # Sort the points by what they vary
    set base {}
    foreach {kind} {temperature code line} {
        set xs($kind) {}
        set ys($kind) {}
    }
    foreach temperature $temperatures supply $supplies code $codes value $values {
        set nominal_temperature [expr {$temperature == 27}]
        set nominal_supply [expr {abs($supply - 3.3) < 1e-9}]
        set nominal_code [expr {$code == 32}]
        if {$nominal_temperature && $nominal_supply && $nominal_code} {
            set base $value
        }
        if {$nominal_supply && $nominal_code} {
            lappend xs(temperature) [expr {$temperature - 27.0}]
            lappend ys(temperature) $value
        }
        if {$nominal_temperature && $nominal_supply} {
            lappend xs(code) $code
            lappend ys(code) $value
        }
        if {$nominal_temperature && $nominal_code} {
            lappend xs(line) $supply
            lappend ys(line) $value
        }
    }
    if {$base eq ""} {
        error "static: no operating point at 27 C, 3.3 V and code 32"
    }

    lassign [measure::parabola_fit $xs(temperature) $ys(temperature)] level linear square
    set slope [lindex [measure::line_fit $xs(code) $ys(code)] 1]
    set line [lindex [measure::line_fit $xs(line) $ys(line)] 1]
    return [dict create \
        vref_27_v $base \
        tempco_ppm_per_c [expr {1e6 * $linear / $level}] \
        curvature_ppm_per_c2 [expr {1e6 * $square / $level}] \
        slope_mv_per_code [expr {1e3 * $slope}] \
        line_mv_per_v [expr {1e3 * $line}]]
}

# Return the figures of vref_core's rise after the release: the start-up kick's delay and slew,
# the level at which the loop takes over, and the time constants of the loop that settles it. The
# kick must fade out without a dip, because the model's core has none.
proc model_bench::core_fit {record} {
    set times [measure::column $record time]
    set core [measure::column $record core]
    set start [measure::column $record start]
    set release [release_of core $record]
    require_live [final_of $record drop1] [final_of $record drop2]
    set final [final_of $record core 0.001]
    if {$final < 1.0 || $final > 1.4} {
        error "core: vref_core ends at [format %.4g $final] V"
    }

    # Look for a dip after the end of the kick
    # The loop recovers from a cut kick within about 0.1 us at every corner, hence the windows.
    set kick [measure::first_crossing $times $start $release [expr {0.5 * [measure::peak $start]}] fall]
    lassign [measure::extreme $times $core [expr {$kick - 0.1e-6}] [expr {$kick + 0.2e-6}] max] t_peak peak
    lassign [measure::extreme $times $core $t_peak [expr {$t_peak + 0.3e-6}] min] t_dip dip
    if {$peak - $dip >= 0.001} {
        error "core: vref_core falls by [format %.1f [expr {1e3 * ($peak - $dip)}]] mV after the kick, and the model's core has no dip"
    }

    # Draw the ramp through 20 % and 90 % of the final value
    # Let the loop take over at 90 % without a jump, because vref_core slows down well before the
    # kick ends.
    set t_ramp [measure::first_crossing $times $core $release [expr {0.2 * $final}] rise]
    set t_cross [measure::first_crossing $times $core $t_ramp [expr {0.9 * $final}] rise]
    lassign [measure::window $times $core $t_cross [lindex $times end]] after_times after_values
    set t_handover [lindex $after_times 0]
    set handover [lindex $after_values 0]
    set slew [expr {($handover - 0.2 * $final) / ($t_handover - $t_ramp)}]
    set delay [expr {$t_ramp - $release - 0.2 * $final / $slew}]
    if {$delay < 0} {
        error "core: the fitted ramp starts [format %.3g [expr {-1e6 * $delay}]] us before the release"
    }

    # Fit the loop's approach from the hand-over to 5 mV
    set t_near [measure::first_crossing $times $core $t_handover [expr {$final - 0.005}] rise]
    lassign [measure::exponential_fit $times $core $t_handover $t_near $final] tau distance

    # Fit a slow overshoot where the loop passes its final value by more than 1 mV
    # Take each part out of the record in turn and fit the other, three times over.
    lassign [measure::extreme $times $core $t_handover [lindex $times end] max] t_over over
    set slow 0.0
    set slow_tau $tau
    if {$over - $final > 0.001} {
        lassign [measure::window $times $core $t_handover [lindex $times end]] tail_times tail
        set t_fade [measure::first_crossing $tail_times $tail $t_over [expr {$final + 0.25 * ($over - $final)}] fall]
        for {set pass 0} {$pass < 3} {incr pass} {
            set without_fast {}
            foreach t $tail_times value $tail {
                lappend without_fast [expr {$value + $distance * exp(-($t - $t_handover) / $tau)}]
            }
            lassign [measure::exponential_fit $tail_times $without_fast $t_over $t_fade $final] slow_tau slow
            set slow [expr {$slow * exp(($t_over - $t_handover) / $slow_tau)}]
            set without_slow {}
            foreach t $tail_times value $tail {
                lappend without_slow [expr {$value - $slow * exp(-($t - $t_handover) / $slow_tau)}]
            }
            set t_near [measure::first_crossing $tail_times $without_slow $t_handover [expr {$final - 0.005}] rise]
            lassign [measure::exponential_fit $tail_times $without_slow $t_handover $t_near $final] tau distance
        }
        if {$slow_tau <= $tau} {
            error "core: the overshoot fades faster than the loop settles"
        }
    }

    # Turn the overshoot into an offset of the loop's target that fades with its own time constant
    set overshoot [expr {$slow * ($slow_tau - $tau) / $slow_tau}]

    puts "core: kick ends [format %.3f [expr {1e6 * ($kick - $release)}]] us after the release, the loop takes over at [format %.4f $handover] V and vref_core ends at [format %.4f $final] V"
    return [dict create \
        core_delay_us [expr {1e6 * $delay}] \
        core_slew_v_per_us [expr {1e-6 * $slew}] \
        core_handover_mv [expr {1e3 * ($handover - $final)}] \
        core_tau_us [expr {1e6 * $tau}] \
        core_overshoot_mv [expr {1e3 * $overshoot}] \
        core_overshoot_tau_us [expr {1e6 * $slow_tau}]]
}

# Return how far a follower lags its leader on average over a window, and the slope of each there.
proc model_bench::following {times leader follower t0 t1} {
    set lags [lmap a $leader b $follower {expr {$a - $b}}]
    set lag [measure::window_mean $times $lags $t0 $t1]
    set slopes {}
    foreach values [list $leader $follower] {
        lassign [measure::window $times $values $t0 $t1] window_times window_values
        lappend slopes [lindex [measure::line_fit $window_times $window_values] 1]
    }
    return [list $lag {*}$slopes]
}

# Return VREF's output resistance from the settled levels before and after the load step.
proc model_bench::output_resistance {record} {
    variable buffer_load
    variable load_window
    variable load_drift
    set times [measure::column $record time]
    set vref [measure::column $record vref]
    set load [measure::column $record load]
    lassign $buffer_load drawn released

    # Read the load and VREF over the window that ends at each edge
    set levels {}
    set currents {}
    foreach stop [list $drawn $released] {
        set start [expr {$stop - $load_window}]
        set current [lindex [measure::window $times $load $start $stop] 1]
        if {[measure::span $current] > 0.1e-6} {
            error "output resistance: the load moves by [format %.3g [measure::span $current]] A before [format %.2f [expr {1e6 * $stop}]] us"
        }
        lappend currents [measure::window_mean $times $load $start $stop]
        lappend levels [measure::settled_level $times $vref $stop $load_window $load_drift]
    }
    set step [expr {[lindex $currents 1] - [lindex $currents 0]}]
    if {$step < 1e-6} {
        error "output resistance: the load rises by [format %.3g $step] A, not a load step"
    }
    set resistance [expr {-([lindex $levels 1] - [lindex $levels 0]) / $step}]
    if {![measure::finite $resistance] || $resistance < 0} {
        error "output resistance: VREF rises by [format %.3g [expr {-$resistance * $step}]] V when [format %.3g $step] A is drawn"
    }
    puts "output resistance: VREF moves by [format %.3f [expr {-1e6 * $resistance * $step}]] uV for [format %.2f [expr {1e6 * $step}]] uA drawn"
    return $resistance
}

# Return the buffer's hold and slew after the release, its time constant, the boost fitted to
# two ramps, its sink rate and the output resistance.
proc model_bench::buffer_fit {record} {
    variable buffer_level
    variable buffer_ramps
    variable buffer_down
    variable buffer_load
    variable load_window
    variable load_drift
    set times [measure::column $record time]
    measure::read_columns $record {vref vin}
    set release [release_of buffer $record]
    lassign $buffer_ramps t_ramp t_bend t_top

    # Check the input
    set level [measure::window_mean $times $vin $release $t_ramp]
    if {abs($level - $buffer_level) > 0.01} {
        error "buffer: the input sits at [format %.4g $level] V after the release, expected $buffer_level V"
    }
    measure::require_edges "buffer input" $times $vin 1.1 fall [list $buffer_down] 0.1e-6

    # Catch up with the input after the release
    # Extend the slew back to 0 V to find where VREF leaves power-down, as the bias settles.
    set t_low [measure::first_crossing $times $vref $release [expr {0.25 * $level}] rise]
    set t_high [measure::first_crossing $times $vref $t_low [expr {0.6 * $level}] rise]
    set slew [expr {0.35 * $level / ($t_high - $t_low)}]
    set hold [expr {$t_low - $release - 0.25 * $level / $slew}]
    if {$hold < 0} {
        error "buffer: VREF rises [format %.3g [expr {-1e6 * $hold}]] us before the release"
    }
    puts "buffer: catches up with [format %.3f $level] V at [format %.3f [expr {1e-6 * $slew}]] V/us from [format %.3f [expr {1e6 * $hold}]] us after the release"

    # Follow each ramp over the last 0.2 us before it bends
    set rates {}
    set lags {}
    foreach stop [list $t_bend $t_top] {
        lassign [following $times $vin $vref [expr {$stop - 0.2e-6}] $stop] lag input_rate rate
        if {abs($rate - $input_rate) > 0.05 * $input_rate} {
            error "buffer: VREF rises at [format %.3g [expr {1e-6 * $rate}]] V/us on a ramp of [format %.3g [expr {1e-6 * $input_rate}]] V/us"
        }
        lappend rates $rate
        lappend lags $lag
        puts "buffer: follows [format %.3f [expr {1e-6 * $rate}]] V/us with a lag of [format %.1f [expr {1e3 * $lag}]] mV"
    }

    # Settle after the ramps
    set top [measure::settled_level $times $vref [lindex $buffer_load 0] $load_window $load_drift]
    lassign [measure::window $times $vref $t_top [lindex $buffer_load 0]] top_times top_values
    set tau [measure::approach_tau $top_times $top_values $t_top $top 0.02 0.002]

    # Put the boost's line through both ramps
    # The boost adds (lag - threshold) / boost_tau to lag / tau, so the rate grows along a line
    # whose slope is the sum of the two inverse time constants.
    lassign $rates slow_rate fast_rate
    lassign $lags slow_lag fast_lag
    if {$fast_lag <= $slow_lag} {
        error "buffer: the faster ramp has no larger lag"
    }
    set boost_gain [expr {($fast_rate - $slow_rate) / ($fast_lag - $slow_lag) - 1.0 / $tau}]
    if {$boost_gain <= 0} {
        error "buffer: the ramps' rates grow with the lag no faster than lag / tau"
    }
    set boost_tau [expr {1.0 / $boost_gain}]
    set threshold [expr {$slow_lag - $boost_tau * ($slow_rate - $slow_lag / $tau)}]
    if {$threshold <= 0 || $threshold >= $fast_lag} {
        error "buffer: the boost threshold of [format %.3g [expr {1e3 * $threshold}]] mV lies outside 0 to the faster ramp's lag"
    }

    # Step down
    set floor [final_of $record vref 0.001]
    set sink [expr {-[measure::crossing_slope $times $vref $buffer_down \
        [expr {$top - 0.2 * ($top - $floor)}] [expr {$top - 0.7 * ($top - $floor)}]]}]
    puts "buffer: settles at [format %.4f $top] V and steps down to [format %.4f $floor] V"

    return [dict create \
        buffer_hold_us [expr {1e6 * $hold}] \
        buffer_slew_v_per_us [expr {1e-6 * $slew}] \
        buffer_tau_us [expr {1e6 * $tau}] \
        buffer_boost_lag_mv [expr {1e3 * $threshold}] \
        buffer_boost_tau_us [expr {1e6 * $boost_tau}] \
        buffer_sink_v_per_us [expr {1e-6 * $sink}] \
        output_resistance_ohm [output_resistance $record]]
}

# Return the hold's droop, the steps of VREF when the fine switch opens and closes, and the time
# constant with which the capacitor follows vref_core.
proc model_bench::hold_fit {record} {
    variable hold_step_at
    variable hold_sample_end
    variable hold_span
    variable hold_refresh
    set times [measure::column $record time]
    measure::read_columns $record {vref core held sample hold}
    set level [expr {0.5 * [measure::peak $sample]}]

    # Check the deck's edges against the times held here
    measure::require_edges hold $times $sample $level rise [list 12e-6 $hold_refresh] 0.1e-6
    measure::require_edges hold $times $sample $level fall [list $hold_sample_end 289e-6] 0.1e-6
    measure::require_edges hold $times $hold $level rise {71e-6} 0.1e-6
    measure::require_edges hold $times $hold $level fall {271e-6} 0.1e-6

    # Fit the capacitor's approach to the stepped source
    set gap {}
    foreach c $core h $held {
        lappend gap [expr {$h - $c}]
    }
    lassign [measure::exponential_fit $times $gap [expr {$hold_step_at + 0.5e-6}] [expr {$hold_step_at + 20e-6}] 0.0] tau amplitude
    if {$amplitude < 2e-3 || $amplitude > 20e-3} {
        error "hold: the capacitor starts [format %.3g [expr {1e3 * $amplitude}]] mV from the stepped source, not about 10 mV"
    }

    # Step of VREF as the fine switch opens, less what the capacitor still had to follow
    set before [expr {$hold_sample_end - 0.1e-6}]
    set residue [expr {[measure::value_at $times $held $before] - [measure::value_at $times $core $before]}]
    set hold_step [expr {[measure::value_at $times $vref [expr {$hold_sample_end + 1e-6}]] - [measure::value_at $times $vref $before] - $residue}]

    # Droop over the quiet hold, positive when VREF falls
    # A volt a second is a millivolt a millisecond.
    lassign [measure::window $times $vref {*}$hold_span] span_times span_vref
    set droop [expr {-[lindex [measure::line_fit $span_times $span_vref] 1]}]

    # Step of VREF as the fine switch closes
    # Take the capacitor's first microsecond of approach out of the change, from the gap it had to
    # close less the step itself.
    set before [expr {$hold_refresh - 0.1e-6}]
    set gap [expr {[measure::value_at $times $core $before] - [measure::value_at $times $held $before]}]
    set change [expr {[measure::value_at $times $vref [expr {$hold_refresh + 1e-6}]] - [measure::value_at $times $vref $before]}]
    set kept [expr {exp(-1e-6 / $tau)}]
    set refresh_step [expr {($change - $gap * (1.0 - $kept)) / $kept}]

    puts "hold: time constant [format %.3f [expr {1e6 * $tau}]] us, steps [format %.4f [expr {1e3 * $hold_step}]] and [format %.4f [expr {1e3 * $refresh_step}]] mV, droop [format %.4f $droop] mV/ms"
    return [dict create \
        hold_droop_mv_per_ms $droop \
        hold_step_mv [expr {1e3 * $hold_step}] \
        refresh_step_mv [expr {1e3 * $refresh_step}] \
        sample_tau_us [expr {1e6 * $tau}]]
}

# Return the transistors' wake time in seconds.
proc model_bench::macro_wake {record} {
    variable band
    set times [measure::column $record time]
    set release [release_of macro $record]
    require_live [final_of $record drop1] [final_of $record drop2]
    set final [final_of $record vref 0.001]
    if {$final < 1.0 || $final > 1.4} {
        error "macro: VREF ends at [format %.4g $final] V"
    }
    puts "macro: VREF ends at [format %.4f $final] V"
    return [measure::settle_time $times [measure::column $record vref] $release $final $band]
}

# Model

# Write the Icarus bench that releases PD at 2 us and records VREF every 10 ns.
proc model_bench::model_bench_text {values avdd dvdd temperature} {
    variable parameters
    variable release
    variable stop
    set overrides {}
    foreach name $parameters {
        if {![dict exists $values $name]} {
            error "model: no value for $name"
        }
        set value [dict get $values $name]
        if {![measure::finite $value]} {
            error "model: $name is not a finite number: '$value'"
        }
        lappend overrides "        .$name\([format %.9g $value]\)"
    }
    set release_ns [expr {1e9 * $release}]
    set stop_ns [expr {1e9 * $stop}]
    return "// lampwake model wake-up
`timescale 1ns/1ps

module lampwake_model_run;

    real avdd = [format %.6g $avdd];
    real dvdd = [format %.6g $dvdd];
    real temperature = [format %.6g $temperature];
    real iload = 0.0;
    real vref;
    logic pd = 1'b1;
    logic \[5:0\] trim = 6'd32;
    integer record;

    lampwake_model #(
[join $overrides ,\n]
    ) model (
        .avdd(avdd), .dvdd(dvdd), .pd(pd), .trim(trim), .temperature(temperature), .iload(iload), .vref(vref)
    );

    // Release PD and record VREF between the model's steps
    initial begin
        record = \$fopen(\"model_run.dat\", \"w\");
        \$fdisplay(record, \"time vref\");
        #[format %.6g $release_ns] pd = 1'b0;
        #[format %.6g [expr {$stop_ns - $release_ns}]] \$fclose(record);
        \$finish;
    end

    initial begin
        #5;
        forever begin
            \$fdisplay(record, \"%.6e %.9e\", \$realtime * 1e-9, vref);
            #10;
        end
    end

endmodule
"
}

# Run the model in Icarus in the current folder and return its wake time in seconds.
proc model_bench::run_model {values avdd dvdd temperature} {
    variable root
    variable release
    variable band
    write_file model_run.sv [model_bench_text $values $avdd $dvdd $temperature]
    file delete -force model_run.vvp model_run.dat
    puts "running the model in Icarus"
    if {[catch {exec iverilog -g2012 -o model_run.vvp model_run.sv [file join $root model lampwake.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n model_run.vvp > model_run.log 2>@1} message]} {
        error "vvp failed: $message"
    }
    set record [measure::read_table model_run.dat]
    set final [final_of $record vref 0.001]
    return [measure::settle_time [measure::column $record time] [measure::column $record vref] $release $final $band]
}

proc model_bench::figure {name value} {
    puts "$name = [format %.6g $value]"
}

proc model_bench::main {} {
    global env
    variable root
    variable parameters
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DVDD SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            puts stderr "model: $name is not set"
            exit 1
        }
    }
    set vdd $env(SIGNOFF_VDD)
    set dvdd $env(SIGNOFF_DVDD)
    set temperature $env(SIGNOFF_TEMP)

    # Let ngspice load the kit's compact models from the run folder
    file copy -force [file join $root bench spiceinit] [file join $env(SIGNOFF_DIR) .spiceinit]
    cd $env(SIGNOFF_DIR)

    if {[catch {

        # Fit the blocks
        static_deck $dvdd
        set values [static_fit [simulate model_static]]
        template model_core
        set values [dict merge $values [core_fit [simulate model_core]]]
        template model_buffer
        set values [dict merge $values [buffer_fit [simulate model_buffer]]]
        template model_hold
        set values [dict merge $values [hold_fit [simulate model_hold]]]

        # Keep the parameters beside the run
        set lines {}
        foreach name $parameters {
            lappend lines "$name = [format %.6g [dict get $values $name]]"
        }
        write_file model_parameters.txt "[join $lines \n]\n"

        # Wake the model and the transistors
        set model [run_model $values $vdd $dvdd $temperature]
        template model_wake 1
        set transistor [macro_wake [simulate model_wake]]

    } message]} {
        puts stderr "model: $message"
        exit 1
    }

    foreach name $parameters {
        figure $name [dict get $values $name]
    }
    figure wake_model_us [expr {1e6 * $model}]
    figure wake_transistor_us [expr {1e6 * $transistor}]
    figure wake_error_pct [expr {100.0 * abs($model - $transistor) / $transistor}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model_bench::main
}
