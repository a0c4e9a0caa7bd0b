# ----------------------------------------------------------------------------
# pdn.tcl              supply grid that keeps clear of the storage
# ----------------------------------------------------------------------------
# The platform's grid drops a VSS or VDD TopMetal1 strap every 37.8 um with a via stack
# down to the Metal1 rails; one through the storage shorts the rails to the slices' bit
# and word lines on Metal2 and Metal3. This grid is the platform's but for the straps,
# which stand in pairs left and right of the storage only (RFS_STRAP_OFFSETS, in um from
# the core's left edge, written by `python3 -m rfslices.block plan`).

source $::env(RFS_STORAGE_TCL)

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ring and rails
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
    -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
    -extend_to_core_ring

# straps, one VDD and VSS pair each side of the storage
foreach offset $rfs_strap_offsets {
    add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -spacing {2.0} \
        -pitch {200.0} -offset $offset -extend_to_core_ring
}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
    -extend_to_core_ring

# vias
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
