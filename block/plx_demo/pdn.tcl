# The kit's grid (platforms/ihp-sg13g2/pdn.tcl) plus VDDH, the 3.3 V supply of the plx cells:
# VDDH joins the ring and the TopMetal stripes and runs on Metal5 over the whole core. The
# cells' Metal3 VDDH straps are reached after placement, when plx_hooks.tcl gives every placed
# plx instance Metal4 stripes with vias down to its strap and up to Metal5 (pdngen builds
# instance grids only over fixed cells). Metal3 stripes at the strap heights over the whole
# core were tried first: they also cross every plx cell at the other strap height and collide
# with the real cell's own Metal3.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect
# only after global_connect: a dont_touch instance is skipped by it
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match plx_* [[$inst getMaster] getName]] } { $inst setDoNotTouch 1 }
}

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDH}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {3.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring -nets {VDD VSS}

# VDDH on Metal5 in the middle of every other row, clear of the rail via stacks (a 3-row
# plx cell always spans one, a 2-row one on the rows that fit its rails spans the lower's);
# pdngen offsets name the stripe centre
set row_h [ord::dbu_to_microns [[[lindex [[ord::get_db_block] getRows] 0] getSite] getHeight]]
add_pdn_stripe -grid {grid} -layer {Metal5} -width {0.84} -pitch [expr {2 * $row_h}] \
  -offset [expr {$row_h / 2}] -nets {VDDH} -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {Metal5 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
####################################
cut_rows
