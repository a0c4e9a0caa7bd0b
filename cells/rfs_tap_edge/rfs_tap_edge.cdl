* ----------------------------------------------------------------------------
* rfs_tap_edge.cdl     tap slice, written by hand
* ----------------------------------------------------------------------------
* LVS reads the ties as wires and the word lines only pass through, so no device is listed.
.SUBCKT rfs_tap_edge VDD VSS WWL RWL RWLB
.ENDS rfs_tap_edge
