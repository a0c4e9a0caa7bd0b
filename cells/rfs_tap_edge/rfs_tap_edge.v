// ----------------------------------------------------------------------------
// rfs_tap_edge.v       tap slice, Verilog model
// ----------------------------------------------------------------------------
// The slice holds only well and substrate ties; its word lines pass through as wires.

`timescale 1ns / 1ps

`celldefine
module rfs_tap_edge (WWL, RWL, RWLB);
    inout WWL, RWL, RWLB;
endmodule
`endcelldefine
