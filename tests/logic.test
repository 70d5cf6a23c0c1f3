# Sequencer bench and flow tests

source [file join $root bench logic.tcl]
source [file join $root flow reports.tcl]

proc logic_case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc logic_lines {name} {
    split [logic_case $name] \n
}

# Write a case with some lines replaced into the scratch folder.
proc logic_edited {name edits scratch} {
    set text [logic_case $name]
    foreach {pattern replacement} $edits {
        set text [regsub -line -- $pattern $text $replacement]
    }
    makeFile [string trimright $text \n] $scratch
}

# Bench summary

test logic_bench_pass {a passing run counts no failed check} -body {
    logic::read_bench [logic_lines logic_bench_pass.log]
} -result 0

test logic_bench_failed {a run with READY one cycle early counts two failed checks} -body {
    logic::read_bench [logic_lines logic_bench_failed.log]
} -result 2

test logic_bench_refresh_early {a run with SAMPLE one cycle early after a hold counts five failed checks} -body {
    logic::read_bench [logic_lines logic_bench_refresh_early.log]
} -result 5

test logic_bench_stopped {a run stopped at the cycle limit fails} -body {
    logic::read_bench [logic_lines logic_bench_stopped.log]
} -returnCodes error -match glob -result {*no summary line*}

test logic_bench_disagree {a FAILED line that the summary does not count fails} -body {
    logic::read_bench [linsert [logic_lines logic_bench_pass.log] 0 "FAILED ready_count: 1 of 9 evaluations"]
} -returnCodes error -match glob -result {*disagrees*}

test logic_bench_garbled_summary {a garbled summary fails} -body {
    logic::read_bench [split [regsub -line {^logic_tb summary.*$} [logic_case logic_bench_pass.log] \
        "logic_tb summary: checks 14 failed none"] \n]
} -returnCodes error -match glob -result {*unreadable summary*}

test logic_bench_garbled_failed {a FAILED line without a check name fails} -body {
    logic::read_bench [linsert [logic_lines logic_bench_failed.log] 0 "FAILED"]
} -returnCodes error -match glob -result {*unreadable line*}

test logic_bench_empty {an empty output fails} -body {
    logic::read_bench {}
} -returnCodes error -match glob -result {*no summary line*}

# Reset summary

test logic_reset_pass {a clean reset counts no unknown bit} -body {
    logic::read_reset [logic_lines logic_reset_pass.log]
} -result 0

test logic_reset_unknown {TRIM left out of reset counts six unknown bits} -body {
    logic::read_reset [logic_lines logic_reset_unknown.log]
} -result 6

test logic_reset_hold_unknown {HOLD and SAMPLE left out of reset count two unknown bits} -body {
    logic::read_reset [logic_lines logic_reset_hold_unknown.log]
} -result 2

test logic_reset_truncated {a reset test without its summary fails} -body {
    logic::read_reset [lrange [logic_lines logic_reset_unknown.log] 0 5]
} -returnCodes error -match glob -result {*no summary line*}

test logic_reset_disagree {a listed unknown bit that the summary does not count fails} -body {
    logic::read_reset [linsert [logic_lines logic_reset_pass.log] 0 "unknown output bit pd at 2100 ns, reset asserted"]
} -returnCodes error -match glob -result {*disagrees*}

test logic_reset_garbled {an unknown bit line without its bit name fails} -body {
    logic::read_reset [linsert [logic_lines logic_reset_pass.log] 0 "unknown output bit"]
} -returnCodes error -match glob -result {*unreadable line*}

test logic_bench_twice {a check listed twice fails} -body {
    set lines [logic_lines logic_bench_failed.log]
    logic::read_bench [linsert $lines 0 [lindex [lsearch -all -inline -glob $lines FAILED*] 0]]
} -returnCodes error -match glob -result {*listed twice*}

test logic_bench_more_than_checks {a summary with more failures than checks fails} -body {
    logic::read_bench [split [regsub -line {^logic_tb summary: checks \d+ failed 2$} [logic_case logic_bench_failed.log] \
        "logic_tb summary: checks 1 failed 2"] \n]
} -returnCodes error -match glob -result {*its 1 checks*}

# Simulation

test logic_run_bench_missing {a bench whose source is missing returns 1 and says why} -body {
    logic::run_bench [makeDirectory logic_run] reset_tb [list [file join $::root rtl nothing.sv]] {unknown*} logic::read_reset unknown_outputs
} -result 1 -errorOutput "logic: reset_tb: missing source [file join $::root rtl nothing.sv]\n"

