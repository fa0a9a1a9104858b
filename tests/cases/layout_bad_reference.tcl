# Bad input for the layout build: cells/and2b_1.tcl with a `reference` whose
# instance names no kit cell (a bare list instead of {<kit cell> {<pin> <net>
# ...}}). The build must stop with one line naming this file, the item
# `reference a` and what is wrong.
set d [source [file join [file dirname [info script]] .. .. cells and2b_1.tcl]]
dict set d reference {cells {a {and2b_1 A_N B X}}}
return $d
