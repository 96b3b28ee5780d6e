#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post.tcl   stress and backward charge after a top-level run
# ----------------------------------------------------------------------------
#
# Usage: tclsh benches/post.tcl startup|regulation
# Reads the deck and waveform that signoff left in $SIGNOFF_DIR.

set bench [lindex $argv 0]
set folder $env(SIGNOFF_DIR)
set deck [file join $folder run.sp]
set raw [file join $folder wave.raw]
set tools [file join [file dirname [file dirname [file normalize [info script]]]] tools]

switch -- $bench {
    startup {
        # First running cycles from enable; stress over the whole run
        set options {-first 20}
        set window {}
    }
    regulation {
        # Cycles and stress in the measurement window only: the first
        # 0.6 us settle the precharged state of the deck
        set window {-from 0.6u}
        set options $window
    }
    default {
        puts stderr "post: unknown bench $bench"
        exit 2
    }
}

cd $folder
foreach command [list \
        [list tclsh [file join $tools stress.tcl] $deck $raw {*}$window] \
        [list tclsh [file join $tools backward.tcl] $deck $raw xdut.ckg clk {*}$options]] {
    if {[catch {exec {*}$command 2>@1} output]} {
        puts stderr $output
        exit 1
    }
    puts $output
}
