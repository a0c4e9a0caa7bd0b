* rfs_tap_edge: tap slice of the register-file array (architecture 5.9).
* ptap1 under VSS and ntap1 under VDD are ties, which LVS reads as wires; the word lines
* WWL, RWL and RWLB pass through on Metal3. Hand-written, apart from the layout.
.SUBCKT rfs_tap_edge VDD VSS WWL RWL RWLB
.ENDS rfs_tap_edge
