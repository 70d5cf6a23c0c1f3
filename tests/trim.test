# Trim procedure tests

source [file join $root trim trim.tcl]

proc line_reader {slope centre code} {
    return [expr {1.200 + $slope * ($code - $centre)}]
}

proc fixed_reader {value code} {
    return $value
}

proc spoiled_reader {bad_code bad_value code} {
    if {$code == $bad_code} {
        return $bad_value
    }
    return [line_reader 0.002 30 $code]
}

# Return a line through codes 16 and 48 that bends by offset volts between them.
proc bent_reader {offset code} {
    set value [line_reader 0.002 30 $code]
    if {$code != 16 && $code != 48} {
        set value [expr {$value + $offset}]
    }
    return $value
}

proc bowed_reader {code} {
    return [expr {1.200 + 0.002 * ($code - 30.4) + 0.00001 * ($code - 32) * ($code - 32)}]
}

set ::read_codes {}
proc logging_reader {code} {
    lappend ::read_codes $code
    return [line_reader 0.002 30 $code]
}

test known_line {a known line gives its code} -body {
    set result [trim::solve {line_reader 0.002 30}]
    list [dict get $result code] [format %.4f [dict get $result vref]] [format %.5f [dict get $result slope]]
} -result {30 1.2000 0.00200}

test read_order {the procedure reads codes 16 and 48 first} -body {
    set ::read_codes {}
    trim::solve logging_reader
    lrange $::read_codes 0 1
} -result {16 48}

test negative_slope {a falling line is trimmed too} -body {
    dict get [trim::solve {line_reader -0.002 40}] code
} -result 40

test positive_slope_other_code {a rising line centred elsewhere} -body {
    dict get [trim::solve {line_reader 0.0018 21}] code
} -result 21

test neighbour_step {the closer neighbour is taken} -body {
    set best -1
    set best_error 1.0
    for {set code 0} {$code <= 63} {incr code} {
        set error [expr {abs([bowed_reader $code] - 1.200)}]
        if {$error < $best_error} {
            set best $code
            set best_error $error
        }
    }
    expr {[dict get [trim::solve bowed_reader] code] == $best}
} -result 1

test missing_reading {an empty reading fails} -body {
    trim::solve {spoiled_reader 48 {}}
} -returnCodes error -match glob -result {*no reading at code 48*}

test not_a_number {a garbled reading fails} -body {
    trim::solve {spoiled_reader 16 1.2x}
} -returnCodes error -match glob -result {*not a number*}

test not_finite_nan {a NaN reading fails} -body {
    trim::solve {spoiled_reader 16 NaN}
} -returnCodes error -match glob -result {*not finite*}

test not_finite_inf {an infinite reading fails} -body {
    trim::solve {spoiled_reader 48 Inf}
} -returnCodes error -match glob -result {*not finite*}

test reading_low {a reading below 0.5 V fails} -body {
    trim::solve {spoiled_reader 16 0.45}
} -returnCodes error -match glob -result {*outside 0.5 to 2 V*}

test reading_high {a reading above 2 V fails} -body {
    trim::solve {spoiled_reader 48 2.1}
} -returnCodes error -match glob -result {*outside 0.5 to 2 V*}

test garbled_pair {a pair inside 0.5 to 2 V with a wild slope fails} -body {
    trim::solve {spoiled_reader 48 1.9}
} -returnCodes error -match glob -result {*slope*outside*}

test flat_slope {a flat line fails} -body {
    trim::solve {fixed_reader 1.2}
} -returnCodes error -match glob -result {*slope*outside*}

test steep_slope {a slope over three times nominal fails} -body {
    trim::solve {line_reader 0.008 30}
} -returnCodes error -match glob -result {*slope*outside*}

test solved_reading_checked {a garbled reading at the solved code fails} -body {
    trim::solve {spoiled_reader 30 abc}
} -returnCodes error -match glob -result {*code 30 is not a number*}

test final_error {a final reading more than 1.5 codes off fails} -body {
    trim::solve {bent_reader 0.0055}
} -returnCodes error -match glob -result {*more than 1.5 codes*}

test final_within {a final reading within 1.5 codes passes} -body {
    dict get [trim::solve {bent_reader 0.0025}] code
} -result 29

test clamped_code {a target beyond the range is clamped and then fails} -body {
    trim::solve {line_reader 0.002 90}
} -returnCodes error -match glob -result {*code 63 is more than 1.5 codes*}

# Readings through the sequencer

# Emulate a macro behind the sequencer: a code written while awake is ignored until the next sleep.
namespace eval sequenced {
    variable awake 0
    variable written 32
    variable latched 32
    variable calls {}
}

proc sequenced::reset {} {
    variable awake 0
    variable written 32
    variable latched 32
    variable calls {}
}

proc sequenced::macro {slope centre step args} {
    variable awake
    variable written
    variable latched
    variable calls
    lappend calls [lindex $step 0]
    switch -- $step {
        drop_request {
            set awake 0
            set latched $written
        }
        write_code {
            set written [lindex $args 0]
            if {!$awake} {
                set latched $written
            }
        }
        request {
            set awake 1
        }
        wait_ready {}
        read {
            if {!$awake} {
                error "read while asleep"
            }
            return [line_reader $slope $centre $latched]
        }
        default {
            error "unknown step $step"
        }
    }
}

# Read the way a careless reader does: write the code and read while the macro stays awake.
proc sequenced::careless {slope centre code} {
    macro $slope $centre write_code $code
    macro $slope $centre request
    return [macro $slope $centre read]
}

test sequence_right_code {readings through the sequencer give the right code} -body {
    sequenced::reset
    dict get [trim::solve {trim::read_in_sequence {sequenced::macro 0.002 30}}] code
} -result 30

test sequence_falling_line {a falling line through the sequencer gives its code} -body {
    sequenced::reset
    dict get [trim::solve {trim::read_in_sequence {sequenced::macro -0.0021 41}}] code
} -result 41

test sequence_order {each reading drops the request, writes, requests, waits and reads} -body {
    sequenced::reset
    trim::read_in_sequence {sequenced::macro 0.002 30} 16
    set sequenced::calls
} -result {drop_request write_code request wait_ready read}

test sequence_careless_fails {a reader that keeps the macro awake never applies the new codes} -body {
    sequenced::reset
    trim::solve {sequenced::careless 0.002 30}
} -returnCodes error -match glob -result {*slope*}
