"""Shared helpers of the Python checks, as tests/lib/testlib.tcl has them
for the Tcl ones: case reporting and building what a check needs. Only
reporting and make; no check logic lives here."""
import os
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
failed = 0


def ok(case):
    """report a passing case"""
    print(f"ok {case}", flush=True)


def fail(case, what, where):
    """report a failing case: what failed and where, on one line"""
    global failed
    failed += 1
    print(f"FAIL {case}: {' '.join(str(what).split())} ({where})", flush=True)


def check(case, cond, what, where):
    """report ok or fail by a condition"""
    if cond:
        ok(case)
    else:
        fail(case, what, where)


def make(args, case, where):
    """run make in the root; on failure report the case and exit"""
    r = subprocess.run(["make", "-C", ROOT, "-s", "--no-print-directory", *args],
                       capture_output=True, text=True)
    if r.returncode:
        last = (r.stdout + r.stderr).strip().splitlines()[-1:] or ["?"]
        fail(case, f"make {' '.join(args)} failed: {last[0]}", where)
        sys.exit(1)
    return r.stdout.strip()


def need(target, case=None):
    """build a make target (relative to the root); on failure report and exit"""
    make([target], case or f"build {target}", target)
    return os.path.join(ROOT, target)


def make_var(name):
    """the value of a make variable of the Makefile (e.g. TEMPLATES, CELLS_row)"""
    rule = f"nemat-print-var: ; @echo $({name})"
    return make(["--eval", rule, "nemat-print-var"], f"make variable {name}", "Makefile")


def pairs():
    """every (template, cell) pair the library builds, templates in the Makefile's order"""
    return [(t, c) for t in make_var("TEMPLATES").split() for c in make_var(f"CELLS_{t}").split()]


def done():
    """end a check: exit 1 if any case failed"""
    sys.exit(1 if failed else 0)
