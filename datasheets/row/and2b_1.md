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
| A_N | input | 1.6522 | 1.5666 |
| B | input | 1.761 | 1.6267 |
| X | output | - | - |
| VGND | primary_ground | - | - |
| VNB | pwell | - | - |
| VPB | nwell | - | - |
| VPWR | primary_power | - | - |

## Size

| width (um) | height (um) | area (um^2) |
|---|---|---|
| 2.760 | 2.720 | 7.5072 |

From the LEF SIZE.

## Timing: A_N->X at tt_025C_1v80

Input slew (20-80%) down, output load across; delay 50%-50%, transition
20%-80%; the input ramp runs 0-100% in slew/0.6.

### A_N->X cell_rise (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 159.76 | 241.53 | 964.35 |
| 100 | 199.20 | 281.50 | 1002.64 |
| 1000 | 481.13 | 564.01 | 1287.52 |

### A_N->X cell_fall (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 136.81 | 188.03 | 514.32 |
| 100 | 164.35 | 215.68 | 545.37 |
| 1000 | 216.73 | 268.15 | 595.35 |

### A_N->X rise_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 32.14 | 136.31 | 1164.34 |
| 100 | 32.18 | 136.35 | 1164.51 |
| 1000 | 33.49 | 136.93 | 1164.59 |

### A_N->X fall_transition (ps)

| slew (ps) | 0.5 fF | 10 fF | 100 fF |
|---|---|---|---|
| 10 | 25.77 | 70.01 | 485.99 |
| 100 | 25.77 | 70.02 | 485.89 |
| 1000 | 26.11 | 70.38 | 485.15 |

## Energy

| figure | unit | value |
|---|---|---|
| A_N->X internal energy per output edge at 100 ps, 10 fF | fJ | 13.3137 |

The supply energy (VPWR and VPB) of one rising and one falling output edge
driven by A_N, less C V^2 of the load, halved: the A_N arc's rise_power plus
fall_power plus A_N's pin rise_power plus fall_power, halved.

## Leakage

| A_N | B | leakage (pW) |
|---|---|---|
| 0 | 0 | 2.8179 |
| 0 | 1 | 8.3739 |
| 1 | 0 | 6.7719 |
| 1 | 1 | 6.8230 |

Power from VPWR and VPB at the operating point of each input state.

## Against the kit cell: sky130_fd_sc_hd__and2b_1

Both cells extracted by Magic with parasitic C and R and characterised on
the same ngspice bench (nemat::spice, scripts/characterise.tcl) at
tt_025C_1v80 (tt, 25 C, 1.8 V); timing and energy at input slew 100 ps (20-80%) and load 10 fF,
delay 50%-50%, transition 20%-80%. Area from each cell's LEF SIZE.

| id | figure | unit | ours | kit | ours/kit | met |
|---|---|---|---|---|---|---|
| area | cell area (LEF SIZE) | um^2 | 7.5072 | 7.5072 | 1.0000 | yes |
| a_n_x_cell_rise | A_N->X cell_rise | ps | 281.4980 | 284.1830 | 0.9906 | yes |
| a_n_x_cell_fall | A_N->X cell_fall | ps | 215.6770 | 217.4210 | 0.9920 | yes |
| a_n_x_rise_transition | A_N->X rise_transition | ps | 136.3520 | 137.4860 | 0.9918 | yes |
| a_n_x_fall_transition | A_N->X fall_transition | ps | 70.0242 | 70.0157 | 1.0001 | no |
| a_n_x_energy | A_N->X internal energy per output edge | fJ | 13.3137 | 13.3842 | 0.9947 | yes |
| a_n_capacitance | A_N input capacitance | fF | 1.6094 | 1.6697 | 0.9639 | yes |
| b_capacitance | B input capacitance | fF | 1.6938 | 1.8940 | 0.8943 | yes |
| leakage | mean leakage over input states | pW | 6.1967 | 6.1991 | 0.9996 | yes |

Lower is better for every figure; met is yes when ours <= kit.
Not met, each a row of UNMET.md: a_n_x_fall_transition.
Energy per edge as above; capacitance: mean of rise and fall (Liberty
capacitance); leakage: mean of the per-state power (cell_leakage_power).
