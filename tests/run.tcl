# Test runner: runs tests/<stage>/NN_*.{tcl,sh,py} stage by stage, in the
# order the user asked (central cells and block, sequential cells, others),
# stopping at the first stage that fails. Last line: "N passed, N failed".
#
# A test prints one line per case: "ok <case>" or "FAIL <case>: <what> (<where>)".
# A test that exits non-zero without a FAIL line, or prints no case at all,
# counts as one failure. Full output of each test: build/tests/<stage>/<test>.out
# A full run (no glob) first builds, with every core, what the tests read
# (make test-prebuild); each test still asks make for what it needs.
#
# usage: tclsh tests/run.tcl ?glob?   (glob limits the tests run, e.g. *lvs*)
# From a fresh shell, the settings the Makefile exports with `?=` (PDK_ROOT,
# PDK, FLOW_HOME, PYTHON_EXE) take the Makefile's defaults where unset. With
# no kit at $PDK_ROOT it prints one `nokit` line and runs nothing.
# The summary also goes to build/tests/summary.txt (or $NEMAT_SUMMARY).

set root [file normalize [file join [file dirname [info script]] ..]]
set ::env(NEMAT_ROOT) $root
set ::env(TCLLIBPATH) [file join $root tcl]
set stages {1-central 2-sequential 3-other}
set only [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set summary_file [expr {[info exists env(NEMAT_SUMMARY)] ? $env(NEMAT_SUMMARY) : [file join $root build tests summary.txt]}]

# the Makefile's `export NAME ?= value` defaults, for settings not in the environment
proc make_defaults {makefile} {
    set fh [open $makefile]; set text [read $fh]; close $fh
    foreach {- name value} [regexp -all -inline -line {^export (\w+) \?= (.*)$} $text] {
        if {![info exists ::env($name)]} { set ::env($name) [string trim $value] }
    }
}

# write the summary line and exit
proc finish {passed failed} {
    set summary "$passed passed, $failed failed"
    file mkdir [file dirname $::summary_file]
    set fh [open $::summary_file w]; puts $fh $summary; close $fh
    puts $summary
    exit [expr {$failed ? 1 : 0}]
}

make_defaults [file join $root Makefile]
set tech [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).tech]
if {$env(PDK) ne "sky130A" || ![file readable $tech]} {
    puts "  FAIL nokit: no sky130A kit at PDK_ROOT=$env(PDK_ROOT) (no $tech); no test run"
    finish 0 1
}

# interpreter for one test file, by its extension
proc runner_for {f} {
    switch -- [file extension $f] {
        .tcl { return [list tclsh $f] }
        .sh  { return [list bash $f] }
        .py  { return [list $::env(PYTHON_EXE) $f] }
    }
    return {}
}

# run one test; return {passes fails}, echoing its case lines
proc run_test {stage f} {
    set name [file rootname [file tail $f]]
    set outdir [file join $::root build tests $stage]
    file mkdir $outdir
    set log [open [file join $outdir $name.out] w]
    set cmd [runner_for $f]
    set pass 0; set fail 0; set last ""
    set t0 [clock seconds]
    set chan [open |[concat $cmd [list </dev/null 2>@1]] r]
    while {[gets $chan line] >= 0} {
        puts $log $line
        if {[string trim $line] ne ""} { set last $line }
        if {[regexp {^ok } $line]} {
            incr pass; puts "  $line"
        } elseif {[regexp {^FAIL } $line]} {
            incr fail; puts "  $line"
        }
        flush stdout
    }
    set rc 0
    if {[catch {close $chan} err opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    close $log
    if {$rc != 0 && $fail == 0} {
        incr fail
        puts "  FAIL $name: exited $rc: $last (build/tests/$stage/$name.out)"
    } elseif {$pass + $fail == 0} {
        incr fail
        puts "  FAIL $name: asserted nothing (tests/$stage/[file tail $f])"
    }
    puts [format "  -- %s: %d ok, %d failed, %ds" $name $pass $fail [expr {[clock seconds] - $t0}]]
    return [list $pass $fail]
}

# a full run first builds what the tests read (make test-prebuild, in
# build/ only) with every core, keep-going: the tests then find it built;
# what failed to build is each test's to report when it needs the file
proc prebuild {} {
    set log [file join $::root build tests prebuild.log]
    file mkdir [file dirname $log]
    set n [exec nproc]
    set t0 [clock seconds]
    set rc [catch {exec make -C $::root -j$n -k -s --no-print-directory test-prebuild >$log 2>@1}]
    puts [format "== prebuild: make -j%d test-prebuild, %ds%s (build/tests/prebuild.log)" $n [expr {[clock seconds] - $t0}] \
        [expr {$rc ? ", some targets failed: the tests that need them say which" : ""}]]
    flush stdout
}

if {$only eq "*"} { prebuild }

set passed 0; set failed 0; set stopped 0
foreach stage $stages {
    set files [lsort [glob -nocomplain -directory [file join $root tests $stage] {[0-9]*}]]
    set files [lmap f $files {expr {[string match $only [file tail $f]] && [llength [runner_for $f]] ? $f : [continue]}}]
    if {$stopped} { puts "== $stage: not run, an earlier stage failed"; continue }
    if {![llength $files] && $stage eq [lindex $stages 0] && $only eq "*"} {
        puts "  FAIL $stage: no checks for the central cells (tests/$stage)"
        incr failed; set stopped 1; continue
    }
    if {![llength $files]} { puts "== $stage: no tests (no cells of this stage yet)"; continue }
    puts "== $stage: [llength $files] tests"
    set sf 0
    foreach f $files {
        lassign [run_test $stage $f] p fl
        incr passed $p; incr failed $fl; incr sf $fl
    }
    if {$sf} { set stopped 1 }
}
finish $passed $failed
