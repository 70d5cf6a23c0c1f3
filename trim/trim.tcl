# Production trim

namespace eval trim {
    variable target 1.200
    variable low_code 16
    variable high_code 48
    variable last_code 63

    # Nominal slope of VREF against code, in volts a code
    variable nominal_slope 0.00233
    variable slope_window {0.1 3.0}
    variable final_codes 1.5
}

proc trim::check_reading {code reading} {
    if {$reading eq ""} {
        error "trim: no reading at code $code"
    }
    if {![string is double -strict $reading]} {
        error "trim: reading at code $code is not a number: '$reading'"
    }
    if {[catch {expr {abs(double($reading))}} magnitude] || $magnitude >= 1e300} {
        error "trim: reading at code $code is not finite: '$reading'"
    }
    if {$reading < 0.5 || $reading > 2.0} {
        error "trim: reading at code $code is outside 0.5 to 2 V: $reading"
    }
    return $reading
}

proc trim::read_at {reader code} {
    set reading [{*}$reader $code]
    return [check_reading $code $reading]
}

# Run the two-measurement linear method and return a dict with code, vref and slope.
# The reader is a command prefix that takes a code and returns VREF in volts.
proc trim::solve {reader} {
    variable target
    variable low_code
    variable high_code
    variable last_code
    variable nominal_slope
    variable slope_window
    variable final_codes

    # Read both ends of the line
    set low_reading [read_at $reader $low_code]
    set high_reading [read_at $reader $high_code]

    # Fit slope and intercept
    set slope [expr {($high_reading - $low_reading) / double($high_code - $low_code)}]
    set intercept [expr {$low_reading - $slope * $low_code}]
    lassign $slope_window low_factor high_factor
    set magnitude [expr {abs($slope)}]
    if {$magnitude < $low_factor * $nominal_slope || $magnitude > $high_factor * $nominal_slope} {
        error "trim: slope [format %.3g $slope] V a code lies outside $low_factor to $high_factor times nominal"
    }

    # Solve for the target
    set code [expr {round(($target - $intercept) / $slope)}]
    set code [expr {max(0, min($last_code, $code))}]
    set reading [read_at $reader $code]

    # Step once toward the target
    set direction [expr {($target - $reading) * $slope > 0 ? 1 : -1}]
    set neighbour [expr {$code + $direction}]
    if {$neighbour >= 0 && $neighbour <= $last_code} {
        set neighbour_reading [read_at $reader $neighbour]
        if {abs($neighbour_reading - $target) < abs($reading - $target)} {
            set code $neighbour
            set reading $neighbour_reading
        }
    }

    # Confirm the result
    if {abs($reading - $target) > $final_codes * $magnitude} {
        error "trim: final reading $reading V at code $code is more than $final_codes codes from $target V"
    }
    return [dict create code $code vref $reading slope $slope intercept $intercept]
}

# Read VREF at a code through the wake-up sequencer, which latches TRIM only while the macro sleeps.
# The macro is a command prefix that takes drop_request, write_code CODE, request, wait_ready and read.
proc trim::read_in_sequence {macro code} {
    {*}$macro drop_request
    {*}$macro write_code $code
    {*}$macro request
    {*}$macro wait_ready
    return [{*}$macro read]
}
