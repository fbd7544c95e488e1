# wo_tile routed netlist check

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require wo

set database [file join $root build block 6_final.odb]
set netlist [file join $root block wo_tile wo_tile.v]

# Check the arguments
if {[llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/routed.tcl ?DATABASE? ?NETLIST?"
    exit 2
}
if {[llength $argv]} {
    set database [file normalize [lindex $argv 0]]
}
if {[llength $argv] > 1} {
    set netlist [file normalize [lindex $argv 1]]
}
set dump [file rootname $database]_netlist.txt

proc say {message} {
    puts "routed: $message"
    flush stdout
}

if {[catch {
    set started [clock milliseconds]

    # Read the structural netlist first, so that a broken one stops before OpenROAD
    set structural [wo::routed::read_netlist $netlist]
    say "netlist [wo::area::shown $netlist]: [dict size [dict get $structural instances]] instances,\
        [dict size [dict get $structural ports]] port bits"

    # Dump the routed netlist
    say "dump [wo::area::shown $database] with OpenROAD to [wo::area::shown $dump]"
    wo::routed::dump $database $dump
    set routed [wo::routed::read_dump $dump]
    say "dump: [dict size [dict get $routed instances]] instances, [dict size [dict get $routed ports]] ports"

    # Compare pin by pin
    set masters [dict values [dict map {name instance} [dict get $routed instances] {dict get $instance master}]]
    set used [dict values [dict map {name instance} [dict get $structural instances] {dict get $instance cell}]]
    set cells [wo::routed::cells [concat $used $masters]]
    set result [wo::routed::compare $structural $routed $cells]
    say "took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    foreach line [wo::routed::lines $result] {
        say $line
    }
} problem]} {
    say "fail, the check could not run: [regsub {^wo: } $problem {}]"
    if {[info exists env(WO_DEBUG)]} {
        puts stderr $::errorInfo
    }
    exit 1
}
exit [expr {[dict get $result verdict] ne "pass"}]
