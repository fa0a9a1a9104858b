# fa_1 (slice): nemat_slice__fa_1

COUT = ((A&B)|(A&CIN)|(B&CIN)), SUM = (A^B^CIN), cell nemat_slice__fa_1 of the slice template.
Written by scripts/write_datasheet.tcl from the cell's Liberty at tt_025C_1v80,
its LEF and its layout; do not edit. Timing, energy and leakage come from
ngspice on the Magic extraction with parasitic C and R.

![layout of nemat_slice__fa_1](fa_1.png)

The layout (build/slice/fa_1/nemat_slice__fa_1.gds), drawn by KLayout with the
kit's layer properties (sky130A.lyp).

## Function

COUT = ((A&B)|(A&CIN)|(B&CIN)) (the Liberty function of COUT)
SUM = (A^B^CIN) (the Liberty function of SUM)

| A | B | CIN | COUT | SUM |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 |

## Pins

| pin | direction | rise capacitance (fF) | fall capacitance (fF) |
|---|---|---|---|
| A | input | 8.1298 | 8.0759 |
| B | input | 8.3327 | 7.8513 |
| CIN | input | 7.2879 | 6.972 |
| COUT | output | - | - |
| SUM | output | - | - |
| VGND | primary_ground | - | - |
| VNB | pwell | - | - |
| VPB | nwell | - | - |
| VPWR | primary_power | - | - |

## Size

| width (um) | height (um) | area (um^2) |
|---|---|---|
| 2.720 | 7.790 | 21.1888 |

From the LEF SIZE.

## Timing: A->SUM+ at tt_025C_1v80

The positive_unate group of A->SUM, measured with !B&!CIN
(its Liberty when: the first state of the other inputs that gives it).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM+ cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 111.58 | 204.21 | 967.63 |
| 100 | 141.90 | 234.56 | 999.47 |
| 1000 | 255.65 | 358.80 | 1128.05 |

### A->SUM+ cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 435.40 | 531.44 | 929.00 |
| 100 | 451.59 | 548.37 | 939.49 |
| 1000 | 805.72 | 903.47 | 1299.48 |

### A->SUM+ rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 37.42 | 146.48 | 1228.25 |
| 100 | 37.42 | 146.54 | 1228.21 |
| 1000 | 49.95 | 155.45 | 1230.13 |

### A->SUM+ fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 65.86 | 124.91 | 527.81 |
| 100 | 65.82 | 124.89 | 528.00 |
| 1000 | 69.18 | 126.16 | 527.46 |

## Timing: A->SUM- at tt_025C_1v80

The negative_unate group of A->SUM, measured with !B&CIN
(its Liberty when: the first state of the other inputs that gives it).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM- cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 518.34 | 609.69 | 1376.77 |
| 100 | 552.14 | 644.27 | 1409.50 |
| 1000 | 877.06 | 969.35 | 1734.66 |

### A->SUM- cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 357.05 | 433.48 | 795.70 |
| 100 | 384.52 | 460.99 | 822.76 |
| 1000 | 529.11 | 604.34 | 965.05 |

### A->SUM- rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 39.61 | 147.50 | 1229.03 |
| 100 | 39.61 | 147.49 | 1229.08 |
| 1000 | 39.99 | 147.62 | 1229.16 |

### A->SUM- fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 45.35 | 98.30 | 504.15 |
| 100 | 45.35 | 98.32 | 504.45 |
| 1000 | 43.44 | 97.43 | 505.17 |

## Timing: CIN->COUT at tt_025C_1v80

Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### CIN->COUT cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 116.47 | 206.79 | 920.02 |
| 100 | 148.76 | 238.92 | 951.66 |
| 1000 | 303.65 | 407.42 | 1124.10 |

### CIN->COUT cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 322.23 | 416.07 | 816.68 |
| 100 | 353.97 | 448.02 | 845.37 |
| 1000 | 729.74 | 828.76 | 1231.26 |

### CIN->COUT rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 38.88 | 140.20 | 1145.91 |
| 100 | 38.85 | 140.26 | 1146.17 |
| 1000 | 60.87 | 150.36 | 1147.15 |

### CIN->COUT fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 60.36 | 122.06 | 532.99 |
| 100 | 60.35 | 122.06 | 532.71 |
| 1000 | 68.74 | 127.75 | 533.60 |

## Energy

| figure | unit | value |
|---|---|---|
| A->SUM+ internal energy per output edge at 100 ps, 10 fF | fJ | 12.2352 |
| A->SUM- internal energy per output edge at 100 ps, 10 fF | fJ | 13.7723 |
| CIN->COUT internal energy per output edge at 100 ps, 10 fF | fJ | 12.2382 |

Each arc's rise_power plus fall_power, plus its input pin's rise_power and
fall_power where the pin has them, halved: the supply energy (VPWR and VPB)
of one rising and one falling output edge, less C V^2 of the load, halved;
where one input edge switches several outputs, this arc's share of it (the
Liberty header's split: its own load's part and an equal part of the rest).

## Leakage

| A | B | CIN | leakage (pW) |
|---|---|---|---|
| 0 | 0 | 0 | 5.6169 |
| 0 | 0 | 1 | 7.2453 |
| 0 | 1 | 0 | 7.2772 |
| 0 | 1 | 1 | 11.1825 |
| 1 | 0 | 0 | 11.1826 |
| 1 | 0 | 1 | 7.2772 |
| 1 | 1 | 0 | 7.3837 |
| 1 | 1 | 1 | 12.9737 |

Power from VPWR and VPB at the operating point of each input state.

## Against the row version: nemat_row__fa_1

The change in area (LEF SIZE) and in the compared arcs' delays at input
slew 100 ps (20-80%) and load 10 fF; both versions extracted by Magic with
parasitic C and R and characterised on the same ngspice bench
(nemat::spice, scripts/characterise.tcl) at tt_025C_1v80 (tt, 25 C, 1.8 V).

| id | figure | unit | ours | row | change | ours/row | met |
|---|---|---|---|---|---|---|---|
| area | cell area (LEF SIZE) | um^2 | 21.1888 | 21.2704 | -0.0816 | 0.9962 | yes |
| a_sum_pos_cell_rise | A->SUM+ cell_rise | ps | 234.5640 | 234.4660 | +0.0980 | 1.0004 | no |
| a_sum_pos_cell_fall | A->SUM+ cell_fall | ps | 548.3670 | 547.7490 | +0.6180 | 1.0011 | no |
| a_sum_neg_cell_rise | A->SUM- cell_rise | ps | 644.2750 | 645.8260 | -1.5510 | 0.9976 | yes |
| a_sum_neg_cell_fall | A->SUM- cell_fall | ps | 460.9880 | 461.0320 | -0.0440 | 0.9999 | yes |
| cin_cout_cell_rise | CIN->COUT cell_rise | ps | 238.9190 | 239.1300 | -0.2110 | 0.9991 | yes |
| cin_cout_cell_fall | CIN->COUT cell_fall | ps | 448.0190 | 449.0150 | -0.9960 | 0.9978 | yes |

Lower is better for every figure; met is yes when ours <= row.
Not met, each a row of UNMET.md: a_sum_pos_cell_rise, a_sum_pos_cell_fall.
