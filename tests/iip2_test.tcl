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

# codes: products as {{I} {Q}} phasors, moved by each code's slope
proc shifted {base slopes codes} {
    set record {}
    foreach product $base side {0 1} {
        lassign $product real imag
        foreach slope $slopes code $codes {
            set real [expr {$real + $code*[lindex $slope $side 0]}]
            set imag [expr {$imag + $code*[lindex $slope $side 1]}]
        }
        lappend record [list $real $imag]
    }
    return $record
}
proc steps {base slopes sizes} {
    set records {}
    foreach size $sizes index [lsort -integer [lrange {0 1 2 3} 0 [expr {[llength $sizes] - 1}]]] {
        set codes [lrepeat [llength $sizes] 0]
        lset codes $index $size
        lappend records [shifted $base $slopes $codes]
    }
    return $records
}
set gate {-32 31}

# the I product falls 1 unit a code of the I trim and the Q product 2 units a code of the Q trim, from 10
# and -6 units, so {10 3} nulls both; the steps are read in either sign
set base {{10 0} {-6 0}}
set slopes {{{-1 0} {0 0}} {{0 0} {2 0}}}
foreach size {8 -8} {
    set result [iip2::codes $base [steps $base $slopes [list $size $size]] [list $size $size] [list $gate $gate]]
    same codes_separate_$size [lrange $result 0 1] {10 3}
    near codes_separate_residual_$size [expr {max([lindex $result 2], [lindex $result 3])}] 0 1e-12
}

# a code of the I trim moves both products, so the pair is solved together: with the I trim also moving the
# Q product by 0.4 a code, code 10 leaves Q at -2 and the null is {10 1}
set slopes {{{-1 0} {0.4 0}} {{0 0} {2 0}}}
set result [iip2::codes $base [steps $base $slopes {8 8}] {8 8} [list $gate $gate]]
same codes_coupled [lrange $result 0 1] {10 1}
near codes_coupled_residual [expr {max([lindex $result 2], [lindex $result 3])}] 0 1e-12

# a product across its trim's direction stays: the I product of {10 3} at the I trim's slope of -1 leaves
# 3 units, and of the Q codes that keep Q under that, the one that nulls Q is taken
set base {{10 3} {-6 0}}
set slopes {{{-1 0} {0 0}} {{0 0} {2 0}}}
set result [iip2::codes $base [steps $base $slopes {8 8}] {8 8} [list $gate $gate]]
same codes_across [lrange $result 0 1] {10 3}
near codes_across_worse [lindex $result 2] 3 1e-12

# the same with the outputs swapped, so the Q product is the worse
set base {{-6 0} {10 3}}
set slopes {{{2 0} {0 0}} {{0 0} {-1 0}}}
set result [iip2::codes $base [steps $base $slopes {8 8}] {8 8} [list $gate $gate]]
same codes_across_q [lrange $result 0 1] {3 10}
near codes_across_q_worse [lindex $result 3] 3 1e-12

# phasors at an angle: the I trim moves the I product along (1 + j)/sqrt(2), from 10 real, so the best
# code is the nearest to 7.07 and 7.07 units stay
set base {{10 0} {0 0}}
set diagonal [list [expr {-1/sqrt(2)}] [expr {-1/sqrt(2)}]]
set slopes [list [list $diagonal {0 0}] {{0 0} {1 0}}]
set result [iip2::codes $base [steps $base $slopes {8 8}] {8 8} [list $gate $gate]]
same codes_diagonal [lrange $result 0 1] {7 0}
near codes_diagonal_residual [lindex $result 2] [expr {hypot(10 - 7/sqrt(2), 7/sqrt(2))}] 1e-12

# two codes a mixer: gate codes move each product along the real axis and skew codes along the imaginary one,
# each also moving the other output, so only all four together null {30 + 20j} and {-12 - 9j}
set base {{30 20} {-12 -9}}
set slopes {{{-1 0} {0.2 0}} {{0.1 0} {-1 0}} {{0 -4} {0 0.5}} {{0 0.5} {0 3}}}
set result [iip2::codes $base [steps $base $slopes {8 8 4 4}] {8 8 4 4} [list $gate $gate {-16 15} {-16 15}]]
set codes [lrange $result 0 3]
set check [shifted $base $slopes $codes]
near codes_four_i [expr {hypot([lindex $check 0 0], [lindex $check 0 1])}] [lindex $result 4] 1e-12
near codes_four_q [expr {hypot([lindex $check 1 0], [lindex $check 1 1])}] [lindex $result 5] 1e-12
check codes_four_small [expr {max([lindex $result 4], [lindex $result 5]) < 1.6}] "four codes leave [lrange $result 4 5]"

# a null beyond the range is held at its end
set base {{40 0} {0 0}}
set slopes {{{-1 0} {0 0}} {{0 0} {1 0}}}
set result [iip2::codes $base [steps $base $slopes {8 8}] {8 8} [list $gate $gate]]
same codes_clamped [lrange $result 0 1] {31 0}
near codes_clamped_residual [lindex $result 2] 9 1e-12

# bad requests
set two {{{2 0} {1 0}} {{1 0} {2 0}}}
fails codes_no_step {iip2::codes {{1 0} {1 0}} $two {0 8} [list $gate $gate]}
fails codes_range {iip2::codes {{1 0} {1 0}} $two {8 8} [list {31 -32} $gate]}
fails codes_one_output {iip2::codes {{1 0}} $two {8 8} [list $gate $gate]}
fails codes_garbled {iip2::codes {{1 x} {1 0}} $two {8 8} [list $gate $gate]}
fails codes_fraction {iip2::codes {{1 0} {1 0}} $two {8.5 8} [list $gate $gate]}
fails codes_missing_step {iip2::codes {{1 0} {1 0}} [lrange $two 0 0] {8 8} [list $gate $gate]}
fails codes_still {iip2::codes {{1 0} {1 0}} {{{1 0} {1 0}} {{1 0} {2 0}}} {8 8} [list $gate $gate]}

finish "iip2"
