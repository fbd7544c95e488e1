# Cell area against the kit

namespace eval wo::area {
    variable kit_lef {ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef}
}

# Kit LEF under a PDK root
proc wo::area::kit_lef {pdk_root} {
    variable kit_lef
    file join $pdk_root {*}$kit_lef
}

# Length in a LEF file as whole nanometres, or "" when it is not one
proc wo::area::nm {text} {
    if {![regexp {^([0-9]+)(?:\.([0-9]+))?$} $text -> whole fraction]} {
        return ""
    }
    append fraction 000
    if {[string trimright [string range $fraction 3 end] 0] ne ""} {
        return ""
    }
    scan $whole %lld whole
    scan [string range $fraction 0 2] %d thousandths
    set value [expr {$whole * 1000 + $thousandths}]
    return [expr {$value > 0 ? $value : ""}]
}

# Integer in units of 10^-places as a decimal, trimmed to at least `least` places
proc wo::area::decimal {value places least} {
    set unit [expr {10 ** $places}]
    set sign [expr {$value < 0 ? "-" : ""}]
    set value [expr {abs($value)}]
    set digits [format %0*lld $places [expr {$value % $unit}]]
    while {[string length $digits] > $least && [string index $digits end] eq "0"} {
        set digits [string range $digits 0 end-1]
    }
    set text $sign[expr {$value / $unit}]
    if {$digits ne ""} {
        append text .$digits
    }
    return $text
}

# SIZE and SITE lines of every MACRO and SITE section of a LEF file
proc wo::area::sections {path} {
    if {![file isfile $path]} {
        wo::fail "no LEF file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set sections [dict create]
    set current ""
    set nesting {}
    foreach line $lines {
        if {$current eq ""} {
            if {[regexp {^\s*(MACRO|SITE)\s+(\S+)\s*$} $line -> kind name]} {
                set current [list $kind $name]
                if {[dict exists $sections $current]} {
                    wo::fail "$path holds $kind $name twice"
                }
                dict set sections $current {}
            }
            continue
        }
        lassign $current kind name

        # Track PIN, PORT and OBS blocks so that a pin's END does not end the MACRO
        if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} {
            lappend nesting $pin
        } elseif {[regexp {^\s*(PORT|OBS)\s*$} $line]} {
            lappend nesting ""
        } elseif {[regexp {^\s*END(?:\s+(\S+))?\s*$} $line -> ended]} {
            if {[llength $nesting]} {
                set nesting [lrange $nesting 0 end-1]
            } elseif {$ended eq $name} {
                set current ""
            } else {
                wo::fail "$path: $kind $name is closed by '[string trim $line]'"
            }
        } elseif {![llength $nesting] && [regexp {^\s*(SIZE|SITE)\M} $line -> keyword]} {
            if {[dict exists $sections $current $keyword]} {
                wo::fail "$path: $kind $name has two $keyword lines"
            }
            dict set sections $current $keyword [string trim $line]
        }
    }
    if {$current ne ""} {
        wo::fail "$path ends inside [join $current]"
    }
    return $sections
}

# Width and height in nm of one section
proc wo::area::size {path sections kind name} {
    set key [list $kind $name]
    if {![dict exists $sections $key SIZE]} {
        wo::fail "$path: $kind $name has no SIZE line"
    }
    set line [dict get $sections $key SIZE]
    if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]
            || [set width [wo::area::nm $width]] eq ""
            || [set height [wo::area::nm $height]] eq ""} {
        wo::fail "$path: $kind $name has a garbled SIZE line '$line'"
    }
    list $width $height
}

# Size and site of the named MACROs of a LEF file, by default of all of them;
# a name that the file does not hold is left out
proc wo::area::sizes {path {names *}} {
    set sections [wo::area::sections $path]
    set result [dict create]
    foreach key [dict keys $sections] {
        lassign $key kind name
        if {$kind ne "MACRO" || ($names ne "*" && $name ni $names)} {
            continue
        }
        lassign [wo::area::size $path $sections MACRO $name] width height
        set site ""
        if {[dict exists $sections $key SITE]} {
            set line [dict get $sections $key SITE]
            if {![regexp {^SITE\s+(\S+)\s*;$} $line -> site]} {
                wo::fail "$path: MACRO $name has a garbled SITE line '$line'"
            }
            if {![dict exists $sections [list SITE $site]]} {
                wo::fail "$path: MACRO $name names SITE $site, which the file does not hold"
            }
            lassign [wo::area::size $path $sections SITE $site] site_width
            dict set result $name site_width $site_width
        }
        dict set result $name width $width
        dict set result $name height $height
        dict set result $name site $site
    }
    return $result
}

