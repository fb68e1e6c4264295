// prstk_pri2_1: made by prstk-char liberty --cell prstk_aoi21_1 --cell prstk_aoi21t_1 --cell prstk_maj3b_1 --cell prstk_ha_1 --cell prstk_pri2_1 --corner tt_025C_1v80 --corner ss_100C_1v60
// delays from build/char/tt_025C_1v80/prstk_pri2_1.json; do not edit
`timescale 1ns / 1ps

`celldefine
module prstk_pri2_1 (
    input  REQ,
    input  BLKI,
    input  SLEEP,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output BLKO,
    output GNT
);

    wire awake_BLKO = (REQ | BLKI);
    wire awake_GNT = (REQ & !BLKI);
    wire standby = !REQ & BLKI;
    reg model_BLKO;
    reg model_GNT;

    // asleep, each output is x unless the inputs hold the standby vector
    always @* begin
        if (SLEEP === 1'b0) model_BLKO = awake_BLKO;
        else if (SLEEP === 1'b1 && standby === 1'b1) model_BLKO = 1'b1;
        else model_BLKO = 1'bx;
    end

    always @* begin
        if (SLEEP === 1'b0) model_GNT = awake_GNT;
        else if (SLEEP === 1'b1 && standby === 1'b1) model_GNT = 1'b0;
        else model_GNT = 1'bx;
    end

    buf (BLKO, model_BLKO);
    buf (GNT, model_GNT);

    // from the tables at slew 0.0531329 ns and load 0.0026468 pF
    specify
        (REQ => BLKO) = (0.084, 0.198);
        (BLKI => BLKO) = (0.090, 0.229);
        (REQ => GNT) = (0.206, 0.111);
        (BLKI => GNT) = (0.198, 0.047);
    endspecify
endmodule
`endcelldefine
