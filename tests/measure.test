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

# The clock starts high, so a running first period has no CKG edge and is
# never counted. These waveforms start idle and run five cycles.
set lead_in {0 1 1 1 0 1 1 0}

test backward-known-binary {the known case from a binary waveform} -body {
    set raw [file join $scratch known_binary.raw]
    waves::pump $raw $running forward_first {xs2.xm5 0.25e-12} 0 $switches 0 1 1
    figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct
} -result 2.5000

test backward-unequal-rising {backward charge growing cycle by cycle; the worst cycle counts} -body {
    set raw [file join $scratch rising.raw]
    waves::pump $raw $lead_in forward_first {xs2.xm5 {0.05e-12 0.1e-12 0.15e-12 0.2e-12 0.25e-12}} 0 $switches
    figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct
} -result 2.5000

test backward-unequal-falling {the same charges in the other order} -body {
    set raw [file join $scratch falling.raw]
    waves::pump $raw $lead_in forward_first {xs2.xm5 {0.25e-12 0.2e-12 0.15e-12 0.1e-12 0.05e-12}} 0 $switches
    figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct
} -result 2.5000

test backward-late-cycle {backward charge only in the fifth running cycle} -body {
    set raw [file join $scratch late.raw]
    waves::pump $raw $lead_in forward_first {xs3.xm1 {0 0 0 0 0.3e-12}} 0 $switches
    list [figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct] \
        [figure [tool backward $toy $raw v(ckg) v(clk) -first 4] backward_pct]
} -result {3.0000 0.0000}

test backward-window {-from leaves out the cycles that start earlier} -body {
    set raw [file join $scratch window.raw]
    waves::pump $raw $lead_in forward_first {xs1.xm4 {0.4e-12 0.1e-12}} 0 $switches
    list [figure [tool backward $toy $raw v(ckg) v(clk)] backward_pct] \
        [figure [tool backward $toy $raw v(ckg) v(clk) -from 40n] backward_pct]
} -result {4.0000 1.0000}

test backward-ends-early {a waveform that stops before the deck's stop time fails} -body {
    set raw [file join $scratch early.raw]
    waves::pump $raw {1 1 1 0} forward_first {} 0 $switches
    fails [tool backward $toy $raw v(ckg) v(clk)]
} -result 1

test backward-mim-units {C_P drawn as separate MIM units, as extraction gives it} -body {
    set raw [file join $scratch known.raw]
    waves::pump $raw $running forward_first {xs2.xm5 0.25e-12} 0 $switches
    figure [tool backward [file join $cases toy_pump_units.cir] $raw v(ckg) v(clk)] backward_pct
} -result 2.5000

test backward-fingers {fingers of a switch are added before the ratio} -body {
    set raw [file join $scratch fingers.raw]
    set fingers {}
    foreach switch $switches {
        lappend fingers ${switch}a ${switch}b
    }
    waves::pump $raw $running forward_first {xs2.xm5a 0.25e-12} 0 $fingers
    figure [tool backward [file join $cases toy_pump_fingers.cir] $raw v(ckg) v(clk)] backward_pct
} -result 1.2500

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

test stress-known-binary {the known case from a binary waveform} -body {
    set raw [file join $scratch healthy_binary.raw]
    waves::wells $raw $healthy 1
    set result [tool stress [file join $cases toy_wells.cir] $raw]
    list [figure $result stress_v] [figure $result junction_forward_v] [figure $result dnw_forward_v]
} -result {4.0000 -0.2000 -3.3000}

test stress-substrate-junction {an n+ junction 0.3 V and 1.3 V below the substrate reads forward} -body {
    set raw [file join $scratch substrate.raw]
    set nets [dict merge $healthy {d3 {0.0 0.0 -0.3 0.0 0.0} g3 {0.0 0.0 0.0 0.0 0.0}}]
    waves::wells $raw $nets
    set small [figure [tool stress [file join $cases toy_wells_substrate.cir] $raw] junction_forward_v]
    dict set nets d3 {0.0 0.0 -1.3 0.0 0.0}
    waves::wells $raw $nets
    set large [figure [tool stress [file join $cases toy_wells_substrate.cir] $raw] junction_forward_v]
    list $small $large
} -result {0.3000 1.3000}

