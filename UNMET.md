# UNMET

Every figure not yet met, one row each. CI prints this file; no release is cut
while it holds a row. A row leaves only when the check that measures it passes.

| cell | template | figure | ours | target | source |
|---|---|---|---|---|---|
| and2b_1 | row | a_n_x_fall_transition: A_N->X fall_transition (ps) | 70.0242 | <= 70.0157 (sky130_fd_sc_hd__and2b_1) | datasheets/row/and2b_1.md |
| cmpr42_1 | row | area: cell area (LEF SIZE) (um^2) | 42.5408 | <= 40.0384 (nemat_ref__cmpr42_1) | datasheets/row/cmpr42_1.md |
| cmpr42_1 | row | cin_capacitance: CIN input capacitance (fF) | 7.7948 | <= 6.2857 (nemat_ref__cmpr42_1) | datasheets/row/cmpr42_1.md |
| cmpr42_1 | row | x3_capacitance: X3 input capacitance (fF) | 9.2173 | <= 6.2875 (nemat_ref__cmpr42_1) | datasheets/row/cmpr42_1.md |
| cmpr42_1 | row | x4_capacitance: X4 input capacitance (fF) | 8.5174 | <= 8.1037 (nemat_ref__cmpr42_1) | datasheets/row/cmpr42_1.md |
| cmpr42_1 | row | leakage: mean leakage over input states (pW) | 17.5559 | <= 17.5246 (nemat_ref__cmpr42_1) | datasheets/row/cmpr42_1.md |
| fa_1 | row | area: cell area (LEF SIZE) (um^2) | 21.2704 | <= 20.0192 (sky130_fd_sc_hd__fa_1) | datasheets/row/fa_1.md |
| fa_1 | row | a_sum_neg_energy: A->SUM- internal energy per output edge (fJ) | 13.8088 | <= 13.3395 (sky130_fd_sc_hd__fa_1) | datasheets/row/fa_1.md |
| fa_1 | row | cin_cout_fall_transition: CIN->COUT fall_transition (ps) | 122.2090 | <= 118.9770 (sky130_fd_sc_hd__fa_1) | datasheets/row/fa_1.md |
| fa_1 | row | b_capacitance: B input capacitance (fF) | 8.1536 | <= 8.1101 (sky130_fd_sc_hd__fa_1) | datasheets/row/fa_1.md |
| fa_1 | row | cin_capacitance: CIN input capacitance (fF) | 7.1444 | <= 6.2875 (sky130_fd_sc_hd__fa_1) | datasheets/row/fa_1.md |
| ha_1 | row | a_sum_pos_cell_rise: A->SUM+ cell_rise (ps) | 219.8600 | <= 212.2340 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | a_sum_pos_rise_transition: A->SUM+ rise_transition (ps) | 145.5250 | <= 133.0390 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | a_sum_pos_fall_transition: A->SUM+ fall_transition (ps) | 93.7679 | <= 90.7235 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | a_sum_neg_cell_rise: A->SUM- cell_rise (ps) | 388.5080 | <= 371.3050 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | a_sum_neg_cell_fall: A->SUM- cell_fall (ps) | 292.4690 | <= 272.9770 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | a_sum_neg_rise_transition: A->SUM- rise_transition (ps) | 145.1620 | <= 132.7730 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | a_sum_neg_fall_transition: A->SUM- fall_transition (ps) | 68.5534 | <= 67.8813 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | a_sum_neg_energy: A->SUM- internal energy per output edge (fJ) | 12.0362 | <= 10.8136 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | a_cout_cell_rise: A->COUT cell_rise (ps) | 228.5930 | <= 225.3810 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | a_cout_rise_transition: A->COUT rise_transition (ps) | 147.3620 | <= 146.0980 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | a_cout_fall_transition: A->COUT fall_transition (ps) | 83.0984 | <= 81.9713 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | a_cout_energy: A->COUT internal energy per output edge (fJ) | 12.1792 | <= 10.5917 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| ha_1 | row | b_capacitance: B input capacitance (fF) | 3.8712 | <= 3.5970 (sky130_fd_sc_hd__ha_1) | datasheets/row/ha_1.md |
| fa_1 | slice | a_sum_pos_cell_rise: A->SUM+ cell_rise (ps) | 234.5700 | <= 234.4700 (nemat_row__fa_1) | datasheets/slice/fa_1.md |
| fa_1 | slice | a_sum_pos_cell_fall: A->SUM+ cell_fall (ps) | 548.3600 | <= 547.7430 (nemat_row__fa_1) | datasheets/slice/fa_1.md |
| ha_1 | slice | a_sum_pos_cell_rise: A->SUM+ cell_rise (ps) | 219.8870 | <= 219.8600 (nemat_row__ha_1) | datasheets/slice/ha_1.md |
| ha_1 | slice | a_sum_neg_cell_fall: A->SUM- cell_fall (ps) | 292.5400 | <= 292.4690 (nemat_row__ha_1) | datasheets/slice/ha_1.md |
