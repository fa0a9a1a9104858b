# UNMET

Every figure not yet met, one row each. CI prints this file; no release is cut
while it holds a row. A row leaves only when the check that measures it passes.

| cell | template | figure | ours | target | source |
|---|---|---|---|---|---|
| and2b_1 | row | a_n_x_fall_transition: A_N->X fall_transition (ps) | 70.0644 | <= 69.9453 (sky130_fd_sc_hd__and2b_1) | datasheets/row/and2b_1.md |
