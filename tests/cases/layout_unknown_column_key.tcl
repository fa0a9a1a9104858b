# Bad input for the layout build: cells/and2b_1.tcl with column 2's poly
# contact under the key `pcc` (a typo for pc). The build must stop with one
# line naming this file, column 2 (A) and the unknown key 'pcc'.
set d [source [file join [file dirname [info script]] .. .. cells and2b_1.tcl]]
set cols [dict get $d columns]
set c [lindex $cols 1]
dict set c pcc [dict get $c pc]
dict unset c pc
lset cols 1 $c
dict set d columns $cols
return $d
