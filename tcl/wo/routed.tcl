# Routed netlist against the structural netlist

namespace eval wo::routed {
    # Cells that the flow may add, by what it adds them for
    variable added {
        buf_1 buffer buf_4 buffer
        tie_1 tie
        tap_1 tap fill_1 fill fill_2 fill fill_4 fill
    }

    # Level of each tie_1 output
    variable levels {HI 1 LO 0}

    # Differences named on the fail line
    variable shown 5

    # Wall-clock limit of the OpenROAD dump, in seconds
    variable limit 120

    # Kinds of difference, in the order in which they are reported
    variable kinds {instance added pin port buffer}
}

# Name with the backslash escapes of bus bits taken out (chain\[1\])
proc wo::routed::plain {name} {
    regsub -all {\\(.)} $name {\1}
}

# Tokens of a Verilog text, each {kind text line}, closed by an end token
proc wo::routed::tokens {text path} {
    set patterns {
        space {\A\s+}
        line_comment {\A//[^\n]*}
        block_comment {\A/\*.*?\*/}
        constant {\A[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+}
        word {\A[A-Za-z_][A-Za-z0-9_$]*}
        number {\A[0-9]+}
        symbol {\A[][(){}.,;:#]}
    }
    set tokens {}
    set line 1
    set at 0
    set length [string length $text]
    while {$at < $length} {
        set character [string index $text $at]
        if {$character eq "\\"} {
            regexp -start $at {\A\S*} $text name
            wo::fail "$path line $line: escaped identifier '$name' is not supported"
        }
        if {$character eq "`"} {
            regexp -start $at {\A\S*} $text name
            wo::fail "$path line $line: compiler directive '$name' is not supported"
        }
        set matched ""
        foreach {kind pattern} $patterns {
            if {[regexp -start $at $pattern $text matched]} {
                break
            }
        }
        if {$matched eq ""} {
            wo::fail "$path line $line: unexpected character '$character'"
        }
        if {$kind ni {space line_comment block_comment}} {
            lappend tokens [list $kind $matched $line]
        }
        incr line [regexp -all \n $matched]
        incr at [string length $matched]
    }
    lappend tokens [list end "the end of the file" $line]
}

# Structural netlist of one module: its ports in order with their
# directions, and its instances in order with their cell, line and pins.
# Nets are named as the dump names them (IN[0]).
proc wo::routed::read_netlist {path} {
    set tokens [tokens [wo::read_file $path] $path]
    set at 0

    # Take the next token, which must be of a kind or a given text
    set take {{what kind {text ""}} {
        upvar 1 tokens tokens at at path path
        lassign [lindex $tokens $at] found value line
        if {$found ne $kind || ($text ne "" && $value ne $text)} {
            wo::fail "$path line $line: expected $what, found '$value'"
        }
        incr at
        return $value
    }}
    set peek {{} {
        upvar 1 tokens tokens at at
        lindex $tokens $at 1
    }}

    # Read the module header
    apply $take "module" word module
    set design [apply $take "a module name" word]
    set header {}
    if {[apply $peek] eq "("} {
        incr at
        while {[apply $peek] ne ")"} {
            lappend header [apply $take "a port name" word]
            if {[apply $peek] ne ")"} {
                apply $take "',' or ')'" symbol ,
            }
        }
        incr at
    }
    apply $take "';'" symbol {;}

    # Read declarations and instances up to endmodule
    set declared [dict create]
    set instances [dict create]
    set references {}
    while 1 {
        lassign [lindex $tokens $at] kind value line
        if {$kind ne "word"} {
            wo::fail "$path line $line: expected a declaration or an instance, found '$value'"
        }
        if {$value eq "endmodule"} {
            incr at
            break
        }
        if {$value in {input output inout wire}} {
            incr at
            set range {}
            if {[apply $peek] eq "\["} {
                incr at
                set high [scan [apply $take "a number" number] %d]
                apply $take "':'" symbol :
                set low [scan [apply $take "a number" number] %d]
                apply $take "']'" symbol \]
                set range [list $high $low]
            }
            while 1 {
                set name [apply $take "a name" word]
                if {[dict exists $declared $name $value] || ($value ne "wire" && [dict exists $declared $name direction])} {
                    wo::fail "$path line $line: $name is declared twice"
                }
                if {$value eq "wire"} {
                    dict set declared $name wire $range
                } else {
                    dict set declared $name direction $value
                    dict set declared $name range $range
                }
                if {[apply $peek] ne ","} {
                    break
                }
                incr at
            }
            apply $take "',' or ';'" symbol {;}
            continue
        }
        if {$value in {module assign always initial reg parameter localparam}} {
            wo::fail "$path line $line: '$value' is not supported in a structural netlist"
        }

        # Read one instance with named connections
        set cell $value
        incr at
        if {[apply $peek] eq "#"} {
            wo::fail "$path line $line: parameters of instance of $cell are not supported"
        }
        set name [apply $take "an instance name" word]
        if {[dict exists $instances $name]} {
            wo::fail "$path line $line: instance $name appears twice"
        }
        apply $take "'('" symbol (
        set pins [dict create]
        while {[apply $peek] ne ")"} {
            apply $take "a named connection '.PIN(net)'" symbol .
            set pin [apply $take "a pin name" word]
            if {[dict exists $pins $pin]} {
                wo::fail "$path line $line: pin $pin of instance $name is connected twice"
            }
            apply $take "'('" symbol (
            set net ""
            lassign [lindex $tokens $at] kind value where
            if {$kind eq "constant"} {
                wo::fail "$path line $where: constant $value on $name/$pin is not supported, use a tie_1"
            }
            if {$value ne ")"} {
                set net [apply $take "a net name" word]
                set bit ""
                if {[apply $peek] eq "\["} {
                    incr at
                    set bit [scan [apply $take "a bit number" number] %d]
                    apply $take "']'" symbol \]
                }
                lappend references [list $net $bit $where]
                if {$bit ne ""} {
                    set net "$net\[$bit\]"
                }
            }
            apply $take "')'" symbol )
            dict set pins $pin $net
            if {[apply $peek] ne ")"} {
                apply $take "',' or ')'" symbol ,
            }
        }
        incr at
        apply $take "';'" symbol {;}
        dict set instances $name [dict create cell $cell line $line pins $pins]
    }
    lassign [lindex $tokens $at] kind value line
    if {$kind ne "end"} {
        wo::fail "$path line $line: '$value' after endmodule, only one module is supported"
    }

    # Check the ports against their declarations
    set ports [dict create]
    foreach name $header {
        if {![dict exists $declared $name direction]} {
            wo::fail "$path: port $name has no direction"
        }
        set direction [dict get $declared $name direction]
        set range [dict get $declared $name range]
        if {[dict exists $declared $name wire] && [dict get $declared $name wire] ne $range} {
            wo::fail "$path: port $name is declared as a wire of another width"
        }
        if {![llength $range]} {
            dict set ports $name $direction
            continue
        }
        lassign $range high low
        set step [expr {$high >= $low ? -1 : 1}]
        for {set bit $high} {$bit != $low + $step} {incr bit $step} {
            dict set ports "$name\[$bit\]" $direction
        }
    }
    dict for {name values} $declared {
        if {[dict exists $values direction] && $name ni $header} {
            wo::fail "$path: [dict get $values direction] $name is not in the port list of $design"
        }
    }

    # Check every bus bit and bus name against its declaration
    foreach reference $references {
        lassign $reference net bit line
        set range {}
        if {[dict exists $declared $net range]} {
            set range [dict get $declared $net range]
        } elseif {[dict exists $declared $net wire]} {
            set range [dict get $declared $net wire]
        }
        if {$bit eq "" && [llength $range]} {
            wo::fail "$path line $line: the whole bus $net is connected to one pin"
        }
        if {$bit ne ""} {
            if {![llength $range]} {
                wo::fail "$path line $line: $net\[$bit\] selects a bit of a net that is no bus"
            }
            lassign $range high low
            if {$bit < min($high, $low) || $bit > max($high, $low)} {
                wo::fail "$path line $line: $net\[$bit\] is outside $net\[$high:$low\]"
            }
        }
    }
    dict create path $path design $design ports $ports instances $instances
}

# Routed netlist from the text of block/wo_tile/dump_netlist.tcl
proc wo::routed::read_dump {path} {
    set text [wo::read_file $path]
    set design ""
    set instances [dict create]
    set ports [dict create]
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {$ended} {
            wo::fail "$path line $number: '$line' after the end line"
        }
        set fields [lmap field $fields {plain $field}]
        lassign $fields keyword first second third
        set shape [list $keyword [llength $fields]]
        if {$design eq "" && $shape ne {design 2}} {
            wo::fail "$path line $number: expected the design line, found '$line'"
        }
        switch -- $shape {
            {design 2} {
                if {$design ne ""} {
                    wo::fail "$path line $number: a second design line"
                }
                set design $first
            }
            {instance 3} {
                if {[dict exists $instances $first]} {
                    wo::fail "$path line $number: instance $first appears twice"
                }
                dict set instances $first [dict create master $second pins {}]
            }
            {pin 4} {
                if {![dict exists $instances $first]} {
                    wo::fail "$path line $number: pin of instance $first, which is not listed above it"
                }
                if {[dict exists $instances $first pins $second]} {
                    wo::fail "$path line $number: pin $first/$second appears twice"
                }
                dict set instances $first pins $second [expr {$third eq "-" ? "" : $third}]
            }
            {port 4} {
                if {$second ni {input output inout}} {
                    wo::fail "$path line $number: port $first has the direction '$second'"
                }
                if {[dict exists $ports $first]} {
                    wo::fail "$path line $number: port $first appears twice"
                }
                dict set ports $first [dict create direction $second net [expr {$third eq "-" ? "" : $third}]]
            }
            {end 1} {
                set ended 1
            }
            default {
                wo::fail "$path line $number: can't parse '$line'"
            }
        }
    }
    if {$design eq ""} {
        wo::fail "$path is empty"
    }
    if {!$ended} {
        wo::fail "$path has no end line, the dump is cut short"
    }
    dict create path $path design $design instances $instances ports $ports
}

# Pin directions of cells from the *.PININFO lines of their schematics
proc wo::routed::cells {names} {
    set directions {I input O output B inout}
    set cells [dict create]
    foreach cell [lsort -unique $names] {
        dict set cells $cell [concat {*}[lmap item [wo::cell::ports $cell] {
            lassign $item port direction
            list $port [dict get $directions $direction]
        }]]
    }
    return $cells
}

# Drivers and input pins of each net of one side. STRUCTURAL names the
# instances of the structural netlist.
proc wo::routed::graph {instances ports cells structural} {
    set drivers [dict create]
    set inputs [dict create]
    dict for {port values} $ports {
        lassign $values direction net
        if {$direction eq "input" && $net ne ""} {
            dict lappend drivers $net [list port $port]
        }
    }
    dict for {name values} $instances {
        lassign $values master pins
        foreach {pin net} $pins {
            set direction [expr {[dict exists $cells $master $pin] ? [dict get $cells $master $pin] : ""}]
            if {$direction eq "output" && $net ne ""} {
                dict lappend drivers $net [list pin $name $pin $master]
            } elseif {$direction eq "input"} {
                dict set inputs $name $pin $net
            }
        }
    }
    dict create drivers $drivers inputs $inputs structural $structural
}

# Net on the input of a buffer, or "" when it is open
proc wo::routed::buffer_input {graph name} {
    if {[dict exists $graph inputs $name A]} {
        return [dict get $graph inputs $name A]
    }
    return ""
}

# Root of a net and whether it could be found: the structural output pin
# (INSTANCE/PIN), input port or tie level that drives it, through every
# buffer that the flow added
proc wo::routed::root {graph net} {
    variable added
    variable levels
    set through {}
    while 1 {
        if {$net eq ""} {
            return {1 open}
        }
        set drivers [wo::lookup [dict get $graph drivers] $net]
        if {![llength $drivers]} {
            return [list 0 "undriven net $net"]
        }
        if {[llength $drivers] > 1} {
            set names [lmap driver $drivers {
                expr {[lindex $driver 0] eq "port" ? "port [lindex $driver 1]" : [join [lrange $driver 1 2] /]}
            }]
            return [list 0 "net $net with the drivers [join $names {, }]"]
        }
        lassign [lindex $drivers 0] kind name pin master
        if {$kind eq "port"} {
            return [list 1 $name]
        }
        if {$master eq "tie_1"} {
            return [list 1 "constant [dict get $levels $pin]"]
        }
        if {[dict exists [dict get $graph structural] $name] || [wo::lookup $added $master] ne "buffer"} {
            return [list 1 $name/$pin]
        }

        # Walk back through a buffer that the flow added
        if {$name in $through} {
            return [list 0 "a loop of the buffers [join $through {, }]"]
        }
        lappend through $name
        set net [buffer_input $graph $name]
        if {$net eq ""} {
            return [list 0 "the open input $name/A"]
        }
    }
}

# Compare a routed dump with the structural netlist. CELLS gives the pin
# directions of every cell of the netlist. The result holds the counts and
# every difference as {kind text}.
proc wo::routed::compare {netlist dump cells} {
    variable added
    variable kinds
    set path [dict get $netlist path]
    set structural [dict get $netlist instances]
    set routed [dict get $dump instances]
    set differences {}

    # Check that every pin of the netlist is known
    dict for {name instance} $structural {
        set cell [dict get $instance cell]
        set line [dict get $instance line]
        set pins [dict get $instance pins]
        if {![dict exists $cells $cell]} {
            wo::fail "$path line $line: instance $name is a $cell, a cell without a schematic"
        }
        foreach pin [dict keys $pins] {
            if {![dict exists $cells $cell $pin]} {
                wo::fail "$path line $line: instance $name has a pin $pin, which $cell does not have"
            }
        }
    }
    dict for {name instance} $routed {
        set master [dict get $instance master]
        foreach pin [dict keys [dict get $instance pins]] {
            if {[dict exists $cells $master] && ![dict exists $cells $master $pin]} {
                wo::fail "[dict get $dump path]: instance $name has a pin $pin, which $master does not have"
            }
        }
    }
    if {[dict get $netlist design] ne [dict get $dump design]} {
        lappend differences [list instance "design: expected [dict get $netlist design], found [dict get $dump design]"]
    }

    # Compare instances and their masters
    set found 0
    dict for {name instance} $structural {
        set cell [dict get $instance cell]
        if {![dict exists $routed $name]} {
            lappend differences [list instance "$name: expected master $cell, found no instance"]
        } elseif {[dict get $routed $name master] ne $cell} {
            lappend differences [list instance "$name: expected master $cell, found [dict get $routed $name master]"]
        } else {
            incr found
        }
    }

    # Sort the instances that the flow added
    set additions [dict create]
    set buffers {}
    dict for {name instance} $routed {
        if {[dict exists $structural $name]} {
            continue
        }
        set master [dict get $instance master]
        if {![dict exists $added $master]} {
            lappend differences [list added "$name: an added $master, a cell that the flow must not add"]
            continue
        }
        dict incr additions $master
        if {[dict get $added $master] eq "buffer"} {
            lappend buffers $name
        }
    }

    # Build the nets of both sides
    set ports [dict map {port direction} [dict get $netlist ports] {list $direction $port}]
    set instances [dict map {name instance} $structural {
        list [dict get $instance cell] [dict get $instance pins]
    }]
    set before [graph $instances $ports $cells $structural]
    set ports [dict map {port values} [dict get $dump ports] {
        list [dict get $values direction] [dict get $values net]
    }]
    set instances [dict map {name instance} $routed {
        list [dict get $instance master] [dict get $instance pins]
    }]
    set after [graph $instances $ports $cells $structural]

    # Refuse a net of the netlist with two drivers
    dict for {net drivers} [dict get $before drivers] {
        if {[llength $drivers] > 1} {
            wo::fail "$path: [lindex [root $before $net] 1]"
        }
    }

    # Compare the roots of every input pin
    set inputs 0
    set outputs 0
    dict for {name instance} $structural {
        if {![dict exists $routed $name]} {
            continue
        }
        set cell [dict get $instance cell]
        dict for {pin direction} [dict get $cells $cell] {
            if {$direction ne "input"} {
                incr outputs
                continue
            }
            incr inputs
            set expected [lindex [root $before [wo::lookup [dict get $instance pins] $pin]] 1]
            if {[dict exists $routed $name pins $pin]} {
                set got [lindex [root $after [dict get $routed $name pins $pin]] 1]
            } else {
                set got "no pin $pin on [dict get $routed $name master]"
            }
            if {$got ne $expected} {
                lappend differences [list pin "$name/$pin: expected $expected, found $got"]
            }
        }
    }

    # Compare the ports and the roots of the output ports
    set port_count 0
    set routed_ports [dict get $dump ports]
    dict for {port direction} [dict get $netlist ports] {
        incr port_count
        if {![dict exists $routed_ports $port]} {
            lappend differences [list port "$port: expected an $direction port, found none"]
            continue
        }
        set other [dict get $routed_ports $port direction]
        if {$other ne $direction} {
            lappend differences [list port "$port: expected an $direction port, found an $other port"]
            continue
        }
        if {$direction eq "output"} {
            set expected [lindex [root $before $port] 1]
            set got [lindex [root $after [dict get $routed_ports $port net]] 1]
            if {$got ne $expected} {
                lappend differences [list port "$port: expected $expected, found $got"]
            }
        }
    }
    dict for {port values} $routed_ports {
        if {![dict exists $netlist ports $port]} {
            lappend differences [list port "$port: expected no port, found an [dict get $values direction] port"]
        }
    }

    # Check that every added buffer leads back to a root
    foreach name $buffers {
        lassign [root $after [buffer_input $after $name]] good text
        if {$text eq "open"} {
            lappend differences [list buffer "$name: its input is open"]
        } elseif {!$good} {
            lappend differences [list buffer "$name: its input leads to $text"]
        }
    }

    # Order the differences by kind, each kind in netlist order
    set ordered {}
    foreach kind $kinds {
        foreach difference $differences {
            if {[lindex $difference 0] eq $kind} {
                lappend ordered $difference
            }
        }
    }
    dict create path $path design [dict get $netlist design] verdict [expr {[llength $ordered] ? "fail" : "pass"}] \
        instances [dict size $structural] found $found \
        added $additions buffers [llength $buffers] \
        inputs $inputs outputs $outputs ports $port_count differences $ordered
}

# Report lines of a comparison, the verdict last
proc wo::routed::lines {result} {
    variable shown
    set count [dict create]
    foreach difference [dict get $result differences] {
        dict incr count [lindex $difference 0]
    }
    set differ {{kind} {
        upvar 1 count count
        wo::lookup $count $kind 0
    }}

    set lines {}
    lappend lines "instances: [dict get $result instances] in the netlist,\
        [dict get $result found] routed with their masters, [apply $differ instance] missing or changed"
    set additions [lmap {master number} [dict get $result added] {string cat "$number $master"}]
    if {![llength $additions]} {
        set additions none
    }
    lappend lines "added by the flow: [join $additions {, }], [apply $differ added] of a cell it must not add"
    lappend lines "pins: [expr {[dict get $result inputs] + [dict get $result outputs]}] checked,\
        [dict get $result inputs] inputs against their structural roots, [apply $differ pin] differ"
    lappend lines "ports: [dict get $result ports] checked, [apply $differ port] differ"
    lappend lines "added buffers: [dict get $result buffers], [apply $differ buffer] that lead to no root"

    set differences [dict get $result differences]
    if {![llength $differences]} {
        lappend lines "pass, the routed [dict get $result design] holds every instance, pin and port of its netlist"
        return $lines
    }
    set texts [lmap difference [lrange $differences 0 [expr {$shown - 1}]] {lindex $difference 1}]
    set line "fail, [llength $differences] difference[expr {[llength $differences] > 1 ? "s" : ""}]: [join $texts {; }]"
    if {[llength $differences] > $shown} {
        append line "; and [expr {[llength $differences] - $shown}] more"
    }
    lappend lines $line
}

# Dump the routed netlist of DATABASE to DUMP with OpenROAD, under the
# wall-clock limit, with OpenROAD's output in a log beside it
proc wo::routed::dump {database dump} {
    variable limit
    set script [file join $wo::root block wo_tile dump_netlist.tcl]
    foreach path [list $database $script] {
        if {![file isfile $path] || ![file readable $path]} {
            wo::fail "no readable file $path"
        }
    }
    foreach tool {openroad timeout} {
        if {[auto_execok $tool] eq ""} {
            wo::fail "$tool is missing"
        }
    }

    # Remove an earlier dump, so that a failed run can't leave it to be read
    file delete -force $dump
    set log [file rootname $dump].log
    set saved [array get ::env WO_*]
    set ::env(WO_DATABASE) [file normalize $database]
    set ::env(WO_DUMP) [file normalize $dump]
    try {
        set problem [wo::run_limited $limit $log openroad -no_init -exit $script]
    } finally {
        unset -nocomplain ::env(WO_DATABASE) ::env(WO_DUMP)
        array set ::env $saved
    }
    if {$problem ne ""} {
        set last [lindex [split [string trim [wo::read_file $log]] \n] end]
        wo::fail "OpenROAD could not dump $database ($problem, '$last'), see $log"
    }
    if {![file isfile $dump]} {
        wo::fail "OpenROAD wrote no $dump, see $log"
    }
    return $dump
}
