# wo::cell checks before Magic

package require tcltest 2.5
namespace import -force ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file dirname $cases]] tcl]
package require wo

# Point wo::root at the case tree
set saved_root $wo::root
set project [file join $cases project]

# Fail when anything was written under build/, and clear it for the next test
proc nothing_written {root} {
    set found {}
    set folders [list [file join $root build]]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        lappend found {*}[glob -nocomplain -type f -directory $folder *]
        lappend folders {*}[glob -nocomplain -type d -directory $folder *]
    }
    file delete -force [file join $root build]
    if {[llength $found]} {
        error "wrote [join $found {, }]"
    }
}

set enter {set wo::root $project}
set leave {set wo::root $saved_root; nothing_written $project}

# Check names and folders
test cell-name-case {a name with capitals is refused} -setup $enter -cleanup $leave -body {
    wo::cell Good_1
} -returnCodes error -match glob -result "wo: cell name 'Good_1' is not a plain lower-case word"

test cell-name-path {a name that climbs out of cells/ is refused} -setup $enter -cleanup $leave -body {
    wo::cell ../cells/good_1
} -returnCodes error -match glob -result "wo: cell name '../cells/good_1' is not a plain lower-case word"

test cell-unknown {a cell without a folder is refused} -setup $enter -cleanup $leave -body {
    wo::cell absent_1
} -returnCodes error -match glob -result "wo: unknown cell 'absent_1' (no folder */cells/absent_1)"

test cell-recipe-missing {a cell folder without layout.tcl is refused} -setup $enter -cleanup $leave -body {
    wo::cell no_recipe
} -returnCodes error -match glob -result "wo: cell no_recipe has no recipe */cells/no_recipe/layout.tcl"

# Check the schematic
test cell-cdl-missing {a cell without its CDL is refused} -setup $enter -cleanup $leave -body {
    wo::cell no_cdl
} -returnCodes error -match glob -result "wo: cell no_cdl has no schematic */cells/no_cdl/no_cdl.cdl"

test cell-subckt-missing {a CDL without a .SUBCKT line for the cell is refused} -setup $enter -cleanup $leave -body {
    wo::cell no_subckt
} -returnCodes error -match glob -result "wo: */no_subckt.cdl has no .SUBCKT line for no_subckt"

test cell-pininfo-garbled {a garbled *.PININFO entry is refused} -setup $enter -cleanup $leave -body {
    wo::cell bad_pininfo
} -returnCodes error -match glob -result "wo: */bad_pininfo.cdl: pin entry 'VSS-B' is not NAME:I, NAME:O or NAME:B"

test cell-port-direction {a port missing from *.PININFO is refused} -setup $enter -cleanup $leave -body {
    wo::cell no_direction
} -returnCodes error -match glob -result "wo: */no_direction.cdl gives no direction for port A in its *.PININFO line"

test cell-ports {ports come back in .SUBCKT order with their directions} -setup $enter -cleanup $leave -body {
    wo::cell::ports good_1
} -result {{A I} {Y O} {VDD B} {VSS B}}

test cell-ports-continued {ports on a continuation line are kept} -setup $enter -cleanup $leave -body {
    wo::cell::ports wide_1
} -result {{A I} {B I} {C I} {Y O} {VDD B} {VSS B}}

# Run a sound cell up to Magic
test cell-valid {a sound cell stops only for Magic} -setup $enter -cleanup $leave -body {
    wo::cell good_1
} -returnCodes error -result "wo: wo::cell draws in Magic, which is not running"

set wo::root $saved_root
cleanupTests
