# Bench measurements

namespace eval measure {}

# Number checks

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude < 1e300}]
}

proc measure::require_numbers {name values {least 1}} {
    if {[llength $values] < $least} {
        error "$name: expected at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![finite $value]} {
            error "$name: not a finite number: '$value'"
        }
    }
}

# Data files

# Read a table written by ngspice wrdata with wr_vecnames and wr_singlescale set.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "read_table: missing file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "read_table: no data in $path"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "read_table: $path line $number has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![finite $field]} {
                error "read_table: $path line $number: not a finite number '$field'"
            }
            dict lappend table $name $field
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "column: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Set a variable of each name in the caller to the table's column of that name.
proc measure::read_columns {table names} {
    foreach name $names {
        upvar 1 $name value
        set value [column $table $name]
    }
}

# Simple statistics

proc measure::peak {values} {
    require_numbers peak $values
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

proc measure::span {values} {
    require_numbers span $values 2
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {$value < $low} { set low $value }
        if {$value > $high} { set high $value }
    }
    return [expr {$high - $low}]
}

# Fail unless times and values are a record of equal length that holds the window t0 to t1.
proc measure::require_window {name times values t0 t1} {
    require_numbers $name $times 2
    require_numbers $name $values 2
    require_numbers $name [list $t0 $t1]
    if {[llength $times] != [llength $values]} {
        error "$name: [llength $times] times against [llength $values] values"
    }
    if {$t1 <= $t0} {
        error "$name: empty window $t0 to $t1"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "$name: window $t0 to $t1 lies outside the record"
    }
}

