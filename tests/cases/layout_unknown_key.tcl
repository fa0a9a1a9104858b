# Bad input for the layout build: cells/and2b_1.tcl with its li1 routes under
# the key `lil` (a typo for li1). The build must stop with one line naming
# this file, the key 'lil' and that it is unknown, before anything is drawn
# (without the check the cell was built without its li1 routes).
set d [source [file join [file dirname [info script]] .. .. cells and2b_1.tcl]]
dict set d lil [dict get $d li1]
dict unset d li1
return $d
