# UNMET

Every figure not yet met, one row each. CI prints this file; no release is cut
while it holds a row. A row leaves only when the check that measures it passes.

| cell | template | figure | ours | target | source |
|---|---|---|---|---|---|
| and2b_1 | row | area: cell area (LEF SIZE) (um^2) | 8.7584 | <= 7.5072 (sky130_fd_sc_hd__and2b_1) | datasheets/row/and2b_1.md |
| and2b_1 | row | a_n_x_energy: A_N->X internal energy per output edge (fJ) | 13.6452 | <= 13.3914 (sky130_fd_sc_hd__and2b_1) | datasheets/row/and2b_1.md |
| and2b_1 | row | a_n_capacitance: A_N input capacitance (fF) | 1.6990 | <= 1.6699 (sky130_fd_sc_hd__and2b_1) | datasheets/row/and2b_1.md |
| and2b_1 | row | leakage: mean leakage over input states (pW) | 6.2350 | <= 6.1991 (sky130_fd_sc_hd__and2b_1) | datasheets/row/and2b_1.md |
