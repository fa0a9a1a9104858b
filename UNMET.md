# UNMET

Every figure not yet met, one row each. CI prints this file; no release is cut
while it holds a row. A row leaves only when the check that measures it passes.

| cell | template | figure | ours | target | source |
|---|---|---|---|---|---|
| and2b_1 | row | a_n_x_fall_transition: A_N->X fall_transition (ps) | 70.0644 | <= 69.9453 (sky130_fd_sc_hd__and2b_1) | datasheets/row/and2b_1.md |
| fa_1 | row | area: cell area (LEF SIZE) (um^2) | 21.2704 | <= 20.0192 (sky130_fd_sc_hd__fa_1) | datasheets/row/fa_1.md |
| fa_1 | row | a_sum_neg_energy: A->SUM- internal energy per output edge (fJ) | 13.8085 | <= 13.3383 (sky130_fd_sc_hd__fa_1) | datasheets/row/fa_1.md |
| fa_1 | row | cin_cout_fall_transition: CIN->COUT fall_transition (ps) | 122.2280 | <= 118.9840 (sky130_fd_sc_hd__fa_1) | datasheets/row/fa_1.md |
| fa_1 | row | b_capacitance: B input capacitance (fF) | 8.1534 | <= 8.1099 (sky130_fd_sc_hd__fa_1) | datasheets/row/fa_1.md |
| fa_1 | row | cin_capacitance: CIN input capacitance (fF) | 7.1444 | <= 6.2876 (sky130_fd_sc_hd__fa_1) | datasheets/row/fa_1.md |
| fa_1 | slice | a_sum_pos_cell_rise: A->SUM+ cell_rise (ps) | 234.5640 | <= 234.4660 (nemat_row__fa_1) | datasheets/slice/fa_1.md |
| fa_1 | slice | a_sum_pos_cell_fall: A->SUM+ cell_fall (ps) | 548.3670 | <= 547.7490 (nemat_row__fa_1) | datasheets/slice/fa_1.md |
