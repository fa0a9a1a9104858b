# cmpr42_1 (slice): nemat_slice__cmpr42_1

COUT = ((X1&X2)|(X1&X3)|(X2&X3)), SUM = (X1^X2^X3^X4^CIN), CARRY = (((X1^X2^X3)&X4)|((X1^X2^X3)&CIN)|(X4&CIN)), cell nemat_slice__cmpr42_1 of the slice template.
Written by scripts/write_datasheet.tcl from the cell's Liberty at tt_025C_1v80,
its LEF and its layout; do not edit. Timing, energy and leakage come from
ngspice on the Magic extraction with parasitic C and R.

![layout of nemat_slice__cmpr42_1](cmpr42_1.png)

The layout (build/slice/cmpr42_1/nemat_slice__cmpr42_1.gds), drawn by KLayout with the
kit's layer properties (sky130A.lyp).

## Function

COUT = ((X1&X2)|(X1&X3)|(X2&X3)) (the Liberty function of COUT)
SUM = (X1^X2^X3^X4^CIN) (the Liberty function of SUM)
CARRY = (((X1^X2^X3)&X4)|((X1^X2^X3)&CIN)|(X4&CIN)) (the Liberty function of CARRY)

| CIN | X1 | X2 | X3 | X4 | COUT | SUM | CARRY |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| 0 | 0 | 0 | 1 | 0 | 0 | 1 | 0 |
| 0 | 0 | 0 | 1 | 1 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 |
| 0 | 0 | 1 | 0 | 1 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 | 0 | 1 | 0 | 0 |
| 0 | 0 | 1 | 1 | 1 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | 0 | 1 | 0 | 0 |
| 0 | 1 | 0 | 1 | 1 | 1 | 1 | 0 |
| 0 | 1 | 1 | 0 | 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 | 1 | 1 | 1 | 0 |
| 0 | 1 | 1 | 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 1 | 1 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |
| 1 | 0 | 0 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 | 0 | 1 | 1 |
| 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 1 | 1 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 0 | 0 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 | 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 0 | 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

## Pins

| pin | direction | rise capacitance (fF) | fall capacitance (fF) |
|---|---|---|---|
| CIN | input | 8.0088 | 7.5719 |
| X1 | input | 6.4917 | 6.2578 |
| X2 | input | 8.3186 | 7.846 |
| X3 | input | 9.2775 | 9.1433 |
| X4 | input | 8.5872 | 8.4434 |
| COUT | output | - | - |
| SUM | output | - | - |
| CARRY | output | - | - |
| VGND | primary_ground | - | - |
| VNB | pwell | - | - |
| VPB | nwell | - | - |
| VPWR | primary_power | - | - |

## Size

| width (um) | height (um) | area (um^2) |
|---|---|---|
| 2.720 | 15.260 | 41.5072 |

From the LEF SIZE.

## Timing: X1->SUM+ at tt_025C_1v80

The positive_unate group of X1->SUM, measured with !CIN&!X2&X3&X4
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### X1->SUM+ cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 849.87 | 941.82 | 1715.14 |
| 100 | 879.73 | 971.80 | 1741.94 |
| 1000 | 1034.60 | 1126.73 | 1897.69 |

### X1->SUM+ cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 853.93 | 929.78 | 1295.40 |
| 100 | 884.38 | 960.52 | 1323.13 |
| 1000 | 1264.69 | 1340.85 | 1704.59 |

### X1->SUM+ rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 40.12 | 147.55 | 1229.79 |
| 100 | 40.12 | 147.58 | 1229.78 |
| 1000 | 40.28 | 147.66 | 1229.81 |

### X1->SUM+ fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 45.13 | 97.72 | 503.48 |
| 100 | 45.12 | 97.79 | 503.54 |
| 1000 | 45.15 | 97.93 | 503.88 |

## Timing: X1->SUM- at tt_025C_1v80

The negative_unate group of X1->SUM, measured with !CIN&!X2&!X3&X4
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### X1->SUM- cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 946.12 | 1037.34 | 1809.50 |
| 100 | 960.51 | 1052.67 | 1816.38 |
| 1000 | 1318.90 | 1411.12 | 2180.07 |

### X1->SUM- cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 535.17 | 611.05 | 972.72 |
| 100 | 563.49 | 639.46 | 1002.72 |
| 1000 | 682.39 | 758.39 | 1121.07 |

### X1->SUM- rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 40.45 | 147.63 | 1229.78 |
| 100 | 40.44 | 147.65 | 1229.61 |
| 1000 | 40.58 | 147.68 | 1229.80 |

