// ----------------------------------------------------------------------------
// rfs_wl_driver_1.v    word-line driver, Verilog model
// ----------------------------------------------------------------------------
// Delays from the first run of benches/wl_driver_function.sp (run_bench in
// build/benches/wl_driver_function/) on the netlist of `signoff extract`:
// typ_1p20V_25C, 45 fF on each output, 50 ps input edges, 50% to 50%.

`timescale 1ns / 1ps

`celldefine
module rfs_wl_driver_1 (WPA, WPB, RPA, RPB, WWL, RWL, RWLB);
    input  WPA, WPB, RPA, RPB;
    output WWL, RWL, RWLB;

    // write word line
    and  (WWL, WPA, WPB);

    // read word line and its complement
    and  (RWL, RPA, RPB);
    nand (RWLB, RPA, RPB);

    specify
        // (rise, fall) of the output
        (WPA => WWL)  = (0.114, 0.091);
        (WPB => WWL)  = (0.110, 0.088);
        (RPA => RWL)  = (0.116, 0.093);
        (RPB => RWL)  = (0.120, 0.097);
        (RPA => RWLB) = (0.158, 0.186);
        (RPB => RWLB) = (0.162, 0.189);
    endspecify
endmodule
`endcelldefine
