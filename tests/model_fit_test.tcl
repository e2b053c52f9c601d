#!/usr/bin/env tclsh
# Tests of the model bench's fit code (benches/modelfit.tcl) on records with known answers.
# Run from the project root.

source benches/modelfit.tcl
source tests/checks.tcl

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

# A known fifth-order polynomial, y = G (x + c3 x^3 + c5 x^5): a tone of amplitude a comes out as
# G (a + 3/4 c3 a^3 + 5/8 c5 a^5).
proc fundamental5 {gain c3 c5 amplitude} {
    expr {$gain*($amplitude + 0.75*$c3*pow($amplitude, 3) + 0.625*$c5*pow($amplitude, 5))}
}
foreach {name c3 c5} {both_compressive -20.0 -12000.0 fifth_expansive -30.0 5000.0 third_expansive 8.0 -2000.0} {
    set runs {}
    foreach amplitude {0.003 0.03 0.06} {
        lappend runs $amplitude [fundamental5 20 $c3 $c5 $amplitude]
    }
    lassign [modelfit::odd_terms {*}$runs] got3 got5
    near odd_c3_$name $got3 $c3 [expr {1e-6*abs($c3)}]
    near odd_c5_$name $got5 $c5 [expr {1e-6*abs($c5)}]
}
near odd_cubic_only [lindex [modelfit::odd_terms 0.003 [fundamental5 20 -20 0 0.003] 0.03 [fundamental5 20 -20 0 0.03] \
    0.06 [fundamental5 20 -20 0 0.06]] 1] 0 1e-3
fails odd_large_runs_swapped {modelfit::odd_terms 0.003 0.06 0.06 1.1 0.03 0.59}
fails odd_first_not_large {modelfit::odd_terms 0.003 0.06 0.005 0.1 0.06 1.1}
fails odd_garbled {modelfit::odd_terms 0.003 0.06 0.03 nan 0.06 1.1}

# port amplitude: a 50 ohm port takes half the e.m.f.
near port_amplitude_matched [modelfit::port_amplitude 0 50] 0.316228 1e-6
near port_amplitude_high [modelfit::port_amplitude -20 150] 0.0474342 1e-7

# Fifth-order share of the two-tone product: 25/8 c5 a^5 against 3/4 c3 a^3, so 1 + 25 c5 a^2/(6 c3).
near fifth_share_adds [modelfit::fifth_share_db -20 -12000 0.01] [expr {20*log10(1.25)}] 1e-9
near fifth_share_takes [modelfit::fifth_share_db -20 12000 0.01] [expr {20*log10(0.75)}] 1e-9
fails fifth_share_no_cubic {modelfit::fifth_share_db 0 -12000 0.01}
fails fifth_share_outweighs {modelfit::fifth_share_db -20 12000 0.03}

# Level choice. At 50 ohm, -40 dBm is 3.162 mV at the port, which gives a share of 0.214 dB with
# c3 = -20 and c5 = -12000, and -45 dBm gives 0.068 dB.
near level_first_below [modelfit::twotone_level -20 -12000 50 {-35 -40 -45 -50} 0.1] -45 1e-9
near level_any_order [modelfit::twotone_level -20 -12000 50 {-50 -45 -35 -40} 0.1] -45 1e-9
near level_highest [modelfit::twotone_level -20 -100 50 {-40 -35 -45} 0.1] -35 1e-9
near level_expansive_fifth [modelfit::twotone_level -20 12000 50 {-35 -40 -45 -50} 0.1] -45 1e-9
fails level_none {modelfit::twotone_level -20 -12000 50 {-30 -35} 0.1}
fails level_no_cubic {modelfit::twotone_level 0 -12000 50 {-35 -40} 0.1}

# The two-tone formula. With c3 = -20 and no fifth order at 50 ohm, the intercept lies where a^2 = 4/60, an
# e.m.f. of 2a, so 10 log10(4 * 4/60 / 400 / 1e-3) = -1.761 dBm, read at -40 dBm less 0.002 dB of tone compression.
near formula_cubic [modelfit::iip3_formula -40 -20 0 50] -1.763 0.002
near formula_other_level [modelfit::iip3_formula -50 -20 0 50] -1.761 0.002
near formula_port [modelfit::iip3_formula -40 -20 0 150] [expr {-1.763 + 20*log10(200.0/150/2)}] 0.003
# A fifth-order term of the same sign adds 25/6 c5/c3 a^2 to the product: 0.0209 at -40 dBm with c5 = -10000.
near formula_fifth [modelfit::iip3_formula -40 -20 -10000 50] [expr {-1.763 - 10*log10(1.0209)}] 0.003
fails formula_none {modelfit::iip3_formula -40 0 0 50}
fails formula_garbled {modelfit::iip3_formula -40 x 0 50}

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

finish "model fit tests"
