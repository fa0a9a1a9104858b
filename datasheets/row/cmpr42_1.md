# cmpr42_1 (row): nemat_row__cmpr42_1

COUT = ((X1&X2)|(X1&X3)|(X2&X3)), SUM = (X1^X2^X3^X4^CIN), CARRY = (((X1^X2^X3)&X4)|((X1^X2^X3)&CIN)|(X4&CIN)), cell nemat_row__cmpr42_1 of the row template.
Written by scripts/write_datasheet.tcl from the cell's Liberty at tt_025C_1v80,
its LEF and its layout; do not edit. Timing, energy and leakage come from
ngspice on the Magic extraction with parasitic C and R.

![layout of nemat_row__cmpr42_1](cmpr42_1.png)

The layout (build/row/cmpr42_1/nemat_row__cmpr42_1.gds), drawn by KLayout with the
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
| CIN | input | 8.0137 | 7.5759 |
| X1 | input | 6.5302 | 6.2965 |
| X2 | input | 8.3295 | 7.8549 |
| X3 | input | 9.2843 | 9.1503 |
| X4 | input | 8.5898 | 8.4451 |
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
| 15.640 | 2.720 | 42.5408 |

From the LEF SIZE.

## Timing: X1->SUM+ at tt_025C_1v80

The positive_unate group of X1->SUM, measured with !CIN&!X2&X3&X4
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### X1->SUM+ cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 851.36 | 943.19 | 1715.04 |
| 100 | 881.21 | 973.17 | 1741.67 |
| 1000 | 1035.74 | 1127.76 | 1897.72 |

### X1->SUM+ cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 855.19 | 930.76 | 1294.83 |
| 100 | 885.62 | 961.48 | 1322.54 |
| 1000 | 1265.71 | 1341.58 | 1703.51 |

### X1->SUM+ rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 40.21 | 147.41 | 1227.76 |
| 100 | 40.21 | 147.40 | 1227.75 |
| 1000 | 40.26 | 147.49 | 1227.77 |

### X1->SUM+ fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 45.21 | 97.42 | 499.34 |
| 100 | 45.22 | 97.50 | 499.38 |
| 1000 | 45.24 | 97.63 | 499.76 |

## Timing: X1->SUM- at tt_025C_1v80

The negative_unate group of X1->SUM, measured with !CIN&!X2&!X3&X4
(its Liberty when: the state of the other inputs it is measured in).
Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### X1->SUM- cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 948.29 | 1039.39 | 1809.96 |
| 100 | 962.65 | 1054.69 | 1817.70 |
| 1000 | 1321.06 | 1413.16 | 2180.86 |

### X1->SUM- cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 537.71 | 613.31 | 973.11 |
| 100 | 565.99 | 641.69 | 1003.45 |
| 1000 | 684.90 | 760.63 | 1122.06 |

### X1->SUM- rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 40.49 | 147.48 | 1227.74 |
| 100 | 40.46 | 147.46 | 1227.59 |
| 1000 | 40.54 | 147.55 | 1227.78 |

### X1->SUM- fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 45.20 | 97.47 | 500.07 |
| 100 | 45.20 | 97.45 | 499.91 |
| 1000 | 45.24 | 97.60 | 499.70 |

## Energy

| figure | unit | value |
|---|---|---|
| X1->SUM+ internal energy per output edge at 100 ps, 10 fF | fJ | 19.6348 |
| X1->SUM- internal energy per output edge at 100 ps, 10 fF | fJ | 23.2428 |

Each arc's rise_power plus fall_power, plus its input pin's rise_power and
fall_power where the pin has them, halved: the supply energy (VPWR and VPB)
of one rising and one falling output edge, less C V^2 of the load, halved;
where one input edge switches several outputs, this arc's share of it (the
Liberty header's split: its own load's part and an equal part of the rest).

## Leakage

