# Routed netlist of wo_tile as text

# Read the database
foreach name {WO_DATABASE WO_DUMP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
read_db $::env(WO_DATABASE)
set block [ord::get_db_block]
if {$block eq "NULL"} {
    error "$::env(WO_DATABASE) holds no block"
}

# Name of a net, or - for an open pin or port
proc net_name {net} {
    if {$net eq "NULL"} {
        return -
    }
    return [$net getName]
}

# List every instance with its signal pins, then the signal ports. The
# last line marks a complete dump.
set lines [list "design [$block getName]"]
set instances [dict create]
foreach inst [$block getInsts] {
    dict set instances [$inst getName] $inst
}
foreach name [lsort [dict keys $instances]] {
    set inst [dict get $instances $name]
    lappend lines "instance $name [[$inst getMaster] getName]"
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getSigType] ni {POWER GROUND}} {
            lappend lines "pin $name [$mterm getName] [net_name [$iterm getNet]]"
        }
    }
}
foreach bterm [$block getBTerms] {
    if {[$bterm getSigType] ni {POWER GROUND}} {
        lappend lines "port [$bterm getName] [string tolower [$bterm getIoType]] [net_name [$bterm getNet]]"
    }
}
lappend lines end

# Write the dump
set channel [open $::env(WO_DUMP) w]
puts $channel [join $lines \n]
close $channel
puts "dump_netlist: [dict size $instances] instances to $::env(WO_DUMP)"
