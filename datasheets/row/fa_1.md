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
| A | input | 8.2612 | 8.2085 |
| B | input | 8.3989 | 7.9082 |
| CIN | input | 7.3025 | 6.9862 |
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
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM+ cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 111.51 | 204.14 | 966.70 |
| 100 | 141.86 | 234.47 | 998.27 |
| 1000 | 255.82 | 358.86 | 1127.12 |

### A->SUM+ cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 435.10 | 530.86 | 927.05 |
| 100 | 451.26 | 547.74 | 937.38 |
| 1000 | 805.61 | 903.03 | 1297.54 |

### A->SUM+ rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 37.52 | 146.41 | 1226.69 |
| 100 | 37.52 | 146.48 | 1226.66 |
| 1000 | 50.09 | 155.49 | 1228.50 |

### A->SUM+ fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 66.04 | 124.73 | 524.19 |
| 100 | 66.00 | 124.66 | 524.17 |
| 1000 | 69.36 | 126.03 | 524.48 |

## Timing: A->SUM- at tt_025C_1v80

The negative_unate group of A->SUM, measured with !B&CIN
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A->SUM- cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 519.93 | 611.26 | 1377.40 |
| 100 | 553.77 | 645.83 | 1409.91 |
| 1000 | 878.96 | 971.20 | 1736.05 |

### A->SUM- cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 357.35 | 433.54 | 794.29 |
| 100 | 384.84 | 461.05 | 821.26 |
| 1000 | 530.05 | 604.99 | 964.36 |

### A->SUM- rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 39.71 | 147.39 | 1227.45 |
| 100 | 39.76 | 147.41 | 1227.43 |
| 1000 | 40.16 | 147.59 | 1227.67 |

### A->SUM- fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 45.48 | 98.10 | 499.82 |
| 100 | 45.48 | 98.11 | 499.86 |
| 1000 | 43.63 | 97.25 | 500.69 |

## Timing: CIN->COUT at tt_025C_1v80

Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### CIN->COUT cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 116.72 | 207.01 | 919.85 |
| 100 | 149.05 | 239.13 | 951.47 |
| 1000 | 304.53 | 408.24 | 1124.44 |

### CIN->COUT cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 323.15 | 417.06 | 817.16 |
| 100 | 354.94 | 449.02 | 845.81 |
| 1000 | 731.04 | 830.04 | 1231.85 |

### CIN->COUT rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 39.05 | 140.24 | 1145.10 |
| 100 | 39.02 | 140.32 | 1145.19 |
| 1000 | 61.11 | 150.50 | 1146.24 |

### CIN->COUT fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 60.68 | 122.24 | 530.08 |
| 100 | 60.68 | 122.21 | 530.06 |
| 1000 | 69.02 | 127.89 | 530.22 |

## Energy

| figure | unit | value |
|---|---|---|
| A->SUM+ internal energy per output edge at 100 ps, 10 fF | fJ | 12.2355 |
| A->SUM- internal energy per output edge at 100 ps, 10 fF | fJ | 13.8088 |
| CIN->COUT internal energy per output edge at 100 ps, 10 fF | fJ | 12.2677 |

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
| a_sum_pos_cell_rise | A->SUM+ cell_rise | ps | 234.4700 | 234.9600 | 0.9979 | yes |
| a_sum_pos_cell_fall | A->SUM+ cell_fall | ps | 547.7430 | 561.3310 | 0.9758 | yes |
| a_sum_pos_rise_transition | A->SUM+ rise_transition | ps | 146.4800 | 147.6970 | 0.9918 | yes |
| a_sum_pos_fall_transition | A->SUM+ fall_transition | ps | 124.6620 | 127.0990 | 0.9808 | yes |
| a_sum_pos_energy | A->SUM+ internal energy per output edge | fJ | 12.2355 | 13.2760 | 0.9216 | yes |
| a_sum_neg_cell_rise | A->SUM- cell_rise | ps | 645.8300 | 653.0480 | 0.9889 | yes |
| a_sum_neg_cell_fall | A->SUM- cell_fall | ps | 461.0460 | 473.6590 | 0.9734 | yes |
| a_sum_neg_rise_transition | A->SUM- rise_transition | ps | 147.4110 | 151.0950 | 0.9756 | yes |
| a_sum_neg_fall_transition | A->SUM- fall_transition | ps | 98.1057 | 102.1640 | 0.9603 | yes |
| a_sum_neg_energy | A->SUM- internal energy per output edge | fJ | 13.8088 | 13.3395 | 1.0352 | no |
| cin_cout_cell_rise | CIN->COUT cell_rise | ps | 239.1310 | 259.7650 | 0.9206 | yes |
| cin_cout_cell_fall | CIN->COUT cell_fall | ps | 449.0240 | 457.0380 | 0.9825 | yes |
| cin_cout_rise_transition | CIN->COUT rise_transition | ps | 140.3200 | 150.7680 | 0.9307 | yes |
| cin_cout_fall_transition | CIN->COUT fall_transition | ps | 122.2090 | 118.9770 | 1.0272 | no |
| cin_cout_energy | CIN->COUT internal energy per output edge | fJ | 12.2677 | 13.5858 | 0.9030 | yes |
| a_capacitance | A input capacitance | fF | 8.2348 | 8.6159 | 0.9558 | yes |
| b_capacitance | B input capacitance | fF | 8.1536 | 8.1101 | 1.0054 | no |
| cin_capacitance | CIN input capacitance | fF | 7.1444 | 6.2875 | 1.1363 | no |
| leakage | mean leakage over input states | pW | 8.7437 | 8.7569 | 0.9985 | yes |

Lower is better for every figure; met is yes when ours <= kit.
Not met, each a row of UNMET.md: area, a_sum_neg_energy, cin_cout_fall_transition, b_capacitance, cin_capacitance.
Energy per edge as above; capacitance: mean of rise and fall (Liberty
capacitance); leakage: mean of the per-state power (cell_leakage_power).
