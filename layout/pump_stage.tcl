# ----------------------------------------------------------------------------
# pump_stage.tcl   drawn four-phase pump stage, sky130 Magic
# ----------------------------------------------------------------------------

# Device sizes and counts
set main_w        150     ;# MN1 to MN6 total width (um)
set main_nf       6
set main_l        0.5
set body_w        10      ;# body switches, one finger
set body_l        0.5
set pump_unit     29.5    ;# C_P unit side (um)
set pump_columns  4
set pump_rows     4
set aux_unit      30      ;# C_aux, one unit

# Wiring and spacing (um)
set lead_w        2.0     ;# m2 source and drain collectors
set dnw_space     6.3     ;# between deep n-wells
set cap_gap       3.0     ;# between the two C_P arrays
set out           build/layout

# The generator centres a device on its bounding box. With the gate contact
# drawn at the top only, the diffusion then sits this far below the origin.
set contact_shift 0.155

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contact cut region with its own inset inside a metal overlap
proc cut {layer x1 y1 x2 y2 {inset 0.1}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Place a kit device with its own origin (the diffusion centre) at x, y, and
# return its instance name and bounding box in um
proc device {type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type probe {*}$args
    select cell probe
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    set name [instance list self]
    set bounds {}
    foreach value [box values] {lappend bounds [expr {$value / 200.0}]}
    select clear
    return [list $name $def {*}$bounds]
}

proc remove {name} {
    select cell $name
    delete
    select clear
}

# Tap ring outside the rectangle x1 y1 x2 y2, band width w
proc ring {diff contact x1 y1 x2 y2 w} {
    set sides [list \
        [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]] \
        [list [expr {$x1 - $w}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + $w}] $y2]]
    foreach side $sides {
        rect $diff {*}$side
        rect li {*}$side
        rect m1 {*}$side
    }
    foreach side $sides {
        lassign $side a b c d
        cut $contact $a $b $c $d 0.2
        cut mcon $a $b $c $d 0.2
    }
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

# Stale views would be read back in place of a fresh cell
file delete -force $out
file mkdir $out
cd $out
snap internal
load pump_stage
cellname delete (UNNAMED)

# ----------------------------------------------------------------------------
# Tub outline, shared by all six tubs
# ----------------------------------------------------------------------------

set finger_w      [expr {double($main_w) / $main_nf}]
set pitch_main    [expr {$main_l + 0.29}]
set pitch_body    [expr {$body_l + 0.29}]
set half          [expr {$finger_w / 2.0}]

set edge          [expr {$main_nf / 2.0 * $pitch_main + 0.3}]
set collector_in  [expr {$edge + 0.5}]
set collector_out [expr {$collector_in + $lead_w}]
set switch_y      [expr {-$half - 2.0 - $body_w / 2.0}]
set switch_bottom [expr {$switch_y - $body_w / 2.0}]

# p+ ring inside, then n-well ring, then deep n-well edge 0.4 inside the
# n-well's outer edge
set ring_x        [expr {$collector_out + 0.8}]
set ring_bottom   [expr {$switch_bottom - 3.3}]
set ring_top      [expr {$half + 1.5}]
set well_x        [expr {$ring_x + 1.4}]
set well_bottom   [expr {$ring_bottom - 1.4}]
set well_top      [expr {$ring_top + 1.4}]
set tub_half      [expr {$well_x + 2.6}]
set tub_bottom    [expr {$well_bottom - 2.6}]
set tub_top       [expr {$well_top + 2.6}]
set tub_pitch     [expr {2.0 * ($tub_half - 0.4) + $dnw_space}]

# ----------------------------------------------------------------------------
# Channel above the tubs: m3 bands, bottom and top
# ----------------------------------------------------------------------------

set channel [expr {$tub_top + 2.0}]
foreach {name low high} {VOUT 0 4  VIN 5 9  N 10 14  G 15 17  X1 18 20  X2 21 23} {
    set band($name) [list [expr {$channel + $low}] [expr {$channel + $high}]]
}
set lead_top [lindex $band(X2) 1]

# Lead from y0 up to the channel, m2, with via2 onto each named band
proc lead {x1 x2 y0 bands} {
    global band lead_top
    rect m2 $x1 $y0 $x2 $lead_top
    foreach name $bands {
        lassign $band($name) b1 b2
        cut via2 $x1 $b1 $x2 $b2 0.15
    }
}

# ----------------------------------------------------------------------------
# One tub: main NMOS, two body switches, p+ ring, n-well ring, deep n-well
# ----------------------------------------------------------------------------

