# Shared helpers

# Print one progress line
proc wo::say {message} {
    puts "wo: $message"
    flush stdout
}

# Stop with a message that names the package
proc wo::fail {message} {
    return -code error -errorcode {WO FAIL} "wo: $message"
}

# Refuse to work outside Magic or in a technology other than the kit's,
# which Magic falls back to without a word when its rc file is not found
proc wo::need_magic {what} {
    if {[info commands ::magic::paint] eq ""} {
        wo::fail "$what in Magic, which is not running"
    }
    set tech [::magic::tech name]
    if {$tech ne $wo::technology} {
        wo::fail "Magic runs the technology '$tech', not $wo::technology; start it with\
            -rcfile \$PDK_ROOT/$wo::technology/libs.tech/magic/$wo::technology.magicrc"
    }
}

# Whole text of a file, failing on a missing one
proc wo::read_file {path} {
    if {![file isfile $path]} {
        wo::fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc wo::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run a command under a wall-clock limit with its output in a log, and give
# "" or what went wrong
proc wo::run_limited {limit log args} {
    if {![catch {exec timeout --kill-after=5 $limit {*}$args >& $log} problem options]} {
        return ""
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return $problem
    }
    set status [lindex $code 2]
    if {$status in {124 137}} {
        return "no end within $limit s"
    }
    return "exit status $status"
}

# Value of a dict key, or a default
proc wo::lookup {values key {default {}}} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return $default
}

# Check that a value is a number on the layout grid
proc wo::on_grid {name value {least ""}} {
    if {![string is double -strict $value]} {
        wo::fail "$name must be a number, not '$value'"
    }
    if {$least ne "" && $value < $least} {
        wo::fail "$name must be at least $least, not $value"
    }
    set steps [expr {$value / $wo::grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        wo::fail "$name $value is off the $wo::grid um grid"
    }
    return [wo::snap $value]
}

proc wo::whole {name value least} {
    if {![string is integer -strict $value] || $value < $least} {
        wo::fail "$name must be a whole number of at least $least, not '$value'"
    }
    return $value
}

# Parse -key value options against a dict of defaults
proc wo::options {what defaults words} {
    if {[llength $words] % 2} {
        wo::fail "$what: options come in pairs, got '$words'"
    }
    set result $defaults
    foreach {key value} $words {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            wo::fail "$what: unknown option '$key' (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        dict set result $name $value
    }
    return $result
}

# Round to the layout grid. The step count is scaled in whole nm, so that the
# result prints as its short decimal (0.95, not 0.9500000000000001).
proc wo::snap {value} {
    expr {round($value / $wo::grid) * round($wo::grid * 1000) / 1000.0}
}

# Box arithmetic on {x1 y1 x2 y2} lists
proc wo::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [wo::snap [expr {$x1 + $dx}]] [wo::snap [expr {$y1 + $dy}]] \
        [wo::snap [expr {$x2 + $dx}]] [wo::snap [expr {$y2 + $dy}]]
}

proc wo::centre {box} {
    lassign $box x1 y1 x2 y2
    list [wo::snap [expr {($x1 + $x2) / 2.0}]] [wo::snap [expr {($y1 + $y2) / 2.0}]]
}

# Paint one rectangle, in um, in the edit cell
proc wo::paint {layer box} {
    wo::need_magic "wo::paint draws"
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        wo::fail "empty $layer box $box"
    }
    ::magic::box values ${x1}um ${y1}um ${x2}um ${y2}um
    ::magic::paint $layer
}

proc wo::erase {layer box} {
    lassign $box x1 y1 x2 y2
    ::magic::box values ${x1}um ${y1}um ${x2}um ${y2}um
    ::magic::erase $layer
}

# Rectangles of a saved .mag file as a dict of layer -> list of um boxes
proc wo::mag_rects {path} {
    set scale 0.01
    set layer ""
    set rects [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [lmap v [list $a $b $c $d] {wo::snap [expr {$v * $scale}]}]
        }
    }
    close $channel
    return $rects
}
