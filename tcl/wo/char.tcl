# Cell characterisation in ngspice

namespace eval wo::char {
    # Corners of the kit's own Liberty, so that tables compare one to one
    variable corners {
        typ {process mos_tt resistor res_typ vdd 1.20 temp 25
            kit sg13g2_stdcell_typ_1p20V_25C library wo_typ_1p20V_25C}
        slow {process mos_ss resistor res_typ vdd 1.08 temp 125
            kit sg13g2_stdcell_slow_1p08V_125C library wo_slow_1p08V_125C}
    }

    # Kit templates whose index values the tables take
    variable templates {
        delay TIMING_DELAY_7x7ds1 constraint CONSTRAINT_4x4
        pulse mpw_CONSTRAINT_4x4 power passive_POWER_7x1ds1
    }

    # Transients allowed in one deck
    variable ceiling 1300

    # Thresholds as a share of the supply, and the straight ramp's 20 to 80%
    # share of its full swing
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # Settling bands: an output ends within 5% of its rail at the end of each
    # window, and a constrained output within 10%
    variable settle_share 0.05
    variable band_share 0.1

    # Constraint brackets in seconds before the slew terms, and the pass rule's
    # allowance on the nominal delay
    variable bracket {-0.5e-9 1.0e-9}
    variable pushout 1.1

    # Width of the last bracket of a constraint search, and its first step from
    # a seed. Seeds taken from the neighbouring points of the tables that the
    # bisection search wrote missed their values by 36 ps in the median.
    variable resolution 5e-12
    variable seed_margin 40e-12

    # Quiet time after a leakage state's last event, over whose last tenth
    # the supply current is averaged. Supply current after an event decays
    # over microseconds as inner nodes settle through off devices.
    variable quiet 20e-6

    # Simulator options. At three points of cfgsff_1's clock arc, Gear with a
    # tight truncation error came within 0.1% of runs with 2 ps steps in delay,
    # 0.6% in slew and 1% in energy, where the trapezoidal rule with the same
    # steps missed the flip-flop switching in the middle of a slow clock ramp.
    variable options "method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16"
}

# Corner values, failing on an unknown corner
proc wo::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        wo::fail "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    dict get $corners $name
}

# Kit Liberty of a corner
proc wo::char::kit_liberty {name {pdk_root ""}} {
    if {$pdk_root eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            wo::fail "PDK_ROOT is not set, so the kit's Liberty can't be found"
        }
        set pdk_root $::env(PDK_ROOT)
    }
    file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib [dict get [wo::char::corner $name] kit].lib
}