# Return the time average of values between t0 and t1 by the trapezoid rule.
proc measure::window_mean {times values t0 t1} {
    require_window window_mean $times $values $t0 $t1

    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$tb <= $t0 || $ta >= $t1 || $tb <= $ta} {
            continue
        }
        set va [lindex $values [expr {$i - 1}]]
        set vb [lindex $values $i]
        set slope [expr {($vb - $va) / ($tb - $ta)}]
        set start [expr {max($ta, $t0)}]
        set stop [expr {min($tb, $t1)}]
        set vstart [expr {$va + $slope * ($start - $ta)}]
        set vstop [expr {$va + $slope * ($stop - $ta)}]
        set area [expr {$area + 0.5 * ($vstart + $vstop) * ($stop - $start)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Settling

# Return the time from t_start until the signal last leaves the band around final.
proc measure::settle_time {times values t_start final band} {
    require_numbers settle_time $times 2
    require_numbers settle_time $values 2
    require_numbers settle_time [list $t_start $final $band]
    if {[llength $times] != [llength $values]} {
        error "settle_time: [llength $times] times against [llength $values] values"
    }
    if {$band <= 0} {
        error "settle_time: band must be positive"
    }
    if {abs([lindex $values end] - $final) > $band} {
        error "settle_time: the signal ends outside the band"
    }

    # Walk back to the last sample outside the band
    set last -1
    for {set i [expr {[llength $times] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $times $i] < $t_start} {
            break
        }
        if {abs([lindex $values $i] - $final) > $band} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        return 0.0
    }

    # Interpolate the crossing into the band
    set ta [lindex $times $last]
    set tb [lindex $times [expr {$last + 1}]]
    set ea [expr {abs([lindex $values $last] - $final) - $band}]
    set eb [expr {abs([lindex $values [expr {$last + 1}]] - $final) - $band}]
    set crossing [expr {$ta + ($tb - $ta) * $ea / ($ea - $eb)}]
    return [expr {$crossing - $t_start}]
}

# Return how far the signal rises above final between t_start and t_stop, or zero if it never does.
proc measure::overshoot {times values t_start t_stop final} {
    require_window overshoot $times $values $t_start $t_stop
    require_numbers overshoot [list $final]
    set highest {}
    foreach t $times v $values {
        if {$t >= $t_start && $t <= $t_stop && ($highest eq "" || $v > $highest)} {
            set highest $v
        }
    }
    if {$highest eq ""} {
        error "overshoot: no sample between $t_start and $t_stop"
    }
    return [expr {max(0.0, $highest - $final)}]
}

# Return the time from VREF settling within band of final to the first rise of ready after release.
# A negative margin means that READY rose before VREF had settled.
proc measure::ready_margin {times vref ready release final band level} {
    set settled [expr {$release + [settle_time $times $vref $release $final $band]}]
    set rises {}
    foreach t [crossings $times $ready $level rise] {
        if {$t > $release} {
            lappend rises $t
        }
    }
    if {[llength $rises] == 0} {
        error "ready_margin: READY never rises after the release"
    }
    return [expr {[lindex $rises 0] - $settled}]
}

# Temperature coefficient

# Return the box-method coefficient in ppm per kelvin.
# Return the time from t_start until the signal stays within 2 mV of its level over the 2 us
# before t_end, the margin from then to the gate's first rise after t_start, and that level, all
# read from the record cut to t_cut and t_end.
proc measure::settle_margin {times values gate t_cut t_start t_end level} {
    lassign [window $times $values $t_cut $t_end] cut_times cut_values
    lassign [window $times $gate $t_cut $t_end] - cut_gate
    set final [window_mean $cut_times $cut_values [expr {$t_end - 2.05e-6}] [expr {$t_end - 0.05e-6}]]
    set settle [settle_time $cut_times $cut_values $t_start $final 0.002]
    set margin [ready_margin $cut_times $cut_values $cut_gate $t_start $final 0.002 $level]
    list $settle $margin $final
}

proc measure::box_tc {temperatures values nominal} {
    require_numbers box_tc $temperatures 2
    require_numbers box_tc $values 2
    require_numbers box_tc [list $nominal]
    if {[llength $temperatures] != [llength $values]} {
        error "box_tc: [llength $temperatures] temperatures against [llength $values] values"
    }
    if {$nominal <= 0} {
        error "box_tc: nominal must be positive"
    }
    set range [span $temperatures]
    if {$range <= 0} {
        error "box_tc: no temperature range"
    }
    return [expr {1e6 * [span $values] / ($nominal * $range)}]
}

# Loop gain

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "complex_divide: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

# Return the loop gain T from a Tian probe of two AC runs, as {re im}.
# The probe is "Vprobe feedback drive 0 ac" and "Iprobe 0 feedback ac" with the amplifier output
# on drive. The voltage run gives v(drive) and v(feedback), the current run gives i(Vprobe).
proc measure::tian_loop_gain {drive feedback current} {
    lassign $drive dr di
    lassign $current cr ci

    # Voltage return ratio
    set tv [complex_divide [list [expr {-$dr}] [expr {-$di}]] $feedback]

    # Current return ratio
    set ti [complex_divide $current [list [expr {1.0 - $cr}] [expr {-$ci}]]]

    # Combine the two ratios
    lassign [complex_multiply $tv $ti] pr pi
    lassign $tv vr vi
    lassign $ti ir ii
    set numerator [list [expr {$pr - 1.0}] $pi]
    set denominator [list [expr {$vr + $ir + 2.0}] [expr {$vi + $ii}]]
    return [complex_divide $numerator $denominator]
}

# Return the phase in degrees of each complex point, unwrapped so that no step exceeds 180 degrees.
proc measure::unwrap_phase {real imaginary} {
    require_numbers unwrap_phase $real
    require_numbers unwrap_phase $imaginary
    if {[llength $real] != [llength $imaginary]} {
        error "unwrap_phase: columns of unequal length"
    }
    set phases {}
    set previous 0.0
    set offset 0.0
    foreach re $real im $imaginary {
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1) + $offset}]
        while {$phase - $previous > 180.0} {
            set phase [expr {$phase - 360.0}]
            set offset [expr {$offset - 360.0}]
        }
        while {$phase - $previous < -180.0} {
            set phase [expr {$phase + 360.0}]
            set offset [expr {$offset + 360.0}]
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# Return the frequencies and the loop gain's real and imaginary parts from the records of the
# voltage and current runs of a Tian probe.
proc measure::tian_loop {voltage current} {
    set frequencies [column $voltage frequency]
    if {$frequencies ne [column $current frequency]} {
        error "tian_loop: the voltage and current runs have different frequencies"
    }
    set real {}
    set imaginary {}
    foreach dr [column $voltage drive_re] di [column $voltage drive_im] \
            fr [column $voltage feedback_re] fi [column $voltage feedback_im] \
            cr [column $current current_re] ci [column $current current_im] {
        lassign [tian_loop_gain [list $dr $di] [list $fr $fi] [list $cr $ci]] re im
        lappend real $re
        lappend imaginary $im
    }
    return [list $frequencies $real $imaginary]
}

# Return the phase margin in degrees of a loop gain given as lists of frequency, real and imaginary part.
proc measure::phase_margin {frequencies real imaginary} {
    require_numbers phase_margin $frequencies 2
    require_numbers phase_margin $real 2
    require_numbers phase_margin $imaginary 2
    if {[llength $frequencies] != [llength $real] || [llength $real] != [llength $imaginary]} {
        error "phase_margin: columns of unequal length"
    }

    # Unwrap the phase
    set phases [unwrap_phase $real $imaginary]
    set magnitudes {}
    foreach re $real im $imaginary {
        lappend magnitudes [expr {hypot($re, $im)}]
    }

    if {[lindex $magnitudes 0] <= 1.0} {
        error "phase_margin: loop gain is below one at the lowest frequency"
    }
    if {[lindex $phases 0] < -90.0 || [lindex $phases 0] > 90.0} {
        error "phase_margin: loop gain is not positive at the lowest frequency (phase [lindex $phases 0])"
    }

    # Find the first unity-gain crossing
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        set ma [lindex $magnitudes [expr {$i - 1}]]
        set mb [lindex $magnitudes $i]
        if {$ma > 1.0 && $mb <= 1.0} {
            set fraction [expr {log($ma) / (log($ma) - log($mb))}]
            set pa [lindex $phases [expr {$i - 1}]]
            set pb [lindex $phases $i]
            set phase [expr {$pa + $fraction * ($pb - $pa)}]
            return [expr {180.0 + $phase}]
        }
    }
    error "phase_margin: loop gain never falls to one"
}

# Supply rejection

# Return the worst rejection in dB up to fmax, from lists of frequency and gain magnitude.
proc measure::rejection_db {frequencies magnitudes fmax} {
    require_numbers rejection_db $frequencies 2
    require_numbers rejection_db $magnitudes 2
    if {[llength $frequencies] != [llength $magnitudes]} {
        error "rejection_db: columns of unequal length"
    }
    if {[lindex $frequencies 0] > $fmax} {
        error "rejection_db: no frequency at or below $fmax"
    }
    set worst 0.0
    foreach frequency $frequencies magnitude $magnitudes {
        if {$frequency > $fmax} {
            break
        }
        if {$magnitude <= 0} {
            error "rejection_db: gain magnitude $magnitude is not positive"
        }
        set worst [expr {max($worst, $magnitude)}]
    }
    return [expr {-20.0 * log10($worst)}]
}

# Simulator log

# Return the text of a simulator log, failing in the caller's name when it is missing.
proc measure::read_log {caller path} {
    if {![file exists $path]} {
        error "$caller: missing log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return 1 when ngspice had to fall back to a transient operating point, which can leave a latch
# or a bias loop unsettled and still give numbers.
proc measure::fell_back {path} {
    set text [read_log fell_back $path]
    if {[string trim $text] eq ""} {
        error "fell_back: empty log $path"
    }
    foreach marker {"Transient op started" "source stepping failed"} {
        if {[string first $marker $text] >= 0} {
            return 1
        }
    }
    return 0
}

# Fail when an ngspice log reports an error, an abort or a time step that became too small, or
# when an operating point fell back to a transient solution.
proc measure::require_clean_log {path} {
    set text [read_log require_clean_log $path]
    if {[regexp -line {^.*(Error|error:|aborted|Timestep too small).*$} $text line]} {
        error "ngspice reported in [file tail $path]: $line"
    }
    require_converged $path
}

proc measure::require_converged {path} {
    if {[fell_back $path]} {
        error "require_converged: the operating point did not converge (transient fallback in [file tail $path])"
    }
}

# Live cell

# Fail unless the collector current lies within half of nominal either way.
proc measure::require_live_cell {current nominal} {
    require_numbers require_live_cell [list $current $nominal]
    if {$current < 0.5 * $nominal || $current > 1.5 * $nominal} {
        error "dead cell: collector current [format %.3g $current] A against [format %.3g $nominal] A nominal"
    }
}

# Edges

# Return the times at which values cross level in direction rise or fall.
proc measure::crossings {times values level direction} {
    require_numbers crossings $times 2
    require_numbers crossings $values 2
    if {[llength $times] != [llength $values]} {
        error "crossings: [llength $times] times against [llength $values] values"
    }
    if {$direction ni {rise fall}} {
        error "crossings: direction must be rise or fall, not '$direction'"
    }
    set result {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set va [lindex $values [expr {$i - 1}]]
        set vb [lindex $values $i]
        if {($direction eq "rise" && $va < $level && $vb >= $level) ||
            ($direction eq "fall" && $va > $level && $vb <= $level)} {
            set ta [lindex $times [expr {$i - 1}]]
            set tb [lindex $times $i]
            lappend result [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
        }
    }
    return $result
}

# Return the value at time t by linear interpolation.
proc measure::value_at {times values t} {
    require_numbers value_at $times 2
    require_numbers value_at $values 2
    if {[llength $times] != [llength $values]} {
        error "value_at: [llength $times] times against [llength $values] values"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "value_at: time $t lies outside the record"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        set tb [lindex $times $i]
        if {$tb >= $t} {
            set ta [lindex $times [expr {$i - 1}]]
            set va [lindex $values [expr {$i - 1}]]
            set vb [lindex $values $i]
            if {$tb == $ta} {
                return $vb
            }
            return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $values end]
}

# Model fits

# Return the intercept and slope of the least-squares line through the points.
proc measure::line_fit {xs ys} {
    require_numbers line_fit $xs 2
    require_numbers line_fit $ys 2
    if {[llength $xs] != [llength $ys]} {
        error "line_fit: [llength $xs] abscissae against [llength $ys] values"
    }
    set count [llength $xs]
    set xmean 0.0
    set ymean 0.0
    foreach x $xs y $ys {
        set xmean [expr {$xmean + double($x) / $count}]
        set ymean [expr {$ymean + double($y) / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xmean) * ($x - $xmean)}]
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
    }
    if {$sxx <= 0} {
        error "line_fit: every point has the same abscissa"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$ymean - $slope * $xmean}] $slope]
}

# Return a, b and c of the least-squares parabola y = a + b x + c x^2 through the points.
proc measure::parabola_fit {xs ys} {
    require_numbers parabola_fit $xs 3
    require_numbers parabola_fit $ys 3
    if {[llength $xs] != [llength $ys]} {
        error "parabola_fit: [llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength [lsort -real -unique $xs]] < 3} {
        error "parabola_fit: fewer than three distinct abscissae"
    }

    # Build the normal equations
    set rows {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $i + $j)}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $i)}]
        }
        lappend row $sum
        lappend rows $row
    }

    # Eliminate with partial pivoting
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        set head [lindex $rows $column $column]
        for {set i [expr {$column + 1}]} {$i < 3} {incr i} {
            set factor [expr {[lindex $rows $i $column] / $head}]
            for {set j $column} {$j < 4} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $column $j]}]
            }
        }
    }

    # Substitute back
    set result {0.0 0.0 0.0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $rows $i 3]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $rows $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $rows $i $i]}]
    }
    return $result
}

