# Substrate test block

namespace eval wo::substrate {
    variable match_line {: INFO : Congratulations! Netlists match.}
    variable mismatch_line {Netlists don't match}
}

# Schematic for the kit's LVS deck: the block's CDL with each .INCLUDE put in
# place. The deck's reader takes an rhigh only as an R element, so a
# subcircuit call of rhigh (X name a b bn rhigh ...) becomes R name ...
proc wo::substrate::schematic {path} {
    if {![file isfile $path]} {
        wo::fail "no schematic $path"
    }
    set lines {}
    foreach line [split [wo::read_file $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            set included [file join [file dirname $path] [string trim $name {"'}]]
            if {![file isfile $included]} {
                wo::fail "$path includes $name, which is missing"
            }
            lappend lines "* from $name" {*}[split [string trimright [wo::read_file $included]] \n]
            continue
        }
        lappend lines $line
    }
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^X(\S+)\s+(\S+\s+\S+\s+\S+)\s+rhigh(\s.*)?$} $line -> name nodes rest]} {
            set line "R$name $nodes rhigh$rest"
        } elseif {[regexp -nocase {^X\S+(\s+\S+)*\s+rhigh\M} $line]} {
            wo::fail "$path: the rhigh call '$line' does not have three nodes"
        }
        lappend out $line
    }
    return "[join $out \n]\n"
}

# Verdict of a KLayout LVS run from the deck's own log. run_lvs.py exits 0
# on a mismatch too, so only the log's match line passes, and a missing log
# or lvsdb, a mismatch or a log without a verdict fails.
proc wo::substrate::verdict {log lvsdb top} {
    variable match_line
    variable mismatch_line
    if {![file isfile $log]} {
        return [list fail "no LVS log $log"]
    }
    if {![file isfile $lvsdb]} {
        return [list fail "no LVS database $lvsdb"]
    }
    set matches 0
    set mismatches 0
    foreach line [split [wo::read_file $log] \n] {
        if {[string first $mismatch_line $line] >= 0} {
            incr mismatches
        } elseif {[string first $match_line $line] >= 0} {
            incr matches
        }
    }
    if {$mismatches} {
        return [list fail "the netlists of $top do not match ($log)"]
    }
    if {$matches != 1} {
        return [list fail "the LVS log $log has [expr {$matches ? $matches : {no}}] match lines, where one is due"]
    }
    return [list pass "the netlists of $top match"]
}
