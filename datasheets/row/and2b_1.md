# and2b_1 (row): nemat_row__and2b_1

X = (!A_N&B), cell nemat_row__and2b_1 of the row template.
Written by scripts/write_datasheet.tcl from the cell's Liberty at tt_025C_1v80,
its LEF and its layout; do not edit. Timing, energy and leakage come from
ngspice on the Magic extraction with parasitic C and R.

![layout of nemat_row__and2b_1](and2b_1.png)

The layout (build/row/and2b_1/nemat_row__and2b_1.gds), drawn by KLayout with the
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
| A_N | input | 1.7378 | 1.6601 |
| B | input | 1.9162 | 1.7969 |
| X | output | - | - |
| VGND | primary_ground | - | - |
| VNB | pwell | - | - |
| VPB | nwell | - | - |
| VPWR | primary_power | - | - |

## Size

| width (um) | height (um) | area (um^2) |
|---|---|---|
| 3.220 | 2.720 | 8.7584 |

From the LEF SIZE.

## Timing: A_N->X at tt_025C_1v80

Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A_N->X cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 151.47 | 231.47 | 941.93 |
| 100 | 190.72 | 271.28 | 978.25 |
| 1000 | 473.34 | 554.30 | 1264.54 |

### A_N->X cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 137.14 | 187.11 | 505.56 |
| 100 | 165.04 | 215.16 | 536.21 |
| 1000 | 221.04 | 271.21 | 590.74 |

### A_N->X rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 30.33 | 133.41 | 1143.55 |
| 100 | 30.34 | 133.43 | 1143.40 |
| 1000 | 31.72 | 134.15 | 1143.51 |

### A_N->X fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 25.59 | 68.84 | 474.33 |
| 100 | 25.60 | 68.89 | 474.47 |
| 1000 | 25.87 | 69.12 | 473.49 |

## Energy

| figure | unit | value |
|---|---|---|
| A_N->X internal energy per output edge at 100 ps, 10 fF | fJ | 13.6452 |

The supply energy (VPWR and VPB) of one rising and one falling output edge
driven by A_N, less C V^2 of the load, halved: the A_N arc's rise_power plus
fall_power plus A_N's pin rise_power plus fall_power, halved.

## Leakage

| A_N | B | leakage (pW) |
|---|---|---|
| 0 | 0 | 2.8802 |
| 0 | 1 | 8.3753 |
| 1 | 0 | 6.7814 |
| 1 | 1 | 6.9029 |

Power from VPWR and VPB at the operating point of each input state.

## Against the kit cell: sky130_fd_sc_hd__and2b_1

Both cells extracted by Magic with parasitic C and R and characterised on
the same ngspice bench (nemat::spice, scripts/characterise.tcl) at
tt_025C_1v80 (tt, 25 C, 1.8 V); timing and energy at input slew 100 ps (20-80%) and load 10 fF,
delay 50%-50%, transition 20%-80%. Area from each cell's LEF SIZE.

| id | figure | unit | ours | kit | ours/kit | met |
|---|---|---|---|---|---|---|
| area | cell area (LEF SIZE) | um^2 | 8.7584 | 7.5072 | 1.1667 | no |
| a_n_x_cell_rise | A_N->X cell_rise | ps | 271.2790 | 284.1670 | 0.9546 | yes |
| a_n_x_cell_fall | A_N->X cell_fall | ps | 215.1630 | 217.4140 | 0.9896 | yes |
| a_n_x_rise_transition | A_N->X rise_transition | ps | 133.4270 | 137.5020 | 0.9704 | yes |
| a_n_x_fall_transition | A_N->X fall_transition | ps | 68.8879 | 69.9453 | 0.9849 | yes |
| a_n_x_energy | A_N->X internal energy per output edge | fJ | 13.6452 | 13.3914 | 1.0190 | no |
| a_n_capacitance | A_N input capacitance | fF | 1.6990 | 1.6699 | 1.0174 | no |
| b_capacitance | B input capacitance | fF | 1.8566 | 1.8945 | 0.9800 | yes |
| leakage | mean leakage over input states | pW | 6.2350 | 6.1991 | 1.0058 | no |

Lower is better for every figure; met is yes when ours <= kit.
Not met, each a row of UNMET.md: area, a_n_x_energy, a_n_capacitance, leakage.
Energy per edge as above; capacitance: mean of rise and fall (Liberty
capacitance); leakage: mean of the per-state power (cell_leakage_power).