### X1->SUM- fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 45.12 | 97.72 | 504.42 |
| 100 | 45.13 | 97.76 | 504.27 |
| 1000 | 45.13 | 97.91 | 503.95 |

## Energy

| figure | unit | value |
|---|---|---|
| X1->SUM+ internal energy per output edge at 100 ps, 10 fF | fJ | 19.4724 |
| X1->SUM- internal energy per output edge at 100 ps, 10 fF | fJ | 23.0449 |

Each arc's rise_power plus fall_power, plus its input pin's rise_power and
fall_power where the pin has them, halved: the supply energy (VPWR and VPB)
of one rising and one falling output edge, less C V^2 of the load, halved;
where one input edge switches several outputs, this arc's share of it (the
Liberty header's split: its own load's part and an equal part of the rest).

## Leakage

| CIN | X1 | X2 | X3 | X4 | leakage (pW) |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 11.2590 |
| 0 | 0 | 0 | 0 | 1 | 12.9002 |
| 0 | 0 | 0 | 1 | 0 | 18.4434 |
| 0 | 0 | 0 | 1 | 1 | 14.5510 |
| 0 | 0 | 1 | 0 | 0 | 18.4625 |
| 0 | 0 | 1 | 0 | 1 | 14.5669 |
| 0 | 0 | 1 | 1 | 0 | 13.0322 |
| 0 | 0 | 1 | 1 | 1 | 14.6702 |
| 0 | 1 | 0 | 0 | 0 | 22.3551 |
| 0 | 1 | 0 | 0 | 1 | 18.4627 |
| 0 | 1 | 0 | 1 | 0 | 12.9130 |
| 0 | 1 | 0 | 1 | 1 | 14.5510 |
| 0 | 1 | 1 | 0 | 0 | 16.8183 |
| 0 | 1 | 1 | 0 | 1 | 18.4564 |
| 0 | 1 | 1 | 1 | 0 | 24.1592 |
| 0 | 1 | 1 | 1 | 1 | 20.2668 |
| 1 | 0 | 0 | 0 | 0 | 12.9129 |
| 1 | 0 | 0 | 0 | 1 | 13.0292 |
| 1 | 0 | 0 | 1 | 0 | 18.4563 |
| 1 | 0 | 0 | 1 | 1 | 20.2507 |
| 1 | 0 | 1 | 0 | 0 | 18.4722 |
| 1 | 0 | 1 | 0 | 1 | 20.2666 |
| 1 | 0 | 1 | 1 | 0 | 14.6797 |
| 1 | 0 | 1 | 1 | 1 | 14.7992 |
| 1 | 1 | 0 | 0 | 0 | 22.3648 |
| 1 | 1 | 0 | 0 | 1 | 24.1528 |
| 1 | 1 | 0 | 1 | 0 | 14.5669 |
| 1 | 1 | 0 | 1 | 1 | 14.6800 |
| 1 | 1 | 1 | 0 | 0 | 18.4659 |
| 1 | 1 | 1 | 0 | 1 | 18.5853 |
| 1 | 1 | 1 | 1 | 0 | 24.1689 |
| 1 | 1 | 1 | 1 | 1 | 25.9569 |

Power from VPWR and VPB at the operating point of each input state.

## Against the row version: nemat_row__cmpr42_1

The change in area (LEF SIZE) and in the compared arcs' delays at input
slew 100 ps (20-80%) and load 10 fF; both versions extracted by Magic with
parasitic C and R and characterised on the same ngspice bench
(nemat::spice, scripts/characterise.tcl) at tt_025C_1v80 (tt, 25 C, 1.8 V).

| id | figure | unit | ours | row | change | ours/row | met |
|---|---|---|---|---|---|---|---|
| area | cell area (LEF SIZE) | um^2 | 41.5072 | 42.5408 | -1.0336 | 0.9757 | yes |
| x1_sum_pos_cell_rise | X1->SUM+ cell_rise | ps | 971.8030 | 973.1660 | -1.3630 | 0.9986 | yes |
| x1_sum_pos_cell_fall | X1->SUM+ cell_fall | ps | 960.5180 | 961.4800 | -0.9620 | 0.9990 | yes |
| x1_sum_neg_cell_rise | X1->SUM- cell_rise | ps | 1052.6700 | 1054.6900 | -2.0200 | 0.9981 | yes |
| x1_sum_neg_cell_fall | X1->SUM- cell_fall | ps | 639.4640 | 641.6860 | -2.2220 | 0.9965 | yes |

Lower is better for every figure; met is yes when ours <= row.
Not met, each a row of UNMET.md: none.
