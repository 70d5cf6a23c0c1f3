# Layout rule tests

set rules_script [file join $root layout rules.py]
set rules_cases [file join $root build tests rules]

# Run rules.py and return its exit status and output.
proc rules_run {path cell args} {
    set status 0
    if {[catch {exec python3 $::rules_script $path $cell {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Return the figures of one case as name value pairs.
proc rules_figures {case} {
    lassign [rules_run [file join $::rules_cases $case.gds] case] status output
    if {$status != 0} {
        return -code error "rules.py exited with $status: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    return $figures
}

proc rules_figure_lines {output} {
    set lines {}
    foreach line [split $output \n] {
        if {[string first " = " $line] >= 0} {
            lappend lines $line
        }
    }
    return $lines
}

# Cases

puts "writing the layout rule cases into $rules_cases"
file delete -force $rules_cases

test rules_cases_written {the cases script writes every case} -body {
    exec python3 [file join $root tests cases rules_cases.py] $rules_cases
    llength [glob -directory $rules_cases *.gds]
} -result 52

# Known answers as case, LU.b violations and metal space violations
set rules_expected {
    lu_axis_19p8        0 0
    lu_axis_20p2        1 0
    lu_diagonal_19p8    0 0
    lu_diagonal_20p2    1 0
    lu_several          3 0
    lu_strip            1 0
    lu_nwell            0 0
    lu_pwell_block      0 0
    lu_pmos_tie         1 0
    lu_ring_38          0 0
    lu_ring_42          1 0
    lu_npn_15           0 0
    lu_npn_25           1 0
    lu_hierarchy        1 0
    m1_space_0p23       0 0
    m1_space_0p21       0 1
    m1_run_0p99         0 0
    m1_run_1p00         0 0
    m1_run_1p01         0 1
    m1_width_0p30       0 0
    m1_width_0p31       0 1
    m1_both_wide        0 1
    m1_several          0 3
    m1_notch            0 1
    m1_stub             0 0
    m1_layers_apart     0 0
    m1_f_0p59           0 1
    m1_f_both_rules     0 2
    m2_e_0p25           0 0
    m2_e_0p23           0 1
    m2_e_width_0p39     0 0
    mn_layers           0 4
    m2_f_0p61           0 0
    m2_f_0p59           0 1
    m2_f_width_10p0     0 0
    m2_f_width_10p1     0 1
    m2_f_run_10p0       0 0
    m2_f_run_10p1       0 1
    m5_f_0p61           0 0
    m5_f_0p59           0 1
    tm2_5p1             0 0
    tm2_4p9             0 1
    tm2_run_49          0 0
    tm2_width_5p0       0 0
    tm2_width_5p1       0 1
    tm2_ind             0 0
    metal_hierarchy     0 1
    mixed               3 3
}

puts "measuring [expr {[llength $rules_expected] / 3}] layout rule cases"
foreach {case lu_b metal} $rules_expected {
    test rules_$case "$case gives $lu_b LU.b and $metal metal space violations" \
        -body [list rules_figures $case] \
        -result [list lu_b_violations $lu_b metal_space_violations $metal]
}

# Output format

test rules_figure_lines {only the two figures contain an equals sign} -body {
    lassign [rules_run [file join $rules_cases mixed.gds] case] status output
    list $status [rules_figure_lines $output]
} -result {0 {{lu_b_violations = 3} {metal_space_violations = 3}}}

# Bad inputs

test rules_missing_file {a missing file fails} -body {
    lassign [rules_run [file join $rules_cases no_such_case.gds] case] status output
    list [expr {$status != 0}] [rules_figure_lines $output] [string match "*no such file*" $output]
} -result {1 {} 1}

test rules_garbled {a file that is not a GDS fails} -body {
    lassign [rules_run [file join $rules_cases garbled.gds] case] status output
    list [expr {$status != 0}] [rules_figure_lines $output] [string match "*not a GDS file*" $output]
} -result {1 {} 1}

test rules_truncated {a GDS cut short fails} -body {
    lassign [rules_run [file join $rules_cases truncated.gds] case] status output
    list [expr {$status != 0}] [rules_figure_lines $output] [string match "*not a readable GDS file*" $output]
} -result {1 {} 1}

test rules_missing_cell {a missing cell fails} -body {
    lassign [rules_run [file join $rules_cases mixed.gds] no_such_cell] status output
    list [expr {$status != 0}] [rules_figure_lines $output] [string match "*no cell no_such_cell*" $output]
} -result {1 {} 1}

test rules_empty_cell {an empty cell fails} -body {
    lassign [rules_run [file join $rules_cases empty.gds] case] status output
    list [expr {$status != 0}] [rules_figure_lines $output] [string match "*is empty*" $output]
} -result {1 {} 1}

# Netlist ports against labels

test rules_netlist_match {a netlist whose ports are the labels passes and prints the figures} -body {
    set netlist [makeFile ".subckt case in\n+ out\nR1 in out 1k\n.ends case\n" labelled.spice]
    lassign [rules_run [file join $::rules_cases labelled.gds] case --netlist $netlist] status output
    list $status [rules_figure_lines $output]
} -result {0 {{lu_b_violations = 0} {metal_space_violations = 0}}}

test rules_netlist_port_missing {a netlist port without a label fails} -body {
    set netlist [makeFile ".subckt case in out bias\n.ends case\n" extra_port.spice]
    lassign [rules_run [file join $::rules_cases labelled.gds] case --netlist $netlist] status output
    list $status [rules_figure_lines $output] [expr {[string first {without a label ['bias']} $output] >= 0}]
} -result {1 {} 1}

test rules_netlist_label_extra {a label that is no port fails} -body {
    set netlist [makeFile ".subckt case in\n.ends case\n" short_ports.spice]
    lassign [rules_run [file join $::rules_cases labelled.gds] case --netlist $netlist] status output
    list $status [expr {[string first {no port ['out']} $output] >= 0}]
} -result {1 1}

test rules_netlist_missing {a missing netlist fails} -body {
    lassign [rules_run [file join $::rules_cases labelled.gds] case --netlist [file join [temporaryDirectory] none.spice]] status output
    list $status [rules_figure_lines $output]
} -result {1 {}}

test rules_netlist_no_cell {a netlist without the cell fails} -body {
    set netlist [makeFile ".subckt other in out\n.ends other\n" other.spice]
    lassign [rules_run [file join $::rules_cases labelled.gds] case --netlist $netlist] status output
    list $status [string match {*no subcircuit case*} $output]
} -result {1 1}