test logic_simulate_missing {a missing source fails} -body {
    logic::simulate [makeDirectory logic_simulation] reset_tb [list [file join $root bench reset_tb.sv] [file join $root rtl nothing.sv]]
} -returnCodes error -match glob -result {*missing source*}

test logic_simulate_compile {a source that does not compile fails} -body {
    set source [makeFile "module broken; initial begin x = ; end endmodule" broken.sv]
    logic::simulate [makeDirectory logic_simulation] broken [list $source]
} -returnCodes error -match glob -result {*compile failed*}

test logic_simulate_fatal {a run that stops on a fatal error fails} -body {
    set source [makeFile "module stops; initial \$fatal(1, \"stop\"); endmodule" stops.sv]
    logic::simulate [makeDirectory logic_simulation] stops [list $source]
} -returnCodes error -match glob -result {*run failed*}

# Timing reports

test logic_timing_slow {the slow report gives its setup and hold slack} -body {
    set timing [flow::read_timing [file join $root tests cases logic_timing_slow.rpt]]
    list [dict get $timing corner] [dict get $timing setup] [dict get $timing hold] [flow::gated_outputs $timing]
} -result {slow 14.3598 0.3738 {}}

test logic_timing_hold_worse {hold is the worse slack in the slow report} -body {
    flow::worst_slack [flow::read_timing [file join $root tests cases logic_timing_slow.rpt]]
} -result 0.3738

test logic_timing_setup_worse {a negative setup slack is the worse and keeps its sign} -body {
    flow::worst_slack [flow::read_timing [file join $root tests cases logic_timing_setup.rpt]]
} -result -0.25

test logic_worst_setup_first {the worse of setup and hold, setup lower} -body {
    flow::worst_slack {setup 1.5 hold 2.5}
} -result 1.5

test logic_worst_hold_first {the worse of setup and hold, hold lower} -body {
    flow::worst_slack {setup 2.5 hold 1.5}
} -result 1.5

test logic_timing_missing {a missing timing report fails} -body {
    flow::read_timing [file join [temporaryDirectory] nothing.rpt]
} -returnCodes error -match glob -result {*missing report*}

test logic_timing_infinite {an unconstrained slack fails} -body {
    flow::read_timing [logic_edited logic_timing_slow.rpt {{^setup .*$} "setup INF"} infinite.rpt]
} -returnCodes error -match glob -result {*not a finite number*}

test logic_timing_garbled {a garbled slack fails} -body {
    flow::read_timing [logic_edited logic_timing_slow.rpt {{^hold .*$} "hold 0.37.38"} garbled.rpt]
} -returnCodes error -match glob -result {*not a finite number*}

test logic_timing_no_hold {a report without hold slack fails} -body {
    flow::read_timing [logic_edited logic_timing_slow.rpt {{^hold .*\n} ""} nohold.rpt]
} -returnCodes error -match glob -result {*no hold line*}

test logic_timing_unexpected {an unexpected line fails} -body {
    flow::read_timing [logic_edited logic_timing_slow.rpt {{^corner slow$} "corner slow\nworst slack 1.0"} unexpected.rpt]
} -returnCodes error -match glob -result {*unexpected line*}

test logic_timing_gated {an output behind a gate is listed} -body {
    set path [logic_edited logic_timing_slow.rpt {{^output ready .*$} "output ready gate " {8 of 8} {7 of 8}} gated.rpt]
    flow::gated_outputs [flow::read_timing $path]
} -result ready

test logic_timing_count {an output count that disagrees with the lines fails} -body {
    flow::read_timing [logic_edited logic_timing_slow.rpt {{^output ready .*$} "output ready gate "} miscount.rpt]
} -returnCodes error -match glob -result {*disagree*}

# Router markers

test logic_drc_empty {an empty router report has no marker} -body {
    flow::count_markers [file join $root tests cases logic_drc_empty.rpt]
} -result 0

test logic_drc_markers {three markers are counted} -body {
    flow::count_markers [file join $root tests cases logic_drc_markers.rpt]
} -result 3

test logic_drc_missing {a missing router report fails} -body {
    flow::count_markers [file join [temporaryDirectory] nothing.rpt]
} -returnCodes error -match glob -result {*missing report*}

test logic_drc_truncated {a marker without its box fails} -body {
    flow::count_markers [makeFile [join [lrange [logic_lines logic_drc_markers.rpt] 0 7] \n] truncated.rpt]
} -returnCodes error -match glob -result {*3 markers but 2 boxes*}

test logic_drc_garbled {an unknown line fails} -body {
    flow::count_markers [makeFile "[logic_case logic_drc_markers.rpt]Total violations 3" garbled.rpt]
} -returnCodes error -match glob -result {*unexpected line*}