# The tub is mirrored about its centre when sx is -1. Each lead gets a via2
# onto the channel bands in its list, and the body name labels the p+ ring.
proc tub {cx sx drain_bands gate_bands source_bands body} {
    foreach name {main_nf main_l body_w body_l finger_w pitch_main pitch_body
            contact_shift half edge collector_in collector_out switch_y
            switch_bottom ring_x ring_bottom ring_top well_x well_bottom
            well_top tub_half tub_bottom tub_top} {
        upvar #0 $name $name
    }
    set X [list apply {{cx sx x} {expr {$cx + $sx * $x}}} $cx $sx]

    device sky130_fd_pr__nfet_g5v0d10v5 $cx $contact_shift w $finger_w l $main_l \
        nf $main_nf guard 0 topc 1 botc 0

    # source and drain stripes, m1 widened for via1
    set stripes {}
    for {set i 0} {$i <= $main_nf} {incr i} {
        set x [expr {($i - $main_nf / 2.0) * $pitch_main}]
        lappend stripes $x
        rect m1 [{*}$X [expr {$x - 0.16}]] [expr {-$half}] \
            [{*}$X [expr {$x + 0.16}]] $half
    }

    # gate bar over the top poly contacts
    set gate_x [expr {($main_nf - 1) / 2.0 * $pitch_main + 0.23}]
    set g0 [expr {$half + 0.16}]
    set g1 [expr {$half + 0.80}]
    rect m1 [{*}$X -$gate_x] $g0 [{*}$X $gate_x] $g1
    rect m2 [{*}$X -$gate_x] $g0 [{*}$X $gate_x] $g1
    cut via1 [{*}$X -$gate_x] $g0 [{*}$X $gate_x] $g1 0.06

    # comb of m2 bars, even bars to the source collector
    set bars 6
    set bar_pitch [expr {(2.0 * $half - 0.3) / $bars}]
    for {set k 0} {$k < $bars} {incr k} {
        set y1 [expr {-$half + $k * $bar_pitch}]
        set y2 [expr {$y1 + $bar_pitch - 0.5}]
        if {$k % 2 == 0} {
            rect m2 [{*}$X -$collector_out] $y1 [{*}$X $edge] $y2
            set first 0
        } else {
            rect m2 [{*}$X -$edge] $y1 [{*}$X $collector_out] $y2
            set first 1
        }
        for {set i $first} {$i <= $main_nf} {incr i 2} {
            set x [lindex $stripes $i]
            cut via1 [{*}$X [expr {$x - 0.16}]] $y1 [{*}$X [expr {$x + 0.16}]] $y2 0.03
        }
    }

    # body switches below, the left one gated by the source and the right
    # one by the drain
    set xsw 1.6
    foreach side {-1 1} {
        device sky130_fd_pr__nfet_g5v0d10v5 [{*}$X [expr {$side * $xsw}]] \
            [expr {$switch_y + $contact_shift}] \
            w $body_w l $body_l nf 1 guard 0 topc 1 botc 0
        foreach s {-1 1} {
            set x [expr {$side * $xsw + $s * $pitch_body / 2.0}]
            rect m1 [{*}$X [expr {$x - 0.16}]] $switch_bottom \
                [{*}$X [expr {$x + 0.16}]] [expr {$switch_bottom + $body_w}]
        }
        set p0 [expr {$switch_bottom + $body_w + 0.16}]
        set p1 [expr {$p0 + 0.59}]
        set pad [expr {$side * ($xsw - 0.23)}]
        rect m1 [{*}$X $pad] $p0 [{*}$X [expr {$side * ($collector_out - 0.2)}]] $p1
        cut via1 [{*}$X [expr {$side * ($collector_out - 0.3)}]] $p0 \
            [{*}$X [expr {$side * ($collector_in + 0.3)}]] $p1 0.03
    }
    set inner [expr {$xsw - $pitch_body / 2.0}]
    set outer [expr {$xsw + $pitch_body / 2.0}]

    # left inner stripe to the drain bus, right inner stripe to the source bus
    set drain_bus  [list [expr {$switch_bottom - 1.1}] [expr {$switch_bottom - 0.5}]]
    set source_bus [list [expr {$switch_bottom - 2.3}] [expr {$switch_bottom - 1.7}]]
    lassign $drain_bus d1 d2
    lassign $source_bus s1 s2
    rect m1 [{*}$X [expr {-$inner - 0.2}]] $switch_bottom [{*}$X [expr {-$inner + 0.2}]] $d1
    rect m2 [{*}$X [expr {-$inner - 0.3}]] $d1 [{*}$X $collector_out] $d2
    cut via1 [{*}$X [expr {-$inner - 0.2}]] $d1 [{*}$X [expr {-$inner + 0.2}]] $d2 0.03
    rect m1 [{*}$X [expr {$inner - 0.2}]] $switch_bottom [{*}$X [expr {$inner + 0.2}]] $s1
    rect m2 [{*}$X -$collector_out] $s1 [{*}$X [expr {$inner + 0.3}]] $s2
    cut via1 [{*}$X [expr {$inner - 0.2}]] $s1 [{*}$X [expr {$inner + 0.2}]] $s2 0.03

    # outer stripes to the p+ ring
    foreach s {-1 1} {
        rect m1 [{*}$X [expr {$s * $outer - 0.2}]] $switch_bottom \
            [{*}$X [expr {$s * $outer + 0.2}]] $ring_bottom
    }

    # collectors and leads
    lead [{*}$X -$collector_out] [{*}$X -$collector_in] $s1 $source_bands
    lead [{*}$X $collector_in] [{*}$X $collector_out] $d1 $drain_bands
    lead [{*}$X -1.0] [{*}$X 1.0] $g0 $gate_bands

    # p+ ring on the body
    ring mvpsd mvpsc [expr {$cx - $ring_x}] $ring_bottom [expr {$cx + $ring_x}] $ring_top 0.8
    pin $body m1 [expr {$cx - $ring_x - 0.8}] 0 [expr {$cx - $ring_x}] 0.8

    # n-well ring with n+ tap, on the deep n-well
    rect nwell [expr {$cx - $tub_half}] $tub_bottom [expr {$cx + $tub_half}] $well_bottom
    rect nwell [expr {$cx - $tub_half}] $well_top [expr {$cx + $tub_half}] $tub_top
    rect nwell [expr {$cx - $tub_half}] $well_bottom [expr {$cx - $well_x}] $well_top
    rect nwell [expr {$cx + $well_x}] $well_bottom [expr {$cx + $tub_half}] $well_top
    ring mvnsd mvnsc [expr {$cx - $well_x - 0.7}] [expr {$well_bottom - 0.7}] \
        [expr {$cx + $well_x + 0.7}] [expr {$well_top + 0.7}] 1.2
    rect dnwell [expr {$cx - $tub_half + 0.4}] [expr {$tub_bottom + 0.4}] \
        [expr {$cx + $tub_half - 0.4}] [expr {$tub_top - 0.4}]
}