# Return the times and values from t_start to t_stop.
proc measure::window {times values t_start t_stop} {
    require_window window $times $values $t_start $t_stop
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t >= $t_start && $t <= $t_stop} {
            lappend kept_times $t
            lappend kept_values $v
        }
    }
    return [list $kept_times $kept_values]
}

# Return the first time after t_start at which values cross level in direction rise or fall.
proc measure::first_crossing {times values t_start level direction} {
    foreach t [crossings $times $values $level $direction] {
        if {$t >= $t_start} {
            return $t
        }
    }
    error "first_crossing: no $direction through $level after $t_start"
}

# Return the mean slope between the first crossing of from and the next crossing of to after t_start.
proc measure::crossing_slope {times values t_start from to} {
    require_numbers crossing_slope [list $t_start $from $to]
    if {$from == $to} {
        error "crossing_slope: both levels are $from"
    }
    set direction [expr {$to > $from ? "rise" : "fall"}]
    set t_from [first_crossing $times $values $t_start $from $direction]
    set t_to [first_crossing $times $values $t_from $to $direction]
    if {$t_to <= $t_from} {
        error "crossing_slope: the levels are crossed at the same time"
    }
    return [expr {double($to - $from) / ($t_to - $t_from)}]
}

# Return the time constant of the approach to final, fitted to ln|v - final| from the time the
# signal last enters the band high until it last leaves the band low.
proc measure::approach_tau {times values t_start final high low} {
    require_numbers approach_tau [list $t_start $final $high $low]
    if {$low <= 0 || $high <= $low} {
        error "approach_tau: bands must satisfy 0 < low < high, not $low and $high"
    }
    set t_high [expr {$t_start + [settle_time $times $values $t_start $final $high]}]
    set t_low [expr {$t_start + [settle_time $times $values $t_start $final $low]}]
    set kept_times {}
    set logs {}
    foreach t $times v $values {
        set error [expr {abs($v - $final)}]
        if {$t >= $t_high && $t <= $t_low && $error > 0} {
            lappend kept_times $t
            lappend logs [expr {log($error)}]
        }
    }
    if {[llength $kept_times] < 3} {
        error "approach_tau: only [llength $kept_times] samples between the bands"
    }
    set slope [lindex [line_fit $kept_times $logs] 1]
    if {$slope >= 0} {
        error "approach_tau: the signal does not approach its final value"
    }
    return [expr {-1.0 / $slope}]
}

