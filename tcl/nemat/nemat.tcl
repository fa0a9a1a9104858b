# nemat package: one file per part, each a namespace nemat::<part>.
# Parts that call Magic (paint, template, lef) only do so when their procs
# run, so the package also loads in plain tclsh for the characteriser.
namespace eval nemat {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $dir]]
}
foreach part {rules paint compact template retarget lef spice liberty verilog datasheet} {
    source [file join $nemat::dir $part.tcl]
}
package provide nemat 0.1
