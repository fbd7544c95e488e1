# rhigh layer step on generated GDS cases

package require tcltest 2.5
namespace import -force ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
set source_root [file dirname [file dirname $cases]]

set script [file join $source_root scripts rhigh_layers.py]
set maker [file join $cases rhigh make_case.py]
set work [file join $source_root build tests rhigh]
set python python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}

file delete -force $work
file mkdir $work

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# Generate one case into the work folder
proc make_case {name} {
    set path [file join $::work $name.gds]
    exec $::python $::maker $name $path
    return $path
}

# Layer rows of a GDS: pieces, area and bounding box by layer
proc layers {path} {
    set rows [dict create]
    foreach line [split [exec $::python $::maker --dump $path] \n] {
        dict set rows [lindex $line 0] [lrange $line 1 end]
    }
    return $rows
}

# Run the step and return its exit code, output and one-line message
proc fix {path} {
    set errors [file join $::work stderr.txt]
    set code 0
    if {[catch {exec $::python $::script $path 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code $status
    }
    set message [string trimright [read_bytes $errors] \n]
    if {[string first \n $message] >= 0} {
        error "the message takes more than one line: $message"
    }
    list $code $output $message
}

# Leave a layout without a body alone
test rhigh-plain {a layout without PolyRes is reported and left byte-identical} -body {
    set gds [make_case plain]
    set original [read_bytes $gds]
    lassign [fix $gds] code output message
    list $code $output $message [string equal $original [read_bytes $gds]]
} -result {0 {rhigh: no rhigh body in plain, left unchanged} {} 1}

# Run the two-body case once and keep its layers before and after
proc two_case {} {
    global two_result
    if {![info exists two_result]} {
        set path [make_case two]
        set before [layers $path]
        lassign [fix $path] code output
        set two_result [dict create code $code output $output before $before after [layers $path]]
    }
    return $two_result
}

# Copy each pSD piece onto nSD and EXTBlock
test rhigh-two-progress {two bodies are counted in the progress line} -body {
    list [dict get [two_case] code] [dict get [two_case] output]
} -result {0 {rhigh: 2 bodies in two, nSD and EXTBlock added}}

test rhigh-two-nsd {nSD equals the pSD of the two bodies} -body {
    set fixed [dict get [two_case] after]
    list [dict get $fixed 7/0] [string equal [dict get $fixed 7/0] [dict get [two_case] before 14/0]]
} -result {{2 10698400 {(-180,-180;3680,6040)}} 1}

test rhigh-two-extblock {EXTBlock equals the pSD of the two bodies} -body {
    string equal [dict get [two_case] after 111/0] [dict get [two_case] before 14/0]
} -result 1

test rhigh-two-others {every other layer is unchanged} -body {
    set fixed [dict get [two_case] after]
    list [dict keys $fixed] [string equal [dict remove $fixed 7/0 111/0] [dict get [two_case] before]]
} -result {{5/0 7/0 14/0 28/0 111/0 128/0} 1}

# Refuse what the step can't fix
test rhigh-missing {a missing file is refused} -body {
    lassign [fix [file join $work absent.gds]] code output message
    list $code $message
} -match glob -result {1 {rhigh: no GDS file */absent.gds}}

test rhigh-garbled {text in a .gds file is refused} -body {
    set gds [file join $work garbled.gds]
    set channel [open $gds w]
    puts $channel "not a layout"
    close $channel
    lassign [fix $gds] code output message
    list $code $message
} -match glob -result {1 {rhigh: */garbled.gds is not a GDS file}}

test rhigh-no-psd {a body without pSD is refused} -body {
    lassign [fix [make_case no_psd]] code output message
    list $code $message
} -result {1 {rhigh: the rhigh body at (0, 0.43) in no_psd has no pSD over it}}

test rhigh-psd-on-activ {a pSD piece that also covers Activ is refused} -body {
    lassign [fix [make_case psd_on_activ]] code output message
    list $code $message
} -match glob -result {1 {rhigh: the pSD of the rhigh body * in psd_on_activ also covers Activ,*}}

test rhigh-two-tops {a layout with two top cells is refused} -body {
    lassign [fix [make_case two_tops]] code output message
    list $code $message
} -match glob -result {1 {rhigh: */two_tops.gds has 2 top cells (other, two_tops) and one is needed}}

cleanupTests
