# ha_1 (row): nemat_row__ha_1

COUT = (A&B), SUM = (A^B), cell nemat_row__ha_1 of the row template.
Written by scripts/write_datasheet.tcl from the cell's Liberty at tt_025C_1v80,
its LEF and its layout; do not edit. Timing, energy and leakage come from
ngspice on the Magic extraction with parasitic C and R.

![layout of nemat_row__ha_1](ha_1.png)

The layout (build/row/ha_1/nemat_row__ha_1.gds), drawn by KLayout with the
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
| A | input | 3.3018 | 3.0768 |
| B | input | 3.8999 | 3.8424 |
| COUT | output | - | - |
| SUM | output | - | - |
| VGND | primary_ground | - | - |
| VNB | pwell | - | - |
| VPB | nwell | - | - |
| VPWR | primary_power | - | - |

## Size

| width (um) | height (um) | area (um^2) |
|---|---|---|
| 4.600 | 2.720 | 12.5120 |

From the LEF SIZE.

## Timing: A->SUM+ at tt_025C_1v80

The positive_unate group of A->SUM, measured with !B
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM+ cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 99.07 | 187.60 | 950.75 |
| 100 | 131.29 | 219.86 | 981.22 |
| 1000 | 258.29 | 354.34 | 1119.41 |

### A->SUM+ cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 228.76 | 300.99 | 649.00 |
| 100 | 259.48 | 331.90 | 678.32 |
| 1000 | 544.71 | 626.12 | 984.13 |

### A->SUM+ rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 35.46 | 145.50 | 1232.47 |
| 100 | 35.44 | 145.53 | 1232.50 |
| 1000 | 50.97 | 150.75 | 1233.59 |

### A->SUM+ fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 42.03 | 93.74 | 490.40 |
| 100 | 42.02 | 93.77 | 490.61 |
| 1000 | 52.24 | 105.00 | 494.13 |

## Timing: A->SUM- at tt_025C_1v80

The negative_unate group of A->SUM, measured with B
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM- cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 261.37 | 349.67 | 1112.99 |
| 100 | 299.95 | 388.51 | 1149.43 |
| 1000 | 662.55 | 751.65 | 1514.18 |

### A->SUM- cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 212.44 | 261.91 | 583.30 |
| 100 | 242.84 | 292.47 | 612.72 |
| 1000 | 387.89 | 437.85 | 758.54 |

### A->SUM- rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 35.97 | 145.17 | 1231.95 |
| 100 | 35.98 | 145.16 | 1231.84 |
| 1000 | 37.27 | 145.46 | 1232.04 |

### A->SUM- fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 25.48 | 68.46 | 478.42 |
| 100 | 25.48 | 68.55 | 478.16 |
| 1000 | 26.01 | 68.70 | 477.50 |

## Timing: A->COUT at tt_025C_1v80

Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->COUT cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 106.61 | 196.83 | 959.54 |
| 100 | 138.42 | 228.59 | 990.66 |
| 1000 | 273.85 | 375.16 | 1140.88 |

### A->COUT cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 154.57 | 217.20 | 556.96 |
| 100 | 193.13 | 255.92 | 592.92 |
| 1000 | 535.27 | 615.07 | 966.26 |

### A->COUT rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 37.59 | 147.38 | 1228.32 |
| 100 | 37.51 | 147.36 | 1228.31 |
| 1000 | 56.52 | 154.96 | 1229.35 |

### A->COUT fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 34.48 | 82.99 | 498.07 |
| 100 | 34.46 | 83.10 | 497.68 |
| 1000 | 53.75 | 101.39 | 500.21 |

## Energy

| figure | unit | value |
|---|---|---|
| A->SUM+ internal energy per output edge at 100 ps, 10 fF | fJ | 11.0960 |
| A->SUM- internal energy per output edge at 100 ps, 10 fF | fJ | 12.0362 |
| A->COUT internal energy per output edge at 100 ps, 10 fF | fJ | 12.1793 |

