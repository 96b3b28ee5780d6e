# ----------------------------------------------------------------------------
# waves.tcl   synthetic ngspice raw files with known answers
# ----------------------------------------------------------------------------

namespace eval waves {}

# Writes a raw file, ASCII or binary as ngspice does. Vectors: list of
# {name type values}; the first must be time.
proc waves::write_raw {path vectors {binary 0}} {
    set points [llength [lindex $vectors 0 2]]
    set handle [open $path w]
    puts $handle "Title: * synthetic test waveform"
    puts $handle "Date: none"
    puts $handle "Plotname: Transient Analysis"
    puts $handle "Flags: real"
    puts $handle "No. Variables: [llength $vectors]"
    puts $handle "No. Points: $points"
    puts $handle "Variables:"
    set index 0
    foreach vector $vectors {
        lassign $vector name type
        puts $handle "\t$index\t$name\t$type"
        incr index
    }
    if {$binary} {
        puts $handle "Binary:"
        fconfigure $handle -translation binary
        for {set p 0} {$p < $points} {incr p} {
            foreach vector $vectors {
                puts -nonewline $handle [binary format q [lindex $vector 2 $p]]
            }
        }
        close $handle
        return
    }
    puts $handle "Values:"
    for {set p 0} {$p < $points} {incr p} {
        set first 1
        foreach vector $vectors {
            set value [lindex $vector 2 $p]
            if {$first} {
                puts $handle " $p\t$value"
                set first 0
            } else {
                puts $handle "\t$value"
            }
        }
    }
    close $handle
}

# A triangle of the given charge (area) from start to start + width.
proc waves::triangle {time start width charge} {
    set middle [expr {$start + $width / 2.0}]
    set peak [expr {2.0 * $charge / $width}]
    if {$time <= $start || $time >= $start + $width} {
        return 0.0
    }
    return [expr {$peak * (1.0 - abs($time - $middle) / ($width / 2.0))}]
}

# Pump test waveform. Each drain current is written as ngspice writes it
# for a kit MOS, a magnitude, and its direction is set by the node voltages:
# a ladder that rises from the pump input to VNEG while forward charge
# flows, and falls while backward charge flows.
#   running    list of 0/1 per period (CKG pulses where 1)
#   order      forward_first or backward_first
#   backward   dict switch path -> backward charge of each running cycle,
#              one value for every cycle or a list by running cycle
#   idle       backward charge of every switch in idle periods
#   switches   list of the main switch paths
#   negate     1 turns every direction round
#   current_sign  -1 writes the magnitudes negative
proc waves::pump {path running order backward idle switches {negate 0} {current_sign 1} {binary 0}} {
    set period 25e-9
    set step 0.25e-9
    set forward 10e-12
    set ranks {0 0 s1n1 1 s1n2 1 x1 2 s2n1 3 s2n2 3 x2 4 s3n1 5 s3n2 5 vneg 6}
    set points [expr {round([llength $running] * $period / $step) + 1}]
    set times {}
    set clock {}
    set gated {}
    set polarity {}
    for {set p 0} {$p < $points} {incr p} {
        set time [expr {$p * $step}]
        set cycle [expr {int($time / $period + 1e-9)}]
        set phase [expr {$time - $cycle * $period}]
        set level [expr {$phase < 12.5e-9 ? 1.8 : 0.0}]
        set running_now [expr {[lindex $running $cycle] == 1}]
        if {$order eq "forward_first"} {
            set ahead [expr {$phase < 10e-9}]
        } else {
            set ahead [expr {$phase >= 5e-9}]
        }
        set sign [expr {$running_now && $ahead ? 1.0 : -1.0}]
        lappend times $time
        lappend clock $level
        lappend gated [expr {$running_now ? $level : 0.0}]
        lappend polarity [expr {$negate ? -$sign : $sign}]
    }
    set vectors [list [list time time $times] [list v(ckg) voltage $gated] [list v(clk) voltage $clock]]
    dict for {net rank} $ranks {
        if {$net ne "0"} {
            set values {}
            foreach sign $polarity {
                lappend values [expr {0.1 * $rank * $sign}]
            }
            lappend vectors [list v($net) voltage $values]
        }
    }
    foreach switch $switches {
        set values {}
        foreach time $times {
            set cycle [expr {int($time / $period + 1e-9)}]
            set start [expr {$cycle * $period}]
            set current 0.0
            if {[lindex $running $cycle] == 1} {
                set extra 0.0
                if {[dict exists $backward $switch]} {
                    set charges [dict get $backward $switch]
                    set nth [llength [lsearch -all [lrange $running 0 [expr {$cycle - 1}]] 1]]
                    set extra [expr {[llength $charges] == 1 ? $charges : [lindex [list {*}$charges 0.0] $nth]}]
                    if {$extra eq ""} {
                        set extra 0.0
                    }
                }
                if {$order eq "forward_first"} {
                    set current [expr {[triangle $time [expr {$start + 2e-9}] 5e-9 $forward] + [triangle $time [expr {$start + 15e-9}] 1e-9 $extra]}]
                } else {
                    set current [expr {[triangle $time [expr {$start + 10e-9}] 5e-9 $forward] + [triangle $time [expr {$start + 1e-9}] 1e-9 $extra]}]
                }
            } elseif {$cycle < [llength $running]} {
                set current [triangle $time [expr {$start + 15e-9}] 5e-9 $idle]
            }
            lappend values [expr {$current_sign * $current}]
        }
        lappend vectors [list "i(@m.$switch.msky130_fd_pr__nfet_g5v0d10v5\[id\])" current $values]
    }
    write_raw $path $vectors $binary
}

