# wo test runner

package require Tcl 8.6
package require tcltest 2.5

set tests [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $tests] tcl]

# Tests that fail for a known reason in tcl/wo. A listed miss that fails does
# not fail the run, and one that starts to pass is reported so that it can be
# taken off the list.
set known_misses {
    magic-device-copies-narrow {two copies of a two-finger PMOS need 2.85 um of Activ row, and a 4-site frame holds 1.71 um}
}

# Load the package and the kit's rule table
if {[catch {package require wo} problem]} {
    puts "the wo package can't be loaded: $problem"
    puts "0 passed, 0 failed"
    exit 1
}
if {[catch {wo::template::rules} problem]} {
    puts "the kit's rule table can't be read: $problem"
    puts "0 passed, 0 failed"
    exit 1
}

# Collect tcltest's failure report in memory. The channel is set straight in
# tcltest's variable because its outputChannel command opens any name other
# than stdout or stderr as a file.
namespace eval report {
    variable text ""
}

proc report::handler {command channel args} {
    variable text
    switch -- $command {
        initialize { return {initialize finalize watch write} }
        write {
            append text [encoding convertfrom utf-8 [lindex $args 0]]
            return [string length [lindex $args 0]]
        }
    }
}

set report::channel [chan create write report::handler]
chan configure $report::channel -buffering none
set console [tcltest::outputChannel]

# Tally each test as it ends
set tally [dict create passed {} failed {} misses {} skipped {} stale {}]

proc test_enter {command op} {
    global known_misses
    set name [lindex $command 1]
    set ::before [array get tcltest::numTests]
    if {[dict exists $known_misses $name]} {
        set report::text ""
        set tcltest::outputChannel $report::channel
    }
}

proc test_leave {command code result op} {
    global known_misses tally console
    set name [lindex $command 1]
    set tcltest::outputChannel $console
    array set counts $::before
    if {$tcltest::numTests(Skipped) > $counts(Skipped)} {
        dict lappend tally skipped $name
        puts "  skip $name"
    } elseif {$tcltest::numTests(Failed) > $counts(Failed)} {
        dict lappend tally failed $name
        if {[dict exists $known_misses $name]} {
            dict lappend tally misses $name
            regexp {\n---- Result was:\n([^\n]*)} $report::text -> got
            puts "  miss $name: [dict get $known_misses $name]"
            if {[info exists got]} {
                puts "       got: $got"
            }
        } else {
            puts "  FAIL $name"
        }
    } elseif {$tcltest::numTests(Passed) > $counts(Passed)} {
        dict lappend tally passed $name
        if {[dict exists $known_misses $name]} {
            dict lappend tally stale $name
            puts "  pass $name (a listed miss that now passes)"
        } else {
            puts "  pass $name"
        }
    }
    flush stdout
}

trace add execution ::tcltest::test enter test_enter
trace add execution ::tcltest::test leave test_leave

# Run every test file in this process
if {[llength $argv]} {
    tcltest::configure {*}$argv
}
set tcltest::testSingleFile false
set root $wo::root
set broken {}
foreach path [lsort [glob -directory $tests *.test]] {
    if {![string match [tcltest::matchFiles] [file tail $path]]} {
        continue
    }
    puts [file tail $path]
    flush stdout
    if {[catch {uplevel #0 [list source $path]} problem]} {
        puts "  [file tail $path] can't be sourced: $problem"
        lappend broken [file tail $path]
    }
    set tcltest::outputChannel $console

    # Put wo::root back if a file left it moved, because the files after it
    # would read the wrong tree.
    if {$wo::root ne $root} {
        puts "  [file tail $path] left wo::root at $wo::root"
        lappend broken [file tail $path]
        set wo::root $root
    }
}
close $report::channel

# Print the summary
foreach name [dict keys $known_misses] {
    if {$name ni [concat {*}[dict values $tally]]} {
        puts "listed miss $name did not run"
    }
}
if {[llength [dict get $tally skipped]]} {
    puts "skipped: [join [dict get $tally skipped] {, }]"
}
if {[llength [dict get $tally stale]]} {
    puts "listed misses that now pass: [join [dict get $tally stale] {, }]"
}
set misses [llength [dict get $tally misses]]
if {$misses} {
    puts "listed misses among the failures ($misses, not failing the run): [join [dict get $tally misses] {, }]"
}
if {[llength $broken]} {
    puts "test files that broke: [join $broken {, }]"
}
set failed [llength [dict get $tally failed]]
puts "[llength [dict get $tally passed]] passed, $failed failed"
exit [expr {[llength $broken] || $failed > $misses}]
