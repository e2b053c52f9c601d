#!/usr/bin/env tclsh
# Tests of the line fit (benches/linefit.tcl) on records with known answers. Run from the project root.

source benches/linefit.tcl
source tests/checks.tcl

set pi [expr {acos(-1)}]

# uniform grid of a window starting at start
proc grid {start window step} {
    set times {}
    set count [expr {round($window/$step)}]
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$start + $index*$step}]
    }
    return $times
}

# sum of lines {frequency amplitude phase} plus offset and ramp about the window's middle
proc signal {times offset ramp lines} {
    set middle [expr {0.5*([lindex $times 0] + [lindex $times end])}]
    set values {}
    foreach time $times {
        set value [expr {$offset + $ramp*($time - $middle)}]
        foreach {frequency amplitude phase} $lines {
            set value [expr {$value + $amplitude*cos(2*acos(-1)*$frequency*$time + $phase)}]
        }
        lappend values $value
    }
    return $values
}

set times [grid 200e-9 200e-9 20e-12]

# a tone plus a ramp: 0.1 V at 30 MHz on a 2 mV offset rising 5 mV/us
set values [signal $times 2e-3 5e3 {30e6 0.1 0.7}]
set result [linefit::fit $times $values {30e6}]
near ramp_tone [lindex [dict get $result amplitudes] 0] 0.1 1e-9
near ramp_phase [lindex [dict get $result phases] 0] 0.7 1e-8
near ramp_offset [dict get $result offset] 2e-3 1e-9
near ramp_slope [dict get $result ramp] 5e3 1e-3
near ramp_residual [dict get $result residual] 0 1e-9

# a falling ramp reads negative
set falling [signal $times 0 -5e3 {30e6 0.1 0}]
set result [linefit::fit $times $falling {30e6}]
near ramp_sign [dict get $result ramp] -5e3 1e-3

# a weak line beside strong ones: 10 uV at 20 MHz under 0.1 V at 30 and 40 MHz, with the tones' harmonics
set lines {30e6 0.1 0.3 40e6 0.1 1.1 20e6 10e-6 -0.4 50e6 25e-6 2.0 60e6 1e-3 0 70e6 2e-3 0.5 80e6 1e-3 1}
set frequencies {10e6 20e6 30e6 40e6 50e6 60e6 70e6 80e6}
set result [linefit::fit $times [signal $times 1e-3 2e3 $lines] $frequencies]
near weak_low [linefit::amplitude $result $frequencies 20e6] 10e-6 1e-10
near weak_high [linefit::amplitude $result $frequencies 50e6] 25e-6 1e-10
near weak_absent [linefit::amplitude $result $frequencies 10e6] 0 1e-10
near weak_tone [linefit::amplitude $result $frequencies 40e6] 0.1 1e-10
near weak_computed [linefit::amplitude $result $frequencies [expr {5*10e6}]] 25e-6 1e-10

# on the simulator's uneven points, a GHz tone pair is still read exactly
set uneven {}
set time 200e-9
while {$time < 400e-9} {
    lappend uneven $time
    set time [expr {$time + (fmod($time*1e9, 1.0) < 0.1 ? 2e-12 : 17e-12)}]
}
set port [signal $uneven 0 0 {1.03e9 4e-3 0.2 1.04e9 5e-3 -1.0 1e9 1e-4 0}]
set port_lines {1.03e9 1.04e9 1e9}
set result [linefit::fit $uneven $port $port_lines]
near uneven_low [linefit::amplitude $result $port_lines 1.03e9] 4e-3 1e-10
near uneven_high [linefit::amplitude $result $port_lines 1.04e9] 5e-3 1e-10

# a line left out of a window that is not whole periods leaks into its neighbour, so the window is checked
fails window_fraction {linefit::whole_periods 100e-9 {10e6 25e6 30e6}}
fails window_lo {linefit::whole_periods 200e-9 {1.0025e9}}
check window_whole [expr {![catch {linefit::whole_periods 200e-9 {5e6 10e6 40e6 1.03e9 2e9}}]}] "a whole window fails"

# the fit over whole periods agrees with the general one, and takes lines that the general one would be slow on
set lines {20e6 410e6 430e6 1e9 2410e6}
set values [signal $times 1e-3 3e3 {20e6 5e-6 0.3 410e6 0.03 0 430e6 0.02 1.2 2410e6 2e-3 -1.5707963 3e9 1e-4 0}]
set general [linefit::fit $times $values $lines]
set whole [linefit::fit_whole $times $values $lines]
foreach key {offset ramp residual} {
    near whole_same_$key [dict get $whole $key] [dict get $general $key] [expr {1e-9*max(1.0, abs([dict get $general $key]))}]
}
foreach line $lines {
    near whole_same_[expr {$line/1e6}]MHz [linefit::amplitude $whole $lines $line] [linefit::amplitude $general $lines $line] 1e-13
}
near whole_weak [linefit::amplitude $whole $lines 20e6] 5e-6 5e-9
near whole_phase [lindex [dict get $whole phases] 0] 0.3 1e-3
near whole_ramp [dict get $whole ramp] 3e3 1
set result [linefit::fit_whole $times [signal $times 0 -5e3 {30e6 0.1 0}] {30e6}]
near whole_ramp_sign [dict get $result ramp] -5e3 1e-3