# Return the time and value of the highest (max) or lowest (min) sample between t0 and t1.
proc measure::extreme {times values t0 t1 which} {
    require_window extreme $times $values $t0 $t1
    if {$which ni {max min}} {
        error "extreme: which must be max or min, not '$which'"
    }
    set best {}
    set at {}
    foreach t $times v $values {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        if {$best eq "" || ($which eq "max" ? $v > $best : $v < $best)} {
            set best $v
            set at $t
        }
    }
    if {$best eq ""} {
        error "extreme: no sample between $t0 and $t1"
    }
    return [list $at $best]
}

# Return the time constant and the starting distance of an exponential approach to final,
# fitted to ln|v - final| between t0 and t1, where the signal must stay on one side of final.
proc measure::exponential_fit {times values t0 t1 final} {
    require_window exponential_fit $times $values $t0 $t1
    require_numbers exponential_fit [list $final]
    set kept_times {}
    set logs {}
    set sides {}
    foreach t $times v $values {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        set distance [expr {$v - $final}]
        if {$distance == 0} {
            error "exponential_fit: the signal reaches its final value at $t"
        }
        lappend sides [expr {$distance > 0}]
        lappend kept_times [expr {$t - $t0}]
        lappend logs [expr {log(abs($distance))}]
    }
    if {[llength $kept_times] < 3} {
        error "exponential_fit: only [llength $kept_times] samples between $t0 and $t1"
    }
    if {[llength [lsort -unique $sides]] > 1} {
        error "exponential_fit: the signal crosses its final value between $t0 and $t1"
    }
    lassign [line_fit $kept_times $logs] intercept slope
    if {$slope >= 0} {
        error "exponential_fit: the signal does not approach its final value"
    }
    return [list [expr {-1.0 / $slope}] [expr {exp($intercept)}]]
}

# Macro decks

# Return the level in volts that drives one bit of a trim code.
proc measure::trim_level {code bit dvdd} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "trim_level: code '$code' is not a trim code from 0 to 63"
    }
    if {![string is integer -strict $bit] || $bit < 0 || $bit > 5} {
        error "trim_level: bit '$bit' is not a bit from 0 to 5"
    }
    require_numbers trim_level [list $dvdd]
    expr {($code >> $bit) & 1 ? $dvdd : 0}
}

