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

# Temperature coefficient

# Return the box-method coefficient in ppm per kelvin.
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

# Return the phase margin in degrees of a loop gain given as lists of frequency, real and imaginary part.
proc measure::phase_margin {frequencies real imaginary} {
    require_numbers phase_margin $frequencies 2
    require_numbers phase_margin $real 2
    require_numbers phase_margin $imaginary 2
    if {[llength $frequencies] != [llength $real] || [llength $real] != [llength $imaginary]} {
        error "phase_margin: columns of unequal length"
    }

    # Unwrap the phase
    set phases {}
    set magnitudes {}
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
        lappend magnitudes [expr {hypot($re, $im)}]
        set previous $phase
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

# Return 1 when ngspice had to fall back to a transient operating point, which can leave a latch
# or a bias loop unsettled and still give numbers.
proc measure::fell_back {path} {
    if {![file exists $path]} {
        error "fell_back: missing log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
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
