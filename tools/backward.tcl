#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# backward.tcl   backward over forward charge of the main switches
# ----------------------------------------------------------------------------
#
# Usage: tclsh tools/backward.tcl DECK RAW CKG CLK ?options?
#   -prefix TEXT     put before the figure's name
#   -from SECONDS    ignore cycles that start earlier
#   -first N         only the first N running cycles
#   -switches N      number of main switches expected (12)
#
# A cycle starts where CKG rises and lasts one CLK period. Only such cycles
# count, because an idle period passes almost no forward charge. The
# waveform must hold each main switch's drain current and the voltages of
# its drain and source. The netlist must give every main switch a vertical
# NPN on each n+ terminal, or the run left out their VDDH current and fails.
# The waveform must reach the deck's stop time.

source [file join [file dirname [info script]] pumpmeas.tcl]

proc main {deck raw ckg clk options} {
    set prefix ""
    set from -1e30
    set first 0
    set expected 12
    foreach {option value} $options {
        switch -- $option {
            -prefix   { set prefix $value }
            -from     { set from [pumpmeas::number $value "-from"] }
            -first    { set first $value }
            -switches { set expected $value }
            default   { pumpmeas::fail "unknown option $option" }
        }
    }

    set devices [pumpmeas::flatten [pumpmeas::read_netlist $deck]]
    set switches [pumpmeas::main_switches $devices]

    # Fingers of one switch, as an extracted stage gives them, join the same
    # pumping node to the same chain node and count as one switch.
    set groups [dict create]
    set index 0
    foreach switch $switches {
        lassign $switch path model node chain
        dict lappend groups [list $node $chain] $index
        incr index
    }
    if {[dict size $groups] != $expected} {
        pumpmeas::fail "found [dict size $groups] main switches ([llength $switches] devices) in $deck, not $expected"
    }
    pumpmeas::require_npns $devices $switches

    set header [pumpmeas::raw_header $raw]
    pumpmeas::require_complete $header $deck
    set wanted [list [pumpmeas::normalise_vector $ckg voltage] [pumpmeas::normalise_vector $clk voltage]]
    # ngspice reports the drain current of a kit MOS as a magnitude when
    # the device runs reversed, so its direction comes from the terminals.
    foreach switch $switches {
        lassign $switch path model node chain role drain
        set source [expr {$drain eq $node ? $chain : $node}]
        lappend wanted [pumpmeas::mos_current $path $model] $drain $source
    }
    set columns [pumpmeas::raw_columns $header $wanted]

    set times {}
    set gated {}
    set clock {}
    set currents [lrepeat [llength $switches] {}]
    pumpmeas::raw_rows $header $columns row {
        lappend times [lindex $row 0]
        lappend gated [lindex $row 1]
        lappend clock [lindex $row 2]
        set k 0
        foreach {magnitude drain source} [lrange $row 3 end] {
            set direction [expr {$drain > $source ? 1.0 : ($drain < $source ? -1.0 : 0.0)}]
            lset currents $k end+1 [expr {$direction * abs($magnitude)}]
            incr k
        }
    }

    # Cycles
    set period [pumpmeas::median_spacing [pumpmeas::rising_edges $times $clock]]
    set starts {}
    foreach edge [pumpmeas::rising_edges $times $gated [pumpmeas::levels $clock]] {
        if {$edge >= $from && $edge + $period <= [lindex $times end]} {
            lappend starts $edge
        }
    }
    if {$first > 0} {
        set starts [lrange $starts 0 [expr {$first - 1}]]
    }
    if {[llength $starts] == 0} {
        pumpmeas::fail "no complete cycle in which CKG pulsed"
    }

    # Worst cycle of each switch, its fingers' currents added in the
    # forward sense
    set worst -1
    set where ""
    dict for {key members} $groups {
        set current [lrepeat [llength $times] 0.0]
        foreach member $members {
            lassign [lindex $switches $member] path model node chain role drain
            set sign [expr {($role eq "output") == ($drain eq $chain) ? 1.0 : -1.0}]
            set current [lmap total $current value [lindex $currents $member] {expr {$total + $sign * $value}}]
        }
        lassign [lindex $switches [lindex $members 0]] path model node chain role
        set sums [cumulative $times $current 1.0]
        foreach start $starts {
            lassign [charges $times $current 1.0 $sums $start [expr {$start + $period}]] forward backward
            set ratio [expr {$forward > 0 ? $backward / $forward : 1e4}]
            if {$ratio > $worst} {
                set worst $ratio
                set where [format "%s, %d device(s) (%s switch at %s), cycle from %.4g s" $path [llength $members] $role $node $start]
            }
        }
    }
    puts "counted [llength $starts] running cycles of [dict size $groups] main switches, period [format %.4g $period] s"
    puts "worst backward_pct at $where"
    puts [format "%sbackward_pct = %.6g" $prefix [expr {100.0 * $worst}]]
}

