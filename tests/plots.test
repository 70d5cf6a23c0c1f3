# Datasheet plot tests

source [file join $root doc plots.tcl]

# Printed figures
test plots-printed-last {the last printed value of a name is taken} -body {
    set folder [file dirname [makeFile "tc_ppm = 9.4\ntrim_code = 29\ntc_ppm = 8.6\n" printed.log]]
    printed $folder printed.log tc_ppm
} -result 8.6

test plots-printed-other {another name on the same log is not taken} -body {
    set folder [file dirname [makeFile "tc_ppm_mismatch = 20.2\ntc_ppm = 9.0\n" other.log]]
    printed $folder other.log tc_ppm
} -result 9.0

test plots-printed-missing-name {a name that is not printed fails} -body {
    set folder [file dirname [makeFile "trim_code = 32\n" noname.log]]
    printed $folder noname.log tc_ppm
} -returnCodes error -match glob -result {no tc_ppm in *}

test plots-printed-garbled {a garbled value fails} -body {
    set folder [file dirname [makeFile "tc_ppm = nine\n" garbled.log]]
    printed $folder garbled.log tc_ppm
} -returnCodes error -match glob -result {*not a finite number*}

test plots-printed-missing-log {a missing log fails} -body {
    printed [file join [temporaryDirectory] nowhere] command.log tc_ppm
} -returnCodes error -match glob -result {missing log *}

# Temperature sweeps of the trim bench
proc sweep_folder {name up down check} {
    set folder [makeDirectory $name]
    foreach file {temperature_1.dat temperature_2.dat} sweep [list $up $down] {
        set lines [list " temp-sweep vref drop1 drop2"]
        foreach {temperature value} $sweep {
            lappend lines " $temperature $value 0.19 0.19"
        }
        makeFile [join $lines \n] $file $folder
    }
    makeFile " vref drop1 drop2\n $check 0.19 0.19" temperature.dat $folder
    return $folder
}

test plots-temperature-join {both sweeps and the 27 C point join in rising order, 25 C once} -body {
    temperature_points [sweep_folder sweeps_join {25 1.2002 55 1.2003 85 1.1996} {25 1.2002 -20 1.1989} 1.2001]
} -result {{-20 25 27 55 85} {1.1989 1.2002 1.2001 1.2003 1.1996}}

test plots-temperature-short {sweeps that stop short of 85 C fail} -body {
    temperature_points [sweep_folder sweeps_short {25 1.2002 55 1.2003} {25 1.2002 -20 1.1989} 1.2001]
} -returnCodes error -match glob -result {* covers -20 to 55 C, not -20 to 85 C}

test plots-temperature-missing {a run without its second sweep fails} -body {
    set folder [sweep_folder sweeps_missing {25 1.2002 85 1.1996} {25 1.2002 -20 1.1989} 1.2001]
    file delete [file join $folder temperature_2.dat]
    temperature_points $folder
} -returnCodes error -match glob -result {*missing file*}

# Views of the core
test plots-view-extracted {an extracted core is named as such} -body {
    set folder [makeDirectory extracted_view]
    makeFile "* lw_core, extracted\n.subckt lw_core a b\n.ends\n" cells.spice $folder
    core_view $folder
} -result {extracted core}

test plots-view-schematic {a schematic core is named as such} -body {
    set folder [makeDirectory schematic_view]
    makeFile "* lw_core\n.subckt lw_core a b\n.ends\n" cells.spice $folder
    core_view $folder
} -result schematic

test plots-view-unknown {a netlist without the core fails} -body {
    set folder [makeDirectory unknown_view]
    makeFile "* lw_buf\n.subckt lw_buf a b\n.ends\n" cells.spice $folder
    core_view $folder
} -returnCodes error -match glob -result {cannot tell *}

test plots-view-missing {a run without a netlist fails} -body {
    core_view [makeDirectory empty_view]
} -returnCodes error -match glob -result {missing cell netlist *}

test plots-view-mixed {runs that mix views fail in either order} -body {
    set first [catch {common_view [list [file join [temporaryDirectory] extracted_view] [file join [temporaryDirectory] schematic_view]]} one]
    set second [catch {common_view [list [file join [temporaryDirectory] schematic_view] [file join [temporaryDirectory] extracted_view]]} two]
    list $first $second [string match {the runs mix views*} $one] [string match {the runs mix views*} $two]
} -result {1 1 1 1}

