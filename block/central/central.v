// block/central: inc8 and arb8 of the central cells, one top with one SLEEP pin

// inc8: S = A + CI, a ripple of prstk_ha_1, and CO from the top two bits and bit 6's carry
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
    wire       co_n;

    sky130_fd_sc_hd__conb_1 tie (.HI(), .LO(low));

    prstk_ha_1 bit0 (.A(A[0]), .B(CI), .SLEEP(SLEEP), .COUT(carry[1]), .SUM(S[0]));
    prstk_ha_1 bit1 (.A(A[1]), .B(carry[1]), .SLEEP(SLEEP), .COUT(carry[2]), .SUM(S[1]));
    prstk_ha_1 bit2 (.A(A[2]), .B(carry[2]), .SLEEP(SLEEP), .COUT(carry[3]), .SUM(S[2]));
    prstk_ha_1 bit3 (.A(A[3]), .B(carry[3]), .SLEEP(SLEEP), .COUT(carry[4]), .SUM(S[3]));
    prstk_ha_1 bit4 (.A(A[4]), .B(carry[4]), .SLEEP(SLEEP), .COUT(carry[5]), .SUM(S[4]));
    prstk_ha_1 bit5 (.A(A[5]), .B(carry[5]), .SLEEP(SLEEP), .COUT(carry[6]), .SUM(S[5]));
    prstk_ha_1 bit6 (.A(A[6]), .B(carry[6]), .SLEEP(SLEEP), .COUT(carry[7]), .SUM(S[6]));
    prstk_ha_1 bit7 (.A(A[7]), .B(carry[7]), .SLEEP(SLEEP), .COUT(), .SUM(S[7]));

    // CO skips bit 7's carry: A7 & A6 from the AOI21 with B1 low, then the majority of that,
    // bit 6's carry in and a low input
    prstk_aoi21t_1 top_and (.A1(A[7]), .A2(A[6]), .B1(low), .SLEEP(SLEEP), .Y(top_n));
    sky130_fd_sc_hd__inv_1 top_inv (.A(top_n), .Y(top));
    prstk_maj3b_1 co_maj (.A(top), .B(carry[6]), .C(low), .SLEEP(SLEEP), .Y(co_n));
    sky130_fd_sc_hd__inv_1 co_inv (.A(co_n), .Y(CO));
endmodule

// arb8: fixed priority, REQ[0] first, one-hot GNT; bit 0 is a buffer and bits 1 to 7 a ripple of
// prstk_pri2_1 whose first block input is REQ[0]
module arb8 (
    input  [7:0] REQ,
    input        SLEEP,
    output [7:0] GNT,
    output       ANY
);
    wire [7:2] block;
    wire       any_n;

    sky130_fd_sc_hd__buf_1 bit0 (.A(REQ[0]), .X(GNT[0]));

    prstk_pri2_1 bit1 (.REQ(REQ[1]), .BLKI(REQ[0]), .SLEEP(SLEEP), .BLKO(block[2]), .GNT(GNT[1]));
    prstk_pri2_1 bit2 (.REQ(REQ[2]), .BLKI(block[2]), .SLEEP(SLEEP), .BLKO(block[3]), .GNT(GNT[2]));
    prstk_pri2_1 bit3 (.REQ(REQ[3]), .BLKI(block[3]), .SLEEP(SLEEP), .BLKO(block[4]), .GNT(GNT[3]));
    prstk_pri2_1 bit4 (.REQ(REQ[4]), .BLKI(block[4]), .SLEEP(SLEEP), .BLKO(block[5]), .GNT(GNT[4]));
    prstk_pri2_1 bit5 (.REQ(REQ[5]), .BLKI(block[5]), .SLEEP(SLEEP), .BLKO(block[6]), .GNT(GNT[5]));
    prstk_pri2_1 bit6 (.REQ(REQ[6]), .BLKI(block[6]), .SLEEP(SLEEP), .BLKO(block[7]), .GNT(GNT[6]));
    prstk_pri2_1 bit7 (.REQ(REQ[7]), .BLKI(block[7]), .SLEEP(SLEEP), .BLKO(), .GNT(GNT[7]));

    // ANY skips the last two bits: the AOI21 with A1 and A2 joined gives the NOR2 of REQ[7] and
    // REQ[6], which rests at 1 with both low, and the NAND2B adds bit 5's block out
    prstk_aoi21_1 any_nor (.A1(REQ[7]), .A2(REQ[7]), .B1(REQ[6]), .SLEEP(SLEEP), .Y(any_n));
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
    wire sleep_root;
    wire sleep_inc;
    wire sleep_arb;

    // fan SLEEP out: one buffer a function, each driving its 10 or 8 SLEEP pins
    sky130_fd_sc_hd__buf_2 sleep_in (.A(SLEEP), .X(sleep_root));
    sky130_fd_sc_hd__buf_4 sleep_inc_buf (.A(sleep_root), .X(sleep_inc));
    sky130_fd_sc_hd__buf_4 sleep_arb_buf (.A(sleep_root), .X(sleep_arb));

    inc8 inc (.A(A), .CI(CI), .SLEEP(sleep_inc), .S(S), .CO(CO));
    arb8 arb (.REQ(REQ), .SLEEP(sleep_arb), .GNT(GNT), .ANY(ANY));
endmodule