# Forward and backward charge of one linear piece from t0 to t1, split
# where the current crosses zero.
proc piece {t0 i0 t1 i1} {
    if {$t1 <= $t0} {
        return {0.0 0.0}
    }
    if {($i0 >= 0) == ($i1 >= 0)} {
        set area [expr {0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        return [expr {$area >= 0 ? [list $area 0.0] : [list 0.0 [expr {-$area}]]}]
    }
    set tz [expr {$t0 + $i0 * ($t1 - $t0) / ($i0 - $i1)}]
    set forward 0.0
    set backward 0.0
    foreach area [list [expr {0.5 * $i0 * ($tz - $t0)}] [expr {0.5 * $i1 * ($t1 - $tz)}]] {
        if {$area >= 0} { set forward [expr {$forward + $area}] } else { set backward [expr {$backward - $area}] }
    }
    return [list $forward $backward]
}

# Running forward and backward charge at every point.
proc cumulative {times current sign} {
    set forward 0.0
    set backward 0.0
    set sums [list {0.0 0.0}]
    set previous_time [lindex $times 0]
    set previous [expr {$sign * [lindex $current 0]}]
    foreach time [lrange $times 1 end] value [lrange $current 1 end] {
        set value [expr {$sign * $value}]
        lassign [piece $previous_time $previous $time $value] f b
        set forward [expr {$forward + $f}]
        set backward [expr {$backward + $b}]
        lappend sums [list $forward $backward]
        set previous_time $time
        set previous $value
    }
    return $sums
}

# Running charge at any time inside the run.
proc charge_at {times current sign sums time} {
    set i [lsearch -sorted -real -bisect $times $time]
    if {$i < 0} {
        set i 0
    }
    if {$i >= [llength $times] - 1} {
        return [lindex $sums end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set i0 [expr {$sign * [lindex $current $i]}]
    set i1 [expr {$sign * [lindex $current $i+1]}]
    set value [expr {$i0 + ($i1 - $i0) * ($time - $t0) / ($t1 - $t0)}]
    lassign [piece $t0 $i0 $time $value] f b
    lassign [lindex $sums $i] forward backward
    return [list [expr {$forward + $f}] [expr {$backward + $b}]]
}

proc charges {times current sign sums start stop} {
    lassign [charge_at $times $current $sign $sums $start] f0 b0
    lassign [charge_at $times $current $sign $sums $stop] f1 b1
    return [list [expr {$f1 - $f0}] [expr {$b1 - $b0}]]
}

if {[llength $argv] < 4 || [llength $argv] % 2} {
    puts stderr "usage: backward.tcl DECK RAW CKG CLK ?-prefix TEXT? ?-from SECONDS? ?-first N? ?-switches N?"
    exit 2
}
if {[catch {main {*}[lrange $argv 0 3] [lrange $argv 4 end]} message]} {
    puts stderr "backward: $message"
    exit 1
}