# Index values of the kit's table templates, in ns and pF
proc wo::char::grid {path} {
    variable templates
    if {![file isfile $path]} {
        wo::fail "no kit Liberty $path"
    }
    set text [wo::read_file $path]

    set result [dict create]
    dict for {kind template} $templates {
        set pattern "(?:lu_table_template|power_lut_template)\\s*\\(\\s*$template\\s*\\)\\s*\\{(\[^\}\]*)\\}"
        if {![regexp $pattern $text -> body]} {
            wo::fail "$path has no template $template"
        }
        foreach axis {index_1 index_2} {
            if {![regexp "$axis\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $body -> values]} {
                continue
            }
            set numbers [lmap value [split $values ,] {string trim $value}]
            set previous 0
            foreach number $numbers {
                if {![string is double -strict $number] || $number <= 0} {
                    wo::fail "$path: template $template has a garbled $axis value '$number'"
                }
                if {$number <= $previous} {
                    wo::fail "$path: template $template has $axis values that do not rise"
                }
                set previous $number
            }
            dict set result $kind $axis $numbers
        }
        set axes [expr {$kind in {delay constraint} ? {index_1 index_2} : {index_1}}]
        foreach axis $axes {
            if {![dict exists $result $kind $axis]} {
                wo::fail "$path: template $template has no $axis"
            }
        }
    }
    return $result
}

# Grid of one cell: the delay index values of its nearest kit cell's own
# tables, which differ between kit cells (sg13g2_buf_4's loads run to 1.2 pF),
# in place of the template's. A kit cell without delay tables, such as a tie
# cell, leaves the template's values.
proc wo::char::cell_grid {grid path kit_cell} {
    set lib [wo::liberty::read $path]
    if {![dict exists $lib cells $kit_cell]} {
        wo::fail "$path has no cell $kit_cell"
    }
    set found {}
    dict for {pin entry} [dict get $lib cells $kit_cell pins] {
        foreach timing [dict get $entry timing] {
            foreach name {cell_rise cell_fall rise_transition fall_transition} {
                if {![dict exists $timing $name]} {
                    continue
                }
                set table [dict get $timing $name]
                if {![dict exists $table index_2]} {
                    wo::fail "$path: cell $kit_cell pin $pin has a $name table without loads"
                }
                set slews [lmap value [dict get $table index_1] {expr {$value * [dict get $lib time_ns]}}]
                set loads [lmap value [dict get $table index_2] {expr {$value * [dict get $lib load_pf]}}]
                set axes [list $slews $loads]
                if {[llength $found] && $axes ne $found} {
                    wo::fail "$path: the tables of $kit_cell do not share one grid"
                }
                set found $axes
            }
        }
    }
    if {![llength $found]} {
        return $grid
    }
    lassign $found slews loads
    dict set grid delay index_1 $slews
    dict set grid delay index_2 $loads
    return $grid
}

# Nearest kit cell of a wo cell, the first of its entry in cells/nearest.tcl
proc wo::char::kit_cell {name {table ""}} {
    if {$table eq ""} {
        set table [wo::area::table]
    }
    if {![dict exists $table $name]} {
        wo::fail "cell $name has no entry in the table of nearest kit cells"
    }
    set kit [dict get $table $name kit]
    if {![llength $kit]} {
        wo::fail "cell $name has no nearest kit cell, so it has no kit grid"
    }
    lindex $kit 0
}

# Start-up file that loads the kit's compact models into ngspice
proc wo::char::spice_init {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    set models [lsort [glob -nocomplain -directory $osdi *.osdi]]
    if {![llength $models]} {
        wo::fail "no compact models in $osdi"
    }
    foreach path $models {
        lappend lines "osdi $path"
    }
    wo::write_file [file join $folder .spiceinit] "[join $lines \n]\n"
}

# Run one deck in one ngspice session, printing progress as points arrive
proc wo::char::simulate {folder deck tags label} {
    dict for {tag entry} $tags {
        incr counts($tag) 0
    }
    set log [open [file join $folder ngspice.log] w]
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    set failed [catch {
        set channel [open |[list ngspice -b [file join $folder $deck] 2>@1] r]
    } problem]
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    if {$failed} {
        close $log
        wo::fail "ngspice did not start: $problem"
    }
    set output ""
    set alarms {}
    while {[gets $channel line] >= 0} {
        puts $log $line
        append output $line \n
        if {[regexp {^point (\S+)} $line -> tag] && [info exists counts($tag)]} {
            incr counts($tag)
            set expected [dict get $tags $tag]
            if {$counts($tag) == 1 || $counts($tag) % 7 == 0} {
                wo::say "$label [wo::char::describe $expected]: $counts($tag) points"
            }
        } elseif {[wo::char::alarm $line]} {
            wo::say "$label $line"
            lappend alarms $line
            break
        }
    }
    close $log

    # Stop ngspice at the first alarm rather than run the rest of the deck
    if {[llength $alarms]} {
        catch {exec kill {*}[pid $channel]}
        catch {close $channel}
        wo::fail "ngspice: [lindex $alarms 0]"
    }
    set code [catch {close $channel} problem options]
    if {$code} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            wo::fail "ngspice exited with status [lindex $error 2]: [lindex [split [string trim $output] \n] end]"
        }
        if {[lindex $error 0] ne "NONE"} {
            wo::fail "ngspice failed: $problem"
        }
    }
    return $output
}

