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

# Read a log's listed names and its one summary line, and return the summary's total and count.
# Fail on a garbled line, a name listed twice, a second or missing summary, or a count that
# disagrees with the names listed.
proc logic::read_listing {lines bench item_glob item_pattern summary_pattern} {
    set names {}
    set summary {}
    foreach line $lines {
        if {[regexp $item_pattern $line -> name]} {
            if {$name in $names} {
                error "$bench: $name listed twice"
            }
            lappend names $name
        } elseif {[string match $item_glob $line]} {
            error "$bench: unreadable line '$line'"
        } elseif {[regexp $summary_pattern $line -> total count]} {
            if {$summary ne ""} {
                error "$bench: second summary line"
            }
            set summary [list $total $count]
        } elseif {[string match "$bench summary*" $line]} {
            error "$bench: unreadable summary '$line'"
        }
    }
    if {$summary eq ""} {
        error "$bench: no summary line, the run did not complete"
    }
    lassign $summary total count
    if {$total == 0 || $count != [llength $names]} {
        error "$bench: summary of $count in $total disagrees with [llength $names] listed"
    }
    return $summary
}

# Count the failed checks from the bench's lines.
proc logic::read_bench {lines} {
    lassign [read_listing $lines logic_tb FAILED* {^FAILED (\S+): \S} \
        {^logic_tb summary: checks (\d+) failed (\d+)$}] checks count
    if {$count > $checks} {
        error "logic_tb: summary of $count failed disagrees with its $checks checks"
    }
    return $count
}

# Count the output bits that the reset test saw unknown.
proc logic::read_reset {lines} {
    lassign [read_listing $lines reset_tb {unknown output bit*} {^unknown output bit (\S+) at } \
        {^reset_tb summary: samples (\d+) unknown_outputs (\d+)$}] samples count
    return $count
}

# Run one testbench, echo its progress lines, print its figure and return 1 when it could not be read.
proc logic::run_bench {folder top sources shown reader figure} {
    if {[catch {
        set lines [simulate $folder $top $sources]
        foreach line $lines {
            foreach pattern $shown {
                if {[string match $pattern $line]} {
                    puts $line
                    break
                }
            }
        }
        set value [$reader $lines]
    } message]} {
        puts stderr "logic: $message"
        return 1
    }
    puts "$figure = $value"
    return 0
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

    # Run the bench around the model
    puts "logic: logic_tb with rtl/lampwake_seq.sv and model/lampwake.sv"
    set sources [list [file join $root bench logic_tb.sv] $design [file join $root model lampwake.sv]]
    set status [logic::run_bench $folder logic_tb $sources {logic_tb:* FAILED*} logic::read_bench failures]

    # Run the reset test
    puts "logic: reset_tb with rtl/lampwake_seq.sv"
    set sources [list [file join $root bench reset_tb.sv] $design]
    set status [expr {[logic::run_bench $folder reset_tb $sources {unknown*} logic::read_reset unknown_outputs] || $status}]
    exit $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main
}
