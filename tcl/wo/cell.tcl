# Cells from recipes

namespace eval wo::cell {
    variable frame ""
    variable pins [dict create]
    variable hints [dict create]
    variable class CORE
    variable name ""
}

# Ports and their directions from the hand-written CDL
proc wo::cell::ports {name} {
    set path [file join $wo::root cells $name $name.cdl]
    if {![file readable $path]} {
        wo::fail "cell $name has no schematic $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set order {}
    set directions [dict create]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" [string trim $line] -> words]} {
            set order [regexp -all -inline {\S+} $words]
        } elseif {[regexp -nocase {^\*\.pininfo\s+(.*)$} [string trim $line] -> words]} {
            foreach item [regexp -all -inline {\S+} $words] {
                if {![regexp {^([^:]+):([IOB])$} $item -> port direction]} {
                    wo::fail "$path: pin entry '$item' is not NAME:I, NAME:O or NAME:B"
                }
                dict set directions $port $direction
            }
        }
    }
    if {$order eq {}} {
        wo::fail "$path has no .SUBCKT line for $name"
    }
    foreach port $order {
        if {![dict exists $directions $port]} {
            wo::fail "$path gives no direction for port $port in its *.PININFO line"
        }
    }
    return [lmap port $order {list $port [dict get $directions $port]}]
}

proc wo::cell::recipe {name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        wo::fail "cell name '$name' is not a plain lower-case word"
    }
    set folder [file join $wo::root cells $name]
    if {![file isdirectory $folder]} {
        wo::fail "unknown cell '$name' (no folder $folder)"
    }
    set path [file join $folder layout.tcl]
    if {![file readable $path]} {
        wo::fail "cell $name has no recipe $path"
    }
    return $path
}

proc wo::cell::scratch_folder {} {
    variable name
    set folder [file join $wo::root build cells [expr {$name eq "" ? "scratch" : $name}]]
    file mkdir $folder
    return $folder
}

# Metal1 pin of a port, painted and labelled later by wo::cell
proc wo::pin {port box {layer metal1}} {
    wo::paint $layer $box
    dict lappend wo::cell::pins $port [list $layer $box]
    return $box
}

# Mask hint, which Magic adds to its layer in the GDS
proc wo::hint {layer box} {
    set key MASKHINTS_[string toupper $layer]
    dict lappend wo::cell::hints $key {*}$box
    ::magic::property $key [dict get $wo::cell::hints $key]
}

# LEF class of the cell being drawn
proc wo::class {value} {
    set known {CORE {CORE WELLTAP} {CORE SPACER}}
    if {$value ni $known} {
        wo::fail "LEF class '$value' is not one of: [join $known {, }]"
    }
    set wo::cell::class $value
}

# Label the ports in schematic order
proc wo::cell::label_ports {name ports} {
    variable frame
    variable pins
    set width [dict get $frame width]
    set height [dict get $frame height]
    set half [expr {[wo::template::get rail_width] / 2.0}]
    set index 0
    foreach item $ports {
        lassign $item port direction
        incr index
        switch -- $port {
            VDD { set shapes [list [list metal1 [list 0 [expr {$height - $half}] $width [expr {$height + $half}]]]] }
            VSS { set shapes [list [list metal1 [list 0 [expr {-$half}] $width $half]]] }
            default {
                if {![dict exists $pins $port]} {
                    wo::fail "cell $name draws no pin for port $port"
                }
                set shapes [dict get $pins $port]
            }
        }
        foreach shape $shapes {
            lassign $shape layer box
            lassign $box x1 y1 x2 y2
            ::magic::box values ${x1}um ${y1}um ${x2}um ${y2}um
            ::magic::label $port FreeSans 0.1 0 0 0 c $layer
            ::magic::select area label
            ::magic::port make $index
            ::magic::port class [dict get {I input O output B inout} $direction]
            ::magic::port use [expr {$port eq "VDD" ? "power" : $port in {VSS sub} ? "ground" : "signal"}]
            ::magic::select clear
        }
    }
    foreach port [dict keys $pins] {
        if {$port ni [lmap item $ports {lindex $item 0}]} {
            wo::fail "cell $name draws pin $port, which its schematic lacks"
        }
    }
}