test plots-view-common {runs of one view give that view} -body {
    set folder [file join [temporaryDirectory] extracted_view]
    common_view [list $folder $folder]
} -result {extracted core}

# Records and data blocks
test plots-folder-none {a plot without a run folder fails} -body {
    record_folder "" trim tt_temp_27_vdd_3.3
} -returnCodes error -match glob -result {no run folder given *}

test plots-folder-missing {a missing bench folder fails} -body {
    record_folder [temporaryDirectory] trim tt_temp_27_vdd_3.3
} -returnCodes error -match glob -result {missing record folder *}

test plots-hold-folder {a hold run is found under either spelling of its temperature} -body {
    set base [file join [temporaryDirectory] hold_runs]
    file mkdir [file join $base spec hold tt_temp_85] [file join $base spec hold ff_hot_temp_85.0]
    list [file tail [hold_folder $base tt 85]] [file tail [hold_folder $base ff_hot 85]]
} -result {tt_temp_85 ff_hot_temp_85.0}

test plots-hold-folder-missing {a missing hold run fails} -body {
    hold_folder [file join [temporaryDirectory] hold_runs] ss_cold -20
} -returnCodes error -match glob -result {missing hold record of ss_cold at -20 C *}

test plots-block {a data block lists its rows in order} -body {
    datablock curve {1 2 3} {0.5 0.25 0.125}
} -result "\$curve << EOD\n1 0.5\n2 0.25\n3 0.125\nEOD"

test plots-block-unequal {columns of unequal length fail} -body {
    datablock curve {1 2 3} {0.5 0.25}
} -returnCodes error -match glob -result {*unequal length}

# Load sweep levels
proc load_staircase {drawn vref_of} {
    set times {}
    set vref {}
    set load {}
    for {set i 0} {$i <= 6200} {incr i} {
        set t [expr {1e-8 * $i}]
        set current 0.0
        foreach stop $::load_level_ends level $drawn {
            set last [expr {round($stop / 1e-8)}]
            if {$i > $last - 600 && $i <= $last} {
                set current $level
            }
        }
        lappend times $t
        lappend load $current
        lappend vref [apply $vref_of $current]
    }
    return [dict create time $times vref $vref load $load]
}

test plots-load-levels {each level's current and VREF come back, a drawn current lowering VREF} -body {
    set drawn {-1e-6 0 1e-6 2e-6 4e-6 6e-6 8e-6 10e-6}
    lassign [load_levels [load_staircase $drawn {current {expr {1.2 - 50.0 * $current}}}]] currents levels
    list [lmap c $currents {format %.3g $c}] [lmap v $levels {format %.6f $v}]
} -result {{-1e-06 0 1e-06 2e-06 4e-06 6e-06 8e-06 1e-05} {1.200050 1.200000 1.199950 1.199900 1.199800 1.199700 1.199600 1.199500}}

test plots-load-idle {the level without load is found wherever it lies} -body {
    list [no_load_level {-1e-6 0 1e-5} {1.2001 1.2 1.1995}] [no_load_level {1e-5 -1e-6 0} {1.1995 1.2001 1.2}]
} -result {1.2 1.2}

test plots-load-no-idle {a sweep without a level at no load fails} -body {
    no_load_level {-1e-6 1e-6 1e-5} {1.2001 1.1999 1.1995}
} -returnCodes error -match glob -result {no level without load *}

test plots-load-moving {a load that steps inside a reading window fails} -body {
    set record [load_staircase {-1e-6 0 1e-6 2e-6 4e-6 6e-6 8e-6 10e-6} {current {expr {1.2}}}]
    set shifted [dict create time [lmap t [dict get $record time] {expr {$t - 0.5e-6}}] vref [dict get $record vref] load [dict get $record load]]
    load_levels $shifted
} -returnCodes error -match glob -result {the load moves *}

test plots-load-missing {a record without the load column fails} -body {
    load_levels [dict create time {0 1e-6} vref {1.2 1.2}]
} -returnCodes error -match glob -result {*no column 'load'*}
