#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post.tcl   figures of a top-level run from its waveform
# ----------------------------------------------------------------------------
#
# Usage: tclsh benches/post.tcl startup|regulation
# Reads the deck and waveform that signoff left in $SIGNOFF_DIR.

set bench [lindex $argv 0]
set folder $env(SIGNOFF_DIR)
set deck [file join $folder run.sp]
set raw [file join $folder wave.raw]
set tools [file join [file dirname [file dirname [file normalize [info script]]]] tools]

proc run {command} {
    if {[catch {exec {*}$command 2>@1} output]} {
        puts stderr $output
        exit 1
    }
    puts $output
    return $output
}

cd $folder
switch -- $bench {
    startup {
        # Settling against the mean of the last 350 ns, then the first
        # running cycles and the stress of the whole run from 0 V
        run [list tclsh [file join $tools vneg.tcl] startup $deck $raw -final 350n]
        run [list tclsh [file join $tools stress.tcl] $deck $raw]
        run [list tclsh [file join $tools backward.tcl] $deck $raw xdut.ckg clk -first 20]
    }
    regulation {
        # Whole PFM periods from the first firing after 0.1 us; stress and
        # backward charge over the same window. At 1 mA the burst that
        # catches up the droop from enable starts before 0.1 us.
        set output [run [list tclsh [file join $tools vneg.tcl] regulation $deck $raw -from 0.1u -periods 2]]
        if {![regexp {window_start_s (\S+)} $output -> start]} {
            puts stderr "post: the regulation window has no start"
            exit 1
        }
        run [list tclsh [file join $tools stress.tcl] $deck $raw -from $start]
        run [list tclsh [file join $tools backward.tcl] $deck $raw xdut.ckg clk -from $start]
    }
    default {
        puts stderr "post: unknown bench $bench"
        exit 2
    }
}
