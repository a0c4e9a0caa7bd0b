// ----------------------------------------------------------------------------
// rfs_read_port_1.v    column read port, behaviour and path delays
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine
module rfs_read_port_1 (RBL, RBLB, RE, DOUT);

    input  RBL, RBLB, RE;
    output DOUT;

    // C-element state: follows RBL while the rails differ, held while they agree
    reg held;

    always @(RBL or RBLB)
        if (RBL !== RBLB)
            held = RBL;

    // tri-state output
    bufif1 (DOUT, held, RE);

    // Delays from benches/read_port_function.sp at typ_1p20V_25C (the run of
    // tests/test_bench_read_port.py; DOUT 10 fF and 50 kOhm to VDD/2). A read moves DOUT
    // from the rail that rises last: RBL for a 1, RBLB for a 0. RE's figures run until DOUT
    // leaves VDD/2 by 0.1 V; the disable edges take them by the two-value rule, since the
    // disable time was not measured.
    specify
        (RBL  => DOUT) = (0.607, 0.471);
        (RBLB => DOUT) = (0.607, 0.471);
        (RE   => DOUT) = (0.053, 0.023);
    endspecify

endmodule
`endcelldefine
