// ----------------------------------------------------------------------------
// rfs_plain_array_2x2.v 2 x 2 test array, Verilog model
// ----------------------------------------------------------------------------
// The array as the bit cells' model composes it: two words of two bits, word 1 mirrored in
// the layout. The taps only pass the word lines through, so the model leaves them out.

`timescale 1ns / 1ps

module rfs_plain_array_2x2 (WWL0, RWL0, RWLB0, WWL1, RWL1, RWLB1,
    WBLa0, WBLc0, WBLBb0, WBLBd0, RBL0, RBLB0, WBLa1, WBLc1, WBLBb1, WBLBd1, RBL1, RBLB1);
    input  WWL0, RWL0, RWLB0, WWL1, RWL1, RWLB1;
    input  WBLa0, WBLc0, WBLBb0, WBLBd0, WBLa1, WBLc1, WBLBb1, WBLBd1;
    output RBL0, RBLB0, RBL1, RBLB1;

    // word 0
    rfs_plain_bit b00 (WWL0, RWL0, RWLB0, WBLa0, WBLc0, WBLBb0, WBLBd0, RBL0, RBLB0);
    rfs_plain_bit b01 (WWL0, RWL0, RWLB0, WBLa1, WBLc1, WBLBb1, WBLBd1, RBL1, RBLB1);

    // word 1
    rfs_plain_bit b10 (WWL1, RWL1, RWLB1, WBLa0, WBLc0, WBLBb0, WBLBd0, RBL0, RBLB0);
    rfs_plain_bit b11 (WWL1, RWL1, RWLB1, WBLa1, WBLc1, WBLBb1, WBLBd1, RBL1, RBLB1);
endmodule
