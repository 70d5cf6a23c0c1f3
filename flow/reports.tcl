# Flow report readers

namespace eval flow {}

proc flow::read_lines {path} {
    if {![file exists $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc flow::number {text where} {
    if {![string is double -strict $text] || [catch {expr {abs(double($text)) < 1e30}} finite] || !$finite} {
        error "$where: not a finite number '$text'"
    }
    return [expr {double($text)}]
}

# Timing at one corner

# Read the corner's report written by flow/timing.tcl into a dict.
proc flow::read_timing {path} {
    set result [dict create]
    set outputs {}
    set number 0
    foreach line [flow::read_lines $path] {
        incr number
        set where "$path line $number"
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^(corner|liberty) (\S+)$} $line -> key value]} {
            set name $key
        } elseif {[regexp {^(setup|hold) (\S+)$} $line -> key value]} {
            set name $key
            set value [flow::number $value $where]
        } elseif {[regexp {^output (\S+) (register|gate) ?(\S*)$} $line -> port kind register]} {
            if {$kind eq "register" && $register eq ""} {
                error "$where: output $port names no register"
            }
            dict set outputs $port $kind
            continue
        } elseif {[regexp {^outputs from registers (\d+) of (\d+)$} $line -> registered total]} {
            set name registered
            set value [list $registered $total]
        } else {
            error "$where: unexpected line '$line'"
        }
        if {[dict exists $result $name]} {
            error "$where: second $name line"
        }
        dict set result $name $value
    }

    foreach name {corner setup hold registered} {
        if {![dict exists $result $name]} {
            error "$path: no $name line"
        }
    }

    # Check the register count against the output lines
    lassign [dict get $result registered] registered total
    set counted 0
    dict for {port kind} $outputs {
        if {$kind eq "register"} {
            incr counted
        }
    }
    if {$total != [dict size $outputs] || $registered != $counted || $total == 0} {
        error "$path: output lines disagree with the count $registered of $total"
    }
    dict set result outputs $outputs
    return $result
}

# Take the worse of setup and hold slack.
proc flow::worst_slack {timing} {
    set setup [dict get $timing setup]
    set hold [dict get $timing hold]
    return [expr {$setup < $hold ? $setup : $hold}]
}

# List the outputs that a gate other than a buffer or an inverter drives.
proc flow::gated_outputs {timing} {
    set gated {}
    dict for {port kind} [dict get $timing outputs] {
        if {$kind ne "register"} {
            lappend gated $port
        }
    }
    return $gated
}

# Router markers

# Count the markers in the detailed router's report, each a type, sources and a box.
proc flow::count_markers {path} {
    set markers 0
    set boxes 0
    set number 0
    foreach line [flow::read_lines $path] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr markers
        } elseif {[regexp {^\s+srcs:} $line]} {
            continue
        } elseif {[regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S+$} $line]} {
            incr boxes
        } else {
            error "$path line $number: unexpected line '$line'"
        }
        if {$boxes > $markers} {
            error "$path line $number: a box without a marker"
        }
    }
    if {$boxes != $markers} {
        error "$path: $markers markers but $boxes boxes"
    }
    return $markers
}
