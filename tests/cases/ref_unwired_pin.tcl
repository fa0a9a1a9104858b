# Bad input for the reference netlist (scripts/ref_netlist.tcl):
# cells/and2b_1.tcl compared with its kit cell as a `reference` of one
# instance whose pin B is left unwired. The script must stop with one line
# naming this file, the item `reference a` and the pin, and leave earlier
# outputs untouched.
set d [source [file join [file dirname [info script]] .. .. cells and2b_1.tcl]]
dict set d reference {cells {a {sky130_fd_sc_hd__and2b_1 {A_N A_N X X}}}}
return $d
