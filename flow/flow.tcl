#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow.tcl   ORFS run of pump_ctrl with its routed figures
# ----------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set work    [file join $root build flow]
set stem    sky130hd/pump_ctrl/base
set results [file join $work results $stem]
set reports [file join $work reports $stem]
set logs    [file join $work logs $stem]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set orfs [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
              WORK_HOME=$work NUM_CORES=2]

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Last count that a log line gives, or fail
proc last_count {text pattern what} {
    set counts [regexp -all -inline -line $pattern $text]
    if {[llength $counts] == 0} {
        fail "no $what in the route log"
    }
    return [lindex $counts end]
}

# Registers by kit cell, drive strength aside. Delay cells (dlygate, dlymetal)
# that hold repair adds are not registers.
proc count_registers {cells} {
    set counts [dict create]
    foreach cell $cells {
        if {[regexp {^sky130_fd_sc_hd__((e|s)?d(f|l[^y])[a-z0-9]*)_\d+$} $cell -> kind]} {
            dict incr counts $kind
        }
    }
    return [lsort -stride 2 $counts]
}

# ----------------------------------------------------------------------------
# Netlist that the benches simulate
# ----------------------------------------------------------------------------

# The routed controller is held to the synthesised netlist that signoff hands
# to the benches, or to its build outside signoff.
if {[info exists ::env(SIGNOFF_NETLIST)]} {
    set netlist $::env(SIGNOFF_NETLIST)
} else {
    set netlist $root/build/rtl/pump_ctrl.spice
}
set cells {}
set inside 0
foreach line [split [regsub -all {\n\+} [read_text $netlist] " "] "\n"] {
    if {[regexp -nocase {^\.subckt\s+pump_ctrl\s+(.*)$} $line -> pins]} {
        set inside 1
    } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
        set inside 2
        break
    } elseif {$inside && [regexp -nocase {^x.*\s(sky130_fd_sc_hd__\w+)\s*$} $line -> cell]} {
        lappend cells $cell
    }
}
if {$inside != 2} {
    fail "no pump_ctrl subcircuit in $netlist"
}
set simulated_ports [lsort [lmap port [string tolower $pins] {
    if {$port in {vddl gnd}} continue
    set port
}]]
set simulated_registers [count_registers $cells]

# ----------------------------------------------------------------------------
# Flow from source
# ----------------------------------------------------------------------------

# The work folder is emptied, so that make rebuilds every step. The flow runs
# from it because the final extraction writes into the current folder.
file delete -force $work
file mkdir $work
cd $work

set started [clock milliseconds]
if {[catch {exec /usr/bin/time -f "%U %S" -o $work/cpu.txt {*}$orfs >& $work/flow.log}]} {
    puts stderr [join [lrange [split [read_text $work/flow.log] "\n"] end-30 end] "\n"]
    fail "ORFS failed, see $work/flow.log"
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
if {![regexp {([0-9.]+) ([0-9.]+)} [read_text $work/cpu.txt] -> user system]} {
    fail "CPU time not read"
}

# Same ports and registers as the simulated netlist
set routed [read_text $results/6_final.v]
if {![regexp {module pump_ctrl \(([^)]*)\)} $routed -> routed_ports]} {
    fail "no pump_ctrl module in the routed netlist"
}
set routed_ports [lsort [regexp -all -inline {[a-z_]+} $routed_ports]]
set routed_registers [count_registers [regexp -all -inline {sky130_fd_sc_hd__\w+} $routed]]
if {$routed_ports ne $simulated_ports || $routed_registers ne $simulated_registers} {
    fail "routed ports $routed_ports and registers $routed_registers differ from\
          the simulated $simulated_ports and $simulated_registers"
}

# ----------------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------------

set route_log [read_text $logs/5_2_route.log]
set drc_report [read_text $reports/5_route_drc.rpt]
set antenna_report [read_text $reports/drt_antennas.log]

set drc [regexp -all -line {^\s*violation type:} $drc_report]
set drc_logged [last_count $route_log {^\[INFO DRT-0199\]\s+Number of violations = (\d+)} \
                    "detailed-route violation count"]
if {$drc != $drc_logged} {
    fail "route DRC report lists $drc violations, the log $drc_logged"
}

# The report is written empty when no net breaks a rule.
set antennas [last_count $route_log {^\[INFO ANT-0002\] Found (\d+) net violations} \
                  "antenna net count"]
if {($antennas == 0) != ([string trim $antenna_report] eq "")} {
    fail "antenna report and log disagree ($antennas nets in the log)"
}

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

# The corners and their Liberty are the flow's own.
proc flow_variable {name} {
    global orfs
    if {[catch {exec {*}$orfs -s print-$name 2>@1} output]
        || ![regexp "(?n)^$name: (.*)$" $output -> value]
        || [string trim $value] eq ""} {
        fail "ORFS variable $name not read"
    }
    return [string trim $value]
}

set corners [flow_variable CORNERS]
if {[lsort $corners] ne {fast slow}} {
    fail "the flow's corners are $corners"
}

foreach corner $corners {
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_LIBERTY) [flow_variable [string toupper $corner]_LIB_FILES]
    set ::env(FLOW_SDC)     $root/flow/pump_ctrl.sdc
    if {[catch {exec openroad -exit -no_init -no_splash -threads 1 $root/flow/slack.tcl \
                    >& $work/slack_$corner.log}]} {
        puts stderr [read_text $work/slack_$corner.log]
        fail "timing at $corner failed"
    }
    set report [read_text $work/slack_$corner.log]
    foreach name {setup_ns hold_ns cells cell_um2 die_um2 core_um2} {
        if {![regexp "(?n)^figure $name (\\S+)$" $report -> value]} {
            fail "$name at $corner not read"
        }
        dict set figures $corner $name $value
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set slow [dict get $figures slow]
set fast [dict get $figures fast]
puts [format "flow: %d cells of %.1f um2, die %.1f um2, core %.1f um2, %.0f %% used" \
          [dict get $slow cells] [dict get $slow cell_um2] [dict get $slow die_um2] \
          [dict get $slow core_um2] [expr {100 * [dict get $slow cell_um2] / [dict get $slow core_um2]}]]
puts [format "flow: %.0f s of CPU, %.0f s of wall time" [expr {$user + $system}] $wall]
puts "flow: slow setup [dict get $slow setup_ns] ns, hold [dict get $slow hold_ns] ns;\
      fast setup [dict get $fast setup_ns] ns, hold [dict get $fast hold_ns] ns"
puts "flow: $drc routing and $antennas antenna violations"

puts "violations = [expr {$drc + $antennas}]"
puts "slack_slow_ns = [expr {min([dict get $slow setup_ns], [dict get $slow hold_ns])}]"
puts "slack_fast_ns = [expr {min([dict get $fast setup_ns], [dict get $fast hold_ns])}]"
