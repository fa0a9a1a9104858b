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
| A | input | 8.1301 | 8.0759 |
| B | input | 8.3331 | 7.8513 |
| CIN | input | 7.288 | 6.9719 |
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
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM+ cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 111.54 | 204.20 | 967.63 |
| 100 | 141.91 | 234.57 | 999.27 |
| 1000 | 255.66 | 358.82 | 1127.97 |

### A->SUM+ cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 435.40 | 531.47 | 929.00 |
| 100 | 451.57 | 548.36 | 939.41 |
| 1000 | 805.69 | 903.46 | 1299.42 |

### A->SUM+ rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 37.48 | 146.49 | 1228.26 |
| 100 | 37.48 | 146.55 | 1228.23 |
| 1000 | 50.05 | 155.58 | 1230.05 |

### A->SUM+ fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 65.88 | 124.92 | 527.84 |
| 100 | 65.83 | 124.84 | 528.09 |
| 1000 | 69.20 | 126.27 | 528.57 |

## Timing: A->SUM- at tt_025C_1v80

The negative_unate group of A->SUM, measured with !B&CIN
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM- cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 518.30 | 609.70 | 1376.77 |
| 100 | 552.15 | 644.28 | 1409.16 |
| 1000 | 877.07 | 969.40 | 1735.06 |

### A->SUM- cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 357.02 | 433.49 | 795.70 |
| 100 | 384.52 | 461.00 | 822.59 |
| 1000 | 529.10 | 604.34 | 965.12 |

### A->SUM- rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 39.68 | 147.48 | 1229.06 |
| 100 | 39.64 | 147.50 | 1229.04 |
| 1000 | 40.16 | 147.66 | 1229.28 |

### A->SUM- fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 45.36 | 98.36 | 504.12 |
| 100 | 45.36 | 98.37 | 504.19 |
| 1000 | 43.51 | 97.49 | 504.45 |

## Timing: CIN->COUT at tt_025C_1v80

Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### CIN->COUT cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 116.43 | 206.79 | 920.02 |
| 100 | 148.76 | 238.92 | 951.65 |
| 1000 | 303.64 | 407.44 | 1124.06 |

### CIN->COUT cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 322.18 | 416.07 | 816.68 |
| 100 | 353.96 | 448.02 | 845.34 |
| 1000 | 729.71 | 828.77 | 1231.18 |

### CIN->COUT rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 38.93 | 140.19 | 1145.89 |
| 100 | 38.90 | 140.27 | 1145.99 |
| 1000 | 60.96 | 150.41 | 1147.02 |

### CIN->COUT fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 60.38 | 122.07 | 533.00 |
| 100 | 60.37 | 122.05 | 532.98 |
| 1000 | 68.77 | 127.86 | 533.35 |

## Energy

| figure | unit | value |
|---|---|---|
| A->SUM+ internal energy per output edge at 100 ps, 10 fF | fJ | 12.2340 |
| A->SUM- internal energy per output edge at 100 ps, 10 fF | fJ | 13.7725 |
| CIN->COUT internal energy per output edge at 100 ps, 10 fF | fJ | 12.2388 |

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
| a_sum_pos_cell_rise | A->SUM+ cell_rise | ps | 234.5700 | 234.4700 | +0.1000 | 1.0004 | no |
| a_sum_pos_cell_fall | A->SUM+ cell_fall | ps | 548.3600 | 547.7430 | +0.6170 | 1.0011 | no |
| a_sum_neg_cell_rise | A->SUM- cell_rise | ps | 644.2840 | 645.8300 | -1.5460 | 0.9976 | yes |
| a_sum_neg_cell_fall | A->SUM- cell_fall | ps | 461.0020 | 461.0460 | -0.0440 | 0.9999 | yes |
| cin_cout_cell_rise | CIN->COUT cell_rise | ps | 238.9190 | 239.1310 | -0.2120 | 0.9991 | yes |
| cin_cout_cell_fall | CIN->COUT cell_fall | ps | 448.0190 | 449.0240 | -1.0050 | 0.9978 | yes |

Lower is better for every figure; met is yes when ours <= row.
Not met, each a row of UNMET.md: a_sum_pos_cell_rise, a_sum_pos_cell_fall.