# Return the deck lines of the whole macro held awake at a trim code, with its supplies, PD, HOLD,
# SAMPLE and trim driven through their source resistances, the ADC's 20 pF and the operating point's nodesets.
proc measure::awake_macro {vdd dvdd code} {
    require_numbers awake_macro [list $vdd $dvdd]
    set cell xlampwake.xloops.xcore
    set lines {}
    lappend lines "Vsupply supply 0 $vdd"
    lappend lines "Rsupply supply avdd 2"
    lappend lines "Vlogic logic 0 $dvdd"
    lappend lines "Rlogic logic dvdd 10"
    lappend lines "Vpd pd_drive 0 0"
    lappend lines "Rpd pd_drive pd 1k"
    lappend lines "Vhold hold_drive 0 0"
    lappend lines "Rhold hold_drive hold 1k"
    lappend lines "Vsample sample_drive 0 0"
    lappend lines "Rsample sample_drive sample 1k"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines "Vtrim$bit trim${bit}_drive 0 [trim_level $code $bit $dvdd]"
        lappend lines "Rtrim$bit trim${bit}_drive trim$bit 1k"
    }
    lappend lines "Xlampwake avdd 0 dvdd pd hold sample trim5 trim4 trim3 trim2 trim1 trim0 vref lampwake"
    lappend lines "Cload vref 0 20p"
    lappend lines ".nodeset v(xlampwake.vref_core)=1.2 v(vref)=1.2 v($cell.vbase)=1.065"
    lappend lines "+ v(xlampwake.xloops.xbias.flag)=0 v(xlampwake.xloops.xbias.detect)=$vdd v(xlampwake.xloops.xbias.enable_b)=$vdd"
    lappend lines "+ v(xlampwake.xloops.core_pd_h)=0 v(xlampwake.xloops.xhold.held)=1.2"
    lappend lines "+ v(xlampwake.xloops.xcontrol.xmode.taken)=0 v(xlampwake.xloops.xcontrol.xmode.armed)=0"
    lappend lines "+ v(xlampwake.xloops.xcontrol.xmode.taken_b)=$vdd v(xlampwake.xloops.xcontrol.xmode.armed_b)=$vdd"
    lappend lines "+ v(xlampwake.xloops.core_pdb_h)=$vdd v(xlampwake.xloops.direct_h)=$vdd v(xlampwake.xloops.direct_b)=0"
    lappend lines "+ v(xlampwake.xloops.coarse_h)=$vdd v(xlampwake.xloops.coarse_b)=0 v(xlampwake.xloops.fine_h)=0 v(xlampwake.xloops.fine_b)=$vdd"
    return $lines
}

# Load steps and sags

# Return the largest fall of the signal below its running maximum between t0 and t1.
proc measure::running_dip {times values t0 t1} {
    require_window running_dip $times $values $t0 $t1
    set highest {}
    set dip 0.0
    foreach t $times v $values {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        if {$highest eq "" || $v > $highest} {
            set highest $v
        }
        set dip [expr {max($dip, $highest - $v)}]
    }
    if {$highest eq ""} {
        error "running_dip: no sample between $t0 and $t1"
    }
    return $dip
}

# Return the mean over the window that ends at t_end, and fail when the means of the window's two
# halves differ by more than drift, because a level that still moves is not settled.
proc measure::settled_level {times values t_end window drift} {
    require_numbers settled_level [list $t_end $window $drift]
    if {$window <= 0 || $drift <= 0} {
        error "settled_level: window and drift must be positive, not $window and $drift"
    }
    set t_start [expr {$t_end - $window}]
    set t_middle [expr {$t_end - 0.5 * $window}]
    set early [window_mean $times $values $t_start $t_middle]
    set late [window_mean $times $values $t_middle $t_end]
    if {abs($late - $early) > $drift} {
        error "settled_level: the level still moves by [format %.3g [expr {$late - $early}]] within the window that ends at [format %.6g $t_end]"
    }
    return [window_mean $times $values $t_start $t_end]
}

# Return the change of the settled level across a step at t_step, from the window just before the
# step to the window that ends at t_end.
proc measure::step_change {times values t_step t_end window drift} {
    require_numbers step_change [list $t_step $t_end $window]
    if {$window <= 0 || $t_end - $window < $t_step} {
        error "step_change: a window of $window does not fit between the step at $t_step and $t_end"
    }
    set before [settled_level $times $values $t_step $window $drift]
    set after [settled_level $times $values $t_end $window $drift]
    return [expr {$after - $before}]
}

# Return the time from a step at t_step until the signal stays within band of its settled level in
# the window that ends at t_end. Samples after t_end do not count.
proc measure::step_settle {times values t_step t_end window drift band} {
    require_numbers step_settle [list $t_step $t_end $window $band]
    if {$window <= 0 || $t_end - $window < $t_step} {
        error "step_settle: a window of $window does not fit between the step at $t_step and $t_end"
    }
    set final [settled_level $times $values $t_end $window $drift]
    lassign [window $times $values [lindex $times 0] $t_end] kept_times kept_values
    return [settle_time $kept_times $kept_values $t_step $final $band]
}

# Fail unless values cross level in direction exactly at the expected times, each within tolerance.
proc measure::require_edges {name times values level direction expected tolerance} {
    require_numbers require_edges [concat $level $tolerance] 2
    if {[llength $expected] > 0} {
        require_numbers require_edges $expected
    }
    set found [crossings $times $values $level $direction]
    if {[llength $found] != [llength $expected]} {
        error "$name: expected [llength $expected] $direction edges through $level, found [llength $found]"
    }
    foreach t $found want $expected {
        if {abs($t - $want) > $tolerance} {
            error "$name: $direction edge through $level at [format %.6g $t] s, expected at [format %.6g $want] s"
        }
    }
}

# Hold mode

namespace eval measure {
    # Read a settled level 10 us after a hold starts, in a 2 us window whose halves agree within 10 uV
    variable hold_settle 10e-6
    variable level_window 2e-6
    variable level_drift 10e-6

    # Read a level "just before" an edge as the mean of the last 0.5 us
    variable before_window 0.5e-6

    # Average the hold current from 100 us after HOLD rises to 10 us before it falls
    variable quiet_start 100e-6
    variable quiet_stop 10e-6

    # Average a sleep's current over the 5 us that end 0.2 us before it ends
    variable sleep_window 5e-6
    variable sleep_guard 0.2e-6

