# ha_1 (slice): nemat_slice__ha_1

COUT = (A&B), SUM = (A^B), cell nemat_slice__ha_1 of the slice template.
Written by scripts/write_datasheet.tcl from the cell's Liberty at tt_025C_1v80,
its LEF and its layout; do not edit. Timing, energy and leakage come from
ngspice on the Magic extraction with parasitic C and R.

![layout of nemat_slice__ha_1](ha_1.png)

The layout (build/slice/ha_1/nemat_slice__ha_1.gds), drawn by KLayout with the
kit's layer properties (sky130A.lyp).

## Function

COUT = (A&B) (the Liberty function of COUT)
SUM = (A^B) (the Liberty function of SUM)

| A | B | COUT | SUM |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Pins

| pin | direction | rise capacitance (fF) | fall capacitance (fF) |
|---|---|---|---|
| A | input | 3.2605 | 3.0352 |
| B | input | 3.8193 | 3.7613 |
| COUT | output | - | - |
| SUM | output | - | - |
| VGND | primary_ground | - | - |
| VNB | pwell | - | - |
| VPB | nwell | - | - |
| VPWR | primary_power | - | - |

## Size

| width (um) | height (um) | area (um^2) |
|---|---|---|
| 2.720 | 4.435 | 12.0632 |

From the LEF SIZE.

## Timing: A->SUM+ at tt_025C_1v80

The positive_unate group of A->SUM, measured with !B
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM+ cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 99.13 | 187.66 | 951.44 |
| 100 | 131.30 | 219.89 | 981.89 |
| 1000 | 258.06 | 354.14 | 1119.85 |

### A->SUM+ cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 228.68 | 300.95 | 649.21 |
| 100 | 259.39 | 331.86 | 678.54 |
| 1000 | 544.53 | 626.01 | 984.29 |

### A->SUM+ rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 35.44 | 145.54 | 1233.26 |
| 100 | 35.42 | 145.57 | 1233.29 |
| 1000 | 50.93 | 150.78 | 1234.36 |

### A->SUM+ fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 41.92 | 93.71 | 490.89 |
| 100 | 41.91 | 93.73 | 491.09 |
| 1000 | 52.12 | 104.98 | 494.61 |

## Timing: A->SUM- at tt_025C_1v80

The negative_unate group of A->SUM, measured with B
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM- cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 261.24 | 349.55 | 1113.54 |
| 100 | 299.81 | 388.38 | 1149.98 |
| 1000 | 662.25 | 751.38 | 1514.60 |

### A->SUM- cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 212.51 | 261.98 | 583.71 |
| 100 | 242.91 | 292.54 | 613.13 |
| 1000 | 387.81 | 437.78 | 758.79 |

### A->SUM- rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 35.92 | 145.21 | 1232.75 |
| 100 | 35.94 | 145.20 | 1232.62 |
| 1000 | 37.23 | 145.51 | 1232.86 |

### A->SUM- fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 25.38 | 68.44 | 478.88 |
| 100 | 25.38 | 68.54 | 478.61 |
| 1000 | 25.91 | 68.69 | 477.98 |

## Timing: A->COUT at tt_025C_1v80

Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->COUT cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 106.02 | 196.36 | 959.09 |
| 100 | 137.80 | 228.11 | 990.19 |
| 1000 | 272.75 | 374.45 | 1140.18 |

### A->COUT cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 154.01 | 216.91 | 557.02 |
| 100 | 192.57 | 255.62 | 592.97 |
| 1000 | 534.28 | 614.53 | 966.14 |

### A->COUT rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 36.96 | 146.75 | 1227.67 |
| 100 | 36.89 | 146.76 | 1227.66 |
| 1000 | 55.91 | 154.38 | 1228.67 |

### A->COUT fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 34.03 | 82.77 | 499.34 |
| 100 | 34.04 | 82.87 | 498.90 |
| 1000 | 53.25 | 101.16 | 501.57 |

## Energy

| figure | unit | value |
|---|---|---|
| A->SUM+ internal energy per output edge at 100 ps, 10 fF | fJ | 11.0936 |
| A->SUM- internal energy per output edge at 100 ps, 10 fF | fJ | 11.9790 |
| A->COUT internal energy per output edge at 100 ps, 10 fF | fJ | 12.1261 |

Each arc's rise_power plus fall_power, plus its input pin's rise_power and
fall_power where the pin has them, halved: the supply energy (VPWR and VPB)
of one rising and one falling output edge, less C V^2 of the load, halved;
where one input edge switches several outputs, this arc's share of it (the
Liberty header's split: its own load's part and an equal part of the rest).

## Leakage

| A | B | leakage (pW) |
|---|---|---|
| 0 | 0 | 5.5815 |
| 0 | 1 | 9.6423 |
| 1 | 0 | 5.7337 |
| 1 | 1 | 11.1214 |

Power from VPWR and VPB at the operating point of each input state.

## Against the row version: nemat_row__ha_1

The change in area (LEF SIZE) and in the compared arcs' delays at input
slew 100 ps (20-80%) and load 10 fF; both versions extracted by Magic with
parasitic C and R and characterised on the same ngspice bench
(nemat::spice, scripts/characterise.tcl) at tt_025C_1v80 (tt, 25 C, 1.8 V).

| id | figure | unit | ours | row | change | ours/row | met |
|---|---|---|---|---|---|---|---|
| area | cell area (LEF SIZE) | um^2 | 12.0632 | 12.5120 | -0.4488 | 0.9641 | yes |
| a_sum_pos_cell_rise | A->SUM+ cell_rise | ps | 219.8870 | 219.8600 | +0.0270 | 1.0001 | no |
| a_sum_pos_cell_fall | A->SUM+ cell_fall | ps | 331.8620 | 331.9010 | -0.0390 | 0.9999 | yes |
| a_sum_neg_cell_rise | A->SUM- cell_rise | ps | 388.3840 | 388.5080 | -0.1240 | 0.9997 | yes |
| a_sum_neg_cell_fall | A->SUM- cell_fall | ps | 292.5400 | 292.4690 | +0.0710 | 1.0002 | no |
| a_cout_cell_rise | A->COUT cell_rise | ps | 228.1130 | 228.5930 | -0.4800 | 0.9979 | yes |
| a_cout_cell_fall | A->COUT cell_fall | ps | 255.6170 | 255.9210 | -0.3040 | 0.9988 | yes |

Lower is better for every figure; met is yes when ours <= row.
Not met, each a row of UNMET.md: a_sum_pos_cell_rise, a_sum_neg_cell_fall.
