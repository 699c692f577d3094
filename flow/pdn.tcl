# cell rails
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# the stock grid's top-metal ring and straps need a die far larger than the counter, so the rails
# are strapped on Metal4, which also carries the block's supply pins
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.84} -spacing {1.08} -pitch {12.0} -offset {3.0} \
  -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
