# Trim bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]
source [file join $root bench measure.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DVDD} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set dvdd $env(SIGNOFF_DVDD)

# Nominal collector current and load resistance of the cell
set nominal_collector 2e-6
set nominal_load 97.8e3
set cell xlampwake.xloops.xcore

# Let ngspice load the kit's compact models from the run folder
file copy -force [file join $root bench spiceinit] [file join $folder .spiceinit]

proc deck {name code {sweeps {}}} {
    global env root vdd dvdd cell
    set lines {}
    lappend lines "* lampwake trim reading $name"
    lappend lines ".include $env(SIGNOFF_HEADER)"
    lappend lines ".include $env(SIGNOFF_NETLIST)"
    lappend lines ".include [file join $root circuit lampwake.sp]"
    # Solve with KLU, which took a third less time than the default solver on the typical
    # corner's temperature run and agreed with it to 10 nV.
    lappend lines ".option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 klu"
    lappend lines {*}[measure::awake_macro $vdd $dvdd $code]
    lappend lines ".control"
    lappend lines "set wr_vecnames"
    lappend lines "set wr_singlescale"

    # Read at 27 C
    lappend lines "option temp = 27"
    lappend lines "op"
    lappend lines "let vref = v(vref)"
    lappend lines "let drop1 = v(avdd) - v($cell.sense1)"
    lappend lines "let drop2 = v(avdd) - v($cell.sense2)"
    lappend lines "wrdata $name.dat vref drop1 drop2"

    # Sweep temperature, each sweep from its own operating point
    set index 0
    foreach sweep $sweeps {
        lassign $sweep start stop step
        lappend lines "dc temp $start $stop $step"
        lappend lines "let vref = v(vref)"
        lappend lines "let drop1 = v(avdd) - v($cell.sense1)"
        lappend lines "let drop2 = v(avdd) - v($cell.sense2)"
        lappend lines "wrdata ${name}_[incr index].dat vref drop1 drop2"
    }
    lappend lines ".endc"
    lappend lines ".end"

    set channel [open [file join $::folder $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
}

# Run one deck and return its records, the reading first, failing on any simulator error or a dead cell.
proc simulate {name {sweeps 0}} {
    global folder nominal_collector nominal_load
    set log [file join $folder $name.log]
    set files [list $name.dat]
    for {set index 1} {$index <= $sweeps} {incr index} {
        lappend files ${name}_$index.dat
    }
    foreach file $files {
        file delete -force [file join $folder $file]
    }
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    measure::require_clean_log $log
    set records {}
    foreach file $files {
        set record [measure::read_table [file join $folder $file]]
        foreach drop {drop1 drop2} {
            foreach value [measure::column $record $drop] {
                measure::require_live_cell [expr {$value / $nominal_load}] $nominal_collector
            }
        }
        lappend records $record
    }
    return $records
}

proc read_code {code} {
    set name reading_$code
    deck $name $code
    set vref [lindex [measure::column [lindex [simulate $name] 0] vref] 0]
    puts "code $code reads [format %.5f $vref] V"
    return $vref
}

# Stand in for lampwake_seq in front of the macro
# A written code reaches the TRIM pins only while the macro sleeps, as lampwake_seq latches it.
# Each reading is an operating point, which is the state that READY announces.
namespace eval sequencer {
    variable awake 0
    variable written 32
    variable latched 32
}

proc sequencer::step {step args} {
    variable awake
    variable written
    variable latched
    switch -- $step {
        drop_request {
            set awake 0
            set latched $written
        }
        write_code {
            set written [lindex $args 0]
            if {!$awake} {
                set latched $written
            }
        }
        request {
            set awake 1
        }
        wait_ready {}
        read {
            if {!$awake} {
                error "a reading was asked for while the macro sleeps"
            }
            return [read_code $latched]
        }
        default {
            error "unknown sequencer step '$step'"
        }
    }
}

cd $folder
if {[catch {

    # Trim at 27 C through the sequencer
    puts "trimming at $vdd V"
    set result [trim::solve {trim::read_in_sequence sequencer::step}]
    set code [dict get $result code]
    set vref [dict get $result vref]
    puts "chosen code $code at [format %.5f $vref] V"

    # Step temperature at the chosen code
    # Sweep up and down from 25 C, each sweep from an operating point of its own, because the
    # sweep then carries each solution to the next step. Solved afresh at each of 22 steps, the
    # run took eight times as long. A DC sweep that began at -20 C once fell back to a transient
    # operating point on a mismatch sample and wandered by 14 mV, and simulate fails on that.
    deck temperature $code {{25 85 5} {25 -20 -5}}
    lassign [simulate temperature 2] check up down
    set check [lindex [measure::column $check vref] 0]
    if {abs($check - $vref) > 50e-6} {
        error "the temperature run reads [format %.5f $check] V at 27 C against [format %.5f $vref] V in the trim run"
    }
    set temperatures [concat [lreverse [lrange [measure::column $down temp-sweep] 1 end]] [measure::column $up temp-sweep]]
    set values [concat [lreverse [lrange [measure::column $down vref] 1 end]] [measure::column $up vref]]
    if {[llength $temperatures] != 22 || [lindex $temperatures 0] != -20 || [lindex $temperatures end] != 85} {
        error "the temperature sweeps read [llength $temperatures] steps from [lindex $temperatures 0] to [lindex $temperatures end] C, expected 22 from -20 to 85 C"
    }
    set tc [measure::box_tc $temperatures $values $vref]

} message]} {
    puts stderr "trim: $message"
    exit 1
}

puts "vref_error_mv = [format %.4f [expr {1e3 * abs($vref - $trim::target)}]]"
puts "code_margin = [expr {min($code, $trim::last_code - $code)}]"
puts "trim_code = $code"
puts "tc_ppm = [format %.3f $tc]"
