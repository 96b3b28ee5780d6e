#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# stress.tcl   MOS terminal stress and well junction bias
# ----------------------------------------------------------------------------
#
# Usage: tclsh tools/stress.tcl DECK RAW ?-prefix TEXT? ?-from SECONDS?
#
# DECK is the deck that was simulated (its .include files are read), RAW the
# ngspice raw file with every node voltage. -from leaves out the samples
# before a time (the settling of a precharged deck). Prints stress_v, the
# largest voltage between two terminals of any MOS; dnw_forward_v, the
# largest forward bias of a p-well or substrate to deep n-well junction; and
# junction_forward_v, the largest forward bias of an n+ junction of any NMOS,
# to its p-well inside a deep n-well or to the substrate. The two bias
# figures are negative when healthy. The waveform must reach the deck's
# stop time.

source [file join [file dirname [info script]] pumpmeas.tcl]

proc main {deck raw options} {
    set prefix ""
    set from ""
    foreach {option value} $options {
        switch -- $option {
            -prefix { set prefix $value }
            -from   { set from [pumpmeas::number $value "-from"] }
            default { pumpmeas::fail "unknown option $option" }
        }
    }
    set devices [pumpmeas::flatten [pumpmeas::read_netlist $deck]]
    set mos [pumpmeas::mos_devices $devices]
    if {[llength $mos] == 0} {
        pumpmeas::fail "netlist $deck holds no MOS"
    }

    # Wells from the well diodes
    set wells {}
    set isolated [dict create]
    # A p-well sits in a deep n-well where a pw2dn diode or the base of a
    # vertical NPN (collector on the deep n-well) is on it.
    foreach device $devices {
        lassign $device kind path model nets
        if {$kind in {pw2dn ps2dn}} {
            lassign $nets anode cathode
            lappend wells [list $path $anode $cathode]
            if {$kind eq "pw2dn"} {
                dict set isolated $anode 1
            }
        } elseif {$kind eq "bjt" && [string match *npn* $model]} {
            lassign $nets collector base
            lappend wells [list $path $base $collector]
            dict set isolated $base 1
        }
    }
    if {[llength $wells] == 0} {
        pumpmeas::fail "netlist $deck holds no deep n-well junction (pw2dn, ps2dn or vertical NPN)"
    }

    # Pairs to evaluate: each once, as {kind high low owner}
    set pairs [dict create]
    set inside 0
    foreach device $mos {
        lassign $device path model drain gate source body
        set terminals [list $drain $gate $source $body]
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set a [lindex $terminals $i]
                set b [lindex $terminals $j]
                if {$a ne $b} {
                    set key [lsort [list $a $b]]
                    if {![dict exists $pairs stress $key]} {
                        dict set pairs stress $key $path
                    }
                }
            }
        }
        # n+ to p-well inside a deep n-well, and n+ to the substrate
        if {[string match *nfet* $model] && ([dict exists $isolated $body] || $body in {0 gnd})} {
            foreach terminal [list $drain $source] {
                if {$terminal ne $body && ![dict exists $pairs junction [list $body $terminal]]} {
                    dict set pairs junction [list $body $terminal] $path
                }
            }
            if {$body ni {0 gnd}} {
                incr inside
            }
        }
    }
    foreach well $wells {
        lassign $well path anode cathode
        dict set pairs dnw [list $anode $cathode] $path
    }
    if {$inside == 0} {
        pumpmeas::fail "netlist $deck: no NMOS sits in a p-well with a deep n-well diode"
    }

    # Check every vector before ngspice reads them
    set header [pumpmeas::raw_header $raw]
    pumpmeas::require_complete $header $deck
    set nets {}
    dict for {kind entries} $pairs {
        foreach key [dict keys $entries] {
            lappend nets {*}$key
        }
    }
    pumpmeas::raw_columns $header [lsort -unique $nets]

    # Extremes in ngspice
    set script [list "set num_threads=1" "load [file normalize $raw]"]
    # Samples before -from are pushed out of reach of the extremes; at least
    # one sample must remain.
    if {$from ne ""} {
        lappend script "let early = 1e6 * (time lt $from)" "let late = vecmax(time)" \
            "if late < $from" "echo error: the waveform ends before $from s" "end"
        set mask_high " - early"
        set mask_low " + early"
    } else {
        set mask_high ""
        set mask_low ""
    }
    set names {}
    set index 0
    dict for {kind entries} $pairs {
        dict for {key owner} $entries {
            lassign $key high low
            set difference "[vector $high] - [vector $low]"
            lappend script "let m$index = vecmax($difference$mask_high)" \
                "let n$index = vecmin($difference$mask_low)" "print m$index n$index"
            lappend names [list $index $kind $high $low $owner]
            incr index
        }
    }
    set values [run_ngspice $script [expr {$index * 2}]]

    set best [dict create stress {-1e9 {}} junction {-1e9 {}} dnw {-1e9 {}}]
    foreach entry $names {
        lassign $entry index kind high low owner
        set most [dict get $values m$index]
        set least [dict get $values n$index]
        set figure [expr {$kind eq "stress" ? max(abs($most), abs($least)) : $most}]
        if {$figure > [lindex [dict get $best $kind] 0]} {
            dict set best $kind [list $figure "$owner ($high against $low)"]
        }
    }

    foreach {kind name} {stress stress_v dnw dnw_forward_v junction junction_forward_v} {
        lassign [dict get $best $kind] figure where
        puts "worst $name at $where"
        puts [format "%s%s = %.6g" $prefix $name $figure]
    }
}

proc vector {net} {
    return [expr {$net in {0 gnd} ? "0" : "v($net)"}]
}

# Runs a control script in ngspice and returns the printed values.
proc run_ngspice {script expected} {
    set folder [file join [pwd] stress.tmp.[pid]]
    file mkdir $folder
    set path [file join $folder extremes.sp]
    set handle [open $path w]
    puts $handle "* stress extremes"
    puts $handle ".control"
    puts $handle [join $script \n]
    puts $handle "quit"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        file delete -force $folder
        pumpmeas::fail "ngspice could not read the waveform: [string range $output 0 400]"
    }
    file delete -force $folder
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([mn]\d+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                pumpmeas::fail "ngspice printed $name as '$value'"
            }
            dict set values $name $value
        }
        if {[regexp -nocase {^\s*error|no such vector} $line]} {
            pumpmeas::fail "ngspice: [string trim $line]"
        }
    }
    if {[dict size $values] != $expected} {
        pumpmeas::fail "ngspice printed [dict size $values] of $expected extremes"
    }
    return $values
}

if {[llength $argv] < 2 || [llength $argv] % 2} {
    puts stderr "usage: stress.tcl DECK RAW ?-prefix TEXT? ?-from SECONDS?"
    exit 2
}
if {[catch {main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
    puts stderr "stress: $message"
    exit 1
}