Each arc's rise_power plus fall_power, plus its input pin's rise_power and
fall_power where the pin has them, halved: the supply energy (VPWR and VPB)
of one rising and one falling output edge, less C V^2 of the load, halved;
where one input edge switches several outputs, this arc's share of it (the
Liberty header's split: its own load's part and an equal part of the rest).

## Leakage

| A | B | leakage (pW) |
|---|---|---|
| 0 | 0 | 5.5336 |
| 0 | 1 | 9.5975 |
| 1 | 0 | 5.6922 |
| 1 | 1 | 11.0734 |

Power from VPWR and VPB at the operating point of each input state.

## Against the kit cell: sky130_fd_sc_hd__ha_1

Both cells extracted by Magic with parasitic C and R and characterised on
the same ngspice bench (nemat::spice, scripts/characterise.tcl) at
tt_025C_1v80 (tt, 25 C, 1.8 V); timing and energy at input slew 100 ps (20-80%) and load 10 fF,
delay 50%-50%, transition 20%-80%. Area from each cell's LEF SIZE.

| id | figure | unit | ours | kit | ours/kit | met |
|---|---|---|---|---|---|---|
| area | cell area (LEF SIZE) | um^2 | 12.5120 | 12.5120 | 1.0000 | yes |
| a_sum_pos_cell_rise | A->SUM+ cell_rise | ps | 219.8600 | 212.2340 | 1.0359 | no |
| a_sum_pos_cell_fall | A->SUM+ cell_fall | ps | 331.9010 | 358.8410 | 0.9249 | yes |
| a_sum_pos_rise_transition | A->SUM+ rise_transition | ps | 145.5250 | 133.0390 | 1.0939 | no |
| a_sum_pos_fall_transition | A->SUM+ fall_transition | ps | 93.7679 | 90.7235 | 1.0336 | no |
| a_sum_pos_energy | A->SUM+ internal energy per output edge | fJ | 11.0960 | 11.5103 | 0.9640 | yes |
| a_sum_neg_cell_rise | A->SUM- cell_rise | ps | 388.5080 | 371.3050 | 1.0463 | no |
| a_sum_neg_cell_fall | A->SUM- cell_fall | ps | 292.4690 | 272.9770 | 1.0714 | no |
| a_sum_neg_rise_transition | A->SUM- rise_transition | ps | 145.1620 | 132.7730 | 1.0933 | no |
| a_sum_neg_fall_transition | A->SUM- fall_transition | ps | 68.5534 | 67.8813 | 1.0099 | no |
| a_sum_neg_energy | A->SUM- internal energy per output edge | fJ | 12.0362 | 10.8136 | 1.1131 | no |
| a_cout_cell_rise | A->COUT cell_rise | ps | 228.5930 | 225.3810 | 1.0143 | no |
| a_cout_cell_fall | A->COUT cell_fall | ps | 255.9210 | 257.9820 | 0.9920 | yes |
| a_cout_rise_transition | A->COUT rise_transition | ps | 147.3620 | 146.0980 | 1.0087 | no |
| a_cout_fall_transition | A->COUT fall_transition | ps | 83.0984 | 81.9713 | 1.0137 | no |
| a_cout_energy | A->COUT internal energy per output edge | fJ | 12.1792 | 10.5917 | 1.1499 | no |
| a_capacitance | A input capacitance | fF | 3.1893 | 3.6864 | 0.8652 | yes |
| b_capacitance | B input capacitance | fF | 3.8712 | 3.5970 | 1.0762 | no |
| leakage | mean leakage over input states | pW | 7.9742 | 8.7233 | 0.9141 | yes |

Lower is better for every figure; met is yes when ours <= kit.
Not met, each a row of UNMET.md: a_sum_pos_cell_rise, a_sum_pos_rise_transition, a_sum_pos_fall_transition, a_sum_neg_cell_rise, a_sum_neg_cell_fall, a_sum_neg_rise_transition, a_sum_neg_fall_transition, a_sum_neg_energy, a_cout_cell_rise, a_cout_rise_transition, a_cout_fall_transition, a_cout_energy, b_capacitance.
Energy per edge as above; capacitance: mean of rise and fall (Liberty
capacitance); leakage: mean of the per-state power (cell_leakage_power).
