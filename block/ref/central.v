// block/ref: behavioural references of block/central, awake (SLEEP is a port and changes nothing)

module inc8_ref (
    input  [7:0] A,
    input        CI,
    input        SLEEP,
    output [7:0] S,
    output       CO
);
    assign {CO, S} = A + CI;
endmodule

module arb8_ref (
    input  [7:0] REQ,
    input        SLEEP,
    output [7:0] GNT,
    output       ANY
);
    // REQ[0] first: the lowest set request wins
    assign GNT = REQ & (~REQ + 8'd1);
    assign ANY = |REQ;
endmodule

module central_ref (
    input  [7:0] A,
    input        CI,
    input  [7:0] REQ,
    input        SLEEP,
    output [7:0] S,
    output       CO,
    output [7:0] GNT,
    output       ANY
);
    inc8_ref inc (.A(A), .CI(CI), .SLEEP(SLEEP), .S(S), .CO(CO));
    arb8_ref arb (.REQ(REQ), .SLEEP(SLEEP), .GNT(GNT), .ANY(ANY));
endmodule
