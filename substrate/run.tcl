# substrate_top through the kit's KLayout LVS

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require wo

proc say {message} {
    puts "substrate: $message"
    flush stdout
}

proc stop {message} {
    say $message
    exit 1
}

set folder [file join $root build substrate]
set top substrate_top
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
foreach path [list [file join $root build gds cfgpor_1.gds] $deck $rc] {
    if {![file isfile $path]} {
        stop "$path is missing"
    }
}
file delete -force $folder
file mkdir $folder

# Draw the block in Magic from the built cfgpor_1
say "layout of $top from substrate/layout.tcl"
set script [file join $folder magic.tcl]
wo::write_file $script [join [list \
    "lappend auto_path [list [file join $root tcl]]" \
    "package require wo" \
    "if {\[catch {source [list [file join $root substrate layout.tcl]]} problem\]} {puts stderr \"ERROR: \$problem\"; exit 1}" \
    "quit -noprompt"] \n]
set problem [wo::run_limited 300 [file join $folder magic.log] magic -dnull -noconsole -rcfile $rc $script]
set gds [file join $folder $top.gds]
if {$problem ne "" || ![file isfile $gds]} {
    stop "Magic did not write $gds ($problem), see build/substrate/magic.log"
}

# Write the schematic in the form that the deck reads
set cdl [file join $folder $top.cdl]
if {[catch {wo::write_file $cdl [wo::substrate::schematic [file join $root substrate $top.cdl]]} problem]} {
    stop [string map {{wo: } {}} $problem]
}

# Run the deck in deep mode. Top-level ports are always compared.
say "KLayout LVS of $top, deep mode"
set run [file join $folder lvs]
set problem [wo::run_limited 600 [file join $folder lvs.log] $python $deck --layout=$gds --netlist=$cdl \
    --topcell=$top --run_dir=$run --run_mode=deep]
if {$problem ne ""} {
    stop "run_lvs.py failed ($problem), see build/substrate/lvs.log"
}
lassign [wo::substrate::verdict [file join $run $top.log] [file join $run $top.lvsdb] $top] status message
say $message
if {$status ne "pass"} {
    exit 1
}
say pass
