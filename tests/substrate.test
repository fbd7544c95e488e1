# Substrate test block: schematic for the kit's deck and the LVS verdict

package require tcltest 2.5
namespace import -force ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases substrate]
lappend auto_path [file join [file dirname [file dirname [file dirname $cases]]] tcl]
package require wo

# Write each case's log, and its lvsdb where the run left one, into a work
# folder; a name with no case leaves the folder empty
set work [file join [file dirname [file dirname [file dirname $cases]]] build tests substrate]
set logs [join [lsearch -all -inline -not -regexp [split [wo::read_file [file join $cases logs.tcl]] \n] {^#}] \n]

proc verdict_of {name} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    if {[dict exists $::logs $name]} {
        wo::write_file [file join $folder substrate_top.log] "[string trim [dict get $::logs $name log]]\n"
        if {[dict get $::logs $name lvsdb]} {
            wo::write_file [file join $folder substrate_top.lvsdb] "lvsdb of the $name case, read for its presence only\n"
        }
    }
    wo::substrate::verdict [file join $folder substrate_top.log] [file join $folder substrate_top.lvsdb] substrate_top
}

# Read the verdict from the deck's log
test substrate-verdict-match {a log with the match line passes} -body {
    verdict_of match
} -result {pass {the netlists of substrate_top match}}

test substrate-verdict-mismatch {a log of netlists that don't match fails} -body {
    verdict_of mismatch
} -match glob -result {fail {the netlists of substrate_top do not match (*/mismatch/substrate_top.log)}}

test substrate-verdict-truncated {a log cut before its verdict fails} -body {
    verdict_of truncated
} -match glob -result {fail {the LVS log */truncated/substrate_top.log has no match lines, where one is due}}

test substrate-verdict-no-log {a run that left no log fails} -body {
    verdict_of absent
} -match glob -result {fail {no LVS log */absent/substrate_top.log}}

test substrate-verdict-no-lvsdb {a matching log without its lvsdb fails} -body {
    verdict_of no_lvsdb
} -match glob -result {fail {no LVS database */no_lvsdb/substrate_top.lvsdb}}

test substrate-verdict-twice {a log with two match lines fails} -body {
    verdict_of twice
} -match glob -result {fail {the LVS log */twice/substrate_top.log has 2 match lines, where one is due}}

# Write the schematic for the deck
test substrate-schematic-include {an included cell is put in place with its rhigh as an R element} -body {
    set lines [split [wo::substrate::schematic [file join $cases schematic top.cdl]] \n]
    list [lsearch -inline -glob $lines {R*rhigh*}] [lsearch -inline -glob $lines {MN0 *}] \
        [llength [lsearch -all -regexp $lines {(?i)^\.include}]]
} -result {{RR0 A m sub rhigh w=0.5u l=2u m=1 b=0} {MN0 m B VSS sub sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1} 0}

test substrate-schematic-missing-include {a missing included file is refused} -body {
    wo::substrate::schematic [file join $cases schematic missing.cdl]
} -returnCodes error -match glob -result {wo: */missing.cdl includes absent.cdl, which is missing}

test substrate-schematic-two-nodes {an rhigh call without its bulk node is refused} -body {
    wo::substrate::schematic [file join $cases schematic two_nodes.cdl]
} -returnCodes error -match glob -result {wo: */two_nodes.cdl: the rhigh call 'XR0 A m rhigh *' does not have three nodes}

test substrate-schematic-missing {a missing schematic is refused} -body {
    wo::substrate::schematic [file join $cases schematic absent.cdl]
} -returnCodes error -match glob -result {wo: no schematic */absent.cdl}

cleanupTests
