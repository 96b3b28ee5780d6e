#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# trim.tcl   production trim of one mismatch sample on the model
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] model model.tcl]

# ----------------------------------------------------------------------------
# Trim procedure constants
# ----------------------------------------------------------------------------

# The part ships at code 16. The tester loads VNEG with 6 kOhm (1 mA) and
# aims at -0.54 %, half the model's spread between 1 mA and 0.1 mA at tt, so
# that both loads end up near the middle of the band. One code moves the trip
# by about 0.72 % of VNEG (divider, tt).
set shipped_code  16
set trim_load_ohm 6000
set light_load_ohm 60000
set target_pct    -0.54
set step_pct      0.72

proc measure {binary code load} {
    set figures [model::run $binary [list +regulate +trim=$code +load_ohm=$load] {vneg_error_pct}]
    return [dict get $figures vneg_error_pct]
}

# Worst of the two loads, with its sign
proc worst {binary code} {
    set heavy [measure $binary $code $::trim_load_ohm]
    set light [measure $binary $code $::light_load_ohm]
    return [expr {abs($heavy) >= abs($light) ? $heavy : $light}]
}

if {[catch {
    # ------------------------------------------------------------------------
    # This sample's blocks
    # ------------------------------------------------------------------------

    set parameters [dict merge [model::stage_parameters] [model::regulator_parameters]]
    set binary [model::compile $parameters]

    # ------------------------------------------------------------------------
    # Procedure
    # ------------------------------------------------------------------------

    # 1. VNEG at the shipped code and the trim load
    set shipped_error [measure $binary $shipped_code $trim_load_ohm]

    # 2. Code from the error and the step
    set code [expr {$shipped_code - round(($shipped_error - $target_pct) / $step_pct)}]
    set code [expr {max(0, min(31, $code))}]

    # 3. Apply, check, and take the neighbour once if it lands nearer
    set error [measure $binary $code $trim_load_ohm]
    set neighbour [expr {$error > $target_pct ? $code - 1 : $code + 1}]
    if {abs($error - $target_pct) > $step_pct / 2 && $neighbour >= 0 && $neighbour <= 31} {
        set neighbour_error [measure $binary $neighbour $trim_load_ohm]
        if {abs($neighbour_error - $target_pct) < abs($error - $target_pct)} {
            set code $neighbour
            set error $neighbour_error
        }
    }

    # ------------------------------------------------------------------------
    # Figures over both loads
    # ------------------------------------------------------------------------

    model::figure shipped_error_pct $shipped_error
    model::figure code $code %d
    model::figure trim_load_error_pct $error
    model::figure untrimmed_error_pct [worst $binary $shipped_code]
    model::figure trimmed_error_pct [worst $binary $code]

    # Span of the trim range from the decisions at the end codes
    lassign [dict get $parameters decision_trips] lowest_code - highest_code
    set ends [lsort -real [list [model::error_pct $lowest_code] \
                                [model::error_pct $highest_code]]]
    model::figure span_low_pct [lindex $ends 0]
    model::figure span_high_pct [lindex $ends 1]
} message]} {
    puts stderr "trim bench: $message"
    exit 1
}