test stress-ends-early {a waveform that stops before the deck's stop time fails} -body {
    set raw [file join $scratch early_wells.raw]
    set nets [dict create]
    dict for {net values} $healthy {
        dict set nets $net [lrange $values 0 3]
    }
    waves::wells $raw $nets
    fails [tool stress [file join $cases toy_wells.cir] $raw]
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

# ----------------------------------------------------------------------------
# Regulation window and start-up
# ----------------------------------------------------------------------------

set regulation [file join $cases toy_regulation.cir]

proc vneg_run {args} {
    lassign [tool vneg {*}$args] code figures output
    return [list $code $figures $output]
}

test regulation-known {triangle about -6.0 V over whole PFM periods} -body {
    set raw [file join $scratch regulation.raw]
    waves::regulation $raw 2e-6 0.0
    set result [vneg_run regulation $regulation $raw -from 0.3u -periods 2]
    list [expr {abs([figure $result vneg_error_pct]) < 1e-4}] [figure $result ripple_mv] [figure $result efficiency_pct]
} -result {1 200.0000 35.9712}

test regulation-known-binary {the same from a binary waveform} -body {
    set raw [file join $scratch regulation_binary.raw]
    waves::regulation $raw 2e-6 0.0 1
    set result [vneg_run regulation $regulation $raw -from 0.3u -periods 2]
    list [expr {abs([figure $result vneg_error_pct]) < 1e-4}] [figure $result ripple_mv] [figure $result efficiency_pct]
} -result {1 200.0000 35.9712}

# VNEG drifts 0.2 V more negative per microsecond. The window runs from the
# firing at 400 ns to the one at the last point, 2000 ns, each less the
# 0.125 ns at which the clock crosses its mid level between samples. The reservoir of 400 pF gains
# 1/2 C (v1^2 - v0^2), which counts as output.
test regulation-stored-energy {efficiency counts the change of stored energy} -body {
    set raw [file join $scratch drift.raw]
    waves::regulation $raw 2e-6 -0.2e6
    set result [vneg_run regulation $regulation $raw -from 0.3u -periods 2]
    set t0 [expr {400e-9 - 0.125e-9}]
    set t1 [expr {2000e-9 - 0.125e-9}]
    set triangle [expr {-1.0 + (200e-9 - 0.125e-9) / 50e-9 - 2.0 * (200e-9 - 0.125e-9 - 100e-9) / 50e-9}]
    set v0 [expr {-6.0 + 0.1 * $triangle - 0.2e6 * $t0}]
    set v1 [expr {-6.0 + 0.1 * $triangle - 0.2e6 * $t1}]
    set load [expr {1e-3 * ($t1 - $t0) * (6.0 + 0.2e6 * ($t0 + $t1) / 2.0)}]
    set stored [expr {0.5 * 400e-12 * ($v1 * $v1 - $v0 * $v0)}]
    set input [expr {(3.3 * 5e-3 + 1.8 * 1e-4) * ($t1 - $t0)}]
    list [figure $result efficiency_pct] [format %.4f [expr {100.0 * ($load + $stored) / $input}]]
} -result {40.4506 40.4506}

test regulation-skip {-skip 1 starts the window at the second firing} -body {
    set raw [file join $scratch regulation.raw]
    waves::regulation $raw 2e-6 0.0
    lassign [vneg_run regulation $regulation $raw -from 0.3u -skip 1 -periods 2] code figures output
    regexp {window_start_s (\S+)} $output -> start
    format %.4f [expr {$start * 1e9}]
} -result 599.8750

test regulation-too-few-periods {a window shorter than the periods asked for has no figure} -body {
    set raw [file join $scratch regulation.raw]
    waves::regulation $raw 2e-6 0.0
    fails [vneg_run regulation $regulation $raw -from 1.7u -periods 2]
} -result 1

test regulation-ends-early {a waveform that stops before the deck's stop time fails} -body {
    set raw [file join $scratch regulation_short.raw]
    waves::regulation $raw 1.5e-6 0.0
    fails [vneg_run regulation $regulation $raw -from 0.3u -periods 2]
} -result 1

test regulation-no-reservoir {a netlist with no reservoir fails} -body {
    set raw [file join $scratch regulation.raw]
    waves::regulation $raw 2e-6 0.0
    fails [vneg_run regulation [file join $cases toy_wells.cir] $raw]
} -result 1

# Ramp to -6.0 V in 400 ns: the one-period average enters the 2 % band
# 5 ns after the ramp ends. EN is found 0.125 ns before the ramp starts,
# where it crosses its mid level between samples.
test startup-ramp {settling of a ramp, one-period average} -body {
    set raw [file join $scratch ramp.raw]
    waves::startup $raw 2e-6 {0 0.0 400e-9 -6.0}
    set result [vneg_run startup $regulation $raw]
    list [figure $result startup_us] [expr {abs([figure $result vneg_error_pct]) < 1e-4}]
} -result {0.4051 1}

# Overshoot to -6.5 V at 200 ns, back to -6.0 V at 600 ns. The first entry
# into the band is near 0.19 us; the last exit is at 516.5 ns, 516.625 ns
# from the EN edge.
test startup-overshoot {the last exit from the band counts, not the first entry} -body {
    set raw [file join $scratch overshoot.raw]
    waves::startup $raw 2e-6 {0 0.0 200e-9 -6.5 600e-9 -6.0}
    figure [vneg_run startup $regulation $raw] startup_us
} -result 0.5166

test startup-still-moving {a run that ends before VNEG settles has no figure} -body {
    set raw [file join $scratch moving.raw]
    waves::startup $raw 2e-6 {0 0.0 1980e-9 -6.0}
    fails [vneg_run startup $regulation $raw]
} -result 1

cleanupTests
