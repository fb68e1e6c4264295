// prstk_maj3b_1: made by prstk-char liberty --cell prstk_aoi21_1 --cell prstk_aoi21t_1 --cell prstk_maj3b_1 --cell prstk_ha_1 --cell prstk_pri2_1 --corner tt_025C_1v80 --corner ss_100C_1v60
// delays from build/char/tt_025C_1v80/prstk_maj3b_1.json; do not edit
`timescale 1ns / 1ps

`celldefine
module prstk_maj3b_1 (
    input  A,
    input  B,
    input  C,
    input  SLEEP,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y
);

    wire awake = !(((A & B) | (A & C)) | (B & C));
    wire standby = !A & !B & !C;
    reg model;

    // asleep, the output is x unless the inputs hold the standby vector
    always @* begin
        if (SLEEP === 1'b0) model = awake;
        else if (SLEEP === 1'b1 && standby === 1'b1) model = 1'b1;
        else model = 1'bx;
    end

    buf (Y, model);

    // from the tables at slew 0.0531329 ns and load 0.0026468 pF
    specify
        (A => Y) = (0.165, 0.115);
        (B => Y) = (0.171, 0.109);
        (C => Y) = (0.140, 0.100);
        (SLEEP => Y) = (0.243, 0.243);
    endspecify
endmodule
`endcelldefine
