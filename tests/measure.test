# ----------------------------------------------------------------------------
# measure.test   known-answer tests of the pump measurements
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
source [file join $cases waves.tcl]

set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

# Runs a tool; returns {exit-code figures-dict output}.
proc tool {name args} {
    global root
    set code [catch {exec tclsh [file join $root tools $name.tcl] {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $code $figures $output]
}

proc figure {result name} {
    lassign $result code figures output
    if {$code != 0 || ![dict exists $figures $name]} {
        return "failed: $output"
    }
    return [format %.4f [dict get $figures $name]]
}

proc fails {result} {
    lassign $result code figures output
    return [expr {$code != 0 && [dict size $figures] == 0}]
}

set toy      [file join $cases toy_pump.cir]
set running  {1 1 1 0 0 1 1 0}
set switches [waves::toy_switches]

# ----------------------------------------------------------------------------
# Backward charge
# ----------------------------------------------------------------------------

test backward-known {2.5 % on one switch, all others clean} -body {
    set raw [file join $scratch known.raw]
    waves::pump $raw $running forward_first {xs2.xm5 0.25e-12} 0 $switches
    figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct
} -result 2.5000

test backward-edge-order {backward charge ahead of the forward pulse} -body {
    set raw [file join $scratch order.raw]
    waves::pump $raw $running backward_first {xs2.xm5 0.25e-12} 0 $switches
    figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct
} -result 2.5000

test backward-sign-reversed {every current reversed reads as backward} -body {
    set raw [file join $scratch reversed.raw]
    waves::pump $raw $running forward_first {xs2.xm5 0.25e-12} 0 $switches 1
    expr {[figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct] > 1000}
} -result 1

test backward-current-negative {a drain current written with the other sign} -body {
    set raw [file join $scratch negative.raw]
    waves::pump $raw $running forward_first {xs2.xm5 0.25e-12} 0 $switches 0 -1
    figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct
} -result 2.5000

test backward-idle {backward charge in skipped periods is not counted} -body {
    set raw [file join $scratch idle.raw]
    waves::pump $raw $running forward_first {xs2.xm5 0.25e-12} 1e-12 $switches
    figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct
} -result 2.5000

test backward-worst-first {worst switch listed first} -body {
    set raw [file join $scratch first.raw]
    waves::pump $raw $running forward_first {xs1.xm2 0.25e-12 xs3.xm4 0.15e-12} 0 $switches
    figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct
} -result 2.5000

test backward-worst-last {worst switch listed last} -body {
    set raw [file join $scratch last.raw]
    waves::pump $raw $running forward_first {xs1.xm2 0.15e-12 xs3.xm4 0.25e-12} 0 $switches
    figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct
} -result 2.5000

test backward-first-cycles {only the first cycles} -body {
    set raw [file join $scratch firstcycles.raw]
    waves::pump $raw {1 1 0 1 1 1} forward_first {} 0 $switches
    figure [tool backward $toy $raw v(ckg) v(clk) -first 2] backward_pct
} -result 0.0000

test backward-missing-raw {a missing waveform fails} -body {
    fails [tool backward $toy [file join $scratch none.raw] v(ckg) v(clk)]
} -result 1

test backward-missing-vector {a switch current that was not saved fails} -body {
    set raw [file join $scratch short.raw]
    waves::pump $raw $running forward_first {} 0 [lsearch -all -inline -not $switches xs3.xm1]
    fails [tool backward $toy $raw v(ckg) v(clk)]
} -result 1

test backward-garbled {a garbled waveform fails} -body {
    set raw [file join $scratch garbled.raw]
    waves::pump $raw $running forward_first {} 0 $switches
    set handle [open $raw]
    set text [read $handle]
    close $handle
    set handle [open $raw w]
    puts -nonewline $handle [string map {"\t0.0\n" "\tnan?\n"} $text]
    close $handle
    fails [tool backward $toy $raw v(ckg) v(clk)]
} -result 1

test backward-cut-off {a waveform cut short fails} -body {
    set raw [file join $scratch cut.raw]
    waves::pump $raw $running forward_first {} 0 $switches
    set handle [open $raw]
    set text [read $handle]
    close $handle
    set handle [open $raw w]
    puts -nonewline $handle [string range $text 0 [expr {[string length $text] / 2}]]
    close $handle
    fails [tool backward $toy $raw v(ckg) v(clk)]
} -result 1

test backward-missing-npn {a main switch without its NPN fails} -body {
    set raw [file join $scratch known.raw]
    waves::pump $raw $running forward_first {xs2.xm5 0.25e-12} 0 $switches
    set result [tool backward [file join $cases toy_pump_no_npn.cir] $raw v(ckg) v(clk)]
    list [fails $result] [string match "*NPN*xs1.xm5 at 0*" [lindex $result 2]]
} -result {1 1}

test backward-no-pump {a netlist with no pumping node fails} -body {
    set raw [file join $scratch known.raw]
    fails [tool backward [file join $cases toy_wells.cir] $raw v(ckg) v(clk)]
} -result 1

test backward-missing-netlist {a missing netlist fails} -body {
    fails [tool backward [file join $cases none.cir] [file join $scratch known.raw] v(ckg) v(clk)]
} -result 1

# ----------------------------------------------------------------------------
# Stress and junctions
# ----------------------------------------------------------------------------

# M1 sees 4.0 V from drain to source at t = 2 ns; M2 2.5 V. Bodies sit below
# their channels, deep n-well at 3.3 V.
set healthy [dict create \
    d1 {0.0 1.4 2.8 1.4 0.0} g1 {0.0 0.0 0.0 0.0 0.0} s1 {-1.0 -1.0 -1.0 -1.0 -1.0} b1 {-1.2 -1.2 -1.2 -1.2 -1.2} \
    d2 {0.0 2.0 1.0 0.5 0.0} g2 {0.0 0.0 0.0 0.0 0.0} s2 {-0.5 -0.5 -0.5 -0.5 -0.5} b2 {-0.9 -0.9 -0.9 -0.9 -0.9} \
    dnw {3.3 3.3 3.3 3.3 3.3}]

test stress-known {4.0 V across M1, junctions reverse biased} -body {
    set raw [file join $scratch healthy.raw]
    waves::wells $raw $healthy
    set result [tool stress [file join $cases toy_wells.cir] $raw]
    list [figure $result stress_v] [figure $result junction_forward_v] [figure $result dnw_forward_v]
} -result {4.0000 -0.2000 -3.3000}

test stress-reordered {the same with the devices listed the other way round} -body {
    set raw [file join $scratch healthy.raw]
    set result [tool stress [file join $cases toy_wells_reordered.cir] $raw]
    list [figure $result stress_v] [figure $result junction_forward_v] [figure $result dnw_forward_v]
} -result {4.0000 -0.2000 -3.3000}

test stress-forward {a body above its source and a well above its deep n-well read positive} -body {
    set raw [file join $scratch forward.raw]
    set nets $healthy
    dict set nets b2 {-0.9 -0.2 -0.9 -0.9 -0.9}
    dict set nets dnw {3.3 3.3 3.3 -1.3 3.3}
    waves::wells $raw $nets
    set result [tool stress [file join $cases toy_wells.cir] $raw]
    list [figure $result junction_forward_v] [figure $result dnw_forward_v]
} -result {0.3000 1.3000}

test stress-npn-wells {wells known from vertical NPNs instead of pw2dn diodes} -body {
    set raw [file join $scratch healthy.raw]
    set result [tool stress [file join $cases toy_wells_npn.cir] $raw]
    list [figure $result stress_v] [figure $result junction_forward_v] [figure $result dnw_forward_v]
} -result {4.0000 -0.2000 -3.3000}

test stress-window {-from leaves out the 4.0 V at 2 ns; 2.6 V drain to body at 3 ns remains} -body {
    set raw [file join $scratch healthy.raw]
    set result [tool stress [file join $cases toy_wells.cir] $raw -from 2.5n]
    list [figure $result stress_v] [figure $result junction_forward_v]
} -result {2.6000 -0.2000}

test stress-window-empty {a window that starts after the waveform ends fails} -body {
    set raw [file join $scratch healthy.raw]
    fails [tool stress [file join $cases toy_wells.cir] $raw -from 1u]
} -result 1

test stress-missing-net {a terminal with no waveform fails} -body {
    set raw [file join $scratch partial.raw]
    waves::wells $raw [dict remove $healthy g2]
    fails [tool stress [file join $cases toy_wells.cir] $raw]
} -result 1

test stress-garbled {a header with too few variables fails} -body {
    set raw [file join $scratch bad.raw]
    waves::wells $raw $healthy
    set handle [open $raw]
    set text [read $handle]
    close $handle
    set handle [open $raw w]
    puts -nonewline $handle [regsub {No. Variables: \d+} $text {No. Variables: 99}]
    close $handle
    fails [tool stress [file join $cases toy_wells.cir] $raw]
} -result 1

test stress-no-wells {a netlist with no deep n-well diode fails} -body {
    set raw [file join $scratch healthy.raw]
    fails [tool stress $toy $raw]
} -result 1

cleanupTests
