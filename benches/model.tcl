#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl   model against transistors, unregulated VNEG at 1 mA
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] model model.tcl]

if {[catch {
    # ------------------------------------------------------------------------
    # Parameters from the block benches
    # ------------------------------------------------------------------------

    set parameters [model::stage_parameters]
    set parameters [dict merge $parameters [model::regulator_parameters]]
    foreach stage {1 2 3} {
        model::figure step${stage}_v [dict get $parameters STEP${stage}_V]
        model::figure output${stage}_ohm [dict get $parameters OUTPUT${stage}_OHM]
    }
    model::figure vddh_cycle_pc [expr {1e12 * [dict get $parameters VDDH_CYCLE_C]}]
    model::figure vddh_per_pumped [dict get $parameters VDDH_PER_PUMPED]
    model::figure vddl_cycle_pc [expr {1e12 * [dict get $parameters VDDL_CYCLE_C]}]
    model::figure vddl_period_pc [expr {1e12 * [dict get $parameters VDDL_PERIOD_C]}]
    model::figure offset_mv [expr {1e3 * [dict get $parameters OFFSET_V]}]
    model::figure divider_kohm [expr {1e-3 * [dict get $parameters DIVIDER_OHM]}]
    lassign [dict get $parameters decision_trips] lowest_code - highest_code
    model::figure decision_code0_pct [model::error_pct $lowest_code]
    model::figure decision_code31_pct [model::error_pct $highest_code]

    # ------------------------------------------------------------------------
    # Model, open loop at 1 mA
    # ------------------------------------------------------------------------

    set binary [model::compile $parameters]
    set open [model::run $binary {+open +load_a=1e-3} {vneg_open_v x1_open_v x2_open_v}]
    set model_vneg [dict get $open vneg_open_v]

    # ------------------------------------------------------------------------
    # Transistors, open loop at 1 mA
    # ------------------------------------------------------------------------

    # The run starts at the model's levels. The window means settle as one
    # exponential, so the settled value is extrapolated from three of them.
    set start [dict create vneg_start $model_vneg \
        x1_start [dict get $open x1_open_v] x2_start [dict get $open x2_open_v]]
    set windows [model::ngspice pump model_pump.sp {vneg_window1 vneg_window2 vneg_window3} $start]
    set first [dict get $windows vneg_window1]
    set second [dict get $windows vneg_window2]
    set third [dict get $windows vneg_window3]
    set change1 [expr {$second - $first}]
    set change2 [expr {$third - $second}]
    # Means that move by less than 1 mV a window (0.013 % of VNEG) count as
    # settled. A run that starts at its final level drifts by about 0.1 mV a
    # window with no single time constant (-7.92305, -7.92316 and
    # -7.92329 V at tt, 2026-12-21), which the extrapolation cannot fit.
    if {abs($change1) < 1e-3 && abs($change2) < 1e-3} {
        set transistor_vneg $third
    } else {
        set ratio [expr {$change2 / $change1}]
        if {$ratio <= 0 || $ratio >= 0.95} {
            error "the open-loop run does not settle as one exponential: window means $first, $second, $third V"
        }
        set transistor_vneg [expr {$third + $change2 * $ratio / (1.0 - $ratio)}]
    }
    model::figure vneg_open_model_v $model_vneg
    model::figure vneg_open_transistor_v $transistor_vneg
    model::figure extrapolated_mv [expr {1e3 * ($transistor_vneg - $third)}]
    model::figure agreement_pct [expr {100.0 * abs($model_vneg - $transistor_vneg) / abs($transistor_vneg)}]

    # ------------------------------------------------------------------------
    # Model, regulated at the benches' code
    # ------------------------------------------------------------------------

    set worst 0.0
    foreach {load name} {6000 1ma 60000 100ua} {
        set regulated [model::run $binary [list +regulate +trim=15 +load_ohm=$load] \
            {vneg_error_pct ripple_mv efficiency_pct}]
        foreach {key unit} {vneg_error pct ripple mv efficiency pct pfm_period us} {
            if {[dict exists $regulated ${key}_$unit]} {
                model::figure ${key}_${name}_$unit [dict get $regulated ${key}_$unit]
            }
        }
        set error [dict get $regulated vneg_error_pct]
        if {abs($error) >= abs($worst)} {
            set worst $error
        }
    }
    model::figure regulation_error_pct $worst
} message]} {
    puts stderr "model bench: $message"
    exit 1
}
