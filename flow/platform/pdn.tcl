# Yarq PDN: Metal1 followpins at our rail width (0.28 um, tech/yarq.tech), Metal4 vertical and Metal5
# horizontal straps, block power pins on Metal5. Small blocks (< 100 um) need no TopMetal ring.
# The Metal4 straps run over the TAP columns (tapcell.tcl: every 28.8 um from the row start, TAP 0.96
# wide): their Metal1-to-Metal4 via stacks land on TAP rails, where no cell has in-cell Metal2 (a stack's
# 0.61 um Metal2 pad on any other cell's rail came 0.175 um from its Metal2: kit DRC M2.b).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.28} -followpins
# VSS and VDD straps alternate on successive TAP columns: pitch 57.6 per pair, 28.2 between the two
# straps' edges, centred 0.48 um (half a TAP) right of the row start.
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.6} -spacing {28.2} -pitch {57.6} -offset {0.48}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.0} -pitch {20.16} -offset {5.04}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
