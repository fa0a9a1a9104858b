// nemat_slice.v: functional models with specify delays, written by
// nemat::verilog from nemat_slice__tt_025C_1v80.lib (nemat_slice__tt_025C_1v80); do not edit.
// Define FUNCTIONAL to drop the specify blocks, as with the kit's models.
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module nemat_slice__and2b_1 (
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
module nemat_slice__cmpr42_1 (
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
        (X2 +=> COUT) = (0.243, 0.421);
        (X3 +=> COUT) = (0.241, 0.476);
        if (X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (CIN +=> SUM) = (0.230, 0.553);
        if (X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b0 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (CIN +=> SUM) = (0.230, 0.553);
        if (X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (CIN +=> SUM) = (0.230, 0.553);
        if (X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (CIN +=> SUM) = (0.230, 0.553);
        if (X1 == 1'b0 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (CIN +=> SUM) = (0.230, 0.553);
        if (X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (CIN +=> SUM) = (0.230, 0.553);
        if (X1 == 1'b1 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (CIN +=> SUM) = (0.230, 0.553);
        if (X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (CIN -=> SUM) = (0.586, 0.434);
        if (X1 == 1'b1 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (CIN +=> SUM) = (0.230, 0.553);
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X1 +=> SUM) = (0.972, 0.961);
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X1 -=> SUM) = (1.053, 0.639);
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X1 -=> SUM) = (1.053, 0.639);
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X1 +=> SUM) = (0.972, 0.961);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X1 -=> SUM) = (1.053, 0.639);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X1 +=> SUM) = (0.972, 0.961);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X1 +=> SUM) = (0.972, 0.961);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X1 -=> SUM) = (1.053, 0.639);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X1 -=> SUM) = (1.053, 0.639);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X1 +=> SUM) = (0.972, 0.961);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X1 +=> SUM) = (0.972, 0.961);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X1 -=> SUM) = (1.053, 0.639);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X1 +=> SUM) = (0.972, 0.961);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X1 -=> SUM) = (1.053, 0.639);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X1 -=> SUM) = (1.053, 0.639);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X1 +=> SUM) = (0.972, 0.961);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X2 +=> SUM) = (0.958, 0.986);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X2 -=> SUM) = (1.062, 0.632);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X2 -=> SUM) = (1.062, 0.632);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X2 +=> SUM) = (0.958, 0.986);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X2 -=> SUM) = (1.062, 0.632);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X2 +=> SUM) = (0.958, 0.986);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X2 +=> SUM) = (0.958, 0.986);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X2 -=> SUM) = (1.062, 0.632);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X2 -=> SUM) = (1.062, 0.632);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X2 +=> SUM) = (0.958, 0.986);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X2 +=> SUM) = (0.958, 0.986);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X2 -=> SUM) = (1.062, 0.632);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X2 +=> SUM) = (0.958, 0.986);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X2 -=> SUM) = (1.062, 0.632);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X2 -=> SUM) = (1.062, 0.632);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X2 +=> SUM) = (0.958, 0.986);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b0) (X3 +=> SUM) = (0.957, 1.029);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b1) (X3 -=> SUM) = (1.080, 0.642);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b0) (X3 -=> SUM) = (1.080, 0.642);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b1) (X3 +=> SUM) = (0.957, 1.029);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b0) (X3 -=> SUM) = (1.080, 0.642);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b1) (X3 +=> SUM) = (0.957, 1.029);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b0) (X3 +=> SUM) = (0.957, 1.029);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b1) (X3 -=> SUM) = (1.080, 0.642);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b0) (X3 -=> SUM) = (1.080, 0.642);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b1) (X3 +=> SUM) = (0.957, 1.029);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b0) (X3 +=> SUM) = (0.957, 1.029);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b1) (X3 -=> SUM) = (1.080, 0.642);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b0) (X3 +=> SUM) = (0.957, 1.029);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b1) (X3 -=> SUM) = (1.080, 0.642);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b0) (X3 -=> SUM) = (1.080, 0.642);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b1) (X3 +=> SUM) = (0.957, 1.029);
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
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X1 +=> CARRY) = (0.437, 0.899);
        if (CIN == 1'b0 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X1 -=> CARRY) = (0.760, 0.808);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X1 -=> CARRY) = (0.760, 0.808);
        if (CIN == 1'b0 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X1 +=> CARRY) = (0.437, 0.899);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X1 +=> CARRY) = (0.437, 0.899);
        if (CIN == 1'b1 && X2 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X1 -=> CARRY) = (0.760, 0.808);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X1 -=> CARRY) = (0.760, 0.808);
        if (CIN == 1'b1 && X2 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X1 +=> CARRY) = (0.437, 0.899);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b1) (X2 +=> CARRY) = (0.430, 0.909);
        if (CIN == 1'b0 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b1) (X2 -=> CARRY) = (0.786, 0.795);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b1) (X2 -=> CARRY) = (0.786, 0.795);
        if (CIN == 1'b0 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b1) (X2 +=> CARRY) = (0.430, 0.909);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b0 && X4 == 1'b0) (X2 +=> CARRY) = (0.430, 0.909);
        if (CIN == 1'b1 && X1 == 1'b0 && X3 == 1'b1 && X4 == 1'b0) (X2 -=> CARRY) = (0.786, 0.795);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b0 && X4 == 1'b0) (X2 -=> CARRY) = (0.786, 0.795);
        if (CIN == 1'b1 && X1 == 1'b1 && X3 == 1'b1 && X4 == 1'b0) (X2 +=> CARRY) = (0.430, 0.909);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b1) (X3 +=> CARRY) = (0.440, 0.926);
        if (CIN == 1'b0 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b1) (X3 -=> CARRY) = (0.829, 0.793);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b1) (X3 -=> CARRY) = (0.829, 0.793);
        if (CIN == 1'b0 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b1) (X3 +=> CARRY) = (0.440, 0.926);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b0 && X4 == 1'b0) (X3 +=> CARRY) = (0.440, 0.926);
        if (CIN == 1'b1 && X1 == 1'b0 && X2 == 1'b1 && X4 == 1'b0) (X3 -=> CARRY) = (0.829, 0.793);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b0 && X4 == 1'b0) (X3 -=> CARRY) = (0.829, 0.793);
        if (CIN == 1'b1 && X1 == 1'b1 && X2 == 1'b1 && X4 == 1'b0) (X3 +=> CARRY) = (0.440, 0.926);
        (X4 +=> CARRY) = (0.254, 0.485);
    endspecify
`endif
endmodule
`endcelldefine

`celldefine
module nemat_slice__fa_1 (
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
        (A +=> COUT) = (0.252, 0.483);
        (B +=> COUT) = (0.247, 0.484);
        (CIN +=> COUT) = (0.239, 0.448);
        if (B == 1'b0 && CIN == 1'b0) (A +=> SUM) = (0.235, 0.548);
        if (B == 1'b0 && CIN == 1'b1) (A -=> SUM) = (0.644, 0.461);
        if (B == 1'b1 && CIN == 1'b0) (A -=> SUM) = (0.644, 0.461);
        if (B == 1'b1 && CIN == 1'b1) (A +=> SUM) = (0.235, 0.548);
        if (A == 1'b0 && CIN == 1'b0) (B +=> SUM) = (0.232, 0.557);
        if (A == 1'b0 && CIN == 1'b1) (B -=> SUM) = (0.650, 0.440);
        if (A == 1'b1 && CIN == 1'b0) (B -=> SUM) = (0.650, 0.440);
        if (A == 1'b1 && CIN == 1'b1) (B +=> SUM) = (0.232, 0.557);
        if (A == 1'b0 && B == 1'b0) (CIN +=> SUM) = (0.247, 0.572);
        if (A == 1'b0 && B == 1'b1) (CIN -=> SUM) = (0.600, 0.432);
        if (A == 1'b1 && B == 1'b0) (CIN -=> SUM) = (0.600, 0.432);
        if (A == 1'b1 && B == 1'b1) (CIN +=> SUM) = (0.247, 0.572);
    endspecify
`endif
endmodule
`endcelldefine

`celldefine
module nemat_slice__ha_1 (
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
        (A +=> COUT) = (0.228, 0.256);
        (B +=> COUT) = (0.229, 0.268);
        if (B == 1'b0) (A +=> SUM) = (0.220, 0.332);
        if (B == 1'b1) (A -=> SUM) = (0.388, 0.293);
        if (A == 1'b0) (B +=> SUM) = (0.209, 0.316);
        if (A == 1'b1) (B -=> SUM) = (0.411, 0.294);
    endspecify
`endif
endmodule
`endcelldefine

`default_nettype wire
