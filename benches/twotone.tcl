#!/usr/bin/env tclsh
# rxfe two-tone on transistors at one LO: both third-order products, the gain, and their slope at slow_cold

source [file join [file dirname [info script]] linefit.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_FLO} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "twotone bench: $name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set flo $env(SIGNOFF_FLO)

# Tones at LO + 22.5 and 30 MHz put IM3 at 15 and 37.5 MHz and IM2 at 7.5 MHz, off each other and off every
# harmonic of an IF tone. The 40 MHz comparator clock and its harmonics move each IF tone by multiples of 40 MHz
# (to 10, 17.5, 50, 57.5, 62.5 and 70 MHz), also off the products; at LO + 30 and 40 MHz its second harmonic
# put the 30 MHz tone on the upper product. Every line is a multiple of 2.5 MHz, so a 400 ns window holds whole
# periods of all of them, of the clock and of the LO, and three of the slowest line, which a 200 ns window
# with its ramp could not tell apart.
set if_low 22.5e6
set if_high 30e6
set clock 40e6
set step 20e-12
set settle 200e-9
set window 400e-9

# The channel benches' reltol 1e-3 and trtol 20 moved a product by 0.4 dB at typical and 1 GHz. At 1e-4 and
# trtol 7 both products read within 0.1 dB of 1e-5, in under half its CPU.
set reltol 1e-4
set trtol 7
set slope [expr {$env(SIGNOFF_CORNER) eq "slow_cold"}]
set level_dbm -35
set slope_dbm -29

# --at NAME=VALUE sets any of these, for the specification's tones and for checks of the floor
foreach name {if_low if_high step reltol trtol settle window slope level_dbm slope_dbm} {
    if {[info exists env(SIGNOFF_[string toupper $name])]} {
        set $name $env(SIGNOFF_[string toupper $name])
    }
}
set f1 [expr {$flo + $if_low}]
set f2 [expr {$flo + $if_high}]
set spacing [expr {$if_high - $if_low}]
set product_low [expr {2*$if_low - $if_high}]
set product_high [expr {2*$if_high - $if_low}]

# the lines above the products: tones, IM2, the clock and where it moves the tones, second-order lines
set output_lines {}
set candidates [list $spacing $product_low $if_low $if_high $product_high $clock [expr {2*$clock}] \
    [expr {2*$if_low}] [expr {$if_low + $if_high}] [expr {2*$if_high}]]
foreach tone [list $if_low $if_high] {
    foreach harmonic [list $clock [expr {2*$clock}]] {
        lappend candidates [expr {abs($tone - $harmonic)}] [expr {$tone + $harmonic}]
    }
}
foreach line $candidates {
    if {[lsearch -real -exact $output_lines $line] < 0} {
        lappend output_lines $line
    }
}
set port_lines [list $f1 $f2 $flo [expr {2*$flo}] [expr {3*$flo}] [expr {4*$flo}]]
if {[catch {
    linefit::whole_periods $window [concat $output_lines $port_lines $clock]
} message]} {
    puts stderr "twotone bench: $message"
    exit 1
}

write_spiceinit $work [pwd]

# one record at one tone level: the port on the simulator's own points, the output on a uniform grid
proc record {name level} {
    global env work flo f1 f2 step settle window reltol trtol
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel "rxfe two-tone bench: tones at $f1 and $f2 Hz, $level dBm each"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".param flo=$flo f1=$f1 f2=$f2 prf=$level ton=0"
    puts $channel ".include benches/twotone.inc"
    puts $channel ".option reltol=$reltol trtol=$trtol"
    puts $channel ".control"
    puts $channel "save v(rfin) v(outip) v(outin)"
    puts $channel "tran $step [expr {$settle + $window}] $settle"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "wrdata $name.port v(rfin)"
    puts $channel "linearize v(outip) v(outin)"
    puts $channel "let vout = v(outip) - v(outin)"
    puts $channel "wrdata $name.out vout"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    run_deck twotone $work $name
    if {[catch {fit_record $name $level} result]} {
        puts stderr "twotone bench: $name: $result"
        exit 1
    }
    return $result
}