# ----------------------------------------------------------------------------
# Tubs, branch A at left and branch B mirrored at right
# ----------------------------------------------------------------------------

foreach {branch sx body_out body_in body_clamp} {
    A -1 BO1 BI1 BC1
    B  1 BO2 BI2 BC2
} {
    set x0 [expr {$sx * $tub_pitch / 2.0}]
    set x1 [expr {$x0 + $sx * $tub_pitch}]
    set x2 [expr {$x1 + $sx * $tub_pitch}]
    set cross [expr {$branch eq "A" ? "X1" : "X2"}]
    set taken [expr {$branch eq "A" ? "X2" : "X1"}]

    # output switch MN2 or MN1: drain on the node, source on VOUT
    tub $x0 [expr {-$sx}] [list N $cross] [list $taken] {VOUT} $body_out
    # input switch MN5 or MN4: drain on the node, source on VIN
    tub $x1 [expr {-$sx}] {N} {G} {VIN} $body_in
    # gate clamp MN3 or MN6: drain on the gate, source on the node
    tub $x2 [expr {-$sx}] {G} {VIN} {N} $body_clamp
}

# ----------------------------------------------------------------------------
# Capacitors and channel bands
# ----------------------------------------------------------------------------

set tub_edge [expr {2.5 * $tub_pitch + $tub_half}]

