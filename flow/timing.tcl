# Final timing at one corner
foreach name {LAMPWAKE_RESULTS LAMPWAKE_LIBERTY LAMPWAKE_SDC LAMPWAKE_CORNER LAMPWAKE_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}
set results $::env(LAMPWAKE_RESULTS)
set report $::env(LAMPWAKE_REPORT)

# Load one corner alone
read_liberty $::env(LAMPWAKE_LIBERTY)
read_db [file join $results 6_final.odb]
read_sdc $::env(LAMPWAKE_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

# Follow an output back to the register that drives it
# Only single-input cells (buffers and inverters) may stand between them, because any
# other gate could glitch.
proc output_register {port} {
    set block [ord::get_db_block]
    set net [[$block findBTerm $port] getNet]
    for {set depth 0} {$depth < 8} {incr depth} {
        set driver ""
        foreach iterm [$net getITerms] {
            if {[$iterm isOutputSignal]} {
                set driver $iterm
            }
        }
        if {$driver eq ""} {
            return ""
        }
        set instance [$driver getInst]
        set master [$instance getMaster]
        if {[$master isSequential]} {
            return [$instance getName]
        }
        set inputs {}
        foreach iterm [$instance getITerms] {
            if {[$iterm isInputSignal]} {
                lappend inputs $iterm
            }
        }
        if {[llength $inputs] != 1} {
            return ""
        }
        set net [[lindex $inputs 0] getNet]
    }
    return ""
}

# Write the slack and the output drivers
set channel [open $report w]
puts $channel "corner $::env(LAMPWAKE_CORNER)"
puts $channel "liberty $::env(LAMPWAKE_LIBERTY)"
puts $channel "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $channel "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
set ports [lsort [lmap port [get_ports -filter "direction == output"] {get_full_name $port}]]
set registered 0
foreach port $ports {
    set register [output_register $port]
    if {$register ne ""} {
        incr registered
    }
    puts $channel "output $port [expr {$register eq "" ? "gate" : "register"}] $register"
}
puts $channel "outputs from registers $registered of [llength $ports]"
close $channel

# Keep the worst paths beside the figures
report_checks -path_delay max -digits 4 -format full_clock_expanded > $report.paths
report_checks -path_delay min -digits 4 -format full_clock_expanded >> $report.paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report.paths
exit 0
