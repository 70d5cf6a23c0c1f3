# Sequencer logic bench

namespace eval logic {}

# Compile and run one testbench in Icarus, and return its output lines.
proc logic::simulate {folder top sources} {
    foreach source $sources {
        if {![file exists $source]} {
            error "$top: missing source $source"
        }
    }
    set image [file join $folder $top.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} message]} {
        error "$top: compile failed\n$message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "$top: run failed\n$output"
    }
    set channel [open [file join $folder $top.log] w]
    puts -nonewline $channel $output
    close $channel
    return [split $output \n]
}

# Count the failed checks from the bench's lines.
proc logic::read_bench {lines} {
    set failed {}
    set summary {}
    foreach line $lines {
        if {[regexp {^FAILED (\S+): \S} $line -> name]} {
            if {$name in $failed} {
                error "logic_tb: check $name failed twice in the list"
            }
            lappend failed $name
        } elseif {[string match FAILED* $line]} {
            error "logic_tb: unreadable line '$line'"
        } elseif {[regexp {^logic_tb summary: checks (\d+) failed (\d+)$} $line -> checks count]} {
            if {$summary ne ""} {
                error "logic_tb: second summary line"
            }
            set summary [list $checks $count]
        } elseif {[string match {logic_tb summary*} $line]} {
            error "logic_tb: unreadable summary '$line'"
        }
    }
    if {$summary eq ""} {
        error "logic_tb: no summary line, the run did not complete"
    }
    lassign $summary checks count
    if {$checks == 0 || $count > $checks || $count != [llength $failed]} {
        error "logic_tb: summary of $count failed in $checks checks disagrees with [llength $failed] FAILED lines"
    }
    return $count
}

# Count the output bits that the reset test saw unknown.
proc logic::read_reset {lines} {
    set bits {}
    set summary {}
    foreach line $lines {
        if {[regexp {^unknown output bit (\S+) at } $line -> bit]} {
            if {$bit in $bits} {
                error "reset_tb: bit $bit listed twice"
            }
            lappend bits $bit
        } elseif {[regexp {^reset_tb summary: samples (\d+) unknown_outputs (\d+)$} $line -> samples count]} {
            if {$summary ne ""} {
                error "reset_tb: second summary line"
            }
            set summary [list $samples $count]
        } elseif {[string match {reset_tb summary*} $line]} {
            error "reset_tb: unreadable summary '$line'"
        }
    }
    if {$summary eq ""} {
        error "reset_tb: no summary line, the run did not complete"
    }
    lassign $summary samples count
    if {$samples == 0 || $count != [llength $bits]} {
        error "reset_tb: summary of $count unknown bits in $samples samples disagrees with [llength $bits] listed bits"
    }
    return $count
}

proc logic::main {} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            puts stderr "logic: missing tool $tool"
            exit 1
        }
    }
    set design [file join $root rtl lampwake_seq.sv]
    set status 0

    # Run the bench around the model
    puts "logic: logic_tb with rtl/lampwake_seq.sv and model/lampwake.sv"
    set sources [list [file join $root bench logic_tb.sv] $design [file join $root model lampwake.sv]]
    if {[catch {
        set lines [logic::simulate $folder logic_tb $sources]
        foreach line $lines {
            if {[string match logic_tb:* $line] || [string match FAILED* $line]} {
                puts $line
            }
        }
        set failures [logic::read_bench $lines]
    } message]} {
        puts stderr "logic: $message"
        set status 1
    } else {
        puts "failures = $failures"
    }

    # Run the reset test
    puts "logic: reset_tb with rtl/lampwake_seq.sv"
    set sources [list [file join $root bench reset_tb.sv] $design]
    if {[catch {
        set lines [logic::simulate $folder reset_tb $sources]
        foreach line $lines {
            if {[string match unknown* $line]} {
                puts $line
            }
        }
        set unknown [logic::read_reset $lines]
    } message]} {
        puts stderr "logic: $message"
        set status 1
    } else {
        puts "unknown_outputs = $unknown"
    }
    exit $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main
}
