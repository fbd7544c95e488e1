# wo cell package

namespace eval wo {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable grid 0.005
    variable technology ihp-sg13g2
}

foreach part {
    util template draw device cell views area
    char char_arcs char_deck char_measures char_output
    liberty_read liberty_write verilog reference routed substrate
} {
    source [file join $wo::here $part.tcl]
}
unset part

# Inside Magic, refuse to load into any technology but the kit's
if {[info commands ::magic::tech] ne ""} {
    wo::need_magic "the wo package draws"
}

package provide wo 0.1