| CIN | X1 | X2 | X3 | X4 | leakage (pW) |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 11.2654 |
| 0 | 0 | 0 | 0 | 1 | 12.9097 |
| 0 | 0 | 0 | 1 | 0 | 18.4496 |
| 0 | 0 | 0 | 1 | 1 | 14.5572 |
| 0 | 0 | 1 | 0 | 0 | 18.4591 |
| 0 | 0 | 1 | 0 | 1 | 14.5667 |
| 0 | 0 | 1 | 1 | 0 | 13.0322 |
| 0 | 0 | 1 | 1 | 1 | 14.6702 |
| 0 | 1 | 0 | 0 | 0 | 22.3580 |
| 0 | 1 | 0 | 0 | 1 | 18.4656 |
| 0 | 1 | 0 | 1 | 0 | 12.9194 |
| 0 | 1 | 0 | 1 | 1 | 14.5509 |
| 0 | 1 | 1 | 0 | 0 | 16.8247 |
| 0 | 1 | 1 | 0 | 1 | 18.4626 |
| 0 | 1 | 1 | 1 | 0 | 24.1558 |
| 0 | 1 | 1 | 1 | 1 | 20.2762 |
| 1 | 0 | 0 | 0 | 0 | 12.9192 |
| 1 | 0 | 0 | 0 | 1 | 13.0322 |
| 1 | 0 | 0 | 1 | 0 | 18.4562 |
| 1 | 0 | 0 | 1 | 1 | 20.2537 |
| 1 | 0 | 1 | 0 | 0 | 18.4784 |
| 1 | 0 | 1 | 0 | 1 | 20.2696 |
| 1 | 0 | 1 | 1 | 0 | 14.6797 |
| 1 | 0 | 1 | 1 | 1 | 14.8119 |
| 1 | 1 | 0 | 0 | 0 | 22.3645 |
| 1 | 1 | 0 | 0 | 1 | 24.1620 |
| 1 | 1 | 0 | 1 | 0 | 14.5604 |
| 1 | 1 | 0 | 1 | 1 | 14.6863 |
| 1 | 1 | 1 | 0 | 0 | 18.4721 |
| 1 | 1 | 1 | 0 | 1 | 18.5851 |
| 1 | 1 | 1 | 1 | 0 | 24.1751 |
| 1 | 1 | 1 | 1 | 1 | 25.9598 |

Power from VPWR and VPB at the operating point of each input state.

## Against the kit cell: nemat_ref__cmpr42_1

nemat_ref__cmpr42_1 is 2 kit cells wired together, each extracted
by Magic with C and R: fa_a = sky130_fd_sc_hd__fa_1 (A=X1, B=X2, CIN=X3, COUT=COUT, SUM=S1); fa_b = sky130_fd_sc_hd__fa_1 (A=S1, B=X4, CIN=CIN, COUT=CARRY, SUM=SUM); its area is theirs side by side.

Both cells extracted by Magic with parasitic C and R and characterised on
the same ngspice bench (nemat::spice, scripts/characterise.tcl) at
tt_025C_1v80 (tt, 25 C, 1.8 V); timing and energy at input slew 100 ps (20-80%) and load 10 fF,
delay 50%-50%, transition 20%-80%. Area from each cell's LEF SIZE.

| id | figure | unit | ours | kit | ours/kit | met |
|---|---|---|---|---|---|---|
| area | cell area (LEF SIZE) | um^2 | 42.5408 | 40.0384 | 1.0625 | no |
| x1_sum_pos_cell_rise | X1->SUM+ cell_rise | ps | 973.1660 | 1113.9000 | 0.8737 | yes |
| x1_sum_pos_cell_fall | X1->SUM+ cell_fall | ps | 961.4800 | 1096.0600 | 0.8772 | yes |
| x1_sum_pos_rise_transition | X1->SUM+ rise_transition | ps | 147.4010 | 148.7890 | 0.9907 | yes |
| x1_sum_pos_fall_transition | X1->SUM+ fall_transition | ps | 97.4964 | 109.5960 | 0.8896 | yes |
| x1_sum_pos_energy | X1->SUM+ internal energy per output edge | fJ | 19.6348 | 22.4969 | 0.8728 | yes |
| x1_sum_neg_cell_rise | X1->SUM- cell_rise | ps | 1054.6900 | 1198.2400 | 0.8802 | yes |
| x1_sum_neg_cell_fall | X1->SUM- cell_fall | ps | 641.6860 | 681.2470 | 0.9419 | yes |
| x1_sum_neg_rise_transition | X1->SUM- rise_transition | ps | 147.4620 | 148.7710 | 0.9912 | yes |
| x1_sum_neg_fall_transition | X1->SUM- fall_transition | ps | 97.4493 | 111.9820 | 0.8702 | yes |
| x1_sum_neg_energy | X1->SUM- internal energy per output edge | fJ | 23.2428 | 26.9518 | 0.8624 | yes |
| cin_capacitance | CIN input capacitance | fF | 7.7948 | 6.2857 | 1.2401 | no |
| x1_capacitance | X1 input capacitance | fF | 6.4134 | 8.6159 | 0.7444 | yes |
| x2_capacitance | X2 input capacitance | fF | 8.0922 | 8.1100 | 0.9978 | yes |
| x3_capacitance | X3 input capacitance | fF | 9.2173 | 6.2875 | 1.4660 | no |
| x4_capacitance | X4 input capacitance | fF | 8.5174 | 8.1037 | 1.0511 | no |
| leakage | mean leakage over input states | pW | 17.5559 | 17.5246 | 1.0018 | no |

Lower is better for every figure; met is yes when ours <= kit.
Not met, each a row of UNMET.md: area, cin_capacitance, x3_capacitance, x4_capacitance, leakage.
Energy per edge as above; capacitance: mean of rise and fall (Liberty
capacitance); leakage: mean of the per-state power (cell_leakage_power).
