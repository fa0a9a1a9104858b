# Bad input for the compactor: cells/and2b_1.tcl with an li1 route drawn
# straight down from the left end's pull-up contact (p0) to the gap-1
# pull-down contact (n1L): a vertical segment ties the two contact columns'
# positions, but the rules hold n1L a column and more right of p0. The build
# must stop with one line naming this file, the compaction and the items of
# the impossible cycle.
set d [source [file join [file dirname [info script]] .. .. cells and2b_1.tcl]]
dict lappend d li1 {A - {p0.x p0.y  n1L.x n1L.y}}
return $d
