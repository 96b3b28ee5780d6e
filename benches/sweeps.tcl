#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sweeps.tcl   load sweep and load steps of the model
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] model model.tcl]

# Resistive loads for 0.1 to 1 mA at -6 V, and the benches' trim code
set loads {60000 30000 20000 12000 8571 6000}
set code  15

if {[catch {
    set parameters [dict merge [model::stage_parameters] [model::regulator_parameters]]
    set binary [model::compile $parameters]
    set folder $::env(SIGNOFF_DIR)

    # ------------------------------------------------------------------------
    # Regulation against load
    # ------------------------------------------------------------------------

    set table [open [file join $folder sweep.csv] w]
    puts $table "load_ma,vneg_error_pct,ripple_mv,efficiency_pct,pfm_period_us"
    foreach load $loads {
        set figures [model::run $binary [list +regulate +trim=$code +load_ohm=$load] \
            {vneg_error_pct ripple_mv efficiency_pct pfm_period_us}]
        set milliamps [expr {6.0 / $load * 1e3}]
        set label [string map {. p} [format %.1f $milliamps]]ma
        puts $table [join [list [format %.3f $milliamps] {*}[lmap key {vneg_error_pct ripple_mv efficiency_pct pfm_period_us} {dict get $figures $key}]] ,]
        foreach {key unit} {vneg_error pct ripple mv efficiency pct pfm_period us} {
            model::figure ${key}_${label}_$unit [dict get $figures ${key}_$unit]
        }
    }
    close $table

    # ------------------------------------------------------------------------
    # Load steps, 0.1 to 1 mA and back
    # ------------------------------------------------------------------------

    set steps [model::run $binary [list +steps +trim=$code +load_ohm=60000 +heavy_ohm=6000 +step_us=4 \
        +trace=[file join $folder steps.csv]] {heavy_high_v heavy_low_v light_high_v light_low_v}]
    set high [expr {max([dict get $steps heavy_high_v], [dict get $steps light_high_v])}]
    set low [expr {min([dict get $steps heavy_low_v], [dict get $steps light_low_v])}]
    model::figure step_high_pct [model::error_pct $high]
    model::figure step_low_pct [model::error_pct $low]
} message]} {
    puts stderr "sweeps bench: $message"
    exit 1
}
