# Magic batch: build a template's tap cell (nemat::retarget::tap) into its
# run folder. env: NEMAT_ROOT, TEMPLATE, OUT (run folder, absolute).
# Writes OUT/nemat_<template>__tap.mag and .gds under temporary names first.
# Exits 2 on any error (Magic itself always exits 0).
set rc [catch {
    lappend auto_path [file join $env(NEMAT_ROOT) tcl]
    package require nemat
    nemat::rules::load
    set tmpl $env(TEMPLATE); set out [file normalize $env(OUT)]
    set name [nemat::template::cellname $tmpl tap]
    set tmp [file join $out .tmp-[pid]]
    file delete -force $tmp; file mkdir $tmp
    cd $tmp
    load $name
    set g [nemat::retarget::tap $tmpl]
    save $name
    gds write $tmp/$name.gds
    foreach ext {mag gds} {
        if {![file exists $tmp/$name.$ext]} { error "Magic wrote no $name.$ext" }
        file rename -force $tmp/$name.$ext $out/$name.$ext
    }
    cd $out; file delete -force $tmp
    puts "build_tap: $name: [format %.3f [dict get $g W]] um long -> $out"
} err]
if {$rc} {
    if {[info exists tmp]} { catch {cd /; file delete -force $tmp} }
    puts "build_tap: error: $err"
    exit 2
}
exit 0