# Table of nearest kit cells and targets
proc wo::area::table {{path ""}} {
    if {$path eq ""} {
        set path [file join $wo::root cells nearest.tcl]
    }
    if {![file isfile $path]} {
        wo::fail "no table of nearest kit cells $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Drop comment lines before reading the rest as one dict
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        wo::fail "$path is not a list of cells and their entries"
    }
    set table [dict create]
    dict for {cell entry} $text {
        if {[dict exists $table $cell]} {
            wo::fail "$path lists $cell twice"
        }
        if {[catch {dict size $entry}] || ![dict exists $entry kit]} {
            wo::fail "$path: entry of $cell must be a dict with a kit key, not '$entry'"
        }
        foreach key [dict keys $entry] {
            if {$key ni {kit target}} {
                wo::fail "$path: entry of $cell has unknown key '$key' (known: kit, target)"
            }
        }
        set target [wo::lookup $entry target]
        if {$target ne ""} {
            if {![llength [dict get $entry kit]]} {
                wo::fail "$path: $cell has a target but no kit cell"
            }
            if {[catch {wo::whole "target of $cell" $target 1} problem]} {
                wo::fail "$path: [string range $problem 4 end]"
            }
        }
        dict set table $cell [dict create kit [dict get $entry kit] target $target]
    }
    return $table
}

# One row per cell of the wo LEF, in name order
proc wo::area::rows {wo_lef kit_lef {table_path ""}} {
    set table [wo::area::table $table_path]
    set cells [wo::area::sizes $wo_lef]
    foreach cell [dict keys $cells] {
        if {![dict exists $table $cell]} {
            wo::fail "$wo_lef: MACRO $cell has no entry in the table of nearest kit cells"
        }
        if {[dict get $cells $cell site] eq ""} {
            wo::fail "$wo_lef: MACRO $cell names no SITE"
        }
    }

    # Every kit cell of the table must be in the kit LEF, drawn or not
    set needed {}
    dict for {cell entry} $table {
        lappend needed {*}[dict get $entry kit]
    }
    set kit [wo::area::sizes $kit_lef [lsort -unique $needed]]
    foreach cell [lsort -dictionary [dict keys $table]] {
        foreach name [dict get $table $cell kit] {
            if {![dict exists $kit $name]} {
                wo::fail "$kit_lef holds no MACRO $name, the kit cell of $cell"
            }
        }
    }

    set rows {}
    foreach cell [lsort -dictionary [dict keys $cells]] {
        set size [dict get $cells $cell]
        set width [dict get $size width]
        set height [dict get $size height]
        set row [dict create cell $cell width $width height $height \
            area [expr {$width * $height}] site_width [dict get $size site_width] \
            kit [dict get $table $cell kit] kit_sizes {} kit_area 0 \
            target [dict get $table $cell target] met ""]
        foreach name [dict get $row kit] {
            set kit_width [dict get $kit $name width]
            set kit_height [dict get $kit $name height]
            dict lappend row kit_sizes [list $kit_width $kit_height]
            dict incr row kit_area [expr {$kit_width * $kit_height}]
        }

        # Compare in whole nm2 and percent to keep the verdict exact
        set target [dict get $row target]
        if {$target ne ""} {
            set met [expr {100 * [dict get $row area] <= $target * [dict get $row kit_area]}]
            dict set row met [expr {$met ? "yes" : "no"}]
        }
        lappend rows $row
    }
    return $rows
}

# Figures of one row as report text
proc wo::area::dimensions {width height} {
    return "[wo::area::decimal $width 3 2] x [wo::area::decimal $height 3 2]"
}