foreach {branch sx node gate plate aux} {
    A -1 N1 G1 PA AA
    B  1 N2 G2 PB AB
} {
    set m  [expr {-$sx}]
    set x0 [expr {$sx * $tub_pitch / 2.0}]
    set x1 [expr {$x0 + $sx * $tub_pitch}]
    set x2 [expr {$x1 + $sx * $tub_pitch}]

    # C_P: the node on the top plate, the plate on the m3 bottom plate.
    # A first placement at the origin gives the array's size.
    set args [list w $pump_unit l $pump_unit nx $pump_columns ny $pump_rows \
        bconnect 0 tconnect 1]
    lassign [device sky130_fd_pr__cap_mim_m3_1 0 0 {*}$args] name def bx1 by1 bx2 by2
    remove $name
    set cx [expr {$sx * ($cap_gap / 2.0) - ($sx < 0 ? $bx2 : $bx1)}]
    set cy [expr {$lead_top + 6.8 - $by1}]
    lassign [device sky130_fd_pr__cap_mim_m3_1 $cx $cy {*}$args] name def bx1 by1 bx2 by2
    rect m3 $bx1 $by1 $bx2 $by2

    # Teeth fill each column's foot up to its plate. The generator joins the
    # bottom row with a thin strip only, which leaves notches under met4.5a.
    rect m4 [expr {$bx1 + 0.4}] [expr {$by1 - 3.0}] [expr {$bx2 - 0.4}] [expr {$by1 + 0.1}]
    for {set k 0} {$k < $pump_columns} {incr k} {
        set tx [expr {$bx1 + 0.395 + $k * ($pump_unit + 3.06)}]
        rect m4 $tx $by1 [expr {$tx + $pump_unit - 0.39}] [expr {$by1 + 1.3}]
    }

    # node straps down to the N band
    foreach share {0.2 0.47 0.74} {
        set xc [expr {$sx * $share * $tub_edge}]
        rect m4 [expr {$xc - 3}] [lindex $band(N) 0] [expr {$xc + 3}] [expr {$by1 - 2.0}]
        cut via3 [expr {$xc - 3}] [lindex $band(N) 0] [expr {$xc + 3}] [lindex $band(N) 1] 0.15
    }
    set outer [expr {$sx < 0 ? $bx1 : $bx2}]
    rect m3 $outer [expr {$cy - 6}] [expr {$outer + $sx * 4.0}] [expr {$cy + 6}]
    pin $plate m3 $outer [expr {$cy - 6}] [expr {$outer + $sx * 4.0}] [expr {$cy + 6}]

    # C_aux: the gate on the top plate
    set ax [expr {$sx * ($tub_edge + 20.0)}]
    lassign [device sky130_fd_pr__cap_mim_m3_1 $ax 0 w $aux_unit l $aux_unit nx 1 ny 1] \
        name def ax1 ay1 ax2 ay2
    rect m4 [expr {$ax - 3}] 0 [expr {$ax + 3}] [lindex $band(G) 1]
    cut via3 [expr {$ax - 3}] [lindex $band(G) 0] [expr {$ax + 3}] [lindex $band(G) 1] 0.15
    set aouter [expr {$sx < 0 ? $ax1 : $ax2}]
    rect m3 $aouter -3 [expr {$aouter + $sx * 4.0}] 3
    pin $aux m3 $aouter -3 [expr {$aouter + $sx * 4.0}] 3

    # Bands of this branch. The cross band carries the node to the far
    # branch's output switch gate.
    lassign $band(N) n1 n2
    rect m3 [expr {$x0 + $m * $collector_out}] $n1 [expr {$x2 - $m * $collector_out}] $n2
    pin $node m3 [expr {$x1 - 2}] $n1 [expr {$x1 + 2}] $n2
    lassign $band(G) g1 g2
    rect m3 [expr {$x1 + $m * 1.0}] $g1 [expr {$ax + $sx * 3.0}] $g2
    pin $gate m3 [expr {$x2 - 1}] $g1 [expr {$x2 + 1}] $g2
    lassign $band([expr {$branch eq "A" ? "X1" : "X2"}]) c1 c2
    rect m3 [expr {$x0 + $m * $collector_in}] $c1 [expr {-$x0 - $sx * 1.0}] $c2
}

foreach net {VOUT VIN} {
    lassign $band($net) y1 y2
    rect m3 -$tub_edge $y1 $tub_edge $y2
    pin $net m3 -2 $y1 2 $y2
}

# deep n-well rings joined along the bottom
set dnw_end [expr {$tub_edge - $tub_half + $well_x + 1.9}]
set dnw_y1  [expr {$well_bottom - 1.9}]
set dnw_y2  [expr {$well_bottom - 0.7}]
rect m1 -$dnw_end $dnw_y1 $dnw_end $dnw_y2
pin DNW m1 -2 $dnw_y1 2 $dnw_y2

# ----------------------------------------------------------------------------
# Substrate ring and output
# ----------------------------------------------------------------------------

select top cell
lassign [box values] sx1 sy1 sx2 sy2
select clear
set margin 3.0
set sx1 [expr {$sx1 / 200.0 - $margin}]
set sy1 [expr {$sy1 / 200.0 - $margin}]
set sx2 [expr {$sx2 / 200.0 + $margin}]
set sy2 [expr {$sy2 / 200.0 + $margin}]
ring psd psc $sx1 $sy1 $sx2 $sy2 1.0
pin GND m1 $sx1 [expr {$sy1 - 1.0}] [expr {$sx1 + 4.0}] $sy1

select top cell
puts "pump_stage size [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 200.0}] x [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}] um"
select clear

writeall force
gds write pump_stage.gds
quit -noprompt
