# wo_tile write strobe gate in Icarus Verilog

namespace eval tile {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root tcl]
    package require wo

    # Checks of the testbench, each with what it holds
    variable checks {
        clear "every Q low while CLR is high, with WE held high from time 0"
        write "every Q takes its chain bit on a WE pulse after a clear with WE low"
        route "each OUT follows the input that its selects pick"
    }

    # Check that the planted copy must fail
    variable caught_by clear

    # Wall-clock limit of each tool run, in seconds
    variable limit 60
}

proc tile::say {message} {
    puts "tile: $message"
    flush stdout
}

proc tile::fail {message} {
    return -code error -errorcode {TILE FAIL} $message
}

# Modules that a Verilog text declares
proc tile::modules {text} {
    lmap {line name} [regexp -all -inline -line {^\s*module\s+(\w+)} $text] {set name}
}

# Refuse models that lack a cell of the netlist
proc tile::need_modules {models text cells} {
    set declared [modules $text]
    set missing [lmap cell [lsort -unique $cells] {
        if {$cell in $declared} continue
        set cell
    }]
    if {[llength $missing]} {
        fail "$models has no module [join $missing {, }], which wo_tile instantiates"
    }
}

# Verdict and detail of each named check, in the order of names. Every check
# needs exactly one well-formed result line, and the run must reach its end.
proc tile::results {output names} {
    set found [dict create]
    set done 0
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^timeout at (\d+) ns$} $line -> time]} {
            fail "the testbench reached its end time of $time ns before its checks finished"
        }
        if {$line eq "done"} {
            set done 1
            continue
        }
        if {![regexp {^result\M} $line]} {
            continue
        }
        if {![regexp {^result (\w+) (pass|fail)(?: (.*))?$} $line -> name verdict detail]} {
            fail "unparsed result line '$line'"
        }
        if {$name ni $names} {
            fail "result of an unknown check '$name'"
        }
        if {[dict exists $found $name]} {
            fail "two results of check $name"
        }
        dict set found $name [list $verdict [string trim $detail]]
    }
    if {![dict size $found]} {
        fail "the testbench printed no result"
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "the testbench printed no result of check $name"
        }
    }
    if {!$done} {
        fail "the testbench stopped before its end"
    }
    set ordered [dict create]
    foreach name $names {
        dict set ordered $name [dict get $found $name]
    }
    return $ordered
}

# First lines of a log, indented
proc tile::show_log {log} {
    if {![file isfile $log]} {
        return
    }
    set lines [split [string trim [wo::read_file $log]] \n]
    foreach line [lrange $lines 0 9] {
        puts "  $line"
    }
}

# Compile and run the testbench on one netlist, and give its results
proc tile::simulate {folder models netlist testbench} {
    variable checks
    variable limit
    file mkdir $folder
    set image [file join $folder tile.vvp]

    set log [file join $folder compile.log]
    set problem [wo::run_limited $limit $log iverilog -o $image -s tile_tb $models $netlist $testbench]
    if {$problem ne ""} {
        show_log $log
        fail "iverilog could not compile the testbench on [wo::area::shown $netlist] ($problem), see [wo::area::shown $log]"
    }

    set log [file join $folder run.log]
    set problem [wo::run_limited $limit $log vvp -n $image]
    if {$problem ne ""} {
        show_log $log
        fail "vvp failed on [wo::area::shown $netlist] ($problem), see [wo::area::shown $log]"
    }
    if {[catch {results [wo::read_file $log] [dict keys $checks]} found]} {
        fail "$found, see [wo::area::shown $log]"
    }
    return $found
}

# One line for each check
proc tile::report {results {label ""}} {
    variable checks
    dict for {name result} $results {
        lassign $result verdict detail
        set line "$label$name, [dict get $checks $name]: $verdict"
        if {$detail ne ""} {
            append line ", $detail"
        }
        say $line
    }
}

proc tile::main {arguments} {
    variable root
    variable caught_by
    variable limit

    # Check the arguments
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh scripts/tile.tcl ?MODELS?"
        exit 2
    }
    set models [file join $root verilog wo.v]
    if {[llength $arguments]} {
        set models [file normalize [lindex $arguments 0]]
    }
    set out [file join $root build tile]
    set netlist [file join $root block wo_tile wo_tile.v]
    set testbench [file join $root tests cases tile tile_tb.v]
    set fault [file join $root tests faults wo_tile_gate_swap.patch]

    if {[catch {
        set started [clock milliseconds]

        # Check the tools
        foreach tool {iverilog vvp timeout patch} {
            if {[auto_execok $tool] eq ""} {
                fail "$tool is missing"
            }
        }

        # Read the inputs, before the scratch folder is emptied
        foreach path [list $models $netlist $testbench $fault] {
            if {![file isfile $path]} {
                fail "no file [wo::area::shown $path]"
            }
        }
        set text [wo::read_file $models]
        set used [dict values [dict map {name instance} [dict get [wo::routed::read_netlist $netlist] instances] {
            dict get $instance cell
        }]]
        need_modules [wo::area::shown $models] $text $used
        say "models of every cell of wo_tile in [wo::area::shown $models]"

        file delete -force $out
        file mkdir $out
        set copy [file join $out models.v]
        wo::write_file $copy $text

        # Simulate the tile
        say "simulate [wo::area::shown $netlist] with tests/cases/tile/tile_tb.v"
        set results [simulate [file join $out product] $copy $netlist $testbench]
        report $results
        set failed [dict keys [dict filter $results script {name result} {
            expr {[lindex $result 0] ne "pass"}
        }]]

        # Simulate the planted copy, which must fail
        say "simulate a copy with the gate's A0 and A1 exchanged ([wo::area::shown $fault])"
        set folder [file join $out planted]
        file mkdir $folder
        set planted [file join $folder wo_tile.v]
        set log [file join $folder patch.log]
        set problem [wo::run_limited $limit $log patch -s -o $planted $netlist $fault]
        if {$problem ne ""} {
            show_log $log
            fail "[wo::area::shown $fault] does not apply to [wo::area::shown $netlist] ($problem), see [wo::area::shown $log]"
        }
        if {[wo::read_file $planted] eq [wo::read_file $netlist]} {
            fail "[wo::area::shown $fault] leaves the netlist as it was"
        }
        set caught [simulate $folder $copy $planted $testbench]
        report $caught "planted "
        if {[lindex [dict get $caught $caught_by] 0] ne "fail"} {
            fail "the planted copy passed the $caught_by check"
        }
        say "the planted copy was caught by the $caught_by check"

        say "took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
        if {[llength $failed]} {
            fail "wo_tile failed the [join $failed {, }] check[expr {[llength $failed] > 1 ? "s" : ""}]"
        }
        say pass
    } problem]} {
        puts stderr "tile: $problem"
        if {[info exists ::env(WO_DEBUG)]} {
            puts stderr $::errorInfo
        }
        exit 1
    }
    exit 0
}

# Run only when called as a script, so that the tests can load the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    tile::main $argv
}