# The grid holds both ends of the window, and the last point repeats the first one's phase of every line.
proc window {times values} {
    global settle window step
    set last [expr {$settle + $window - 0.5*$step}]
    set count 0
    foreach time $times {
        if {$time >= $last} {
            break
        }
        incr count
    }
    return [list [lrange $times 0 $count-1] [lrange $values 0 $count-1]]
}

# lines of one record, in volts
proc fit_record {name level} {
    global work f1 f2 if_low if_high spacing product_low product_high output_lines port_lines
    set port [linefit::read_record [file join $work $name.port] {time v(rfin)}]
    set port_fit [linefit::fit [dict get $port time] [dict get $port v(rfin)] $port_lines]
    set output [linefit::read_record [file join $work $name.out] {time vout}]
    lassign [window [dict get $output time] [dict get $output vout]] times values
    set output_fit [linefit::fit $times $values $output_lines]
    set result [dict create \
        port_low [linefit::amplitude $port_fit $port_lines $f1] \
        port_high [linefit::amplitude $port_fit $port_lines $f2] \
        tone_low [linefit::amplitude $output_fit $output_lines $if_low] \
        tone_high [linefit::amplitude $output_fit $output_lines $if_high] \
        product_low [linefit::amplitude $output_fit $output_lines $product_low] \
        product_high [linefit::amplitude $output_fit $output_lines $product_high] \
        im2 [linefit::amplitude $output_fit $output_lines $spacing] \
        ramp [dict get $output_fit ramp] \
        residual [dict get $output_fit residual]]
    dict set result iip3 [linefit::iip3 $level [dict get $result tone_low] [dict get $result tone_high] \
        [dict get $result product_low] [dict get $result product_high]]
    return $result
}

proc report {suffix level result} {
    puts [format "level%s_dbm = %.1f" $suffix $level]
    puts [format "port%s_mv = %.4f" $suffix [expr {1e3*[dict get $result port_low]}]]
    puts [format "gain_low%s_db = %.3f" $suffix [expr {20*log10([dict get $result tone_low]/[dict get $result port_low])}]]
    puts [format "gain_high%s_db = %.3f" $suffix [expr {20*log10([dict get $result tone_high]/[dict get $result port_high])}]]
    puts [format "tone_low%s_mv = %.4f" $suffix [expr {1e3*[dict get $result tone_low]}]]
    puts [format "tone_high%s_mv = %.4f" $suffix [expr {1e3*[dict get $result tone_high]}]]
    puts [format "product_low%s_uv = %.3f" $suffix [expr {1e6*[dict get $result product_low]}]]
    puts [format "product_high%s_uv = %.3f" $suffix [expr {1e6*[dict get $result product_high]}]]
    puts [format "im2%s_uv = %.3f" $suffix [expr {1e6*[dict get $result im2]}]]
    puts [format "ramp%s_mv_per_us = %.4f" $suffix [expr {1e-3*[dict get $result ramp]}]]
    puts [format "residual%s_uv = %.3f" $suffix [expr {1e6*[dict get $result residual]}]]
    lassign [dict get $result iip3] low high worst
    puts [format "iip3_low%s_dbm = %.2f" $suffix $low]
    puts [format "iip3_high%s_dbm = %.2f" $suffix $high]
    puts [format "iip3%s_dbm = %.2f" $suffix $worst]
}

set main [record main $level_dbm]
report "" $level_dbm $main

# slope of each product between two levels, where the floor shows first
if {$slope} {
    set second [record second $slope_dbm]
    report _second $slope_dbm $second
    set standing 1
    foreach side {low high} {
        set slope [linefit::slope $level_dbm [dict get $main product_$side] $slope_dbm [dict get $second product_$side]]
        puts [format "slope_%s_db_per_db = %.3f" $side $slope]
        if {![linefit::stands $slope 3 0.5]} {
            set standing 0
        }
    }
    puts "iip3_stands = $standing"
}