# Main switches of toy_pump.cir.
proc waves::toy_switches {} {
    set switches {}
    foreach stage {xs1 xs2 xs3} {
        foreach device {xm1 xm2 xm4 xm5} {
            lappend switches $stage.$device
        }
    }
    return $switches
}

# Well test waveform: dict net -> list of values on a 1 ns grid.
proc waves::wells {path nets {binary 0}} {
    set points [llength [lindex [dict values $nets] 0]]
    set times {}
    for {set p 0} {$p < $points} {incr p} {
        lappend times [expr {$p * 1e-9}]
    }
    set vectors [list [list time time $times]]
    dict for {net values} $nets {
        lappend vectors [list v($net) voltage $values]
    }
    write_raw $path $vectors $binary
}

# Level of a 40 MHz, 1.8 V clock that is high in the first half period.
proc waves::clock_at {time} {
    set cycle [expr {int($time / 25e-9 + 1e-9)}]
    return [expr {$time - $cycle * 25e-9 < 12.5e-9 - 1e-15 ? 1.8 : 0.0}]
}

# Regulation test waveform on a 0.25 ns grid. The clock runs at 40 MHz and
# CKG pulses in the first period of every eight (a 200 ns PFM period). VNEG
# is a triangle of 0.1 V amplitude about -6.0 V, lowest at each firing, with
# a linear drift of drift V/s. VDDH 3.3 V draws 5 mA, VDDL 1.8 V 0.1 mA, and
# the load draws 1 mA.
proc waves::regulation {path length drift {binary 0}} {
    set step 0.25e-9
    set points [expr {round($length / $step) + 1}]
    set columns {time v(clk) v(xdut.ckg) v(vneg) v(vddh) v(vddl) i(vvddh) i(vvddl) i(vload)}
    foreach name $columns {
        set values($name) {}
    }
    for {set p 0} {$p < $points} {incr p} {
        set time [expr {$p * $step}]
        set cycle [expr {int($time / 25e-9 + 1e-9)}]
        set clock [clock_at $time]
        set phase [expr {fmod($time + 1e-15, 200e-9)}]
        set triangle [expr {$phase < 100e-9 ? -1.0 + $phase / 50e-9 : 3.0 - $phase / 50e-9}]
        lappend values(time) $time
        lappend values(v(clk)) $clock
        lappend values(v(xdut.ckg)) [expr {$cycle % 8 == 0 ? $clock : 0.0}]
        lappend values(v(vneg)) [expr {-6.0 + 0.1 * $triangle + $drift * $time}]
        lappend values(v(vddh)) 3.3
        lappend values(v(vddl)) 1.8
        lappend values(i(vvddh)) -5e-3
        lappend values(i(vvddl)) -1e-4
        lappend values(i(vload)) -1e-3
    }
    set vectors {}
    foreach name $columns {
        set type [expr {$name eq "time" ? "time" : ([string match i(* $name] ? "current" : "voltage")}]
        lappend vectors [list $name $type $values($name)]
    }
    write_raw $path $vectors $binary
}

# Start-up test waveform on a 0.25 ns grid: EN rises at 20 ns, CKG pulses
# in every fourth period, and VNEG follows the piecewise-linear shape given
# as {time-after-enable volts ...}.
proc waves::startup {path length shape} {
    set step 0.25e-9
    set points [expr {round($length / $step) + 1}]
    set times {}
    set clock {}
    set gated {}
    set enable {}
    set vneg {}
    for {set p 0} {$p < $points} {incr p} {
        set time [expr {$p * $step}]
        lappend times $time
        lappend clock [clock_at $time]
        lappend gated [expr {int($time / 25e-9 + 1e-9) % 4 == 0 ? [clock_at $time] : 0.0}]
        lappend enable [expr {$time >= 20e-9 ? 1.8 : 0.0}]
        set after [expr {$time - 20e-9}]
        set value 0.0
        foreach {t0 v0} [lrange $shape 0 end-2] {t1 v1} [lrange $shape 2 end] {
            if {$t1 eq ""} {
                break
            }
            if {$after >= $t0 && $after <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($after - $t0) / ($t1 - $t0)}]
            }
        }
        if {$after > [lindex $shape end-1]} {
            set value [lindex $shape end]
        }
        lappend vneg $value
    }
    write_raw $path [list [list time time $times] [list v(clk) voltage $clock] [list v(xdut.ckg) voltage $gated] \
        [list v(en) voltage $enable] [list v(vneg) voltage $vneg]]
}
