# ----------------------------------------------------------------------------
# slack.tcl   routed pump_ctrl timed at one corner
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)

# Design at one corner
foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_db  $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Parasitics on every loaded net
# Only drivers without a load (an unused half-adder output, the tie cell's
# spare output, the tree's dummy load) may stay unannotated.
set block [ord::get_db_block]
set idle_drivers 0
foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        if {[$iterm getIoType] ne "OUTPUT" || [$iterm getSigType] in {POWER GROUND}} {
            continue
        }
        set net [$iterm getNet]
        if {$net eq "NULL" || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
            incr idle_drivers
        }
    }
}
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
    puts stderr "slack: parasitic annotation report not read"
    exit 1
}
if {$unannotated != $idle_drivers || $partial != 0} {
    puts stderr "slack: $unannotated unannotated and $partial partial drivers, $idle_drivers without a load"
    exit 1
}

# Worst slack
foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_cmd $min_max]
    if {abs($slack) > 1e-6} {
        puts stderr "slack: no $check path"
        exit 1
    }
    puts [format "figure %s_ns %.4f" $check [expr {$slack * 1e9}]]
}

# Size
set units [$block getDefUnits]
set die   [$block getDieArea]
set core  [$block getCoreArea]
set counts [dict create CORE_WELLTAP 0 CORE_SPACER 0]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getType]
    if {[$master getType] ni {CORE_WELLTAP CORE_SPACER}} {
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
    }
}
set cells [expr {[llength [$block getInsts]] - [dict get $counts CORE_WELLTAP] - [dict get $counts CORE_SPACER]}]
puts [format "figure die_um2 %.1f" [expr {double([$die dx]) * [$die dy] / $units / $units}]]
puts [format "figure core_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $units / $units}]]
puts [format "figure cell_um2 %.1f" [expr {$cell_area / $units / $units}]]
puts "figure cells $cells"
puts "figure taps [dict get $counts CORE_WELLTAP]"
