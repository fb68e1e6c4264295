// block/central from kit cells only: the standby leakage comparison's block
// Each prstk cell gives way to its kit counterpart (architecture, section 3), and the block keeps
// its SLEEP pin unconnected, since no kit cell sleeps.

// inc8: a ripple of sky130_fd_sc_hd__ha_1, CO from the top two bits and bit 6's carry
module inc8 (
    input  [7:0] A,
    input        CI,
    input        SLEEP,
    output [7:0] S,
    output       CO
);
    wire [7:1] carry;
    wire       low;
    wire       top_n;
    wire       top;

    sky130_fd_sc_hd__conb_1 tie (.HI(), .LO(low));

    sky130_fd_sc_hd__ha_1 bit0 (.A(A[0]), .B(CI), .COUT(carry[1]), .SUM(S[0]));
    sky130_fd_sc_hd__ha_1 bit1 (.A(A[1]), .B(carry[1]), .COUT(carry[2]), .SUM(S[1]));
    sky130_fd_sc_hd__ha_1 bit2 (.A(A[2]), .B(carry[2]), .COUT(carry[3]), .SUM(S[2]));
    sky130_fd_sc_hd__ha_1 bit3 (.A(A[3]), .B(carry[3]), .COUT(carry[4]), .SUM(S[3]));
    sky130_fd_sc_hd__ha_1 bit4 (.A(A[4]), .B(carry[4]), .COUT(carry[5]), .SUM(S[4]));
    sky130_fd_sc_hd__ha_1 bit5 (.A(A[5]), .B(carry[5]), .COUT(carry[6]), .SUM(S[5]));
    sky130_fd_sc_hd__ha_1 bit6 (.A(A[6]), .B(carry[6]), .COUT(carry[7]), .SUM(S[6]));
    sky130_fd_sc_hd__ha_1 bit7 (.A(A[7]), .B(carry[7]), .COUT(), .SUM(S[7]));

    // sky130_fd_sc_hd__maj3_1 does not invert, so CO needs no inverter after it
    sky130_fd_sc_hd__a21oi_1 top_and (.A1(A[7]), .A2(A[6]), .B1(low), .Y(top_n));
    sky130_fd_sc_hd__inv_1 top_inv (.A(top_n), .Y(top));
    sky130_fd_sc_hd__maj3_1 co_maj (.A(top), .B(carry[6]), .C(low), .X(CO));
endmodule

// arb8: fixed priority, REQ[0] first; bit 0 is a buffer and bits 1 to 7 each an and2b_1 and an or2_1
module arb8 (
    input  [7:0] REQ,
    input        SLEEP,
    output [7:0] GNT,
    output       ANY
);
    wire [7:2] block;
    wire       any_n;

    sky130_fd_sc_hd__buf_1 bit0 (.A(REQ[0]), .X(GNT[0]));

    sky130_fd_sc_hd__and2b_1 grant1 (.A_N(REQ[0]), .B(REQ[1]), .X(GNT[1]));
    sky130_fd_sc_hd__or2_1 block1 (.A(REQ[1]), .B(REQ[0]), .X(block[2]));
    sky130_fd_sc_hd__and2b_1 grant2 (.A_N(block[2]), .B(REQ[2]), .X(GNT[2]));
    sky130_fd_sc_hd__or2_1 block2 (.A(REQ[2]), .B(block[2]), .X(block[3]));
    sky130_fd_sc_hd__and2b_1 grant3 (.A_N(block[3]), .B(REQ[3]), .X(GNT[3]));
    sky130_fd_sc_hd__or2_1 block3 (.A(REQ[3]), .B(block[3]), .X(block[4]));
    sky130_fd_sc_hd__and2b_1 grant4 (.A_N(block[4]), .B(REQ[4]), .X(GNT[4]));
    sky130_fd_sc_hd__or2_1 block4 (.A(REQ[4]), .B(block[4]), .X(block[5]));
    sky130_fd_sc_hd__and2b_1 grant5 (.A_N(block[5]), .B(REQ[5]), .X(GNT[5]));
    sky130_fd_sc_hd__or2_1 block5 (.A(REQ[5]), .B(block[5]), .X(block[6]));
    sky130_fd_sc_hd__and2b_1 grant6 (.A_N(block[6]), .B(REQ[6]), .X(GNT[6]));
    sky130_fd_sc_hd__or2_1 block6 (.A(REQ[6]), .B(block[6]), .X(block[7]));
    sky130_fd_sc_hd__and2b_1 grant7 (.A_N(block[7]), .B(REQ[7]), .X(GNT[7]));

    sky130_fd_sc_hd__a21oi_1 any_nor (.A1(REQ[7]), .A2(REQ[7]), .B1(REQ[6]), .Y(any_n));
    sky130_fd_sc_hd__nand2b_1 any_or (.A_N(block[6]), .B(any_n), .Y(ANY));
endmodule

module central (
    input  [7:0] A,
    input        CI,
    input  [7:0] REQ,
    input        SLEEP,
    output [7:0] S,
    output       CO,
    output [7:0] GNT,
    output       ANY
);
    inc8 inc (.A(A), .CI(CI), .SLEEP(SLEEP), .S(S), .CO(CO));
    arb8 arb (.REQ(REQ), .SLEEP(SLEEP), .GNT(GNT), .ANY(ANY));
endmodule