# Area of a cell from a LEF file, in um2
proc wo::char::area {lef name} {
    set sizes [wo::area::sizes $lef [list $name]]
    if {![dict exists $sizes $name]} {
        wo::fail "$lef holds no MACRO $name"
    }
    set width [dict get $sizes $name width]
    set height [dict get $sizes $name height]
    wo::area::decimal [expr {$width * $height}] 6 1
}

# Characterise one cell at one corner: deck, one ngspice session, results
# and the cell's Liberty group in build/lib/CORNER/NAME.lib. The group has
# no area, so that a layout change that leaves the netlist alone needs no run.
proc wo::char {name args} {
    set options [wo::options "wo::char $name" {corner typ netlist ""} $args]
    set corner [dict get $options corner]
    wo::char::corner $corner
    set netlist [dict get $options netlist]
    if {$netlist eq ""} {
        set netlist [file join $wo::root build extracted $name.spice]
    }
    set folder [file join $wo::root build char $name $corner]
    set kit [wo::char::kit_liberty $corner]
    set table [wo::area::table]
    if {[dict exists $table $name] && ![llength [dict get $table $name kit]]} {
        set grid [wo::char::grid $kit]
        wo::say "$name $corner: no kit cell, so the loads of the kit's template, [join [dict get $grid delay index_2] {, }] pF"
    } else {
        set kit_cell [wo::char::kit_cell $name $table]
        set grid [wo::char::cell_grid [wo::char::grid $kit] $kit $kit_cell]
        wo::say "$name $corner: loads of $kit_cell, [join [dict get $grid delay index_2] {, }] pF"
    }

    lassign [wo::char::deck $name $corner [file normalize $netlist] $grid] text tags cell
    set count [wo::char::within_ceiling $name [wo::char::count $cell $grid]]
    wo::say "$name $corner: deck of $count transients at most"

    # Remove the cell's last group first, so that a failed run leaves none
    set library [file join $wo::root build lib $corner]
    file delete -force $folder [file join $library $name.lib]
    file mkdir $folder
    wo::char::spice_init $folder
    wo::write_file [file join $folder $name.sp] $text
    set output [wo::char::simulate $folder $name.sp $tags "$name $corner"]
    set results [wo::char::results $output $tags $grid]
    set ran [dict get $results transients]
    if {$ran > $count} {
        wo::fail "$name $corner ran $ran transients, more than the $count counted"
    }
    wo::say "$name $corner: $ran transients"

    set group [wo::liberty::cell_group $cell $tags $results $grid]
    file mkdir $library
    wo::write_file [file join $library $name.lib] "$group\n"
    wo::write_file [file join $folder transients] "$ran\n"
    return $ran
}

# Merge the cell groups of a corner into one Liberty file
proc wo::char::library {corner cells physical out {lef ""}} {
    if {$lef eq ""} {
        set lef [file join $wo::root build lef wo.lef]
    }
    set grid [wo::char::grid [wo::char::kit_liberty $corner]]
    set parts [list [wo::liberty::header $corner $grid "make char (wo::char::library in tcl/wo/char.tcl)"]]
    foreach name $physical {
        lappend parts [wo::liberty::physical_group $name [wo::char::area $lef $name]]
    }
    foreach name $cells {
        set path [file join $wo::root build lib $corner $name.lib]
        if {![file isfile $path]} {
            wo::fail "cell $name is not characterised at $corner ($path is missing)"
        }
        set group [string trimright [wo::read_file $path]]
        set opening "  cell ($name) \{\n"
        if {[string first $opening $group] != 0 || [string match "*\n    area :*" $group]} {
            wo::fail "$path is not a cell group of $name without its area"
        }
        set area "    area : [wo::char::area $lef $name];\n"
        lappend parts [string replace $group 0 [string length $opening]-1 $opening$area]
    }
    file mkdir [file dirname $out]
    wo::write_file $out "[join $parts \n]\n\}\n"
    wo::say "wrote $out"
}
