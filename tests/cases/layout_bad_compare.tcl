# Bad input for the layout build: cells/and2b_1.tcl comparing an arc to an
# output it does not have (`compare {A_N Q}`). The build must stop with one
# line naming this file, the item `compare` and that Q is no output.
set d [source [file join [file dirname [info script]] .. .. cells and2b_1.tcl]]
dict set d compare {A_N Q}
return $d