    # Boltzmann's constant in J/K
    variable boltzmann 1.380649e-23
}

# Return the times at which values cross level in direction, failing unless there are count of them.
proc measure::edge_times {name times values level direction count} {
    set found [crossings $times $values $level $direction]
    if {[llength $found] != $count} {
        error "$name: expected $count $direction edges through [format %.3g $level], found [llength $found]"
    }
    return $found
}

# Fail unless the named times in the dict events come in the order given.
proc measure::require_order {name events order} {
    set previous {}
    foreach event $order {
        if {![dict exists $events $event]} {
            error "$name: no time for $event"
        }
        set t [dict get $events $event]
        require_numbers $name [list $t]
        if {$previous ne "" && $t <= [dict get $events $previous]} {
            error "$name: $event at [format %.6g $t] s does not follow $previous at [format %.6g [dict get $events $previous]] s"
        }
        set previous $event
    }
}

# Return the mean of the signal over the window that ends at t.
proc measure::level_before {times values t} {
    variable before_window
    window_mean $times $values [expr {$t - $before_window}] $t
}

# Return the largest departure of the signal from reference between t0 and t1, with its sign.
proc measure::largest_departure {times values t0 t1 reference} {
    require_window largest_departure $times $values $t0 $t1
    require_numbers largest_departure [list $reference]
    set largest {}
    foreach t $times v $values {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        set departure [expr {$v - $reference}]
        if {$largest eq "" || abs($departure) > abs($largest)} {
            set largest $departure
        }
    }
    if {$largest eq ""} {
        error "largest_departure: no sample between $t0 and $t1"
    }
    return $largest
}

# Return the time from t_start until the signal stays within band of reference up to t_end.
# The time is never shorter than t_connect less t_start, because a refresh has not ended before
# the capacitor is connected, however close VREF already was.
proc measure::refresh_time {times values t_start t_connect t_end reference band} {
    require_window refresh_time $times $values $t_start $t_end
    require_numbers refresh_time [list $t_connect $reference $band]
    if {$t_connect < $t_start || $t_connect > $t_end} {
        error "refresh_time: the connection at $t_connect lies outside $t_start to $t_end"
    }
    lassign [window $times $values [lindex $times 0] $t_end] kept_times kept_values
    set settle [settle_time $kept_times $kept_values $t_start $reference $band]
    return [expr {max($settle, $t_connect - $t_start)}]
}

# Return the held noise in volts rms, the awake noise in quadrature with the in-band share of
# the kT/C sampled onto the hold capacitor and held for one refresh period.
# The share 2 (kT/C) T (f_high - f_low) holds only while the period is much shorter than 1/f_high.
proc measure::held_noise {awake capacitance temperature period f_low f_high} {
    variable boltzmann
    require_numbers held_noise [list $awake $capacitance $temperature $period $f_low $f_high]
    if {$awake < 0} {
        error "held_noise: negative awake noise $awake"
    }
    if {$capacitance <= 0 || $temperature <= 0 || $period <= 0} {
        error "held_noise: capacitance, temperature and period must be positive, not $capacitance, $temperature and $period"
    }
    if {$f_low < 0 || $f_high <= $f_low} {
        error "held_noise: no band from $f_low to $f_high Hz"
    }
    if {$period * $f_high > 0.1} {
        error "held_noise: a period of $period s is not short against 1/$f_high Hz"
    }
    set sampled [expr {2.0 * $boltzmann * $temperature / $capacitance * $period * ($f_high - $f_low)}]
    return [expr {sqrt($awake * $awake + $sampled)}]
}

# Hold bench

# Return the edge times of the hold bench's record: PD released once, SAMPLE high twice, HOLD
# high twice with a refresh between.
proc measure::hold_edges {record} {
    set times [column $record time]
    foreach pin {pd hold sample} {
        set $pin [column $record $pin]
        set level($pin) [expr {0.5 * [peak [set $pin]]}]
    }
    set release [edge_times "hold PD" $times $pd $level(pd) fall 1]
    edge_times "hold PD" $times $pd $level(pd) rise 0
    lassign [edge_times "hold SAMPLE" $times $sample $level(sample) rise 2] sample_rise refresh_sample
    lassign [edge_times "hold SAMPLE" $times $sample $level(sample) fall 2] sample_fall refresh_end
    lassign [edge_times "hold HOLD" $times $hold $level(hold) rise 2] hold_rise second_hold
    set refresh [edge_times "hold HOLD" $times $hold $level(hold) fall 1]
    set edges [dict create release $release sample_rise $sample_rise sample_fall $sample_fall \
        hold_rise $hold_rise refresh $refresh refresh_sample $refresh_sample refresh_end $refresh_end \
        second_hold $second_hold end [lindex $times end]]
    require_order hold $edges {release sample_rise sample_fall hold_rise refresh refresh_sample refresh_end second_hold end}
    return $edges
}

# Return VREF just before SAMPLE first falls, the awake value that the hold keeps.
proc measure::awake_level {times vref edges} {
    level_before $times $vref [dict get $edges sample_fall]
}

# Return the settled VREF at the start of the hold, once the hold step has settled.
proc measure::hold_start_level {times vref edges} {
    variable hold_settle
    variable level_window
    variable level_drift
    set t [expr {[dict get $edges hold_rise] + $hold_settle}]
    if {$t > [dict get $edges refresh]} {
        error "hold_start_level: the hold ends before [format %.3g $hold_settle] s of settling"
    }
    settled_level $times $vref $t $level_window $level_drift
}

