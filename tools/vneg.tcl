#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# vneg.tcl   VNEG accuracy, ripple, efficiency and settling
# ----------------------------------------------------------------------------
#
# Usage: tclsh tools/vneg.tcl regulation DECK RAW ?options?
#        tclsh tools/vneg.tcl startup DECK RAW ?options?
#   -from SECONDS    regulation: no window starts earlier
#   -skip N          regulation: firings after -from to leave out (0)
#   -periods N       regulation: whole PFM periods the window must hold (1)
#   -target VOLTS    regulation voltage (-6.0)
#   -band PERCENT    startup: settling band around the final value (2)
#   -final SECONDS   startup: length of each of the two final windows (400n)
#
# A regulation window runs from one firing to a later firing. A firing is a
# CKG pulse after at least one skipped clock period, so both ends sit at the
# same point of the PFM cycle. The efficiency counts the change of the
# energy stored in the reservoir (the MIMs from VNEG to ground) over the
# window as output. The final value of a start-up is the mean over the
# whole PFM periods of its last window, and start-up time is the last exit
# of the one-period average of VNEG from the band around it.

source [file join [file dirname [info script]] pumpmeas.tcl]

namespace eval vneg {
    variable names {vneg vneg ckg xdut.ckg clk clk en en
        vddh vddh vddl vddl supply_high i(vvddh) supply_low i(vvddl) load i(vload)}
}

proc vneg::option_values {options defaults} {
    set values $defaults
    foreach {option value} $options {
        set key [string range $option 1 end]
        if {![dict exists $defaults $key]} {
            pumpmeas::fail "unknown option $option"
        }
        dict set values $key [pumpmeas::number $value $option]
    }
    return $values
}

# Columns of the named signals as lists: dict name -> values, with time.
proc vneg::signals {deck raw wanted} {
    variable names
    set header [pumpmeas::raw_header $raw]
    pumpmeas::require_complete $header $deck
    set vectors {}
    foreach name $wanted {
        lappend vectors [pumpmeas::normalise_vector [dict get $names $name] voltage]
    }
    set columns [pumpmeas::raw_columns $header $vectors]
    set result [dict create time {}]
    foreach name $wanted {
        dict set result $name {}
    }
    pumpmeas::raw_rows $header $columns row {
        dict lappend result time [lindex $row 0]
        foreach name $wanted value [lrange $row 1 end] {
            dict lappend result $name $value
        }
    }
    return $result
}

# Running integral of values over times (trapezoids), one entry per point.
proc vneg::running_integral {times values} {
    set sum 0.0
    set sums [list 0.0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend sums $sum
    }
    return $sums
}

