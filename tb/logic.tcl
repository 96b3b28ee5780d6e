#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic.tcl   controller testbench and reset test in Icarus
# ----------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set kit    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set models [list $kit/verilog/primitives.v $kit/verilog/sky130_fd_sc_hd.v]

# ----------------------------------------------------------------------------
# Gate-level netlist from the supplied SPICE
# ----------------------------------------------------------------------------

# The reset test and the second testbench run simulate the pump_ctrl
# subcircuit that signoff supplies, converted back to Verilog by port name.
# Wire-load capacitors are dropped; any other element stops the bench.
proc kit_ports {path} {
    set ports [dict create]
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell names]} {
            dict set ports $cell [regexp -all -inline {\S+} $names]
        }
    }
    close $channel
    return $ports
}

proc spice_lines {path} {
    set channel [open $path]
    set lines {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

proc net {name} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        return $name
    }
    return "\\$name "
}

proc netlist_to_verilog {spice cells out} {
    set ports [kit_ports $cells]
    set body {}
    set inside 0
    foreach line [spice_lines $spice] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "pump_ctrl"} {
                set inside 1
                set pins [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 2
            break
        }
        lappend body $words
    }
    if {$inside != 2} {
        error "no complete subcircuit pump_ctrl in $spice"
    }
    if {[string toupper $pins] ne "CLK EN DEC VREF_OK CKG READY VDDL GND"} {
        error "pump_ctrl has the pins $pins, not CLK EN DEC VREF_OK CKG READY VDDL GND"
    }
    lassign [lrange $pins 6 7] supply ground
    set names [dict create [lindex $pins 0] clk [lindex $pins 1] en [lindex $pins 2] dec \
        [lindex $pins 3] vref_ok [lindex $pins 4] ckg [lindex $pins 5] ready]

    set wires {}
    set instances {}
    foreach words $body {
        set element [string tolower [string index [lindex $words 0] 0]]
        if {$element eq "c"} {
            continue
        }
        if {$element ne "x"} {
            error "pump_ctrl holds [lindex $words 0], which is neither a cell nor a wire load"
        }
        set instance [lindex $words 0]
        set cell [lindex $words end]
        set nodes [lrange $words 1 end-1]
        if {![dict exists $ports $cell]} {
            error "$instance is $cell, which is not a cell of the kit"
        }
        set cell_ports [dict get $ports $cell]
        if {[llength $cell_ports] != [llength $nodes]} {
            error "$instance ($cell) has [llength $nodes] nodes for [llength $cell_ports] pins"
        }
        set connections {}
        foreach pin $cell_ports node $nodes {
            if {$pin in {VPWR VPB}} {
                if {$node ne $supply} { error "$instance: $pin is on $node, not $supply" }
                continue
            }
            if {$pin in {VGND VNB}} {
                if {$node ne $ground} { error "$instance: $pin is on $node, not $ground" }
                continue
            }
            if {[dict exists $names $node]} {
                set node [dict get $names $node]
            } elseif {$node in [list $supply $ground]} {
                error "$instance: signal pin $pin is tied to $node"
            } else {
                dict set wires $node 1
            }
            lappend connections ".$pin\([net $node]\)"
        }
        lappend instances "  $cell [net $instance] ([join $connections {, }]);"
    }
    if {![llength $instances]} {
        error "pump_ctrl holds no cells"
    }

    set channel [open $out w]
    puts $channel "// pump_ctrl from [file tail $spice], written by logic.tcl"
    puts $channel "`timescale 1ns / 1ps"
    puts $channel "module pump_ctrl (clk, en, dec, vref_ok, ckg, ready);"
    puts $channel "  input clk, en, dec, vref_ok;"
    puts $channel "  output ckg, ready;"
    foreach wire [dict keys $wires] {
        puts $channel "  wire [net $wire];"
    }
    puts $channel [join $instances \n]
    puts $channel "endmodule"
    close $channel
    return [llength $instances]
}

# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

# Compiles and runs one bench, and returns the value of the named figure.
# A failed compile or run, or a log without the figure, stops the bench.
proc simulate {name sources figure} {
    global models
    set folder $::env(SIGNOFF_DIR)
    set binary [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    set command [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $binary {*}$sources {*}$models]
    if {[catch {exec {*}$command >$log 2>@1} message]} {
        error "$name: iverilog failed: $message (see $log)"
    }
    if {[catch {exec vvp -n $binary >>$log 2>@1} message]} {
        error "$name: vvp failed: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set value ""
    foreach line [split $text \n] {
        if {[regexp "^$figure = (\\d+)\\s*\$" $line -> number]} {
            set value $number
        } elseif {[regexp {^(FAIL|unknown:|start|regulation|VREF|decision|sequence)} $line]} {
            puts "$name: $line"
        }
    }
    if {$value eq ""} {
        error "$name: no $figure in $log"
    }
    return $value
}

if {[catch {
    set netlist [file join $::env(SIGNOFF_DIR) pump_ctrl_netlist.v]
    set count [netlist_to_verilog $::env(SIGNOFF_NETLIST) $kit/spice/sky130_fd_sc_hd.spice $netlist]
    puts "netlist: $count cells of pump_ctrl from $::env(SIGNOFF_NETLIST)"

    # ------------------------------------------------------------------------
    # Testbench on the RTL and on the netlist
    # ------------------------------------------------------------------------

    set model [file join $root model drawdownpump_model.sv]
    set bench [file join $root tb pump_ctrl_tb.sv]
    set rtl_failures [simulate bench_rtl [list $bench $model [file join $root rtl pump_ctrl.sv]] failures]
    set netlist_failures [simulate bench_netlist [list $bench $model $netlist] failures]

    # ------------------------------------------------------------------------
    # Reset test on the netlist
    # ------------------------------------------------------------------------

    set unknowns [simulate reset [list [file join $root tb pump_ctrl_reset_tb.sv] $netlist] reset_unknowns]

    puts "failures = [expr {$rtl_failures + $netlist_failures}]"
    puts "reset_unknowns = $unknowns"
} message]} {
    puts stderr "logic bench: $message"
    exit 1
}
