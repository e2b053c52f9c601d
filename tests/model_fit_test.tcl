#!/usr/bin/env tclsh
# Tests of the model bench's fit code (benches/modelfit.tcl) on records with known answers.
# Run from the project root.

source benches/modelfit.tcl

set failed 0
set count 0

proc near {name got expected tolerance} {
    global failed count
    incr count
    if {abs($got - $expected) > $tolerance} {
        puts "FAIL $name: $got, expected $expected"
        incr failed
    } else {
        puts "ok   $name: $got"
    }
}

proc fails {name script} {
    global failed count
    incr count
    if {[catch {uplevel 1 $script} message]} {
        puts "ok   $name: $message"
    } else {
        puts "FAIL $name: no error"
        incr failed
    }
}

# run records
set cases tests/cases/model
near figure_gain [modelfit::figure $cases/good.log gain_db] 26.81 1e-9
near figure_vin [modelfit::figure $cases/good.log vin_mv] 2.9123 1e-9
fails figure_missing {modelfit::figure $cases/no_vin.log vin_mv}
fails figure_nan {modelfit::figure $cases/nan.log vin_mv}
fails figure_twice {modelfit::figure $cases/twice.log vin_mv}
fails figure_garbled {modelfit::figure $cases/garbled.log vin_mv}
fails figure_no_log {modelfit::figure $cases/absent.log vin_mv}

# source and port
near emf_0dbm [modelfit::emf 0] 0.632456 1e-6
near emf_minus20 [modelfit::emf -20] 0.0632456 1e-7
near port_matched [modelfit::port_resistance 0.1 0.2] 50 1e-9
near port_high [modelfit::port_resistance 0.15 0.2] 150 1e-9
fails port_above_emf {modelfit::port_resistance 0.3 0.2}

# A known cubic, y = G (x + c3 x^3): the fundamental of a tone of amplitude a is G (a + 3/4 c3 a^3).
proc fundamental {gain c3 amplitude} {
    expr {$gain*($amplitude + 0.75*$c3*pow($amplitude, 3))}
}
foreach {name c3} {compressive -2.0 expansive 3.0 compressive_half -1.0} {
    set small [fundamental 20 $c3 0.002]
    set large [fundamental 20 $c3 0.08]
    near cubic_$name [modelfit::cubic 0.002 $small 0.08 $large] $c3 [expr {1e-6*abs($c3)}]
}
fails cubic_levels_swapped {modelfit::cubic 0.08 1.6 0.002 0.04}
fails cubic_negative {modelfit::cubic 0.002 -0.04 0.08 1.6}
fails cubic_garbled {modelfit::cubic 0.002 x 0.08 1.6}

# one pole
near dc_gain_at_pole [modelfit::dc_gain 10 60e6 60e6] 14.1421 1e-4
near dc_gain_low_if [modelfit::dc_gain 10 10e6 60e6] 10.1379 1e-4

# Two tones of 0.5 and 0.4 V with products of 5 and 2 mV at -20 dBm: the worse side is 0.4 V against 5 mV.
set worst [expr {-20 + 10*log10(0.4/0.005)}]
near iip3_low_side_worse [modelfit::iip3 -20 0.5 0.4 0.005 0.002] $worst 1e-9
near iip3_high_side_worse [modelfit::iip3 -20 0.4 0.5 0.002 0.005] $worst 1e-9
near iip3_equal [modelfit::iip3 -30 1.0 1.0 0.01 0.01] -10 1e-9
fails iip3_product_above_tone {modelfit::iip3 -20 0.01 0.01 0.02 0.02}
fails iip3_missing_product {modelfit::iip3 -20 0.5 0.5 0.005 {}}

# compression: 1 dB down halfway between -10 and 0 dBm
near p1db_between [modelfit::p1db {-30 -20 -10 0} {20 19.9 19.5 18.5}] -5 1e-9
near p1db_first_step [modelfit::p1db {-30 -20} {20 18}] -25 1e-9
fails p1db_never {modelfit::p1db {-30 -20 -10} {20 19.8 19.5}}
fails p1db_levels_falling {modelfit::p1db {-10 -20 -30} {20 19 18}}
fails p1db_short {modelfit::p1db {-30} {20}}

puts "model fit tests: [expr {$count - $failed}] of $count passed"
exit [expr {$failed > 0}]
