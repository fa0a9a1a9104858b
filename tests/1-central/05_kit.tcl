# 05: the kit is checked on every run, so a changed PDK_ROOT is seen (no
# stamp from an earlier run hides it), and with no kit the commands stop at
# one `nokit` line: `make setup`, the runner (tests/run.tcl) and `make test`.
# The unknown kit is an empty folder called nokit in the run folder.
# Cases: make setup passes on the kit, then fails at once with nokit (the
# re-check); the runner and make test print exactly one nokit line, run no
# test and fail.
source [file join [file dirname [info script]] .. lib testlib.tcl]
set run [file join $::root build tests 1-central 05_kit]
file delete -force $run
set nokit [file join $run nokit]
file mkdir $nokit

# run a command from the root; return {exit-status output}
proc run {args} {
    set here [pwd]; cd $::root
    set rc [catch {exec {*}$args 2>@1} out opts]
    cd $here
    if {$rc} { set rc [expr {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}] }
    return [list $rc [lsearch -all -inline -not -exact [split $out \n] "child process exited abnormally"]]
}

# the lines of an output that name nokit, and those that report a test case
proc nokit_lines {lines} { return [lsearch -all -inline -glob $lines *nokit*] }
proc case_lines {lines} { return [lsearch -all -inline -regexp $lines {^\s*(ok |FAIL (?!nokit)|== \d)}] }

lassign [run make -s --no-print-directory setup] rc out
check "make setup passes on the kit" [expr {$rc == 0 && [lsearch -exact $out "setup: ok"] >= 0}] "exit $rc: [lindex $out end]" Makefile

lassign [run make -s --no-print-directory setup PDK_ROOT=$nokit] rc out
set nk [nokit_lines $out]
check "make setup re-checks: fails on nokit" [expr {$rc != 0 && [llength $nk] == 1 && [string first $nokit [lindex $nk 0]] >= 0}] \
    "exit $rc, nokit lines: {$nk}" scripts/setup.sh

lassign [run env PDK_ROOT=$nokit NEMAT_SUMMARY=[file join $run summary.txt] tclsh tests/run.tcl] rc out
set nk [nokit_lines $out]
check "runner: one nokit line, no test run" [expr {$rc != 0 && [llength $nk] == 1 && [string first $nokit [lindex $nk 0]] >= 0
    && ![llength [case_lines $out]] && [lindex $out end] eq "0 passed, 1 failed"}] \
    "exit $rc, nokit lines {$nk}, case lines {[lrange [case_lines $out] 0 2]}, last '[lindex $out end]'" tests/run.tcl

lassign [run make -s --no-print-directory test PDK_ROOT=$nokit NEMAT_SUMMARY=[file join $run summary.txt]] rc out
set nk [nokit_lines $out]
check "make test: one nokit line, no test run" [expr {$rc != 0 && [llength $nk] == 1 && ![llength [case_lines $out]]}] \
    "exit $rc, nokit lines {$nk}, case lines {[lrange [case_lines $out] 0 2]}" Makefile
done
