# fa_1 (row): nemat_row__fa_1

COUT = ((A&B)|(A&CIN)|(B&CIN)), SUM = (A^B^CIN), cell nemat_row__fa_1 of the row template.
Written by scripts/write_datasheet.tcl from the cell's Liberty at tt_025C_1v80,
its LEF and its layout; do not edit. Timing, energy and leakage come from
ngspice on the Magic extraction with parasitic C and R.

![layout of nemat_row__fa_1](fa_1.png)

The layout (build/row/fa_1/nemat_row__fa_1.gds), drawn by KLayout with the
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
| A | input | 8.2609 | 8.2085 |
| B | input | 8.3986 | 7.9082 |
| CIN | input | 7.3025 | 6.9863 |
| COUT | output | - | - |
| SUM | output | - | - |
| VGND | primary_ground | - | - |
| VNB | pwell | - | - |
| VPB | nwell | - | - |
| VPWR | primary_power | - | - |

## Size

| width (um) | height (um) | area (um^2) |
|---|---|---|
| 7.820 | 2.720 | 21.2704 |

From the LEF SIZE.

## Timing: A->SUM+ at tt_025C_1v80

The positive_unate group of A->SUM, measured with !B&!CIN
(its Liberty when: the first state of the other inputs that gives it).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM+ cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 111.54 | 204.15 | 966.70 |
| 100 | 141.85 | 234.47 | 998.47 |
| 1000 | 255.81 | 358.84 | 1127.20 |

### A->SUM+ cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 435.10 | 530.84 | 927.05 |
| 100 | 451.30 | 547.75 | 937.47 |
| 1000 | 805.64 | 903.05 | 1297.61 |

### A->SUM+ rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 37.46 | 146.40 | 1226.67 |
| 100 | 37.46 | 146.47 | 1226.54 |
| 1000 | 49.99 | 155.36 | 1228.57 |

### A->SUM+ fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 66.03 | 124.69 | 524.16 |
| 100 | 65.99 | 124.68 | 524.18 |
| 1000 | 69.34 | 125.93 | 523.75 |

## Timing: A->SUM- at tt_025C_1v80

The negative_unate group of A->SUM, measured with !B&CIN
(its Liberty when: the first state of the other inputs that gives it).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM- cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 519.98 | 611.25 | 1377.40 |
| 100 | 553.77 | 645.83 | 1410.25 |
| 1000 | 878.95 | 971.15 | 1735.72 |

### A->SUM- cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 357.38 | 433.53 | 794.29 |
| 100 | 384.84 | 461.03 | 821.44 |
| 1000 | 530.05 | 604.99 | 964.27 |

### A->SUM- rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 39.69 | 147.40 | 1227.43 |
| 100 | 39.70 | 147.39 | 1227.46 |
| 1000 | 40.06 | 147.52 | 1227.55 |

### A->SUM- fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 45.46 | 98.04 | 499.86 |
| 100 | 45.46 | 98.04 | 500.20 |
| 1000 | 43.54 | 97.15 | 501.02 |

## Timing: CIN->COUT at tt_025C_1v80

Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### CIN->COUT cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 116.76 | 207.01 | 919.85 |
| 100 | 149.05 | 239.13 | 951.48 |
| 1000 | 304.54 | 408.22 | 1124.48 |

### CIN->COUT cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 323.20 | 417.06 | 817.16 |
| 100 | 354.96 | 449.02 | 845.85 |
| 1000 | 731.07 | 830.03 | 1231.93 |

### CIN->COUT rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 39.00 | 140.25 | 1145.11 |
| 100 | 38.98 | 140.31 | 1145.38 |
| 1000 | 61.03 | 150.46 | 1146.37 |

### CIN->COUT fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 60.67 | 122.21 | 530.06 |
| 100 | 60.66 | 122.23 | 529.82 |
| 1000 | 68.98 | 127.82 | 530.66 |

## Energy

| figure | unit | value |
|---|---|---|
| A->SUM+ internal energy per output edge at 100 ps, 10 fF | fJ | 12.2366 |
| A->SUM- internal energy per output edge at 100 ps, 10 fF | fJ | 13.8085 |
| CIN->COUT internal energy per output edge at 100 ps, 10 fF | fJ | 12.2675 |

