# ----------------------------------------------------------------------------
# dont_touch.tcl       keep the storage nets whole from the floorplan on
# ----------------------------------------------------------------------------
# The floorplan's timing repair runs before block/tapcell.tcl, so the nets that run
# through abutted slices are kept whole from here on.

source $::env(RFS_STORAGE_TCL)

foreach net_name $rfs_abutted_nets {
    set_dont_touch [get_nets $net_name]
}
