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

proc deck {name code {temperatures {}}} {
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

    # Read at 27 C alone, or solve one operating point at each temperature
    if {$temperatures eq ""} {
        lappend lines "op"
        lappend lines "let vref = v(vref)"
        lappend lines "let drop1 = v(avdd) - v($cell.sense1)"
        lappend lines "let drop2 = v(avdd) - v($cell.sense2)"
        lappend lines "wrdata $name.dat vref drop1 drop2"
    } else {
        set count [llength $temperatures]
        foreach vector {temperature vref drop1 drop2} {
            lappend lines "let $vector = vector($count)"
        }
        lappend lines "let k = 0"
        foreach temperature $temperatures {
            lappend lines "option temp = $temperature"
            lappend lines "op"
            lappend lines "let const.temperature\[const.k\] = $temperature"
            lappend lines "let const.vref\[const.k\] = v(vref)"
            lappend lines "let const.drop1\[const.k\] = v(avdd) - v($cell.sense1)"
            lappend lines "let const.drop2\[const.k\] = v(avdd) - v($cell.sense2)"
            lappend lines "setplot const"
            lappend lines "let k = k + 1"
        }
        lappend lines "setscale temperature"
        lappend lines "wrdata $name.dat vref drop1 drop2"
    }
    lappend lines ".endc"
    lappend lines ".end"

    set channel [open [file join $::folder $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
}

# Run one deck and return its record, failing on any simulator error or a dead cell.
proc simulate {name} {
    global folder nominal_collector nominal_load
    set log [file join $folder $name.log]
    file delete -force [file join $folder $name.dat]
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    measure::require_clean_log $log
    set record [measure::read_table [file join $folder $name.dat]]
    foreach drop {drop1 drop2} {
        foreach value [measure::column $record $drop] {
            measure::require_live_cell [expr {$value / $nominal_load}] $nominal_collector
        }
    }
    return $record
}

proc read_code {code} {
    set name reading_$code
    deck $name $code
    set vref [lindex [measure::column [simulate $name] vref] 0]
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
    # Solve a separate operating point at each temperature. A DC sweep of temperature fell back to
    # a transient operating point on one mismatch sample and then wandered by 14 mV.
    set steps {}
    for {set temperature -20} {$temperature <= 85} {incr temperature 5} {
        lappend steps $temperature
    }
    lappend steps 27
    deck temperature $code $steps
    set record [simulate temperature]
    set temperatures [lrange [measure::column $record temperature] 0 end-1]
    set values [lrange [measure::column $record vref] 0 end-1]
    set check [lindex [measure::column $record vref] end]
    if {abs($check - $vref) > 50e-6} {
        error "the temperature run reads [format %.5f $check] V at 27 C against [format %.5f $vref] V in the trim run"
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
