# Kit inverter against the kit's Liberty

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require wo

set cell sg13g2_inv_1
set corner typ
set cases [file join $root tests cases reference]

# Kinds that fail for a known reason; a listed miss that fails does not fail
# the run. With A low no input is held high, so the state's leakage is the
# supply current alone, and an operating point of the extracted netlist
# gives the same 37.5 pW.
set known_misses {
    {leakage !A&Y} {the extracted netlist draws 37.5 pW from VDD, the kit gives 43.5 pW}
}
set out [file join $root build reference]

# Check the arguments
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/reference.tcl ?OUT?"
    exit 2
}
if {[llength $argv]} {
    set out [file normalize [lindex $argv 0]]
}

proc say {message} {
    puts "reference: $message"
    flush stdout
}

if {[catch {
    set started [clock milliseconds]
    set kit [wo::char::kit_liberty $corner]

    # Empty the run folder, refusing one that holds anything but an earlier run
    set mark [file join $out .reference]
    if {[llength [glob -nocomplain -directory $out *]] && ![file exists $mark]} {
        wo::fail "$out holds files of something other than a reference run"
    }
    file delete -force $out
    file mkdir $out
    wo::write_file $mark ""

    # Extract the kit's layout with signoff
    say "extract $cell from the kit's GDS with signoff"
    set netlists [file join $out netlists]
    set log [file join $out extract.log]
    if {[catch {
        cd $root
        exec signoff extract [file join $cases kit.toml] $cell --out [file join $out extract] --to $netlists >& $log
    } problem]} {
        set text [expr {[file isfile $log] ? [string trim [wo::read_file $log]] : ""}]
        if {$text ne ""} {
            puts [join [lrange [split $text \n] end-19 end] \n]
        }
        wo::fail "signoff extract failed ([lindex [split $problem \n] 0]), see $log"
    }
    set netlist [file join $netlists $cell.spice]
    if {![file isfile $netlist]} {
        wo::fail "signoff extract wrote no $netlist, see $log"
    }

    # Characterise in a scratch project, so that the cell stays out of the library
    say "characterise $cell at $corner on the kit's index values"
    set project [file join $out project]
    file mkdir [file join $project cells $cell]
    foreach name [list char.tcl $cell.v] {
        file copy [file join $cases cells $cell $name] [file join $project cells $cell $name]
    }
    file copy [file join $cases cells nearest.tcl] [file join $project cells nearest.tcl]
    set saved $wo::root
    set wo::root $project
    try {
        wo::char $cell -corner $corner -netlist $netlist
    } finally {
        set wo::root $saved
    }
    if {[file exists [file join $root build lib $corner $cell.lib]]} {
        wo::fail "$cell has a group in build/lib/$corner, where the library is merged"
    }

    # Wrap the group in a library of its own
    set grid [wo::char::grid $kit]
    set library [dict get [wo::char::corner $corner] library]
    set header [wo::liberty::header $corner $grid "scripts/reference.tcl"]
    set header [string map [list $library wo_reference_$corner "runs of build/extracted" "runs of $netlist"] $header]
    set group [string trimright [wo::read_file [file join $project build lib $corner $cell.lib]]]
    set liberty [file join $out wo_reference_$corner.lib]
    wo::write_file $liberty "$header\n$group\n\}\n"

    # Compare every table entry and leakage state
    say "compare with [file tail $kit]"
    set result [wo::reference::compare $kit $liberty $cell]
    foreach line [wo::reference::lines $result] {
        say $line
    }
    set judged [wo::reference::judge $result $known_misses]
    foreach line [dict get $judged lines] {
        say $line
    }
    say "verdict with the listed misses: [dict get $judged verdict]"
    say "took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
} problem]} {
    puts stderr "reference: $problem"
    if {[info exists env(WO_DEBUG)]} {
        puts stderr $::errorInfo
    }
    exit 1
}
exit [expr {[dict get $judged verdict] ne "pass"}]
