# Bad input for the layout build: cells/and2b_1.tcl without the pin X that
# cells/and2b_1.cdl has (and so without X's function). The build must stop
# with one line naming this file, the CDL and "pin X", and leave earlier
# outputs untouched.
set d [source [file join [file dirname [info script]] .. .. cells and2b_1.tcl]]
dict unset d pins X
dict set d function {}
return $d
