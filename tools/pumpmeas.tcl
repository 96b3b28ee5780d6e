# ----------------------------------------------------------------------------
# pumpmeas.tcl   netlist, raw-file and pump topology readers
# ----------------------------------------------------------------------------

namespace eval pumpmeas {
    variable kit_model_path {/libs\.tech/}
}

proc pumpmeas::fail {message} {
    return -code error -errorcode PUMPMEAS $message
}

# ----------------------------------------------------------------------------
# SPICE netlist
# ----------------------------------------------------------------------------

# Logical lines of a deck, with .include files read in (never the kit's
# device models) and comments and continuations removed.
proc pumpmeas::deck_lines {path {parents {}}} {
    variable kit_model_path
    if {![file readable $path]} {
        fail "netlist $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[$;].*$} $line {} line
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set result {}
    set control 0
    foreach line $lines {
        set first [string tolower [lindex [split $line] 0]]
        if {$first eq ".control"} { set control 1 }
        if {$control} {
            if {$first eq ".endc"} { set control 0 }
            continue
        }
        if {[regexp -nocase {^\.inc\w*\s+['"]?([^'"\s]+)} $line -> name]} {
            if {[regexp $kit_model_path $name]} {
                continue
            }
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            if {$name ni $parents} {
                lappend result {*}[deck_lines $name [list {*}$parents $path]]
            }
            continue
        }
        lappend result $line
    }
    return $result
}

# Splits an element line into its nodes and its model or subcircuit name.
proc pumpmeas::element_words {line} {
    set words {}
    foreach word [regexp -all -inline {(?:'[^']*'|"[^"]*"|\{[^\}]*\}|\S)+} [regsub -all {\s*=\s*} $line =]] {
        if {[string tolower $word] ni {params: /}} {
            lappend words $word
        }
    }
    set plain {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        set equal [string first = $word]
        if {$equal < 0} {
            lappend plain $word
        } else {
            dict set params [string range $word 0 [expr {$equal - 1}]] [string range $word [expr {$equal + 1}] end]
        }
    }
    return [list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end] $params]
}

# Reads subcircuits and top-level elements.
# Result: dict with subckts (name -> {ports elements}) and top (elements).
proc pumpmeas::read_netlist {path} {
    set subckts [dict create]
    set top {}
    set stack {}
    foreach line [deck_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0 && [string tolower $word] ne "params:"} {
                    lappend ports [string tolower $word]
                }
            }
            lappend stack [list [string tolower [lindex $words 1]] $ports {}]
            continue
        }
        if {$first eq ".ends"} {
            if {[llength $stack] == 0} {
                fail "netlist $path: .ends without .subckt"
            }
            lassign [lindex $stack end] name ports elements
            set stack [lrange $stack 0 end-1]
            dict set subckts $name [list $ports $elements]
            continue
        }
        if {[string index $first 0] eq "."} {
            continue
        }
        set element [element_words [string tolower $line]]
        if {[llength $stack]} {
            set frame [lindex $stack end]
            lset frame 2 [list {*}[lindex $frame 2] $element]
            lset stack end $frame
        } else {
            lappend top $element
        }
    }
    if {[llength $stack]} {
        fail "netlist $path: .subckt [lindex $stack end 0] has no .ends"
    }
    return [dict create subckts $subckts top $top]
}

# Flattens the netlist into kit devices with full node names as ngspice
# writes them (path.node, lower case). Each device: {kind path model nodes}
# where path is the instance path (xdut.xcore.x1.xm1).
proc pumpmeas::flatten {netlist} {
    set devices {}
    set subckts [dict get $netlist subckts]
    foreach element [dict get $netlist top] {
        _flatten_element $subckts $element "" {} devices 0
    }
    return $devices
}

proc pumpmeas::_net {prefix map node} {
    if {$node in {0 gnd}} {
        return $node
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return [expr {$prefix eq "" ? $node : "$prefix.$node"}]
}

proc pumpmeas::_flatten_element {subckts element prefix map devicesVar depth} {
    upvar 1 $devicesVar devices
    lassign $element name nodes model params
    set letter [string index $name 0]
    set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
    set nets {}
    foreach node $nodes {
        lappend nets [_net $prefix $map $node]
    }
    if {$letter eq "x" && [string match sky130_fd_pr__* $model]} {
        lappend devices [list [device_kind $model] $path $model $nets $params]
        return
    }
    if {$letter eq "x" && [dict exists $subckts $model]} {
        if {$depth > 50} {
            fail "netlist: subcircuit $model nests too deep"
        }
        lassign [dict get $subckts $model] ports elements
        if {[llength $ports] != [llength $nets]} {
            fail "netlist: $path has [llength $nets] nodes, $model has [llength $ports] ports"
        }
        set inner [dict create]
        foreach port $ports net $nets {
            dict set inner $port $net
        }
        foreach child $elements {
            _flatten_element $subckts $child $path $inner devices [expr {$depth + 1}]
        }
        return
    }
    if {$letter eq "x"} {
        fail "netlist: $path uses $model, which is neither a kit device nor a subcircuit of the netlist"
    }
    if {$letter eq "m"} {
        fail "netlist: $path is a bare MOS line; kit devices are subcircuits"
    }
    lappend devices [list other $path $model $nets $params]
}

proc pumpmeas::device_kind {model} {
    switch -regexp -- $model {
        {__[np]fet_}        { return mos }
        {__cap_mim}         { return mim }
        {__npn_|__pnp_}     { return bjt }
        {diode_pw2dn}       { return pw2dn }
        {diode_ps2dn}       { return ps2dn }
        {__diode_}          { return diode }
        {__res_}            { return res }
    }
    return other
}

# The MOS list: {path model d g s b}
proc pumpmeas::mos_devices {devices} {
    set result {}
    foreach device $devices {
        lassign $device kind path model nets params
        if {$kind eq "mos"} {
            if {[llength $nets] != 4} {
                fail "netlist: MOS $path has [llength $nets] terminals, not 4"
            }
            lappend result [list $path $model {*}$nets]
        }
    }
    return $result
}

# The ngspice name of a kit MOS's drain current.
proc pumpmeas::mos_current {path model} {
    return "i(@m.$path.m$model\[id\])"
}

# ----------------------------------------------------------------------------
# Pump topology
# ----------------------------------------------------------------------------

# Finds the main switches from their terminals alone, so that renamed
# devices of an extracted stage are still found. A pumping node carries a
# large MIM whose other plate is not ground; a chain node (stage input or
# output) is ground or carries large MIMs to ground only. A main switch
# joins a pumping node to a chain node. Direction comes from the chain
# order, counted from ground.
# Result: list of {path model node chain role} with role input or output.
proc pumpmeas::main_switches {devices {large 5e-12}} {
    # An extracted stage gives each MIM unit as its own device, so units
    # between the same two nets are added up first.
    set pairs [dict create]
    foreach device $devices {
        lassign $device kind path model nets params
        if {$kind eq "mim"} {
            set key [lsort [lmap node $nets {canonical $node}]]
            set value [mim_farads $device]
            if {[dict exists $pairs $key]} {
                set value [expr {$value + [dict get $pairs $key]}]
            }
            dict set pairs $key $value
        }
    }
    set coupled [dict create]
    set grounded [dict create]
    dict for {key value} $pairs {
        if {$value < $large} {
            continue
        }
        lassign $key top bottom
        foreach {net other} [list $top $bottom $bottom $top] {
            if {$other in {0 gnd}} {
                dict incr grounded $net
            } elseif {$net ni {0 gnd}} {
                dict incr coupled $net
            }
        }
    }
    set pumping {}
    dict for {net count} $coupled {
        if {![dict exists $grounded $net]} {
            lappend pumping $net
        }
    }
    if {[llength $pumping] == 0} {
        fail "topology: no pumping node (no large MIM between two non-ground nets)"
    }

    set candidates {}
    foreach mos [mos_devices $devices] {
        lassign $mos path model drain gate source body
        foreach {node chain} [list $drain $source $source $drain] {
            if {$node in $pumping && $chain ni $pumping
                    && ($chain in {0 gnd} || ([dict exists $grounded $chain] && ![dict exists $coupled $chain]))} {
                lappend candidates [list $path $model $node $chain $drain]
            }
        }
    }

    # Chain order from ground, through pumping nodes
    set links [dict create]
    foreach candidate $candidates {
        lassign $candidate path model node chain
        dict lappend links $node $chain
    }
    dict for {node chains} $links {
        if {[llength [lsort -unique $chains]] != 2} {
            dict unset links $node
        }
    }
    set depth [dict create 0 0 gnd 0]
    for {set round 0} {$round < [llength $pumping] + 2} {incr round} {
        dict for {node chains} $links {
            set known {}
            foreach chain $chains {
                if {[dict exists $depth $chain]} {
                    lappend known [dict get $depth $chain]
                }
            }
            if {[llength $known] == 0} {
                continue
            }
            set level [tcl::mathfunc::min {*}$known]
            foreach chain $chains {
                if {![dict exists $depth $chain]} {
                    dict set depth $chain [expr {$level + 1}]
                }
            }
        }
    }

    # A plate net also couples through a large MIM, but its driver reaches
    # ground alone, never two chain nodes, so it drops out here.
    set result {}
    foreach candidate $candidates {
        lassign $candidate path model node chain drain
        if {![dict exists $links $node]} {
            continue
        }
        set chains [lsort -unique [dict get $links $node]]
        foreach other $chains {
            if {![dict exists $depth $other]} {
                fail "topology: chain node $other is not reached from ground"
            }
        }
        set here [dict get $depth $chain]
        set there [dict get $depth [lindex [lsearch -inline -all -not -exact $chains $chain] 0]]
        if {$here == $there} {
            fail "topology: $path sits between chain nodes of equal rank"
        }
        set role [expr {$here < $there ? "input" : "output"}]
        lappend result [list $path $model $node $chain $role $drain]
    }
    return $result
}

# Fails unless every main switch has a vertical NPN on each of its two n+
# terminals: emitter on the terminal, base on the switch's body. Without
# them a run leaves out the collector current from VDDH.
proc pumpmeas::require_npns {devices switches} {
    set bodies [dict create]
    foreach mos [mos_devices $devices] {
        lassign $mos path model drain gate source body
        dict set bodies $path $body
    }
    set npns [dict create]
    foreach device $devices {
        lassign $device kind path model nets
        if {$kind eq "bjt" && [string match *npn* $model]} {
            lassign $nets collector base emitter
            dict set npns [list $base [canonical $emitter]] $path
        }
    }
    set missing {}
    foreach switch $switches {
        lassign $switch path model node chain
        set body [dict get $bodies $path]
        foreach terminal [list $node $chain] {
            if {![dict exists $npns [list $body [canonical $terminal]]]} {
                lappend missing "$path at $terminal"
            }
        }
    }
    if {[llength $missing]} {
        fail "netlist: [llength $missing] main-switch terminal(s) have no vertical NPN to their well: [lrange $missing 0 3]"
    }
}

proc pumpmeas::canonical {net} {
    return [expr {$net in {0 gnd} ? "0" : $net}]
}

# Value from the instance's W, L (um) and multipliers at 2 fF/um2. It only
# tells pumping capacitors from the rest, so the corner does not matter.
proc pumpmeas::mim_farads {device} {
    lassign $device kind path model nets params
    set value 2e-15
    foreach key {w l} {
        if {![dict exists $params $key]} {
            fail "netlist: MIM $path has no $key"
        }
        set size [number [dict get $params $key] "MIM $path $key"]
        if {$size < 1e-3} {
            set size [expr {$size * 1e6}]
        }
        set value [expr {$value * $size}]
    }
    # xschem writes the same count as MF and m, so only one is applied.
    foreach key {m mult mf} {
        if {[dict exists $params $key]} {
            set value [expr {$value * [number [dict get $params $key] "MIM $path $key"]}]
            break
        }
    }
    return $value
}

# A SPICE number with its scale suffix.
proc pumpmeas::number {word what} {
    set word [string trim [string tolower $word] {'"{}}]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*$} $word -> mantissa scale]} {
        fail "netlist: $what is '$word', not a number"
    }
    set factor [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18 {} 1} $scale]
    return [expr {$mantissa * $factor}]
}

# ----------------------------------------------------------------------------
# ngspice raw files
# ----------------------------------------------------------------------------

# Header of a raw file: dict with names (list), points, binary, offset.
proc pumpmeas::raw_header {path} {
    if {![file readable $path]} {
        fail "waveform $path cannot be read"
    }
    set handle [open $path rb]
    set names {}
    set points -1
    set count -1
    set binary -1
    set in_variables 0
    while {[gets $handle line] >= 0} {
        if {$in_variables} {
            if {[regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
                lappend names [normalise_vector $name $type]
                if {[llength $names] == $count} {
                    set in_variables 0
                }
                continue
            }
            set in_variables 0
        }
        switch -regexp -matchvar match -- $line {
            {^No\. Variables:\s*(\d+)} { set count [lindex $match 1] }
            {^No\. Points:\s*(\d+)}    { set points [lindex $match 1] }
            {^Flags:.*complex}         { close $handle; fail "waveform $path is complex, not a transient" }
            {^Variables:}              { set in_variables 1 }
            {^Binary:}                 { set binary 1; break }
            {^Values:}                 { set binary 0; break }
        }
    }
    set offset [tell $handle]
    close $handle
    if {$binary < 0 || $count <= 0 || $points < 0 || [llength $names] != $count} {
        fail "waveform $path has no complete ngspice raw header"
    }
    if {[lindex $names 0] ne "time"} {
        fail "waveform $path is not a transient (first vector [lindex $names 0])"
    }
    return [dict create names $names points $points binary $binary offset $offset path $path]
}

proc pumpmeas::normalise_vector {name type} {
    set name [string tolower $name]
    if {$type eq "voltage" && [regexp {^v\((.*)\)$} $name -> inner]} {
        return $inner
    }
    return $name
}

# Column index of each wanted vector; fails on any that is missing.
proc pumpmeas::raw_columns {header wanted} {
    set index [dict create]
    set position 0
    foreach name [dict get $header names] {
        dict set index $name $position
        incr position
    }
    set columns {}
    set missing {}
    foreach name $wanted {
        if {$name in {0 gnd}} {
            lappend columns -1
        } elseif {[dict exists $index $name]} {
            lappend columns [dict get $index $name]
        } else {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        set shown [lrange $missing 0 4]
        fail "waveform [dict get $header path] lacks [llength $missing] vector(s) that the measurement needs: $shown"
    }
    return $columns
}

# Calls script with the variable row set to the values of the given
# columns (time first, then each column; -1 gives 0 V) at each point in
# turn. Binary and ASCII raw files are read.
proc pumpmeas::raw_rows {header columns rowVar script} {
    upvar 1 $rowVar row
    set count [llength [dict get $header names]]
    set points [dict get $header points]
    set path [dict get $header path]
    if {$points == 0} {
        fail "waveform $path has no points"
    }
    set handle [open $path rb]
    seek $handle [dict get $header offset]
    set done 0
    if {[dict get $header binary]} {
        set size [expr {8 * $count}]
        set block 1024
        while {$done < $points} {
            set rows [expr {min($block, $points - $done)}]
            set data [read $handle [expr {$size * $rows}]]
            if {[string length $data] != $size * $rows} {
                close $handle
                fail "waveform $path is cut off after $done of $points points"
            }
            for {set r 0} {$r < $rows} {incr r} {
                set base [expr {$r * $size}]
                binary scan $data @${base}q time
                set row [list $time]
                foreach column $columns {
                    if {$column < 0} {
                        lappend row 0.0
                    } else {
                        binary scan $data @[expr {$base + 8 * $column}]q value
                        lappend row $value
                    }
                }
                uplevel 1 $script
            }
            incr done $rows
        }
    } else {
        set words [regexp -all -inline {\S+} [read $handle]]
        set position 0
        while {$done < $points} {
            if {$position + $count + 1 > [llength $words] || [lindex $words $position] ne $done} {
                close $handle
                fail "waveform $path: point $done is missing or garbled"
            }
            set values [lrange $words [expr {$position + 1}] [expr {$position + $count}]]
            set row [list [lindex $values 0]]
            foreach column $columns {
                lappend row [expr {$column < 0 ? 0.0 : [lindex $values $column]}]
            }
            foreach value $row {
                if {![string is double -strict $value]} {
                    close $handle
                    fail "waveform $path: point $done holds '$value'"
                }
            }
            uplevel 1 $script
            incr position [expr {$count + 1}]
            incr done
        }
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Logic edges
# ----------------------------------------------------------------------------

# Mid level of a logic waveform; fails on one that never toggles.
proc pumpmeas::levels {values} {
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    if {$high - $low < 0.5} {
        fail "clock swings only [format %.3g [expr {$high - $low}]] V"
    }
    return [expr {($high + $low) / 2.0}]
}

proc pumpmeas::rising_edges {times values {threshold {}}} {
    if {$threshold eq ""} {
        set threshold [levels $values]
    }
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $threshold && $value >= $threshold} {
            lappend edges [expr {$previous_time + ($threshold - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

proc pumpmeas::median_spacing {edges} {
    if {[llength $edges] < 2} {
        fail "fewer than two clock edges"
    }
    set spacing {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend spacing [expr {$b - $a}]
    }
    set spacing [lsort -real $spacing]
    return [lindex $spacing [expr {[llength $spacing] / 2}]]
}

# ----------------------------------------------------------------------------
# Run length
# ----------------------------------------------------------------------------

# Stop time of the deck's transient, from its .tran card or the tran command
# of its control block. A stop given as $&name is resolved by ngspice from
# the deck's .param and .csparam cards, so that it takes exactly the value
# that the run used.
proc pumpmeas::stop_time {deck} {
    if {![file readable $deck]} {
        fail "netlist $deck cannot be read"
    }
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set stop ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.?tran\s+(\S+)\s+(\S+)} $line -> step stop]} {
            break
        }
    }
    if {$stop eq ""} {
        fail "deck $deck has no transient analysis"
    }
    if {![regexp {^\$&(\w+)$} $stop -> name]} {
        return [number $stop "stop time of $deck"]
    }

    set cards {}
    set found 0
    foreach line [deck_lines $deck] {
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend cards $line
        } elseif {[regexp -nocase "^\\.csparam\\s+$name\\s*=" $line]} {
            lappend cards $line
            set found 1
        }
    }
    if {!$found} {
        fail "deck $deck sets its stop time from $name, which no .csparam card gives"
    }
    set folder [file join [pwd] stop.tmp.[pid]]
    file mkdir $folder
    set path [file join $folder stop.sp]
    set handle [open $path w]
    puts $handle "* stop time of $deck"
    puts $handle [join $cards \n]
    puts $handle ".control"
    puts $handle "echo \"stop_time = \$&$name\""
    puts $handle "quit"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    set status [catch {exec ngspice -b $path 2>@1} output]
    file delete -force $folder
    if {$status || ![regexp {stop_time = (\S+)} $output -> value] || ![string is double -strict $value]} {
        fail "ngspice could not evaluate the stop time $name of $deck: [string range $output 0 300]"
    }
    return $value
}

# Time of the last point of a raw file.
proc pumpmeas::raw_last_time {header} {
    set points [dict get $header points]
    set path [dict get $header path]
    if {$points == 0} {
        fail "waveform $path has no points"
    }
    if {[dict get $header binary]} {
        set size [expr {8 * [llength [dict get $header names]]}]
        set handle [open $path rb]
        seek $handle [expr {[dict get $header offset] + ($points - 1) * $size}]
        set data [read $handle 8]
        close $handle
        if {[string length $data] != 8} {
            fail "waveform $path is cut off before point [expr {$points - 1}]"
        }
        binary scan $data q last
        return $last
    }
    set last ""
    raw_rows $header {} row {
        set last [lindex $row 0]
    }
    return $last
}

# Fails unless the waveform reaches the deck's stop time, because a run that
# ended early holds only the part of the run that went well.
proc pumpmeas::require_complete {header deck} {
    set stop [stop_time $deck]
    set last [raw_last_time $header]
    if {$last < $stop * (1.0 - 1e-6)} {
        fail [format "waveform [dict get $header path] ends at %.4g s, before the deck's stop time of %.4g s" $last $stop]
    }
    return $stop
}
