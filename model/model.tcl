# ----------------------------------------------------------------------------
# model.tcl   block benches, parameter fits and runs of the pump model
# ----------------------------------------------------------------------------

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 25e-9
    variable cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# One figure on stdout, as signoff reads it
proc model::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# VNEG as its error from -6.0 V, in percent
proc model::error_pct {vneg} {
    return [expr {100.0 * ($vneg / -6.0 - 1.0)}]
}

# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

# Every "name = number" line of a log as a dict. Any name in $required that
# is missing or not a number stops the bench.
proc model::figures {text required source} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    foreach key $required {
        if {![dict exists $figures $key]} {
            error "$source: no figure $key"
        }
    }
    return $figures
}

# Writes a deck from the corner's header and netlist and the named fragment,
# runs it in $SIGNOFF_DIR and returns its figures.
proc model::ngspice {name fragment required {parameters {}} {standard_cells {}}} {
    variable root
    variable cells
    set folder $::env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]

    set lines [list "* drawdownpump model bench: $name"]
    lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
    if {[llength $standard_cells]} {
        lappend lines ".include [kit_cells $standard_cells]"
    }
    dict for {key value} $parameters {
        lappend lines ".param $key = $value"
    }
    lappend lines ".include [file join $root benches $fragment]" ".end"
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel

    # Messages go to their own file, so that they never split a figure's line
    if {[catch {exec ngspice -b $deck >$log 2>[file join $folder $name.messages]} message]} {
        error "$name: ngspice failed: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    return [figures $text $required "$name ($log)"]
}

# Copies the named subcircuits out of the kit's cell netlist into
# $SIGNOFF_DIR, because the whole file costs seconds to read in every run.
proc model::kit_cells {names} {
    variable cells
    set source [open $cells/spice/sky130_fd_sc_hd.spice]
    set file [file join $::env(SIGNOFF_DIR) standard_cells.spice]
    set channel [open $file w]
    set found {}
    set copying 0
    while {[gets $source line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell] && $cell in $names} {
            set copying 1
            lappend found $cell
        }
        if {$copying} {
            puts $channel $line
            if {[regexp -nocase {^\.ends} $line]} {
                set copying 0
            }
        }
    }
    close $source
    close $channel
    foreach name $names {
        if {$name ni $found} {
            error "the kit has no cell $name"
        }
    }
    return $file
}

# ----------------------------------------------------------------------------
# Stage parameters
# ----------------------------------------------------------------------------

# Runs model_stage.sp and fits each stage's open-circuit step and output
# resistance to its two load points, and the supply charges per period.
proc model::stage_parameters {} {
    variable period
    set required {vddh_c_heavy vddl_c_heavy vddh_c_light vddl_c_light vddh_c_idle vddl_c_idle}
    foreach stage {1 2 3} {
        foreach point {heavy light} {
            lappend required current${stage}_$point across${stage}_$point
        }
    }
    set figures [ngspice stage model_stage.sp $required]

    # Step and output resistance
    set parameters {}
    set pumped_heavy 0.0
    set pumped_light 0.0
    foreach stage {1 2 3} {
        set current_heavy [dict get $figures current${stage}_heavy]
        set current_light [dict get $figures current${stage}_light]
        set across_heavy [dict get $figures across${stage}_heavy]
        set across_light [dict get $figures across${stage}_light]
        if {$current_heavy <= $current_light} {
            error "stage $stage: more current at the light point ($current_light A) than at the heavy one ($current_heavy A)"
        }
        set resistance [expr {($across_light - $across_heavy) / ($current_heavy - $current_light)}]
        set step [expr {$across_heavy + $current_heavy * $resistance}]
        if {$resistance <= 0 || $step <= 0} {
            error "stage $stage: fit gives step $step V and output resistance $resistance Ohm"
        }
        dict set parameters STEP${stage}_V $step
        dict set parameters OUTPUT${stage}_OHM $resistance
        set pumped_heavy [expr {$pumped_heavy + $current_heavy * $period}]
        set pumped_light [expr {$pumped_light + $current_light * $period}]
    }

    # Supply charge per period: one period in each window
    set vddh_heavy [dict get $figures vddh_c_heavy]
    set vddh_light [dict get $figures vddh_c_light]
    set vddl_heavy [dict get $figures vddl_c_heavy]
    set vddl_light [dict get $figures vddl_c_light]
    set vddl_idle [dict get $figures vddl_c_idle]
    set per_pumped [expr {($vddh_heavy - $vddh_light) / ($pumped_heavy - $pumped_light)}]
    if {$per_pumped <= 0} {
        error "VDDH charge falls as the pumped charge rises ($per_pumped C/C)"
    }
    dict set parameters VDDH_PER_PUMPED $per_pumped
    dict set parameters VDDH_CYCLE_C [expr {$vddh_heavy - $per_pumped * $pumped_heavy}]
    dict set parameters VDDL_CYCLE_C [expr {($vddl_heavy + $vddl_light) / 2.0 - $vddl_idle}]
    dict set parameters VDDL_PERIOD_C $vddl_idle
    return $parameters
}

