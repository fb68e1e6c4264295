// prstk_ha_1: made by prstk-char liberty --cell prstk_aoi21_1 --cell prstk_aoi21t_1 --cell prstk_maj3b_1 --cell prstk_ha_1 --cell prstk_pri2_1 --corner tt_025C_1v80 --corner ss_100C_1v60
// delays from build/char/tt_025C_1v80/prstk_ha_1.json; do not edit
`timescale 1ns / 1ps

`celldefine
module prstk_ha_1 (
    input  A,
    input  B,
    input  SLEEP,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output COUT,
    output SUM
);

    wire awake_COUT = (A & B);
    wire awake_SUM = (A ^ B);
    wire standby = !A & !B;
    reg model_COUT;
    reg model_SUM;

    // asleep, each output is x unless the inputs hold the standby vector
    always @* begin
        if (SLEEP === 1'b0) model_COUT = awake_COUT;
        else if (SLEEP === 1'b1 && standby === 1'b1) model_COUT = 1'b0;
        else model_COUT = 1'bx;
    end

    always @* begin
        if (SLEEP === 1'b0) model_SUM = awake_SUM;
        else if (SLEEP === 1'b1 && standby === 1'b1) model_SUM = 1'b0;
        else model_SUM = 1'bx;
    end

    buf (COUT, model_COUT);
    buf (SUM, model_SUM);

    // from the tables at slew 0.0531329 ns and load 0.0026468 pF
    specify
        (A => COUT) = (0.203, 0.139);
        (B => COUT) = (0.211, 0.149);
        (A => SUM) = (0.309, 0.256);
        (B => SUM) = (0.309, 0.265);
    endspecify
endmodule
`endcelldefine