# Return the change of VREF from the awake value to the settled start of the hold.
proc measure::hold_step {times vref edges} {
    expr {[hold_start_level $times $vref $edges] - [awake_level $times $vref $edges]}
}

# Return the change of VREF from the settled start of the hold to its end, with its sign.
proc measure::hold_droop {times vref edges} {
    variable level_window
    variable level_drift
    set start [hold_start_level $times $vref $edges]
    set end [settled_level $times $vref [dict get $edges refresh] $level_window $level_drift]
    expr {$end - $start}
}

# Return the largest departure of VREF over the refresh's sample time from its value just before
# SAMPLE connects the capacitor.
proc measure::refresh_step {times vref edges} {
    set connect [dict get $edges refresh_sample]
    set before [level_before $times $vref $connect]
    largest_departure $times $vref $connect [dict get $edges refresh_end] $before
}

# Return the largest departure of VREF over the whole refresh, from HOLD falling to the next hold,
# from its held value just before HOLD falls.
proc measure::refresh_departure {times vref edges} {
    set fall [dict get $edges refresh]
    largest_departure $times $vref $fall [dict get $edges second_hold] [level_before $times $vref $fall]
}

# Return the time from HOLD falling until VREF stays within band of the awake value, up to the
# next hold.
proc measure::refresh_settle {times vref edges band} {
    refresh_time $times $vref [dict get $edges refresh] [dict get $edges refresh_sample] \
        [dict get $edges second_hold] [awake_level $times $vref $edges] $band
}

# Return the mean AVDD current over the quiet middle of the hold.
proc measure::hold_current {times current edges} {
    variable quiet_start
    variable quiet_stop
    set t0 [expr {[dict get $edges hold_rise] + $quiet_start}]
    set t1 [expr {[dict get $edges refresh] - $quiet_stop}]
    if {$t1 <= $t0} {
        error "hold_current: the hold is too short for a quiet stretch"
    }
    window_mean $times $current $t0 $t1
}

# Hold under load and supply steps

namespace eval measure {
    # AVDD steps to 2.7 V, then to 3.6 V and back, each in 1 us and 15 us apart
    variable supply_low 2.7
    variable supply_high 3.6
    variable supply_spacing 15e-6
    variable supply_edge 1e-6

    # Read each supply level in the window that ends this long before the next step
    variable plateau_guard 0.1e-6

    # Accept a supply level within 50 mV of its step, which leaves room for the source resistance
    variable supply_tolerance 0.05
}

# Return the edges of the second hold's use: 10 uA drawn and released, and AVDD rising from 2.7
# to 3.6 V, each after the second hold starts.
proc measure::hold_use_edges {record edges} {
    variable supply_low
    variable supply_high
    set times [column $record time]
    set middle [expr {0.5 * ($supply_low + $supply_high)}]
    set load_on [edge_times "hold load" $times [column $record load] 5e-6 rise 1]
    set load_off [edge_times "hold load" $times [column $record load] 5e-6 fall 1]
    set supply_rise [edge_times "hold AVDD" $times [column $record avdd] $middle rise 1]
    set use [dict create second_hold [dict get $edges second_hold] load_on $load_on load_off $load_off \
        supply_rise $supply_rise end [dict get $edges end]]
    require_order "hold use" $use {second_hold load_on load_off supply_rise end}
    return $use
}

# Return the change of the held VREF from no load to 10 uA drawn, settled levels.
proc measure::hold_load {times vref use} {
    variable level_window
    variable level_drift
    variable plateau_guard
    set on [expr {[dict get $use load_on] - $plateau_guard}]
    set off [expr {[dict get $use load_off] - $plateau_guard}]
    step_change $times $vref $on $off $level_window $level_drift
}

# Return the times at which the 2.7 V and the 3.6 V plateaus of AVDD end, failing unless AVDD
# reads its level at each.
proc measure::supply_plateaus {times avdd use} {
    variable supply_low
    variable supply_high
    variable supply_spacing
    variable supply_edge
    variable plateau_guard
    variable level_window
    variable supply_tolerance
    set rise [dict get $use supply_rise]
    set low_end [expr {$rise - 0.5 * $supply_edge - $plateau_guard}]
    set high_end [expr {$low_end + $supply_spacing}]
    if {$high_end > [dict get $use end]} {
        error "supply_plateaus: the 3.6 V plateau would end at [format %.6g $high_end] s, after the record"
    }
    foreach t_end [list $low_end $high_end] level [list $supply_low $supply_high] {
        set read [window_mean $times $avdd [expr {$t_end - $level_window}] $t_end]
        if {abs($read - $level) > $supply_tolerance} {
            error "supply_plateaus: AVDD reads [format %.4g $read] V before [format %.6g $t_end] s, expected $level V"
        }
    }
    return [list $low_end $high_end]
}

# Return the change of the held VREF from AVDD at 2.7 V to AVDD at 3.6 V, settled levels.
proc measure::hold_line {times vref avdd use} {
    variable level_window
    variable level_drift
    lassign [supply_plateaus $times $avdd $use] low_end high_end
    expr {[settled_level $times $vref $high_end $level_window $level_drift] - [settled_level $times $vref $low_end $level_window $level_drift]}
}

