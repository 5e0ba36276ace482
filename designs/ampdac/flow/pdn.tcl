# Power grid of ampdac_logic: Metal1 rails and TopMetal1 straps, no ring

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# rails and straps
# The straps run the block's height and are its supply pins; the block joins them from above.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {9.12} -offset {7.2} \
    -spacing {2.36} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
