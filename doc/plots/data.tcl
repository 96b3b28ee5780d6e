#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# data.tcl   CSV of VNEG from a transistor-level waveform
# ----------------------------------------------------------------------------
#
# Usage: tclsh doc/plots/data.tcl WAVE.raw OUT.csv FROM_US TO_US
# Writes time in microseconds and VNEG in volts, one row every 100 ps or less.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools pumpmeas.tcl]

lassign $argv raw output from_us to_us
if {$to_us eq ""} {
    puts stderr "usage: data.tcl WAVE.raw OUT.csv FROM_US TO_US"
    exit 2
}

set header [pumpmeas::raw_header $raw]
set columns [pumpmeas::raw_columns $header {vneg}]
set channel [open $output w]
puts $channel "time_us,vneg_v"
set last -1.0
set rows 0
pumpmeas::raw_rows $header $columns row {
    set time [expr {1e6 * [lindex $row 0]}]
    if {$time >= $from_us && $time <= $to_us && $time - $last >= 1e-4} {
        puts $channel [format "%.5f,%.5f" $time [lindex $row 1]]
        set last $time
        incr rows
    }
}
close $channel
if {$rows < 10} {
    puts stderr "data.tcl: only $rows points of $raw between $from_us and $to_us us"
    exit 1
}
