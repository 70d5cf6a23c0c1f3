# Extracted netlist tests

source [file join $root layout extracted.tcl]

proc case_text {} {
    set channel [open [file join $::root tests cases extracted_small.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

test extracted_selft {every npn unit gets selft=0 and a name from its collector} -body {
    set text [dict get [extracted::convert [case_text] lw_core] text]
    lsort [regexp -all -inline -line {^XQ\S+ .*$} $text]
} -result {{XQ1_01 collector1 vbase emitter1 avss npn13g2 nx=1 selft=0} {XQ2_1_01 collector2 vbase emitter2 avss npn13g2 nx=1 selft=0} {XQ2_1_02 collector2 vbase emitter2 avss npn13g2 nx=1 selft=0} {XQdummy_1 avss avss avss avss npn13g2 nx=1 selft=0}}

test extracted_capacitors {capacitors under 0.1 fF are dropped and the rest kept} -body {
    set result [extracted::convert [case_text] lw_core]
    list [regexp -all -inline -line {^C\S+} [dict get $result text]] [dict get $result dropped_count] \
        [format %.3g [dict get $result kept]] [format %.3g [dict get $result dropped]]
} -result {{Cw0 Cw2} 1 2.1e-15 5e-17}

test extracted_other_lines {resistors and the subcircuit lines pass unchanged} -body {
    set text [dict get [extracted::convert [case_text] lw_core] text]
    list [regexp -line {^X4 emitter2 emitter1 avss rsil l=32.8u w=0.5u$} $text] [regexp -line {^\.ends lw_core$} $text]
} -result {1 1}

test extracted_check_missing {a unit without selft=0 fails the check} -body {
    extracted::check_selft "XQ1_01 collector1 vbase emitter1 avss npn13g2 nx=1 selft=0\nX9 collector1 vbase emitter1 avss npn13g2 nx=1"
} -returnCodes error -match glob -result {*X9 runs with self-heating*}

test extracted_check_passes {a netlist with selft=0 on every unit passes} -body {
    extracted::check_selft [dict get [extracted::convert [case_text] lw_core] text]
} -result 4

test extracted_no_cell {a netlist without the cell fails} -body {
    extracted::convert [case_text] lw_other
} -returnCodes error -match glob -result {*no subcircuit lw_other*}

test extracted_no_unit {a netlist without npn units fails} -body {
    extracted::convert ".subckt lw_core a b\nR1 a b 1k\n.ends lw_core" lw_core
} -returnCodes error -match glob -result {*no npn13G2 unit*}

test extracted_garbled_capacitor {an unreadable capacitor value fails} -body {
    extracted::convert "[case_text]\nCw9 vbase avss 1.2x" lw_core
} -returnCodes error -match glob -result {*unreadable capacitor*}

test extracted_wrong_emitter {a Q1 unit on a wrong emitter fails} -body {
    extracted::convert ".subckt lw_core a\nX0 collector1 vbase vbase avss npn13g2 nx=1\n.ends lw_core" lw_core
} -returnCodes error -match glob -result {*emitter on vbase*}

test extracted_missing_file {a missing input file fails} -body {
    catch {exec tclsh [file join $::root layout extracted.tcl] [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] out.spice] lw_core} message
} -result 1
