# Sequencer flow
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Folders and tools
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
if {[info exists env(FLOW_HOME)]} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}
if {![file exists [file join $flow_home Makefile]]} {
    fail "no OpenROAD-flow-scripts Makefile in $flow_home"
}
set platform ihp-sg13g2
set platform_dir [file join $flow_home platforms $platform]
set libraries [dict create \
    slow [file join $platform_dir lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform_dir lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

# Start from empty flow folders
# make would otherwise keep the stages of an earlier run whose inputs it does not track.
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
set results [file join $work results $platform lampwake_seq base]
set reports [file join $work reports $platform lampwake_seq base]

# Run the stock flow
set log [file join $work flow.log]
puts "flow: running OpenROAD-flow-scripts into $work, log in $log"
set command [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    FLOW_HOME=$flow_home WORK_HOME=$work NUM_CORES=2 LAMPWAKE_ROOT=$root]
set log_channel [open $log w]
set pipe [open |[concat $command [list 2>@1]] r]
while {[gets $pipe line] >= 0} {
    puts $log_channel $line
    if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
        puts "flow: stage $stage"
    }
}
close $log_channel
if {[catch {close $pipe} message]} {
    fail "the stock flow failed, see $log"
}

# Time each corner with its own Liberty alone
set timing [dict create]
dict for {corner liberty} $libraries {
    puts "flow: timing 6_final.odb at the $corner corner"
    set report [file join $reports lampwake_timing_$corner.rpt]
    set env(LAMPWAKE_RESULTS) $results
    set env(LAMPWAKE_LIBERTY) $liberty
    set env(LAMPWAKE_SDC) [file join $root flow constraint.sdc]
    set env(LAMPWAKE_CORNER) $corner
    set env(LAMPWAKE_REPORT) $report
    set timing_log [file join $work logs timing_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 2 [file join $root flow timing.tcl] > $timing_log 2>@1}]} {
        fail "timing at the $corner corner failed, see $timing_log"
    }
    if {[catch {flow::read_timing $report} result]} {
        fail $result
    }
    if {[dict get $result corner] ne $corner} {
        fail "$report is of corner [dict get $result corner]"
    }
    dict set timing $corner $result
}

# Read the router's markers
if {[catch {flow::count_markers [file join $reports 5_route_drc.rpt]} violations]} {
    fail $violations
}

# Print the figures
dict for {corner result} $timing {
    puts "flow: $corner setup [dict get $result setup] ns, hold [dict get $result hold] ns"
    set gated [flow::gated_outputs $result]
    if {[llength $gated] > 0} {
        fail "outputs driven through logic gates at the $corner corner: $gated"
    }
}
puts "slack_slow_ns = [flow::worst_slack [dict get $timing slow]]"
puts "slack_fast_ns = [flow::worst_slack [dict get $timing fast]]"
puts "violations = $violations"
