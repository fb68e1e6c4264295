// prstk_aoi21_1: made by prstk-char liberty --cell prstk_aoi21_1 --cell prstk_aoi21t_1 --cell prstk_maj3b_1 --cell prstk_ha_1 --cell prstk_pri2_1 --corner tt_025C_1v80 --corner ss_100C_1v60
// delays from build/char/tt_025C_1v80/prstk_aoi21_1.json; do not edit
`timescale 1ns / 1ps

`celldefine
module prstk_aoi21_1 (
    input  A1,
    input  A2,
    input  B1,
    input  SLEEP,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y
);

    wire awake = !((A1 & A2) | B1);
    wire standby = !A1 & !A2 & !B1;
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
        (A1 => Y) = (0.099, 0.058);
        (A2 => Y) = (0.120, 0.067);
        (B1 => Y) = (0.147, 0.064);
        (SLEEP => Y) = (0.300, 0.300);
    endspecify
endmodule
`endcelldefine
