# Core netlist for simulation

namespace eval extracted {
    # Drop extracted capacitors below this value, in farads
    variable smallest 1e-16
}

# Name an npn unit by its collector, so that benches can probe it as in the schematic.
proc extracted::unit_name {collector emitter counts} {
    upvar $counts count
    switch -- $collector {
        collector1 { set group q1 }
        collector2 { set group q2 }
        collector_sense { set group sense }
        default { set group dummy }
    }
    if {$group ne "dummy" && $emitter ni {emitter1 emitter2}} {
        error "extracted: npn unit on $collector has its emitter on $emitter"
    }
    dict incr count $group
    set n [dict get $count $group]
    switch -- $group {
        q1 { return [format XQ1_%02d $n] }
        q2 { return [format XQ2_%d_%02d [expr {($n - 1) / 16 + 1}] [expr {($n - 1) % 16 + 1}]] }
        sense { return XQsense_$n }
        default { return XQdummy_$n }
    }
}

# Return the netlist text with selft=0 on every npn unit and the smallest capacitors dropped.
proc extracted::convert {text cell} {
    variable smallest
    if {![regexp -line "^\\.subckt $cell\\M" $text]} {
        error "extracted: no subcircuit $cell"
    }
    set counts [dict create]
    set kept 0.0
    set dropped 0.0
    set dropped_count 0
    set units 0
    set lines {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]

        # Turn self-heating off on each npn unit
        if {[string tolower [lindex $fields 5]] eq "npn13g2" && [string match X* [lindex $fields 0]]} {
            if {[regexp -nocase {selft=} $line]} {
                error "extracted: unit [lindex $fields 0] already sets selft"
            }
            lassign $fields name collector base emitter substrate
            set fields [lreplace $fields 0 0 [unit_name $collector $emitter counts]]
            lappend fields selft=0
            set line [join $fields " "]
            incr units
        }

        # Keep the capacitors of 0.1 fF and more
        if {[string match C* [lindex $fields 0]]} {
            if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
                error "extracted: unreadable capacitor line '$line'"
            }
            set value [lindex $fields 3]
            if {$value < $smallest} {
                set dropped [expr {$dropped + $value}]
                incr dropped_count
                continue
            }
            set kept [expr {$kept + $value}]
        }
        lappend lines $line
    }
    if {$units == 0} {
        error "extracted: no npn13G2 unit in $cell"
    }
    return [dict create text [join $lines \n] units $units kept $kept dropped $dropped dropped_count $dropped_count]
}

# Fail on any npn unit without selft=0.
proc extracted::check_selft {text} {
    set units 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 5]] ne "npn13g2"} {
            continue
        }
        incr units
        if {[lsearch -exact $fields selft=0] < 0} {
            error "extracted: unit [lindex $fields 0] runs with self-heating"
        }
    }
    if {$units == 0} {
        error "extracted: no npn13G2 unit to check"
    }
    return $units
}

# Convert the file named on the command line
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh layout/extracted.tcl INPUT OUTPUT CELL"
        exit 2
    }
    lassign $argv input output cell
    if {[catch {
        if {![file exists $input]} {
            error "extracted: missing $input"
        }
        set channel [open $input r]
        set text [read $channel]
        close $channel
        puts "read $input"

        set result [extracted::convert $text $cell]
        set units [extracted::check_selft [dict get $result text]]
        set kept [dict get $result kept]
        set dropped [dict get $result dropped]
        puts "set selft=0 on $units npn13G2 units"
        puts [format "dropped %d capacitors under 0.1 fF, %.1f fF of %.1f fF" \
            [dict get $result dropped_count] [expr {1e15 * $dropped}] [expr {1e15 * ($kept + $dropped)}]]

        set channel [open $output w]
        puts $channel "* $cell for simulation, written by layout/extracted.tcl from the extracted netlist"
        puts $channel [dict get $result text]
        close $channel
        puts "wrote $output"
    } message]} {
        puts stderr $message
        exit 1
    }
}
