// nemat_row.v: functional models with specify delays, written by
// nemat::verilog from nemat_row__tt_025C_1v80.lib (nemat_row__tt_025C_1v80); do not edit.
// Define FUNCTIONAL to drop the specify blocks, as with the kit's models.
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module nemat_row__and2b_1 (
    X,
    A_N,
    B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A_N;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire   pwrgood = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
`else
`ifndef FUNCTIONAL
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire   pwrgood = 1'b1;
`endif
    wire   fn_X = (~A_N & B);
    buf    buf0 (X, pwrgood ? fn_X : 1'bx);

`ifndef FUNCTIONAL
    specify
        // (cell_rise, cell_fall) in ns from the tt_025C_1v80 Liberty at 100 ps / 10 fF
        (A_N -=> X) = (0.281, 0.216);
        (B +=> X) = (0.197, 0.217);
    endspecify
`endif
endmodule
`endcelldefine

`celldefine
module nemat_row__fa_1 (
    COUT,
    SUM,
    A,
    B,
    CIN
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output COUT;
    output SUM;
    input  A;
    input  B;
    input  CIN;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire   pwrgood = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
`else
`ifndef FUNCTIONAL
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire   pwrgood = 1'b1;
`endif
    wire   fn_COUT = ((A & B) | (A & CIN) | (B & CIN));
    buf    buf0 (COUT, pwrgood ? fn_COUT : 1'bx);
    wire   fn_SUM = (A ^ B ^ CIN);
    buf    buf1 (SUM, pwrgood ? fn_SUM : 1'bx);

`ifndef FUNCTIONAL
    specify
        // (cell_rise, cell_fall) in ns from the tt_025C_1v80 Liberty at 100 ps / 10 fF
        (A +=> COUT) = (0.252, 0.484);
        (B +=> COUT) = (0.247, 0.485);
        (CIN +=> COUT) = (0.239, 0.449);
        if (B == 1'b0 && CIN == 1'b0) (A +=> SUM) = (0.234, 0.548);
        if (B == 1'b0 && CIN == 1'b1) (A -=> SUM) = (0.646, 0.461);
        if (B == 1'b1 && CIN == 1'b0) (A -=> SUM) = (0.646, 0.461);
        if (B == 1'b1 && CIN == 1'b1) (A +=> SUM) = (0.234, 0.548);
        if (A == 1'b0 && CIN == 1'b0) (B +=> SUM) = (0.231, 0.556);
        if (A == 1'b0 && CIN == 1'b1) (B -=> SUM) = (0.652, 0.440);
        if (A == 1'b1 && CIN == 1'b0) (B -=> SUM) = (0.652, 0.440);
        if (A == 1'b1 && CIN == 1'b1) (B +=> SUM) = (0.231, 0.556);
        if (A == 1'b0 && B == 1'b0) (CIN +=> SUM) = (0.247, 0.571);
        if (A == 1'b0 && B == 1'b1) (CIN -=> SUM) = (0.601, 0.432);
        if (A == 1'b1 && B == 1'b0) (CIN -=> SUM) = (0.601, 0.432);
        if (A == 1'b1 && B == 1'b1) (CIN +=> SUM) = (0.247, 0.571);
    endspecify
`endif
endmodule
`endcelldefine

`celldefine
module nemat_row__ha_1 (
    COUT,
    SUM,
    A,
    B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output COUT;
    output SUM;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire   pwrgood = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
`else
`ifndef FUNCTIONAL
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire   pwrgood = 1'b1;
`endif
    wire   fn_COUT = (A & B);
    buf    buf0 (COUT, pwrgood ? fn_COUT : 1'bx);
    wire   fn_SUM = (A ^ B);
    buf    buf1 (SUM, pwrgood ? fn_SUM : 1'bx);

`ifndef FUNCTIONAL
    specify
        // (cell_rise, cell_fall) in ns from the tt_025C_1v80 Liberty at 100 ps / 10 fF
        (A +=> COUT) = (0.229, 0.256);
        (B +=> COUT) = (0.230, 0.268);
        if (B == 1'b0) (A +=> SUM) = (0.220, 0.332);
        if (B == 1'b1) (A -=> SUM) = (0.389, 0.292);
        if (A == 1'b0) (B +=> SUM) = (0.209, 0.316);
        if (A == 1'b1) (B -=> SUM) = (0.411, 0.294);
    endspecify
`endif
endmodule
`endcelldefine

`default_nettype wire
