# sff_chain bench on the cfgsff_1 schematic

package require tcltest 2.5
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches sff_chain.sp]
set work [file join $root build tests sff_chain]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Load the kit's compact models at start-up
proc spice_init {folder} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach path [lsort [glob -directory [file join $models osdi] *.osdi]] {
        lappend lines "osdi $path"
    }
    write_text [file join $folder .spiceinit] "[join $lines \n]\n"
    return $models
}

# Call the kit's transistor subcircuits from the schematic
proc schematic {} {
    set text [read_text [file join $::root cells cfgsff_1 cfgsff_1.cdl]]
    regsub -all -line {^M} $text X text
    return $text
}

# Run a bench text at the typ corner; return the exit code and the output
proc run_bench {name text {cells yes}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    set models [spice_init $folder]

    set body [lrange [split $text \n] 1 end]
    set body [lsearch -all -inline -not -exact $body .end]
    set deck [list "* sff_chain test $name, written by tests/sff_chain.test" \
        ".lib [file join $models models cornerMOSlv.lib] mos_tt" .temp\ 25]
    if {$cells} {
        lappend deck [schematic]
    }
    lappend deck {*}$body .param\ vdd=1.2 .end
    write_text [file join $folder deck.sp] "[join $deck \n]\n"

    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    set code [catch {exec ngspice -b [file join $folder deck.sp] 2>@1} output options]
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    write_text [file join $folder run.log] $output

    set status 0
    if {$code} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            error "ngspice did not run: $output"
        }
        set status [lindex $error 2]
    }
    return [list $status $output]
}

# Collect the 'name = number' lines that the bench reports
proc figures {output} {
    set found {}
    foreach name {skew_ps resolution_ps transients} {
        foreach {- value} [regexp -all -inline -line "^$name = (\\S+)\$" $output] {
            dict lappend found $name [expr {double($value)}]
        }
    }
    return $found
}

proc has_line {output pattern} {
    regexp -line -- $pattern $output
}

set text [read_text $bench]

# Bisect the skew on the plain bench
test sff_chain-typ {the bench gives one skew_ps inside the bracket, to 5 ps after 9 runs} -body {
    lassign [run_bench typ $text] status output
    set found [figures $output]
    set skew [dict get $found skew_ps]
    list $status [llength $skew] [expr {$skew > 0 && $skew < 640}] [expr {fmod($skew, 5) == 0}] \
        [dict get $found resolution_ps] [dict get $found transients]
} -result {0 1 1 1 5.0 9.0}

# Stop at a bracket end that does not hold
test sff_chain-top-shifts {a chain that still shifts at the top of the bracket is an error} -body {
    set changed [string map {"set top = 640" "set top = 100"} $text]
    lassign [run_bench top $changed] status output
    list $status [has_line $output {^Error: the chain still shifts at 100 ps}] [figures $output]
} -result {1 1 {}}

test sff_chain-swapped-edge {the planted fault stops the bench at 0 ps with no skew_ps} -body {
    set folder [file join $work swapped]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder sff_chain.sp] $text
    exec patch -s -o [file join $folder patched.sp] [file join $folder sff_chain.sp] \
        [file join $root tests faults sff_chain_swapped_edge.patch]
    lassign [run_bench swapped [read_text [file join $folder patched.sp]]] status output
    list $status [has_line $output {^skew 0 ps fails, so the chain does not shift}] [figures $output]
} -result {0 1 {}}

# Refuse a broken run
test sff_chain-late-sample {a sample after the end of the run gives no skew_ps} -body {
    set changed [string map {"v(q2) AT=4.9n" "v(q2) AT=9n"} $text]
    lassign [run_bench late $changed] status output
    list [has_line $output {^Error: measure +q2_edge3 +find\(AT\) : out of interval}] [figures $output]
} -result {1 {}}

test sff_chain-no-cell {a run without the cfgsff_1 schematic gives no skew_ps} -body {
    lassign [run_bench nocell $text no] status output
    list [has_line $output {(?i)unknown subckt.*cfgsff_1}] [figures $output]
} -result {1 {}}

cleanupTests
