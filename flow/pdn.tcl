# SUPPLY NETS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# GRID
# No ring, since the stock grid's TopMetal ring needs 17.5 um of margin. The Metal4 straps run from the
# die's bottom edge to its top edge, where the column's own supply straps meet them, and are the
# block's supply pins. VDD and VSS alternate 7.2 um apart, centred on Metal4 tracks, VDD first at
# x = 8.16 um.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -spacing {6.0} -pitch {14.4} -offset {4.8} \
  -starts_with POWER -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