# ----------------------------------------------------------------------------
# Regulator parameters
# ----------------------------------------------------------------------------

# Runs model_regulator.sp. The share of each code is the one whose divider
# equation puts the tap at 0 V at the code's static trip with VREF at 1.2 V.
# The comparator's offset at the tap comes from its decision at code 16; the
# decisions at codes 0 and 31 give the trim span.
proc model::regulator_parameters {{reference 1.2}} {
    set required {reference_current reference_level decision_trip_16 decision_trip_0 decision_trip_31}
    for {set code 0} {$code < 32} {incr code} {
        lappend required static_trip_$code
    }
    set figures [ngspice regulator model_regulator.sp $required {} \
        {sky130_fd_sc_hd__and2_0 sky130_fd_sc_hd__nand2b_1}]

    set shares {}
    for {set code 0} {$code < 32} {incr code} {
        set trip [dict get $figures static_trip_$code]
        lappend shares [expr {-$trip / ($reference - $trip)}]
    }
    set file [file join $::env(SIGNOFF_DIR) shares.txt]
    set channel [open $file w]
    puts $channel [join $shares \n]
    close $channel

    set share [lindex $shares 16]
    set offset [expr {(1.0 - $share) * ([dict get $figures decision_trip_16] - [dict get $figures static_trip_16])}]
    set current [dict get $figures reference_current]
    if {$current <= 0} {
        error "the divider draws $current A from VREF"
    }
    return [dict create \
        SHARE_FILE "\"$file\"" \
        OFFSET_V $offset \
        DIVIDER_OHM [expr {($reference - [dict get $figures reference_level]) / $current}] \
        decision_trips [lmap code {0 16 31} {dict get $figures decision_trip_$code}]]
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

# Compiles the model with the fitted parameters into $SIGNOFF_DIR.
proc model::compile {parameters} {
    variable root
    variable cells
    set binary [file join $::env(SIGNOFF_DIR) model.vvp]
    set command [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $binary]
    dict for {key value} $parameters {
        if {[string match {[A-Z]*} $key]} {
            lappend command -Pmodel_tb.$key=$value
        }
    }
    lappend command -Pmodel_tb.VDDH_V=$::env(SIGNOFF_VDD) -Pmodel_tb.VDDL_V=$::env(SIGNOFF_VDDL)
    lappend command [file join $root model model_tb.sv] [file join $root model drawdownpump_model.sv] \
        [file join $root rtl pump_ctrl.sv] $cells/verilog/primitives.v $cells/verilog/sky130_fd_sc_hd.v
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $binary
}

# Runs the compiled model with plusargs and returns its figures.
proc model::run {binary arguments required} {
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} text]} {
        error "model run $arguments failed: $text"
    }
    return [figures $text $required "model run $arguments"]
}
