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
module nemat_row__cmpr42_1 (
    COUT,
    SUM,
    CARRY,
    CIN,
    X1,
    X2,
    X3,
    X4
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output COUT;
    output SUM;
    output CARRY;
    input  CIN;
    input  X1;
    input  X2;
    input  X3;
    input  X4;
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
    wire   fn_COUT = ((X1 & X2) | (X1 & X3) | (X2 & X3));
    buf    buf0 (COUT, pwrgood ? fn_COUT : 1'bx);
    wire   fn_SUM = (X1 ^ X2 ^ X3 ^ X4 ^ CIN);
    buf    buf1 (SUM, pwrgood ? fn_SUM : 1'bx);
    wire   fn_CARRY = (((X1 ^ X2 ^ X3) & X4) | ((X1 ^ X2 ^ X3) & CIN) | (X4 & CIN));
    buf    buf2 (CARRY, pwrgood ? fn_CARRY : 1'bx);

`ifndef FUNCTIONAL
    specify
        // (cell_rise, cell_fall) in ns from the tt_025C_1v80 Liberty at 100 ps / 10 fF
        (X1 +=> COUT) = (0.240, 0.403);
        (X2 +=> COUT) = (0.244, 0.420);
        (X3 +=> COUT) = (0.241, 0.476);
        if (X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (CIN +=> SUM) = (0.230, 0.552);
        if (X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (CIN +=> SUM) = (0.230, 0.552);
        if (X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (CIN +=> SUM) = (0.230, 0.552);
        if (X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (CIN +=> SUM) = (0.230, 0.552);
        if (X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (CIN +=> SUM) = (0.230, 0.552);
        if (X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (CIN +=> SUM) = (0.230, 0.552);
        if (X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (CIN +=> SUM) = (0.230, 0.552);
        if (X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (CIN +=> SUM) = (0.230, 0.552);
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X1 +=> SUM) = (0.973, 0.961);
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X1 -=> SUM) = (1.055, 0.642);
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X1 -=> SUM) = (1.055, 0.642);
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X1 +=> SUM) = (0.973, 0.961);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X1 -=> SUM) = (1.055, 0.642);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X1 +=> SUM) = (0.973, 0.961);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X1 +=> SUM) = (0.973, 0.961);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X1 -=> SUM) = (1.055, 0.642);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X1 -=> SUM) = (1.055, 0.642);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X1 +=> SUM) = (0.973, 0.961);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X1 +=> SUM) = (0.973, 0.961);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X1 -=> SUM) = (1.055, 0.642);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X1 +=> SUM) = (0.973, 0.961);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X1 -=> SUM) = (1.055, 0.642);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X1 -=> SUM) = (1.055, 0.642);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X1 +=> SUM) = (0.973, 0.961);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X2 +=> SUM) = (0.960, 0.987);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X2 -=> SUM) = (1.064, 0.634);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X2 -=> SUM) = (1.064, 0.634);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X2 +=> SUM) = (0.960, 0.987);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X2 -=> SUM) = (1.064, 0.634);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X2 +=> SUM) = (0.960, 0.987);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X2 +=> SUM) = (0.960, 0.987);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X2 -=> SUM) = (1.064, 0.634);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X2 -=> SUM) = (1.064, 0.634);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X2 +=> SUM) = (0.960, 0.987);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X2 +=> SUM) = (0.960, 0.987);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X2 -=> SUM) = (1.064, 0.634);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X2 +=> SUM) = (0.960, 0.987);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X2 -=> SUM) = (1.064, 0.634);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X2 -=> SUM) = (1.064, 0.634);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X2 +=> SUM) = (0.960, 0.987);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b0) (X3 +=> SUM) = (0.958, 1.031);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b1) (X3 -=> SUM) = (1.082, 0.644);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b0) (X3 -=> SUM) = (1.082, 0.644);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b1) (X3 +=> SUM) = (0.958, 1.031);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b0) (X3 -=> SUM) = (1.082, 0.644);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b1) (X3 +=> SUM) = (0.958, 1.031);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b0) (X3 +=> SUM) = (0.958, 1.031);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b1) (X3 -=> SUM) = (1.082, 0.644);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b0) (X3 -=> SUM) = (1.082, 0.644);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b1) (X3 +=> SUM) = (0.958, 1.031);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b0) (X3 +=> SUM) = (0.958, 1.031);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b1) (X3 -=> SUM) = (1.082, 0.644);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b0) (X3 +=> SUM) = (0.958, 1.031);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b1) (X3 -=> SUM) = (1.082, 0.644);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b0) (X3 -=> SUM) = (1.082, 0.644);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b1) (X3 +=> SUM) = (0.958, 1.031);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b0) (X4 +=> SUM) = (0.239, 0.568);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b1) (X4 -=> SUM) = (0.638, 0.462);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b0) (X4 -=> SUM) = (0.638, 0.462);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b1) (X4 +=> SUM) = (0.239, 0.568);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b0) (X4 -=> SUM) = (0.638, 0.462);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b1) (X4 +=> SUM) = (0.239, 0.568);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b0) (X4 +=> SUM) = (0.239, 0.568);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b1) (X4 -=> SUM) = (0.638, 0.462);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b0) (X4 -=> SUM) = (0.638, 0.462);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b1) (X4 +=> SUM) = (0.239, 0.568);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b0) (X4 +=> SUM) = (0.239, 0.568);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b1) (X4 -=> SUM) = (0.638, 0.462);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b0) (X4 +=> SUM) = (0.239, 0.568);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b1) (X4 -=> SUM) = (0.638, 0.462);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b0) (X4 -=> SUM) = (0.638, 0.462);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b1) (X4 +=> SUM) = (0.239, 0.568);
        (CIN +=> CARRY) = (0.247, 0.425);
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X1 +=> CARRY) = (0.441, 0.902);
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X1 -=> CARRY) = (0.762, 0.810);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X1 -=> CARRY) = (0.762, 0.810);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X1 +=> CARRY) = (0.441, 0.902);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X1 +=> CARRY) = (0.441, 0.902);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X1 -=> CARRY) = (0.762, 0.810);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X1 -=> CARRY) = (0.762, 0.810);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X1 +=> CARRY) = (0.441, 0.902);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X2 +=> CARRY) = (0.433, 0.912);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X2 -=> CARRY) = (0.787, 0.797);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X2 -=> CARRY) = (0.787, 0.797);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X2 +=> CARRY) = (0.433, 0.912);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X2 +=> CARRY) = (0.433, 0.912);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X2 -=> CARRY) = (0.787, 0.797);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X2 -=> CARRY) = (0.787, 0.797);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X2 +=> CARRY) = (0.433, 0.912);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b1) (X3 +=> CARRY) = (0.443, 0.929);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b1) (X3 -=> CARRY) = (0.831, 0.796);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b1) (X3 -=> CARRY) = (0.831, 0.796);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b1) (X3 +=> CARRY) = (0.443, 0.929);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b0) (X3 +=> CARRY) = (0.443, 0.929);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b0) (X3 -=> CARRY) = (0.831, 0.796);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b0) (X3 -=> CARRY) = (0.831, 0.796);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b0) (X3 +=> CARRY) = (0.443, 0.929);
        (X4 +=> CARRY) = (0.254, 0.485);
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
