#!/usr/bin/env tclsh
# Tests of the IIP2 intercept and the trim null (benches/iip2lib.tcl). Run from the project root.

source benches/iip2lib.tcl
source tests/checks.tcl

set pi [expr {acos(-1)}]

# intercept: 10 mV tones at the port, a gain of 10 and 1 uV of product lie 100 dB apart, so -25 dBm
# tones give +75 dBm
near intercept_known [iip2::intercept -25 10e-3 10 1e-6] 75.0 1e-9
near intercept_double_product [iip2::intercept -25 10e-3 10 2e-6] [expr {75.0 - 20*log10(2)}] 1e-9
near intercept_double_gain [iip2::intercept -25 10e-3 20 1e-6] [expr {75.0 + 20*log10(2)}] 1e-9
near intercept_level [iip2::intercept -31 10e-3 10 1e-6] 69.0 1e-9
fails intercept_zero_product {iip2::intercept -25 10e-3 10 0}
fails intercept_negative_gain {iip2::intercept -25 10e-3 -10 1e-6}
fails intercept_garbled {iip2::intercept -25 10e-3 10 nan}
fails intercept_no_level {iip2::intercept {} 10e-3 10 1e-6}

# phasor
set point [iip2::phasor 2.0 [expr {$pi/2}]]
near phasor_real [lindex $point 0] 0 1e-12
near phasor_imag [lindex $point 1] 2.0 1e-12
fails phasor_negative {iip2::phasor -1 0}

# codes: the I product falls 1 unit a code of the I trim and the Q product 2 units a code of the Q trim,
# with no coupling, from 10 and -6 units, so {10 -3} nulls both; the steps are read in either sign
proc shifted {base slope_i slope_q code_i code_q} {
    set record {}
    foreach product $base a $slope_i b $slope_q {
        lappend record [list [expr {[lindex $product 0] + $code_i*[lindex $a 0] + $code_q*[lindex $b 0]}] \
            [expr {[lindex $product 1] + $code_i*[lindex $a 1] + $code_q*[lindex $b 1]}]]
    }
    return $record
}
set base {{10 0} {-6 0}}
set slope_i {{-1 0} {0 0}}
set slope_q {{0 0} {2 0}}
foreach step {8 -8} {
    set result [iip2::codes $base [shifted $base $slope_i $slope_q $step 0] [shifted $base $slope_i $slope_q 0 $step] $step -32 31]
    same codes_separate_$step [lrange $result 0 1] {10 3}
    near codes_separate_residual_$step [expr {max([lindex $result 2], [lindex $result 3])}] 0 1e-12
}

# a code of the I trim moves both products, so the pair must be solved together: with the I trim also
# moving the Q product by 0.4 a code, code 10 leaves Q at -2 and the null is {10 1}
set slope_i {{-1 0} {0.4 0}}
set result [iip2::codes $base [shifted $base $slope_i $slope_q 8 0] [shifted $base $slope_i $slope_q 0 8] 8 -32 31]
same codes_coupled [lrange $result 0 1] {10 1}
near codes_coupled_residual [expr {max([lindex $result 2], [lindex $result 3])}] 0 1e-12

# a product across its trim's direction stays: the I product of {10 3} at the I trim's slope of -1 leaves
# 3 units, and of the Q codes that keep Q under that, the one that nulls Q is taken
set base {{10 3} {-6 0}}
set slope_i {{-1 0} {0 0}}
set result [iip2::codes $base [shifted $base $slope_i $slope_q 8 0] [shifted $base $slope_i $slope_q 0 8] 8 -32 31]
same codes_across [lrange $result 0 1] {10 3}
near codes_across_worse [lindex $result 2] 3 1e-12

# the same with the outputs swapped, so the Q product is the worse
set base {{-6 0} {10 3}}
set result [iip2::codes $base [shifted $base {{2 0} {0 0}} {{0 0} {-1 0}} 8 0] \
    [shifted $base {{2 0} {0 0}} {{0 0} {-1 0}} 0 8] 8 -32 31]
same codes_across_q [lrange $result 0 1] {3 10}
near codes_across_q_worse [lindex $result 3] 3 1e-12

# phasors at an angle: the I trim moves the I product along (1 + j)/sqrt(2), from 10 real, so the best
# code is the nearest to 7.07 and 7.07 units stay
set diagonal [list [expr {-1/sqrt(2)}] [expr {-1/sqrt(2)}]]
set base {{10 0} {0 0}}
set result [iip2::codes $base [shifted $base [list $diagonal {0 0}] {{0 0} {1 0}} 8 0] \
    [shifted $base [list $diagonal {0 0}] {{0 0} {1 0}} 0 8] 8 -32 31]
same codes_diagonal [lrange $result 0 1] {7 0}
near codes_diagonal_residual [lindex $result 2] [expr {hypot(10 - 7/sqrt(2), 7/sqrt(2))}] 1e-12

# a null beyond the range is held at its end
set base {{40 0} {0 0}}
set slope_i {{-1 0} {0 0}}
set slope_q {{0 0} {1 0}}
set result [iip2::codes $base [shifted $base $slope_i $slope_q 8 0] [shifted $base $slope_i $slope_q 0 8] 8 -32 31]
same codes_clamped [lrange $result 0 1] {31 0}
near codes_clamped_residual [lindex $result 2] 9 1e-12

# bad requests
fails codes_no_step {iip2::codes {{1 0} {1 0}} {{2 0} {1 0}} {{1 0} {2 0}} 0 -32 31}
fails codes_range {iip2::codes {{1 0} {1 0}} {{2 0} {1 0}} {{1 0} {2 0}} 8 31 -32}
fails codes_one_output {iip2::codes {{1 0}} {{2 0} {1 0}} {{1 0} {2 0}} 8 -32 31}
fails codes_garbled {iip2::codes {{1 x} {1 0}} {{2 0} {1 0}} {{1 0} {2 0}} 8 -32 31}
fails codes_fraction {iip2::codes {{1 0} {1 0}} {{2 0} {1 0}} {{1 0} {2 0}} 8.5 -32 31}

finish "iip2"
