#!/usr/bin/env tclsh
# Tests of the curve comparison in runs/fingers.tcl on small curves with known differences.
# Run from the project root.

source runs/fingers.tcl
source tests/checks.tcl

set cases tests/cases/fingers

# Merged less fingers: -0.01, +0.03 and -0.04 dB, so the largest is -0.04 dB at 2 GHz, and +0.04 the other way.
set merged [fingers::curve $cases/merged.txt]
set fingers [fingers::curve $cases/fingers.txt]
near points [expr {[llength $merged]/2}] 3 0
lassign [fingers::largest_difference $merged $fingers] worst where
near largest $worst -0.04 1e-9
near largest_at $where 2e9 1
lassign [fingers::largest_difference $fingers $merged] worst where
near largest_swapped $worst 0.04 1e-9
near largest_swapped_at $where 2e9 1

# the largest first, and negative
lassign [fingers::largest_difference {4e8 1.0 1e9 2.0 2e9 3.0} {4e8 1.05 1e9 1.99 2e9 3.02}] worst where
near largest_first $worst -0.05 1e-9
near largest_first_at $where 4e8 1

fails other_frequencies {fingers::largest_difference $merged [fingers::curve $cases/shifted.txt]}
fails fewer_points {fingers::largest_difference $merged [lrange $fingers 0 3]}
fails nan {fingers::curve $cases/nan.txt}
fails garbled {fingers::curve $cases/garbled.txt}
fails empty {fingers::curve $cases/empty.txt}
fails missing {fingers::curve $cases/absent.txt}

finish "fingers tests"
