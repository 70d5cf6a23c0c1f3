# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure.tcl]

set plots {temperature code load steps hold hold_use psrr stab noise}
set corners {tt ss_cold ff_hot}
set colours {tt "#1f77b4" ss_cold "#2ca02c" ff_hot "#d62728"}

# Records

# Return the folder of one run of a bench, failing when it is missing.
proc record_folder {base bench run_name} {
    if {$base eq ""} {
        error "no run folder given for the $bench records"
    }
    set folder [file join $base spec $bench $run_name]
    if {![file isdirectory $folder]} {
        error "missing record folder $folder"
    }
    return $folder
}

proc record {folder name} {
    return [measure::read_table [file join $folder $name]]
}

# Return the last number printed as "name = number" in a log, failing when there is none.
proc printed {folder log name} {
    set path [file join $folder $log]
    if {![file exists $path]} {
        error "missing log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set matches [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
    if {$matches eq ""} {
        error "no $name in $path"
    }
    set value [lindex $matches end]
    measure::require_numbers $name [list $value]
    return $value
}

# Return how the core was simulated in a run, from the cell netlist that signoff wrote for it.
proc core_view {folder} {
    set path [file join $folder cells.spice]
    if {![file exists $path]} {
        error "missing cell netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\* lw_core, extracted} $text]} {
        return "extracted core"
    }
    if {[regexp -line {^\* lw_core$} $text]} {
        return "schematic"
    }
    error "cannot tell from $path whether lw_core is extracted or schematic"
}

# Return the one view of a set of runs, failing when they differ.
proc common_view {folders} {
    set views {}
    foreach folder $folders {
        lappend views [core_view $folder]
    }
    set views [lsort -unique $views]
    if {[llength $views] != 1} {
        error "the runs mix views: [join $views {, }]"
    }
    return [lindex $views 0]
}

# Drawing

# Return a gnuplot data block from columns of equal length.
proc datablock {name args} {
    set count [llength [lindex $args 0]]
    foreach column $args {
        if {[llength $column] != $count} {
            error "data block $name: columns of unequal length"
        }
    }
    set lines [list "\$$name << EOD"]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $args {
            lappend row [lindex $column $i]
        }
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

# Run gnuplot on one picture, and keep the picture only when gnuplot succeeds.
proc draw {name title blocks body} {
    global out
    file mkdir $out
    set path [file join $out $name.png]
    set part $path.part
    file delete -force $part
    set program [join $blocks \n]
    append program "
set terminal pngcairo size 640,400 font 'Sans,9' noenhanced
set output '$part'
set title '$title'
set grid
$body
unset output
"
    if {[catch {exec gnuplot << $program} message]} {
        file delete -force $part
        error "gnuplot failed: $message"
    }
    if {![file exists $part] || [file size $part] == 0} {
        error "gnuplot wrote no picture"
    }
    file rename -force $part $path
    puts "wrote $path"
}

proc style {key} {
    return "linecolor rgb '[dict get $::colours $key]'"
}

# VREF after trim against temperature

# Return the temperatures and VREF of a trim run, its two sweeps from 25 C joined with the 27 C
# check point in rising order.
proc temperature_points {folder} {
    set points {}
    foreach name {temperature_1.dat temperature_2.dat} {
        set table [record $folder $name]
        foreach temperature [measure::column $table temp-sweep] value [measure::column $table vref] {
            lappend points [list $temperature $value]
        }
    }
    lappend points [list 27 [lindex [measure::column [record $folder temperature.dat] vref] 0]]

    # Keep one point of the 25 C start that both sweeps share
    set points [lsort -real -unique -index 0 $points]
    set temperatures {}
    set values {}
    foreach point $points {
        lappend temperatures [lindex $point 0]
        lappend values [lindex $point 1]
    }
    if {[lindex $temperatures 0] > -20 || [lindex $temperatures end] < 85} {
        error "$folder covers [lindex $temperatures 0] to [lindex $temperatures end] C, not -20 to 85 C"
    }
    list $temperatures $values
}

proc plot_temperature {} {
    global run corners
    set blocks {}
    set curves {}
    set folders {}
    foreach corner $corners {
        set folder [record_folder $run trim ${corner}_temp_27_vdd_3.3]
        lappend folders $folder
        set code [printed $folder command.log trim_code]
        set tc [printed $folder command.log tc_ppm]
        lassign [temperature_points $folder] temperatures values
        puts "temperature: $corner at code $code, VREF [format %.5f [measure::peak $values]] V at most, span [format %.3f [expr {1e3 * [measure::span $values]}]] mV, [format %.1f $tc] ppm/C"

        lappend blocks [datablock $corner $temperatures $values]
        lappend curves "\$$corner using 1:2 with linespoints pointtype 7 pointsize 0.5 [style $corner] title '$corner, code $code, [format %.1f $tc] ppm/C'"
    }
    set view [common_view $folders]
    draw temperature "VREF after trim against temperature at 3.3 V ($view, $run)" $blocks "
set key bottom center
set xlabel 'Temperature (C)'
set ylabel 'VREF (V)'
set format y '%.4f'
set xrange \[-20:85\]
plot [join $curves {, }]
"
}

# VREF against trim code

proc plot_code {} {
    global sweeps
    set folder [record_folder $sweeps sweep_code tt]
    set table [record $folder sweep_code.dat]
    set codes [measure::column $table code]
    set values [measure::column $table vref]
    if {[llength $codes] != 64 || [lindex $codes 0] != 0 || [lindex $codes end] != 63} {
        error "$folder holds [llength $codes] codes, not 0 to 63"
    }
    puts "code: VREF [format %.5f [lindex $values 0]] V at code 0, [format %.5f [lindex $values end]] V at code 63"
    set view [core_view $folder]
    draw code "VREF against trim code at tt, 27 C, 3.3 V ($view, $sweeps)" [list [datablock codes $codes $values]] "
set key top left
set xlabel 'Trim code'
set ylabel 'VREF (V)'
set format y '%.3f'
set xrange \[0:63\]
set xtics 8
plot \$codes using 1:2 with linespoints pointtype 7 pointsize 0.5 [style tt] title 'VREF', 1.2 with lines dashtype 2 linecolor rgb 'black' title '1.200 V'
"
}

# VREF against load current

# Ends of the load levels of the load sweep, each read over its last microsecond
set load_level_ends {20e-6 26e-6 32e-6 38e-6 44e-6 50e-6 56e-6 62e-6}

# Return the mean load current and VREF of each level of a load sweep record.
proc load_levels {table} {
    global load_level_ends
    set times [measure::column $table time]
    set vref [measure::column $table vref]
    set load [measure::column $table load]
    set currents {}
    set levels {}
    foreach stop $load_level_ends {
        set start [expr {$stop - 1e-6}]
        set current [measure::window_mean $times $load $start $stop]

        # Refuse a level whose current still moves, since then the window missed its step
        set span [measure::span [lindex [measure::window $times $load $start $stop] 1]]
        if {$span > 1e-9} {
            error "the load moves by [format %.3g $span] A between [format %.1f [expr {1e6 * $start}]] and [format %.1f [expr {1e6 * $stop}]] us"
        }
        lappend currents $current
        lappend levels [measure::window_mean $times $vref $start $stop]
    }
    return [list $currents $levels]
}

# Return VREF at the level whose load current is within 1 nA of zero, failing when none is.
proc no_load_level {currents levels} {
    foreach current $currents level $levels {
        if {abs($current) < 1e-9} {
            return $level
        }
    }
    error "no level without load among [llength $currents] levels"
}

proc plot_load {} {
    global corner_sweeps corners
    set blocks {}
    set curves {}
    set folders {}
    foreach corner $corners {
        set folder [record_folder $corner_sweeps sweep_load $corner]
        lappend folders $folder
        lassign [load_levels [record $folder sweep_load.dat]] currents levels

        # Refer each level to the one without load
        set idle [no_load_level $currents $levels]
        set microamps [lmap current $currents {expr {1e6 * $current}}]
        set changes [lmap level $levels {expr {1e6 * ($level - $idle)}}]
        puts "load: $corner VREF [format %.5f $idle] V without load, [format %+.3f [lindex $changes 0]] uV at [format %.1f [lindex $microamps 0]] uA, [format %+.3f [lindex $changes end]] uV at [format %.1f [lindex $microamps end]] uA"

        lappend blocks [datablock $corner $microamps $changes]
        lappend curves "\$$corner using 1:2 with linespoints pointtype 7 pointsize 0.6 [style $corner] title '$corner, [format %.5f $idle] V without load'"
    }
    set view [common_view $folders]
    draw load "VREF against load current, 20 pF ($view, $corner_sweeps)" $blocks "
set key top right
set xlabel 'Load current drawn from VREF (uA)'
set ylabel 'VREF change from no load (uV)'
set xrange \[-1:10\]
set offsets 0, 0, graph 0.1, graph 0.1
plot [join $curves {, }]
"
}

# Supply and load steps

proc plot_steps {} {
    global corner_sweeps corners
    set blocks {}
    set supply_curves {}
    set vref_curves {}
    set folders {}
    foreach corner $corners {
        set folder [record_folder $corner_sweeps sweep_step $corner]
        lappend folders $folder
        set table [record $folder sweep_step.dat]
        set microseconds [lmap t [measure::column $table time] {expr {1e6 * $t}}]
        set vref [measure::column $table vref]
        set moves {}
        foreach name {supply_down_mv supply_up_mv load_step_mv load_release_mv} {
            lappend moves [format %.1f [printed $folder run.log $name]]
        }
        puts "steps: $corner VREF moves [join [lrange $moves 0 1] { and }] mV on the AVDD steps down and up, [join [lrange $moves 2 3] { and }] mV on the load step and its release"
        lappend blocks [datablock $corner $microseconds [measure::column $table avdd] $vref]
        lappend supply_curves "\$$corner using 1:2 with lines linewidth 1.5 [style $corner] title '$corner'"
        lappend vref_curves "\$$corner using 1:3 with lines linewidth 1.5 [style $corner] notitle"
    }
    set view [common_view $folders]
    draw steps "AVDD and load steps, 20 pF ($view, $corner_sweeps)" $blocks "
unset title
set multiplot layout 2,1 title 'AVDD and load steps, 20 pF ($view, $corner_sweeps)'
set xrange \[15:80\]
set lmargin 10
set key bottom right
set ylabel 'AVDD (V)'
set format x ''
plot [join $supply_curves {, }]
set xlabel 'Time (us)'
set format x '%g'
set ylabel 'VREF (V)'
set format y '%.3f'
set yrange \[1.15:1.24\]
plot [join $vref_curves {, }]
unset multiplot
"
}

# Hold and refresh

# Draw the hold at one temperature end of each corner, the slow corner cold and the others hot
set hold_corners {tt 85 ss_cold -20 ff_hot 85}

# Return the run folder of the hold bench at a corner and temperature.
proc hold_folder {base corner temperature} {
    foreach name [list ${corner}_temp_$temperature ${corner}_temp_$temperature.0] {
        if {![catch {record_folder $base hold $name} folder]} {
            return $folder
        }
    }
    error "missing hold record of $corner at $temperature C under $base"
}

proc plot_hold {} {
    global run colours hold_corners
    set blocks {}
    set curves {}
    set folders {}
    foreach {corner temperature} $hold_corners {
        set folder [hold_folder $run $corner $temperature]
        lappend folders $folder
        set table [record $folder hold.dat]
        set times [measure::column $table time]
        set vref [measure::column $table vref]
        set sample [measure::column $table sample]
        set level [expr {0.5 * [measure::peak $sample]}]

        # Refer VREF to its awake value before the first SAMPLE fall, and time to that fall
        set end_of_sample [lindex [measure::crossings $times $sample $level fall] 0]
        if {$end_of_sample eq ""} {
            error "SAMPLE never falls in $folder"
        }
        set awake [measure::window_mean $times $vref [expr {$end_of_sample - 2e-6}] [expr {$end_of_sample - 0.1e-6}]]
        set milliseconds [lmap t $times {expr {1e3 * ($t - $end_of_sample)}}]
        set changes [lmap v $vref {expr {1e3 * ($v - $awake)}}]
        set droop [printed $folder post.log droop_mv]
        set refresh [printed $folder post.log refresh_step_mv]
        puts "hold: $corner, $temperature C VREF [format %.5f $awake] V awake, droop [format %+.3f $droop] mV over 1 ms, refresh step [format %.3f $refresh] mV"

        set name hold_$corner
        lappend blocks [datablock $name $milliseconds $changes]
        lappend curves "\$$name using 1:2 with lines linewidth 1.5 [style $corner] title '$corner, $temperature C, droop [format %+.3f $droop] mV'"
    }
    set view [common_view $folders]
    draw hold "VREF through a 1 ms hold and its refresh, 20 pF ($view, $run)" $blocks "
set key bottom left
set xlabel 'Time from the end of the first sample (ms)'
set ylabel 'VREF change from its awake value (mV)'
set xrange \[-0.02:1.035\]
set yrange \[-1:1\]
set arrow from 0.001, graph 0 to 0.001, graph 1 nohead dashtype 2
set label 'hold' at 0.001, graph 0.92 offset 0.5, 0
plot [join $curves {, }]
"
}

# Hold under load and AVDD steps

proc plot_hold_use {} {
    global run hold_corners
    set blocks {}
    set curves {}
    set folders {}
    foreach {corner temperature} $hold_corners {
        set folder [hold_folder $run $corner $temperature]
        set table [record $folder hold.dat]
        set use [measure::hold_use_edges $table [measure::hold_edges $table]]
        measure::read_columns $table {time vref avdd}
        lappend folders $folder

        # Refer VREF to its level just before the load is drawn, and time to that edge
        set start [dict get $use load_on]
        set level [measure::level_before $time $vref $start]
        lassign [measure::window $time $vref [expr {$start - 5e-6}] [dict get $use end]] kept_times kept_vref
        lassign [measure::window $time $avdd [expr {$start - 5e-6}] [dict get $use end]] - kept_avdd
        set microseconds [lmap t $kept_times {expr {1e6 * ($t - $start)}}]
        set changes [lmap v $kept_vref {expr {1e3 * ($v - $level)}}]
        puts "hold_use: $corner, $temperature C VREF [format %.5f $level] V held, falls by [format %.2f [measure::peak [lmap c $changes {expr {-$c}}]]] mV at most and rises by [format %.2f [measure::peak $changes]] mV at most"

        set name use_$corner
        lappend blocks [datablock $name $microseconds $changes $kept_avdd]
        lappend curves "\$$name using 1:2 axes x1y1 with lines linewidth 1.5 [style $corner] title '$corner, $temperature C, VREF'"
        lappend curves "\$$name using 1:3 axes x1y2 with lines dashtype 2 [style $corner] title '$corner, AVDD'"
    }
    set view [common_view $folders]
    draw hold_use "Held VREF under 10 uA of load and AVDD steps, 20 pF ($view, $run)" $blocks "
set key bottom right
set xlabel 'Time from drawing 10 uA (us)'
set ylabel 'VREF change from its held level (mV)'
set y2label 'AVDD (V)'
set yrange \[-30:30\]
set y2range \[2.0:4.0\]
set ytics nomirror
set y2tics
plot [join $curves {, }]
"
}

# Supply rejection

proc plot_psrr {} {
    global run corners
    set blocks {}
    set curves {}
    set folders {}
    foreach corner $corners {
        set folder [record_folder $run psrr $corner]
        lappend folders $folder
        set table [record $folder psrr.dat]
        set frequencies [measure::column $table frequency]
        set gains [measure::column $table gain]
        set worst [measure::rejection_db $frequencies $gains 10e3]
        puts "psrr: $corner rejects at least [format %.1f $worst] dB up to 10 kHz"

        # Turn the supply-to-VREF gain into rejection
        set rejections {}
        foreach gain $gains {
            if {$gain <= 0} {
                error "gain $gain is not positive in $folder"
            }
            lappend rejections [expr {-20.0 * log10($gain)}]
        }
        lappend blocks [datablock $corner $frequencies $rejections]
        lappend curves "\$$corner using 1:2 with lines linewidth 1.5 [style $corner] title '$corner, [format %.1f $worst] dB to 10 kHz'"
    }
    lappend blocks [datablock limit {0.1 10e3} {40 40}]
    set view [common_view $folders]
    draw psrr "Supply rejection of VREF, 20 pF ($view, $run)" $blocks "
set key top right
set logscale x
set format x '%.0s%c'
set xlabel 'Frequency (Hz)'
set ylabel 'Rejection (dB)'
plot [join $curves {, }], \$limit using 1:2 with lines dashtype 2 linewidth 1.5 linecolor rgb 'black' title 'specification, 40 dB'
"
}

# Loop gains

proc plot_stab {} {
    global run
    set folder [record_folder $run stab tt_cload_20p]
    set blocks {}
    set magnitude_curves {}
    set phase_curves {}
    foreach loop {core buffer} name {"error-amplifier loop" "buffer"} colour {tt ff_hot} {
        # Combine the two probe runs as the stability bench does
        lassign [measure::tian_loop [record $folder stab_${loop}_voltage.dat] [record $folder stab_${loop}_current.dat]] frequencies real imaginary
        set margin [measure::phase_margin $frequencies $real $imaginary]

        # Check the margin against the bench's own figure
        set printed_margin [printed $folder post.log pm_${loop}_deg]
        if {abs($margin - $printed_margin) > 0.01} {
            error "$loop phase margin [format %.2f $margin] deg differs from the bench's [format %.2f $printed_margin] deg"
        }
        puts "stab: $name has [format %.1f $margin] deg phase margin, as the bench printed"

        set decibels {}
        foreach re $real im $imaginary {
            lappend decibels [expr {20.0 * log10(hypot($re, $im))}]
        }
        lappend blocks [datablock $loop $frequencies $decibels [measure::unwrap_phase $real $imaginary]]
        lappend magnitude_curves "\$$loop using 1:2 with lines linewidth 1.5 [style $colour] title '$name, [format %.1f $margin] deg margin'"
        lappend phase_curves "\$$loop using 1:3 with lines linewidth 1.5 [style $colour] notitle"
    }
    set view [core_view $folder]
    draw stab "Loop gains at tt, 20 pF ($view, $run)" $blocks "
unset title
set multiplot layout 2,1 title 'Loop gains at tt, 20 pF ($view, $run)'
set logscale x
set format x '%.0s%c'
set xrange \[1:1e9\]
set lmargin 10
set key top right
set ylabel 'Gain (dB)'
set format x ''
plot [join $magnitude_curves {, }], 0 with lines dashtype 2 linecolor rgb 'black' notitle
set xlabel 'Frequency (Hz)'
set format x '%.0s%c'
set ylabel 'Phase (deg)'
set yrange \[-270:45\]
set ytics 45
plot [join $phase_curves {, }], -180 with lines dashtype 2 linecolor rgb 'black' notitle
unset multiplot
"
}

# Output noise density

proc plot_noise {} {
    global run
    set folder [record_folder $run noise tt]
    set table [record $folder noise_spectrum.dat]
    set frequencies [measure::column $table frequency]
    set densities {}
    foreach density [measure::column $table onoise_spectrum] {
        lappend densities [expr {1e6 * $density}]
    }
    set total [lindex [measure::column [record $folder noise.dat] onoise_total] 0]
    measure::require_numbers "noise total" [list $total]
    puts "noise: [format %.1f [lindex $densities 0]] uV/sqrt(Hz) at [format %g [lindex $frequencies 0]] Hz, [format %.1f [lindex $densities end]] uV/sqrt(Hz) at [format %g [lindex $frequencies end]] Hz, [format %.1f [expr {1e6 * $total}]] uVrms from 0.1 to 10 Hz"
    set view [core_view $folder]
    draw noise "Output noise density at tt, from .noise ($view, $run)" [list [datablock spectrum $frequencies $densities]] "
set key top right
set logscale xy
set format x '%g'
set xlabel 'Frequency (Hz)'
set ylabel 'Noise density (uV/sqrt(Hz))'
plot \$spectrum using 1:2 with lines linewidth 1.5 [style tt] title 'VREF, [format %.1f [expr {1e6 * $total}]] uVrms from 0.1 to 10 Hz'
"
}

# Read the options and draw the chosen plots
proc main {argv} {
    global root plots run sweeps corner_sweeps out
    set usage "usage: tclsh doc/plots.tcl ?--run FOLDER? ?--sweeps FOLDER? ?--corner-sweeps FOLDER? ?--only NAME,...? ?--out FOLDER?"
    set options [dict create --run "" --sweeps "" --corner-sweeps "" --only [join $plots ,] --out [file join $root doc plots]]
    if {[llength $argv] % 2 != 0} {
        puts stderr $usage
        exit 2
    }
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            puts stderr "plots: unknown option $name\n$usage"
            exit 2
        }
        dict set options $name $value
    }
    set run [dict get $options --run]
    set sweeps [dict get $options --sweeps]
    set corner_sweeps [dict get $options --corner-sweeps]
    set out [dict get $options --out]
    set chosen [split [dict get $options --only] ,]
    foreach name $chosen {
        if {$name ni $plots} {
            puts stderr "plots: unknown plot '$name', expected one of [join $plots {, }]"
            exit 2
        }
    }

    set failures 0
    foreach name $chosen {
        puts "plotting $name"
        if {[catch {plot_$name} message]} {
            puts stderr "no $name plot: $message"
            incr failures
        }
    }
    if {$failures > 0} {
        puts stderr "$failures of [llength $chosen] plots failed"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