# its grid must be uniform, its lines whole and under half the sampling rate
fails whole_uneven {linefit::fit_whole $uneven $port $port_lines}
fails whole_fraction {linefit::fit_whole $times $values {22.5e6}}
fails whole_aliased {linefit::fit_whole $times $values {30e9}}
fails whole_twice {linefit::fit_whole $times $values {20e6 20e6}}
fails whole_length {linefit::fit_whole $times [lrange $values 1 end] {20e6}}

# a bad fit request fails
fails fit_too_few {linefit::fit {0 1e-9 2e-9} {0 1 2} {30e6}}
fails fit_length {linefit::fit $times [lrange $values 1 end] {30e6}}
fails fit_twice {linefit::fit $times $values {30e6 30e6}}
fails fit_zero_line {linefit::fit $times $values {0 30e6}}
fails fit_garbled_line {linefit::fit $times $values {30e6 x}}
fails fit_backwards {linefit::fit [lreverse $times] $values {30e6}}
fails fit_not_listed {linefit::amplitude $result $port_lines 2e9}

# intercept: 100 mV tones and a 100 uV product at -35 dBm give -35 + 30 = -5 dBm
lassign [linefit::iip3 -35 0.1 0.1 100e-6 100e-6] low high worst side
near iip3_known $worst -5 1e-9
near iip3_factor2 [lindex [linefit::iip3 -35 0.1 0.1 200e-6 100e-6] 0] [expr {-5 - 10*log10(2)}] 1e-9

# unequal products, in both orders: the larger product is the worse side
lassign [linefit::iip3 -35 0.1 0.1 300e-6 100e-6] low high worst side
near iip3_low_worse $worst [expr {-5 - 10*log10(3)}] 1e-9
same iip3_low_side $side low
lassign [linefit::iip3 -35 0.1 0.1 100e-6 300e-6] low high worst side
near iip3_high_worse $worst [expr {-5 - 10*log10(3)}] 1e-9
same iip3_high_side $side high
near iip3_high_other $low -5 1e-9

# each product is set against its own tone
lassign [linefit::iip3 -35 0.05 0.1 100e-6 100e-6] low high worst side
near iip3_own_tone_low $low [expr {-35 + 10*log10(500)}] 1e-9
near iip3_own_tone_high $high -5 1e-9

fails iip3_product_above_tone {linefit::iip3 -35 0.1 0.1 0.2 1e-4}
fails iip3_zero {linefit::iip3 -35 0.1 0.1 0 1e-4}
fails iip3_garbled {linefit::iip3 -35 0.1 0.1 nan 1e-4}

# slope: a third-order product moves 3 dB per dB, in either order of the levels
set product_high [expr {1e-4*pow(10, 3*6/20.0)}]
near slope_third [linefit::slope -29 $product_high -35 1e-4] 3 1e-9
near slope_swapped [linefit::slope -35 1e-4 -29 $product_high] 3 1e-9
near slope_floor [linefit::slope -29 [expr {1e-4*pow(10, 1.5*6/20.0)}] -35 1e-4] 1.5 1e-9
near slope_falling [linefit::slope -29 1e-4 -35 $product_high] -3 1e-9
check stands_third [linefit::stands 3.2 3 0.5] "3.2 dB per dB does not stand"
check stands_floor [expr {![linefit::stands 1.5 3 0.5]}] "1.5 dB per dB stands"
check stands_inverted [expr {![linefit::stands -3 3 0.5]}] "-3 dB per dB stands"
check stands_second [linefit::stands 2.1 2 0.5] "2.1 dB per dB does not stand as second order"
fails slope_same_level {linefit::slope -35 1e-4 -35 2e-4}
fails slope_zero {linefit::slope -29 0 -35 1e-4}

# records
set cases tests/cases/linefit
set record [linefit::read_record $cases/good.out {time vout}]
same record_times [dict get $record time] {0 1e-9 2e-9 3e-9}
same record_values [dict get $record vout] {0.1 0.2 0.3 0.4}
fails record_missing {linefit::read_record $cases/absent.out {time vout}}
fails record_garbled {linefit::read_record $cases/garbled.out {time vout}}
fails record_short_row {linefit::read_record $cases/short_row.out {time vout}}
fails record_other_column {linefit::read_record $cases/other_column.out {time vout}}
fails record_nan {linefit::read_record $cases/nan.out {time vout}}
fails record_header_only {linefit::read_record $cases/header_only.out {time vout}}

finish "line fit"
