# wo-sg13g2 power grid

# Global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground

# cfgpor_1's substrate pin joins VSS. Its Metal1 is not routed, because the
# substrate joins it to the taps' VSS.
add_global_connection -net {VSS} -pin_pattern {^sub$} -ground

# Connect dont-touch instances too. global_connect leaves their supply pins
# open, and the routed netlist would then lack them.
set kept {}
foreach instance [[ord::get_db_block] getInsts] {
    if {[$instance isDoNotTouch]} {
        lappend kept $instance
        $instance setDoNotTouch 0
    }
}
global_connect
foreach instance $kept {
    $instance setDoNotTouch 1
}

# Metal1 followpins as wide as the template's rails, joined to Metal4 straps
source [file join $::env(PLATFORM_DIR) template.tcl]
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width $dense7::rail_width -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {12.0} -offset {3.0} \
    -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