# Return the largest departure of the held VREF over the supply steps from its settled level before
# the first of them, with its sign.
proc measure::hold_supply_peak {times vref use} {
    variable supply_spacing
    variable supply_edge
    variable level_window
    variable level_drift
    set first [expr {[dict get $use supply_rise] - 0.5 * $supply_edge - $supply_spacing}]
    if {$first <= [dict get $use load_off]} {
        error "hold_supply_peak: the supply steps start before the load is released"
    }
    set before [settled_level $times $vref $first $level_window $level_drift]
    largest_departure $times $vref $first [dict get $use end] $before
}

# Mode-change bench

# Return the edge times of the mode-change bench's record: a hold ended by PD, a release with
# HOLD still high, a SAMPLE pulse that starts a hold, and a refresh ended by PD.
proc measure::modes_edges {record} {
    set times [column $record time]
    foreach pin {pd hold sample} {
        set $pin [column $record $pin]
        set level($pin) [expr {0.5 * [peak [set $pin]]}]
    }
    lassign [edge_times "modes PD" $times $pd $level(pd) fall 2] release wake_release
    lassign [edge_times "modes PD" $times $pd $level(pd) rise 2] hold_sleep refresh_sleep
    lassign [edge_times "modes SAMPLE" $times $sample $level(sample) rise 3] sample_rise pulse_rise refresh_sample
    lassign [edge_times "modes SAMPLE" $times $sample $level(sample) fall 2] sample_fall pulse_fall
    set hold_rise [edge_times "modes HOLD" $times $hold $level(hold) rise 1]
    set refresh [edge_times "modes HOLD" $times $hold $level(hold) fall 1]
    set edges [dict create release $release sample_rise $sample_rise sample_fall $sample_fall \
        hold_rise $hold_rise hold_sleep $hold_sleep wake_release $wake_release pulse_rise $pulse_rise \
        pulse_fall $pulse_fall refresh $refresh refresh_sample $refresh_sample refresh_sleep $refresh_sleep \
        end [lindex $times end]]
    require_order modes $edges {release sample_rise sample_fall hold_rise hold_sleep wake_release pulse_rise pulse_fall refresh refresh_sample refresh_sleep end}
    return $edges
}

# Return the mean current over the last stretch of a sleep that ends at t_end.
proc measure::sleep_current {times current t_sleep t_end} {
    variable sleep_window
    variable sleep_guard
    set t1 [expr {$t_end - $sleep_guard}]
    set t0 [expr {$t1 - $sleep_window}]
    if {$t0 <= $t_sleep} {
        error "sleep_current: the sleep from $t_sleep to $t_end is too short"
    }
    window_mean $times $current $t0 $t1
}

# Return the time from the release with HOLD high until VREF stays within band of the level it
# reaches before SAMPLE rises.
proc measure::wake_with_hold {times vref edges band} {
    set release [dict get $edges wake_release]
    set stop [dict get $edges pulse_rise]
    set final [level_before $times $vref $stop]
    lassign [window $times $vref [lindex $times 0] $stop] kept_times kept_values
    settle_time $kept_times $kept_values $release $final $band
}

# Return the change of VREF from just before the pulse of SAMPLE falls to the settled start of
# the hold that its fall begins.
proc measure::hold_after_wake {times vref edges} {
    variable hold_settle
    variable level_window
    variable level_drift
    set fall [dict get $edges pulse_fall]
    set t [expr {$fall + $hold_settle}]
    if {$t > [dict get $edges refresh]} {
        error "hold_after_wake: the hold ends before [format %.3g $hold_settle] s of settling"
    }
    expr {[settled_level $times $vref $t $level_window $level_drift] - [level_before $times $vref $fall]}
}

# Return the largest departure of VREF, with its sign, from just before the pulse of SAMPLE falls
# over the settling time of the hold that its fall begins.
proc measure::hold_arm_departure {times vref edges} {
    variable hold_settle
    set fall [dict get $edges pulse_fall]
    set t [expr {$fall + $hold_settle}]
    if {$t > [dict get $edges refresh]} {
        error "hold_arm_departure: the hold ends before [format %.3g $hold_settle] s of settling"
    }
    largest_departure $times $vref $fall $t [level_before $times $vref $fall]
}

# Fail unless the signal stays above (high) or below (low) level from t0 to t1.
proc measure::require_state {name times values t0 t1 side level} {
    if {$side ni {high low}} {
        error "require_state: side must be high or low, not '$side'"
    }
    require_numbers require_state [list $level]
    lassign [extreme $times $values $t0 $t1 [expr {$side eq "high" ? "min" : "max"}]] at value
    if {($side eq "high" && $value <= $level) || ($side eq "low" && $value >= $level)} {
        error "$name is not $side from [format %.6g $t0] s to [format %.6g $t1] s: [format %.4g $value] V at [format %.6g $at] s"
    }
}

# Netlists

# Return how many instances of model inside subcircuit subckt of a SPICE netlist's text have
# node among their nodes.
proc measure::count_units {text subckt node model} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set count 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq [string tolower $subckt]} {
            set inside 1
            set found 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} {
            continue
        }

        # Split off the parameters, then the model, which leaves the nodes
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend positional $word
            }
        }
        if {[lindex $positional end] eq [string tolower $model] && [string tolower $node] in [lrange $positional 0 end-1]} {
            incr count
        }
    }
    if {!$found} {
        error "count_units: no subcircuit $subckt"
    }
    return $count
}
