# and2b_1 (slice): nemat_slice__and2b_1

X = (!A_N&B), cell nemat_slice__and2b_1 of the slice template.
Written by scripts/write_datasheet.tcl from the cell's Liberty at tt_025C_1v80,
its LEF and its layout; do not edit. Timing, energy and leakage come from
ngspice on the Magic extraction with parasitic C and R.

![layout of nemat_slice__and2b_1](and2b_1.png)

The layout (build/slice/and2b_1/nemat_slice__and2b_1.gds), drawn by KLayout with the
kit's layer properties (sky130A.lyp).

## Function

X = (!A_N&B) (the Liberty function of X)

| A_N | B | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 0 |
| 1 | 1 | 0 |

## Pins

| pin | direction | rise capacitance (fF) | fall capacitance (fF) |
|---|---|---|---|
| A_N | input | 1.6226 | 1.5364 |
| B | input | 1.7451 | 1.6112 |
| X | output | - | - |
| VGND | primary_ground | - | - |
| VNB | pwell | - | - |
| VPB | nwell | - | - |
| VPWR | primary_power | - | - |

## Size

| width (um) | height (um) | area (um^2) |
|---|---|---|
| 2.720 | 2.750 | 7.4800 |

From the LEF SIZE.

## Timing: A_N->X at tt_025C_1v80

Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A_N->X cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 159.25 | 240.99 | 964.14 |
| 100 | 198.67 | 280.94 | 1002.21 |
| 1000 | 479.83 | 562.72 | 1286.75 |

### A_N->X cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 136.60 | 187.92 | 515.12 |
| 100 | 164.07 | 215.50 | 546.16 |
| 1000 | 215.80 | 267.32 | 595.50 |

### A_N->X rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 32.11 | 136.27 | 1164.58 |
| 100 | 32.11 | 136.29 | 1164.75 |
| 1000 | 33.42 | 136.93 | 1164.82 |

### A_N->X fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 25.70 | 70.18 | 488.68 |
| 100 | 25.70 | 70.18 | 488.53 |
| 1000 | 26.09 | 70.54 | 487.88 |

## Energy

| figure | unit | value |
|---|---|---|
| A_N->X internal energy per output edge at 100 ps, 10 fF | fJ | 13.2677 |

The supply energy (VPWR and VPB) of one rising and one falling output edge
driven by A_N, less C V^2 of the load, halved: the A_N arc's rise_power plus
fall_power plus A_N's pin rise_power plus fall_power, halved.

## Leakage

| A_N | B | leakage (pW) |
|---|---|---|
| 0 | 0 | 2.8180 |
| 0 | 1 | 8.3772 |
| 1 | 0 | 6.7735 |
| 1 | 1 | 6.8247 |

Power from VPWR and VPB at the operating point of each input state.

## Against the row version: nemat_row__and2b_1

The change in area (LEF SIZE) and in the compared arcs' delays at input
slew 100 ps (20-80%) and load 10 fF; both versions extracted by Magic with
parasitic C and R and characterised on the same ngspice bench
(nemat::spice, scripts/characterise.tcl) at tt_025C_1v80 (tt, 25 C, 1.8 V).

| id | figure | unit | ours | row | change | ours/row | met |
|---|---|---|---|---|---|---|---|
| area | cell area (LEF SIZE) | um^2 | 7.4800 | 7.5072 | -0.0272 | 0.9964 | yes |
| a_n_x_cell_rise | A_N->X cell_rise | ps | 280.9420 | 281.4980 | -0.5560 | 0.9980 | yes |
| a_n_x_cell_fall | A_N->X cell_fall | ps | 215.5030 | 215.6770 | -0.1740 | 0.9992 | yes |

Lower is better for every figure; met is yes when ours <= row.
Not met, each a row of UNMET.md: none.