# Whether Magic holds a cell of this name; it answers with the name or 0
proc wo::cell::in_memory {name} {
    expr {[::magic::cellname list exists $name] eq $name}
}

# Open a fresh, empty edit cell and clear what the last recipe left
proc wo::cell::begin {name} {
    variable frame ""
    variable pins [dict create]
    variable hints [dict create]
    variable class CORE
    set wo::cell::name $name
    set wo::template::current ""
    if {[wo::cell::in_memory $name]} {
        ::magic::cellname delete $name
    }
    ::magic::cellname create $name
    ::magic::load $name
    ::magic::units microns
}

# Drop a half-drawn cell, leaving an empty cell in the editor
proc wo::cell::discard {name} {
    if {![wo::cell::in_memory wo_discard]} {
        ::magic::cellname create wo_discard
    }
    ::magic::load wo_discard
    ::magic::cellname delete $name
}

# Save a cell as FOLDER/NAME.mag; save with a path would rename the cell
proc wo::cell::save_in {folder name} {
    set here [pwd]
    cd $folder
    try {
        ::magic::save $name
    } finally {
        cd $here
    }
}

# Whether the edit cell holds an rhigh body (Magic's xres)
proc wo::cell::has_rhigh {} {
    set width [dict get $wo::cell::frame width]
    ::magic::box values -1um -1um [expr {$width + 1}]um [expr {[dict get $wo::cell::frame height] + 1}]um
    try {
        ::magic::select area xres
        set layers [lindex [::magic::what -list] 0]
    } finally {
        ::magic::select clear
    }
    expr {[llength $layers] > 0}
}

# Add nSD and EXTBlock over every rhigh body, which Magic's GDS leaves out.
# A GDS that the script refuses is removed, so that nothing reads it.
proc wo::cell::rhigh_layers {gds} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script [file join $wo::root scripts rhigh_layers.py]
    if {[catch {exec $python $script $gds 2>@1} output]} {
        file delete $gds
        wo::fail "the rhigh layers of [file tail $gds] could not be added: $output"
    }
    wo::say $output
}

# LEF class, site and symmetry of the edit cell
proc wo::cell::lef_properties {} {
    variable frame
    ::magic::property LEFclass $wo::cell::class
    ::magic::property LEFsite [dict get $frame template]
    ::magic::property LEFsymmetry "X Y"
}

# Run a recipe and write build/mag/NAME.mag and build/gds/NAME.gds
proc wo::cell {name} {
    set recipe [wo::cell::recipe $name]
    set ports [wo::cell::ports $name]
    wo::need_magic "wo::cell draws"
    wo::say "cell $name from [file tail [file dirname $recipe]]/layout.tcl"

    # draw in a fresh cell, and drop it on any failure
    wo::cell::begin $name
    if {[catch {
        if {[catch {namespace eval ::wo::recipe [list source $recipe]} problem]} {
            wo::fail "recipe of $name failed: [regsub {^wo: } $problem {}]"
        }
        if {$wo::cell::frame eq ""} {
            wo::fail "recipe of $name drew no frame (it must call wo::template with -sites)"
        }
        wo::cell::label_ports $name $ports
    } problem options]} {
        wo::cell::discard $name
        return -options $options $problem
    }
    wo::cell::lef_properties

    # write the views
    set mag [file join $wo::root build mag]
    set gds [file join $wo::root build gds]
    file mkdir $mag $gds
    set rhigh [wo::cell::has_rhigh]
    ::magic::select top cell
    ::magic::gds write [file join $gds $name.gds]
    ::magic::select clear
    if {$rhigh} {
        wo::cell::rhigh_layers [file join $gds $name.gds]
    }
    wo::cell::save_in $mag $name
    wo::say "wrote build/mag/$name.mag and build/gds/$name.gds"
    return $name
}