proc wo::area::sites {row} {
    set width [dict get $row width]
    set site [dict get $row site_width]
    if {$width % $site == 0} {
        return [expr {$width / $site}]
    }
    return [wo::area::decimal [expr {(200 * $width + $site) / (2 * $site)}] 2 2]
}

proc wo::area::ratio {row} {
    set area [dict get $row area]
    set kit [dict get $row kit_area]
    return "[wo::area::decimal [expr {(2000 * $area + $kit) / (2 * $kit)}] 1 1]%"
}

# Area limit in units of 1e-8 um2
proc wo::area::limit {row} {
    expr {[dict get $row target] * [dict get $row kit_area]}
}

# The report as Markdown, without its header
proc wo::area::report {wo_lef kit_lef {table_path ""}} {
    set rows [wo::area::rows $wo_lef $kit_lef $table_path]
    set lines {}
    lappend lines "| Cell | Sites | Width x height (um) | Area (um2) | Kit cell | Kit width x height (um) | Kit area (um2) | Ratio | Target | Met |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    set misses {}
    foreach row $rows {
        set cells [list [dict get $row cell] [wo::area::sites $row] \
            [wo::area::dimensions [dict get $row width] [dict get $row height]] \
            [wo::area::decimal [dict get $row area] 6 4]]
        if {[llength [dict get $row kit]]} {
            lappend cells [join [dict get $row kit] " + "] \
                [join [lmap size [dict get $row kit_sizes] {wo::area::dimensions {*}$size}] " + "] \
                [wo::area::decimal [dict get $row kit_area] 6 4] [wo::area::ratio $row]
        } else {
            lappend cells none "" "" ""
        }
        if {[dict get $row target] ne ""} {
            lappend cells "at most [dict get $row target]% ([wo::area::decimal [wo::area::limit $row] 8 4] um2)" \
                [dict get $row met]
        } else {
            lappend cells none ""
        }
        lappend lines "| [join $cells { | }] |"
        if {[dict get $row met] eq "no"} {
            lappend misses $row
        }
    }

    lappend lines "" "## Cells that miss their target" ""
    if {![llength $misses]} {
        lappend lines "No cell misses its target."
    } else {
        lappend lines "| Cell | Ratio | Target | Over the limit (um2) |" "|---|---|---|---|"
        foreach row $misses {
            set over [expr {100 * [dict get $row area] - [wo::area::limit $row]}]
            lappend lines "| [dict get $row cell] | [wo::area::ratio $row] | at most [dict get $row target]% | [wo::area::decimal $over 8 4] |"
        }
    }
    return [join $lines \n]
}

# Path as it is shown in the report
proc wo::area::shown {path} {
    global env
    set path [file normalize $path]
    set root "[file normalize $wo::root]/"
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set pdk "[file normalize $env(PDK_ROOT)]/"
        if {[string first $pdk $path] == 0} {
            return "\$PDK_ROOT/[string range $path [string length $pdk] end]"
        }
    }
    return $path
}

# Write the report with its header
proc wo::area::write {out wo_lef kit_lef args} {
    set options [wo::options wo::area::write {by wo::area::write table ""} $args]
    set body [wo::area::report $wo_lef $kit_lef [dict get $options table]]
    set by [dict get $options by]
    set sources "[wo::area::shown $wo_lef] and [wo::area::shown $kit_lef]"

    set text "<!-- Written by $by from $sources; do not edit. -->\n\n"
    append text "# Cell area against sg13g2_stdcell\n\n"
    append text "The table compares every drawn wo cell with its nearest cell of the kit's sg13g2_stdcell library, "
    append text "with both areas taken from the SIZE of the cell's MACRO in its LEF. "
    append text "A cell meets its target when its area is at most that share of the kit area.\n\n"
    append text "$body\n\n"
    append text "## Updating the report\n\n"
    append text "Run `make views` to write the report into build/doc/area.md and `make update-views` to copy it here. "
    append text "A cell that is not drawn yet has no row. "
    append text "When you add a cell, you must give its kit cells and its target in cells/nearest.tcl, "
    append text "because the report refuses a LEF cell that the table does not list.\n"

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    wo::say "wrote $out"
}
