# Core unit lists

# Unit lengths of rsil at w = 0.5 um, 13.46 ohm/um plus 18 ohm of heads
set small_unit 32.8u
set large_unit 329u

proc npn_units {name collector emitter count {reason ""}} {
    for {set unit 1} {$unit <= $count} {incr unit} {
        set line [format "XQ%s_%02d %s vbase %s avss npn13G2 Nx=1 selft=0" $name $unit $collector $emitter]
        if {$unit == 1 && $reason ne ""} {
            append line " \$ $reason"
        }
        puts $line
    }
}

# Print a chain of equal rsil units from top to bottom, the first with its reason
proc resistor_chain {name top bottom count length reason {kind "rsil w=0.5u"}} {
    set previous $top
    for {set unit 1} {$unit <= $count} {incr unit} {
        set next [expr {$unit == $count ? $bottom : "[string tolower $name]_$unit"}]
        set line "X${name}_$unit $previous $next avss $kind l=$length b=0"
        if {$unit == 1} {
            append line " \$ $reason"
        }
        puts $line
        set previous $next
    }
}

proc core_lists {} {
    global small_unit large_unit

    puts "* Collector loads"
    resistor_chain RL1 avdd sense1 22 $large_unit "22 large units, 97.8 kohm, 0.2 V at 2 uA"
    resistor_chain RL2 avdd sense2 22 $large_unit "matched to RL1"

    puts ""
    puts "* Q1, 16 units"
    npn_units 1 collector1 emitter1 16 "separate units, so the 10 % IS sigma of each averages out"
    puts ""
    puts "* Q2, 8 positions of 16 units"
    for {set position 1} {$position <= 8} {incr position} {
        npn_units 2_$position collector2 emitter2 16
    }
    puts ""
    puts "* Sense units, at the Q1 current density"
    npn_units sense collector_sense emitter1 2 "125 nA each"

    puts ""
    puts "* R1"
    resistor_chain R1 emitter2 emitter1 59 $small_unit "59 small units, 27.1 kohm, VT ln 8 at 2 uA"
    puts ""
    puts "* R2 above its trim"
    resistor_chain R2 emitter1 trim_top 197 $small_unit "197 small units, 90.5 kohm, so R2/R1 is 3.881 at code 32"

    puts ""
    puts "* Divider"
    puts "* Draw the divider in rppd, whose few squares carry about 0.1 pF. The 560 kohm of rsil that it"
    puts "* replaced carried 4 pF, and charging that line held vref_core high for microseconds after each"
    puts "* wake-up, which made VREF overshoot by up to 80 mV."
    resistor_chain R4 divider_top vbase 8 34.3u "8 rppd units of 8.88 kohm, R4/R5 = 8/63 = 1.200/1.0648 - 1" "rppd w=1u"
    resistor_chain R5 vbase avss 63 34.3u "63 rppd units, 560 kohm, 2 uA of divider current" "rppd w=1u"
}

proc trim_lists {} {
    global small_unit
    set top top
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set count [expr {1 << $bit}]
        set bottom [expr {$bit == 0 ? "bottom" : "t[expr {$bit - 1}]"}]
        if {$bit < 5} {
            puts ""
        }
        puts "* Segment $bit, $count [expr {$count == 1 ? "unit" : "units"}]"
        set unit_reason [expr {$bit == 5 ? "460 ohm small unit, one code is about 2 mV of VREF" : "same small unit"}]
        resistor_chain T$bit $top $bottom $count $small_unit $unit_reason
        set reason [expr {$bit == 5 ? "27 ohm at ss, 85 C, 2.7 V gate, 0.12 V source" : "same switch as XM5, lower source voltage so lower Ron"}]
        puts "XM$bit $top short$bit $bottom avss sg13_hv_nmos w=80u l=0.45u ng=8 \$ $reason"
        set top $bottom
    }
}

# Print the lists that the command line names
foreach list $argv {
    switch -- $list {
        core { core_lists }
        trim { trim_lists }
        default {
            puts stderr "units.tcl: unknown list '$list'"
            exit 1
        }
    }
}
