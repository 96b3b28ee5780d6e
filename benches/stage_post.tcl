#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# stage_post.tcl   stress and junction bias after a stage-bench run
# ----------------------------------------------------------------------------

# Same window as the deck's own figures
set folder $env(SIGNOFF_DIR)
set tools [file join [file dirname [file dirname [file normalize [info script]]]] tools]

cd $folder
set command [list tclsh [file join $tools stress.tcl] [file join $folder run.sp] \
    [file join $folder wave.raw] -from 105n]
if {[catch {exec {*}$command 2>@1} output]} {
    puts stderr $output
    exit 1
}
puts $output