# Linear interpolation of values (or running sums) at a time.
proc vneg::value_at {times values time} {
    set i [lsearch -sorted -real -bisect $times $time]
    if {$i < 0} {
        return [lindex $values 0]
    }
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Capacitance from VNEG to ground in the simulated netlist.
proc vneg::reservoir {deck} {
    variable names
    set net [string tolower [dict get $names vneg]]
    set total 0.0
    foreach device [pumpmeas::flatten [pumpmeas::read_netlist $deck]] {
        lassign $device kind path model nets
        set plates [lsort [lmap node $nets {pumpmeas::canonical $node}]]
        if {$kind eq "mim" && $plates eq [lsort [list $net 0]]} {
            set total [expr {$total + [pumpmeas::mim_farads $device]}]
        }
    }
    if {$total <= 0} {
        pumpmeas::fail "netlist $deck has no MIM from $net to ground"
    }
    return $total
}

# CKG pulses that follow at least one skipped clock period.
proc vneg::firings {times clock gated} {
    set period [pumpmeas::median_spacing [pumpmeas::rising_edges $times $clock]]
    set result {}
    set previous [lindex $times 0]
    foreach pulse [pumpmeas::rising_edges $times $gated [pumpmeas::levels $clock]] {
        if {$pulse - $previous > 1.5 * $period} {
            lappend result $pulse
        }
        set previous $pulse
    }
    return $result
}

# Mean of values over the whole PFM periods between from and to, as
# {mean start stop periods}; fails with fewer than one period.
proc vneg::period_mean {times sums firings from to what} {
    set inside {}
    foreach firing $firings {
        if {$firing >= $from && $firing <= $to} {
            lappend inside $firing
        }
    }
    if {[llength $inside] < 2} {
        pumpmeas::fail [format "%s holds no whole PFM period between %.4g and %.4g s" $what $from $to]
    }
    set start [lindex $inside 0]
    set stop [lindex $inside end]
    set mean [expr {([value_at $times $sums $stop] - [value_at $times $sums $start]) / ($stop - $start)}]
    return [list $mean $start $stop [expr {[llength $inside] - 1}]]
}

# ----------------------------------------------------------------------------
# Regulation window
# ----------------------------------------------------------------------------

proc vneg::regulation {deck raw options} {
    set settings [option_values $options {from 0 skip 0 periods 1 target -6.0}]
    set capacitance [reservoir $deck]
    set data [signals $deck $raw {vneg ckg clk vddh vddl supply_high supply_low load}]
    set times [dict get $data time]

    # Firings after -from, less the first -skip of them
    set firings {}
    foreach firing [firings $times [dict get $data clk] [dict get $data ckg]] {
        if {$firing >= [dict get $settings from]} {
            lappend firings $firing
        }
    }
    set firings [lrange $firings [expr {int([dict get $settings skip])}] end]
    set periods [expr {[llength $firings] - 1}]
    if {$periods < [dict get $settings periods]} {
        pumpmeas::fail "the run holds [expr {max($periods, 0)}] whole PFM period(s) after [dict get $settings from] s, not [dict get $settings periods]"
    }
    set start [lindex $firings 0]
    set stop [lindex $firings end]
    set span [expr {$stop - $start}]

    # Mean and ripple
    set voltage [dict get $data vneg]
    set sums [running_integral $times $voltage]
    set mean [expr {([value_at $times $sums $stop] - [value_at $times $sums $start]) / $span}]
    set high -1e9
    set low 1e9
    foreach time $times value $voltage {
        if {$time >= $start && $time <= $stop} {
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
        }
    }

    # Energies at the pins
    set input {}
    set output {}
    foreach vh [dict get $data vddh] ih [dict get $data supply_high] vl [dict get $data vddl] il [dict get $data supply_low] \
            vn $voltage in [dict get $data load] {
        lappend input [expr {-$vh * $ih - $vl * $il}]
        lappend output [expr {$vn * $in}]
    }
    set input_sums [running_integral $times $input]
    set output_sums [running_integral $times $output]
    set energy_in [expr {[value_at $times $input_sums $stop] - [value_at $times $input_sums $start]}]
    set energy_load [expr {[value_at $times $output_sums $stop] - [value_at $times $output_sums $start]}]
    set v_start [value_at $times $voltage $start]
    set v_stop [value_at $times $voltage $stop]
    set stored [expr {0.5 * $capacitance * ($v_stop * $v_stop - $v_start * $v_start)}]
    if {$energy_in <= 0} {
        pumpmeas::fail "the supplies delivered no energy in the window"
    }

    puts [format "window from %.4g s to %.4g s, %d PFM period(s), reservoir %.4g F, stored energy change %.4g J" \
        $start $stop $periods $capacitance $stored]
    puts [format "vneg_mean_v = %.6g" $mean]
    puts [format "vneg_error_pct = %.6g" [expr {100.0 * ($mean / [dict get $settings target] - 1.0)}]]
    puts [format "ripple_mv = %.6g" [expr {1000.0 * ($high - $low)}]]
    puts [format "efficiency_pct = %.6g" [expr {100.0 * ($energy_load + $stored) / $energy_in}]]
    puts "window_start_s $start"
}

# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

proc vneg::startup {deck raw options} {
    set settings [option_values $options {band 2 final 400e-9 target -6.0}]
    set data [signals $deck $raw {vneg ckg clk en}]
    set times [dict get $data time]
    set end [lindex $times end]
    set clock [dict get $data clk]
    set period [pumpmeas::median_spacing [pumpmeas::rising_edges $times $clock]]
    set enable [lindex [pumpmeas::rising_edges $times [dict get $data en] [pumpmeas::levels $clock]] 0]
    if {$enable eq ""} {
        pumpmeas::fail "EN never rises"
    }

    # Final value over whole PFM periods. VNEG has stopped moving when the
    # window before agrees within the band, because at fast the regulated
    # mean wanders by about 1.5 % over a few hundred nanoseconds.
    set sums [running_integral $times [dict get $data vneg]]
    set length [dict get $settings final]
    if {$end - 2 * $length <= $enable} {
        pumpmeas::fail "the run is too short for two final windows of $length s after enable"
    }
    set firings [firings $times $clock [dict get $data ckg]]
    set final [lindex [period_mean $times $sums $firings [expr {$end - $length}] $end "the last window"] 0]
    set before [lindex [period_mean $times $sums $firings [expr {$end - 2 * $length}] [expr {$end - $length}] "the window before it"] 0]
    set drift [expr {abs($final - $before) / max(abs($final), 1e-3)}]
    if {$drift > [dict get $settings band] / 100.0} {
        pumpmeas::fail [format "VNEG still moves at the end of the run (%.3g V, then %.3g V)" $before $final]
    }

    # Last exit of the one-period average from the band
    set band [expr {abs($final) * [dict get $settings band] / 100.0}]
    set exit ""
    set previous_time ""
    set previous_error ""
    foreach time $times {
        if {$time < $enable + $period} {
            continue
        }
        set average [expr {([value_at $times $sums $time] - [value_at $times $sums [expr {$time - $period}]]) / $period}]
        set error [expr {abs($average - $final) - $band}]
        if {$previous_error ne "" && $previous_error > 0 && $error <= 0} {
            set exit [expr {$previous_time + $previous_error * ($time - $previous_time) / ($previous_error - $error)}]
        } elseif {$error > 0} {
            set exit ""
        }
        set previous_time $time
        set previous_error $error
    }
    if {$exit eq ""} {
        pumpmeas::fail "the one-period average of VNEG never settles inside the band"
    }

    puts [format "enable at %.4g s, final VNEG %.5g V, settled at %.4g s" $enable $final $exit]
    puts [format "startup_us = %.6g" [expr {1e6 * ($exit - $enable)}]]
    puts [format "vneg_error_pct = %.6g" [expr {100.0 * ($final / [dict get $settings target] - 1.0)}]]
}

if {[llength $argv] < 3 || [llength $argv] % 2 == 0 || [lindex $argv 0] ni {regulation startup}} {
    puts stderr "usage: vneg.tcl regulation|startup DECK RAW ?-option value ...?"
    exit 2
}
if {[catch {vneg::[lindex $argv 0] [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]} {
    puts stderr "vneg: $message"
    exit 1
}