Each arc's rise_power plus fall_power, plus its input pin's rise_power and
fall_power where the pin has them, halved: the supply energy (VPWR and VPB)
of one rising and one falling output edge, less C V^2 of the load, halved;
where one input edge switches several outputs, this arc's share of it (the
Liberty header's split: its own load's part and an equal part of the rest).

## Leakage

| A | B | CIN | leakage (pW) |
|---|---|---|---|
| 0 | 0 | 0 | 5.5975 |
| 0 | 0 | 1 | 7.2228 |
| 0 | 1 | 0 | 7.2515 |
| 0 | 1 | 1 | 11.1568 |
| 1 | 0 | 0 | 11.1632 |
| 1 | 0 | 1 | 7.2451 |
| 1 | 1 | 0 | 7.3579 |
| 1 | 1 | 1 | 12.9545 |

Power from VPWR and VPB at the operating point of each input state.

## Against the kit cell: sky130_fd_sc_hd__fa_1

Both cells extracted by Magic with parasitic C and R and characterised on
the same ngspice bench (nemat::spice, scripts/characterise.tcl) at
tt_025C_1v80 (tt, 25 C, 1.8 V); timing and energy at input slew 100 ps (20-80%) and load 10 fF,
delay 50%-50%, transition 20%-80%. Area from each cell's LEF SIZE.

| id | figure | unit | ours | kit | ours/kit | met |
|---|---|---|---|---|---|---|
| area | cell area (LEF SIZE) | um^2 | 21.2704 | 20.0192 | 1.0625 | no |
| a_sum_pos_cell_rise | A->SUM+ cell_rise | ps | 234.4660 | 234.9570 | 0.9979 | yes |
| a_sum_pos_cell_fall | A->SUM+ cell_fall | ps | 547.7490 | 561.3320 | 0.9758 | yes |
| a_sum_pos_rise_transition | A->SUM+ rise_transition | ps | 146.4670 | 147.7320 | 0.9914 | yes |
| a_sum_pos_fall_transition | A->SUM+ fall_transition | ps | 124.6800 | 127.1160 | 0.9808 | yes |
| a_sum_pos_energy | A->SUM+ internal energy per output edge | fJ | 12.2366 | 13.2762 | 0.9217 | yes |
| a_sum_neg_cell_rise | A->SUM- cell_rise | ps | 645.8260 | 653.0460 | 0.9889 | yes |
| a_sum_neg_cell_fall | A->SUM- cell_fall | ps | 461.0320 | 473.6470 | 0.9734 | yes |
| a_sum_neg_rise_transition | A->SUM- rise_transition | ps | 147.3940 | 151.1230 | 0.9753 | yes |
| a_sum_neg_fall_transition | A->SUM- fall_transition | ps | 98.0444 | 102.1660 | 0.9597 | yes |
| a_sum_neg_energy | A->SUM- internal energy per output edge | fJ | 13.8085 | 13.3383 | 1.0353 | no |
| cin_cout_cell_rise | CIN->COUT cell_rise | ps | 239.1300 | 259.7600 | 0.9206 | yes |
| cin_cout_cell_fall | CIN->COUT cell_fall | ps | 449.0150 | 457.0430 | 0.9824 | yes |
| cin_cout_rise_transition | CIN->COUT rise_transition | ps | 140.3100 | 150.8050 | 0.9304 | yes |
| cin_cout_fall_transition | CIN->COUT fall_transition | ps | 122.2280 | 118.9840 | 1.0273 | no |
| cin_cout_energy | CIN->COUT internal energy per output edge | fJ | 12.2675 | 13.5867 | 0.9029 | yes |
| a_capacitance | A input capacitance | fF | 8.2347 | 8.6155 | 0.9558 | yes |
| b_capacitance | B input capacitance | fF | 8.1534 | 8.1099 | 1.0054 | no |
| cin_capacitance | CIN input capacitance | fF | 7.1444 | 6.2876 | 1.1363 | no |
| leakage | mean leakage over input states | pW | 8.7437 | 8.7569 | 0.9985 | yes |

Lower is better for every figure; met is yes when ours <= kit.
Not met, each a row of UNMET.md: area, a_sum_neg_energy, cin_cout_fall_transition, b_capacitance, cin_capacitance.
Energy per edge as above; capacitance: mean of rise and fall (Liberty
capacitance); leakage: mean of the per-state power (cell_leakage_power).
