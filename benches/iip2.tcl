#!/usr/bin/env tclsh
# rxfe IIP2 on transistors: two interferers outside the channel, their product at the spacing, and the trim

source [file join [file dirname [info script]] linefit.tcl]
source [file join [file dirname [info script]] iip2lib.tcl]
source [file join [file dirname [info script]] modelfit.tcl]
source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] iip2study.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "iip2 bench: $name is not set"
        exit 1
    }
}
set root [pwd]
set work $env(SIGNOFF_DIR)

# Interferers at LO + 410 and 430 MHz lie outside the channel and off the 40 MHz clock's harmonics, and put
# the product at 20 MHz, so a 200 ns window holds four of its periods and whole periods of every line.
set flo 1e9
set if_low 410e6
set if_high 430e6
set level_dbm -25
set pilot_dbm -40
set step 20e-12
set reltol 1e-3
set trtol 20
set trel 30e-9
set ready 150e-9
set settle 360e-9
set window 200e-9
set gain_settle 30e-9
set temperatures {27 -40 105}
set codes_file benches/iip2_codes.txt
set step_code 8
set slope_db 6
set floor_dbm -200
set switch_gate 0
set lop_gate 0
set mode_a 0
set mode_b 0
set study_mixer 0
set gate0 0
set gate90 0
set gate180 0
set gate270 0
set delay0 0
set delay90 0
set delay180 0
set delay270 0
set rise0 0
set rise90 0
set rise180 0
set rise270 0
set gm_gate 0
set tia_input 0
set lo_edge 0

# The slope of the product against the tone level and the tone-free floor are read once, in the search
# of the first fixed-seed sample.
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
set slope [expr {$seed eq "1"}]

# --at NAME=VALUE sets any of these, for the study of the floor and of the product's causes
foreach name {flo if_low if_high level_dbm pilot_dbm step reltol trtol trel ready settle window gain_settle temperature
        step_code slope slope_db floor_dbm switch_gate lop_gate mode_a mode_b study_mixer gm_gate tia_input lo_edge
        gate0 gate90 gate180 gate270 delay0 delay90 delay180 delay270 rise0 rise90 rise180 rise270} {
    if {[info exists env(SIGNOFF_[string toupper $name])]} {
        set $name $env(SIGNOFF_[string toupper $name])
    }
}
if {[info exists temperature]} {
    set temperatures [list [expr {round($temperature)}]]
}
set mode [lindex $argv 0]
if {$mode eq ""} {
    set mode check
}
if {$mode ni {check search study}} {
    puts stderr "iip2 bench: mode $mode is not check, search or study"
    exit 1
}

set f1 [expr {$flo + $if_low}]
set f2 [expr {$flo + $if_high}]
set spacing [expr {$if_high - $if_low}]

# Output lines: every intermodulation of the tones up to the third order, taken down or up by each LO
# harmonic, the LO harmonics themselves, and the bench clock at the comparator inputs. Each holds whole
# periods in the window, so the fit takes them all at little cost and none leaks through the ramp.
set step_rate [expr {0.5/$step}]
set output_lines {}
foreach {a b} {1 0  0 1  2 0  0 2  1 1  -1 1  2 -1  -1 2  2 1  1 2  3 0  0 3} {
    set tone [expr {$a*$f1 + $b*$f2}]
    for {set harmonic 0} {$harmonic <= 12} {incr harmonic} {
        foreach line [list [expr {abs($harmonic*$flo - $tone)}] [expr {$harmonic*$flo + $tone}]] {
            if {$line > 0 && $line < $step_rate && [lsearch -real -exact $output_lines $line] < 0} {
                lappend output_lines $line
            }
        }
    }
}
for {set harmonic 1} {$harmonic*$flo < $step_rate} {incr harmonic} {
    lappend output_lines [expr {$harmonic*$flo}]
}
foreach line {40e6 80e6} {
    if {[lsearch -real -exact $output_lines $line] < 0} {
        lappend output_lines $line
    }
}
set port_lines [list $f1 $f2 $flo [expr {2*$flo}] [expr {3*$flo}]]
if {[catch {
    linefit::whole_periods $window [concat $output_lines $port_lines]
    linefit::whole_periods [expr {1/$spacing}] [list $flo]
} message]} {
    puts stderr "iip2 bench: $message"
    exit 1
}

write_spiceinit $work $root

# channel netlist, with device offsets for the study of the product's causes
set channel [file join $root cells rxfe.spice]
set netlist $env(SIGNOFF_NETLIST)
set extra {}
if {$switch_gate != 0 || $lop_gate != 0 || $mode_a != 0 || $mode_b != 0 || $gm_gate != 0 || $tia_input != 0
        || $gate0 != 0 || $gate90 != 0 || $gate180 != 0 || $gate270 != 0} {
    if {[catch {iip2study::shifted [list mixer $study_mixer switch_gate $switch_gate lop_gate $lop_gate \
            mode_a $mode_a mode_b $mode_b gm_gate $gm_gate tia_input $tia_input \
            phase_gates [list $gate0 $gate90 $gate180 $gate270]] $netlist $channel $work} result]} {
        puts stderr "iip2 bench: $result"
        exit 1
    }
    lassign $result channel extra
}

# the trim codes of the I and Q mixers, as the parameters of benches/trim.inc
set code_names {code_i code_q}
set code_ranges {{-32 31} {-32 31}}

proc code_params {codes} {
    global code_names
    set params {}
    foreach name $code_names code $codes {
        lappend params $name=$code
    }
    return [join $params]
}

proc deck_head {channel_out title temperature params} {
    global env channel extra netlist
    puts $channel_out $title
    puts $channel_out ".include $env(SIGNOFF_HEADER)"
    puts $channel_out ".include $netlist"
    foreach file $extra {
        puts $channel_out ".include $file"
    }
    puts $channel_out ".temp $temperature"
    puts $channel_out ".param $params"
    puts $channel_out ".include $channel"
}

# One two-tone record. The offset search runs first under the tones, as at start-up, so the products are
# read with each output's offset trimmed. The port is kept on the simulator's own points and both outputs
# on a uniform grid.
proc record {name temperature level codes} {
    global work root flo f1 f2 step settle window reltol trtol lo_edge trel ready
    set logic [file join $work logic.inc]
    if {![file exists $logic]} {
        set out [open $logic w]
        puts -nonewline $out [string map [list {$ROOT} $root] [iip2study::slurp [file join $root benches logic.inc]]]
        close $out
    }
    set deck [file join $work $name.sp]
    set out [open $deck w]
    deck_head $out "rxfe IIP2 bench: tones at $f1 and $f2 Hz, $level dBm each, $temperature C, trim codes $codes" \
        $temperature "flo=$flo f1=$f1 f2=$f2 prf=$level ton=0 trel=$trel [code_params $codes]"
    puts $out ".include benches/clocks.inc"
    puts $out ".include benches/tones.inc"
    puts $out ".include benches/trim.inc"
    puts $out ".include $logic"
    puts $out ".option reltol=$reltol trtol=$trtol"
    puts $out ".control"
    puts $out "set xtrtol=$trtol"
    puts $out "save v(rfin) v(outip) v(outin) v(outqp) v(outqn) v(done) v(vdd)"
    global env delay0 delay90 delay180 delay270 rise0 rise90 rise180 rise270
    set edge [expr {min(50e-12, 0.06/$flo)}]
    if {$lo_edge != 0} {
        # the rising edge of lo0 late by lo_edge, its falling edge in place
        puts $out "alter @vlo0\[pulse\] = \[ 0 $env(SIGNOFF_VDD) $lo_edge $edge $edge [expr {0.25/$flo - $edge - $lo_edge}] [expr {1/$flo}] \]"
    }
    foreach phase {0 90 180 270} {
        set delay [set delay$phase]
        set rise [set rise$phase]
        if {$delay != 0 || $rise != 0} {
            # both edges of one phase late by its delay, and its rising edge alone late by its rise
            puts $out "alter @vlo$phase\[pulse\] = \[ 0 $env(SIGNOFF_VDD) [expr {$phase/360.0/$flo + $delay + $rise}] $edge $edge [expr {0.25/$flo - $edge - $rise}] [expr {1/$flo}] \]"
        }
    }
    puts $out "tran $step [expr {$settle + $window}]"
    puts $out "let half = v(vdd)\[0\]/2"
    puts $out "meas tran done_at when v(done)=half rise=1"
    puts $out "echo \"done_ns = \$&done_at\""
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "wrdata $name.port v(rfin)"
    puts $out "linearize v(outip) v(outin) v(outqp) v(outqn)"
    puts $out "let out_i = v(outip) - v(outin)"
    puts $out "let out_q = v(outqp) - v(outqn)"
    puts $out "wrdata $name.out out_i out_q"
    puts $out ".endc"
    puts $out ".end"
    close $out
    set log [run_deck iip2 $work $name]
    if {[catch {modelfit::figure $log done_ns} done]} {
        puts stderr "iip2 bench: $name: $done"
        exit 1
    }
    if {$done > $settle - $ready} {
        puts stderr "iip2 bench: $name: done rose at $done s, later than $ready s before the window"
        exit 1
    }
    if {[catch {fit_record $name} result]} {
        puts stderr "iip2 bench: $name: $result"
        exit 1
    }
    dict set result done $done
    dict set result codes $codes
    return $result
}

# The window holds whole periods of every line, so its last point is the one before settle + window.
proc window {times values} {
    global settle window step
    set first [expr {$settle - 0.5*$step}]
    set last [expr {$settle + $window - 0.5*$step}]
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $first && $time < $last} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    return [list $kept_times $kept_values]
}

proc fit_record {name} {
    global work f1 f2 spacing if_low if_high output_lines port_lines
    set port [linefit::read_record [file join $work $name.port] {time v(rfin)}]
    lassign [window [dict get $port time] [dict get $port v(rfin)]] times values
    set port_fit [linefit::fit $times $values $port_lines]
    set port_amplitude [expr {0.5*([linefit::amplitude $port_fit $port_lines $f1] \
        + [linefit::amplitude $port_fit $port_lines $f2])}]
    set output [linefit::read_record [file join $work $name.out] {time out_i out_q}]
    set result [dict create port $port_amplitude]
    foreach side {i q} {
        lassign [window [dict get $output time] [dict get $output out_$side]] times values
        set fit [linefit::fit_whole $times $values $output_lines]
        set index [lsearch -real -exact $output_lines $spacing]
        dict set result product_$side [iip2::phasor [lindex [dict get $fit amplitudes] $index] \
            [lindex [dict get $fit phases] $index]]
        dict set result amplitude_$side [lindex [dict get $fit amplitudes] $index]
        dict set result tone_$side [linefit::amplitude $fit $output_lines $if_low]
        dict set result offset_$side [dict get $fit offset]
        dict set result ramp_$side [dict get $fit ramp]
        dict set result residual_$side [dict get $fit residual]
    }
    return $result
}

# gain at an IF of the spacing, from a small tone over one IF period
proc gain_run {name temperature codes} {
    global work flo spacing pilot_dbm gain_settle
    set deck [file join $work $name.sp]
    set out [open $deck w]
    deck_head $out "rxfe IIP2 bench: gain at a [expr {$spacing/1e6}] MHz IF, $temperature C, trim codes $codes" \
        $temperature "flo=$flo frf={flo+$spacing} prf=$pilot_dbm ton=0 [code_params $codes]"
    puts $out ".include benches/stimulus.inc"
    puts $out ".include benches/dac_mid.inc"
    puts $out ".include benches/trim.inc"
    puts $out ".control"
    puts $out "save v(rfin) v(outip) v(outin) v(outqp) v(outqn) v(tap_flo) v(tap_frf)"
    puts $out "tran 20p [expr {$gain_settle + 1/$spacing}] $gain_settle"
    puts $out "let port_x = v(rfin)"
    puts $out "let port_f = v(tap_frf)\[0\]"
    puts $out "source benches/tone_port.ngs"
    puts $out "linearize v(outip) v(outin) v(outqp) v(outqn) v(tap_flo) v(tap_frf)"
    puts $out "let fit_t = time"
    puts $out "let tone_fif = v(tap_frf)\[0\] - v(tap_flo)\[0\]"
    puts $out "let tone_out = v(outip) - v(outin)"
    puts $out "source benches/tone_gain.ngs"
    puts $out "let fit_x = v(outqp) - v(outqn)"
    puts $out "source benches/fit.ngs"
    puts $out "let gain_q = db(fit_amp*1e3/vin_mv)"
    puts $out "echo \"gain_q_db = \$&gain_q\""
    puts $out ".endc"
    puts $out ".end"
    close $out
    set log [run_deck iip2 $work $name]
    foreach figure {gain_db gain_q_db} {
        if {[catch {modelfit::figure $log $figure} value]} {
            puts stderr "iip2 bench: $value"
            exit 1
        }
        lappend gains [expr {pow(10, $value/20.0)}]
    }
    return $gains
}

# IIP2 of both outputs from a record and the gains at the product's IF
proc intercepts {result gains level} {
    lassign $gains gain_i gain_q
    return [list [iip2::intercept $level [dict get $result port] $gain_i [dict get $result amplitude_i]] \
        [iip2::intercept $level [dict get $result port] $gain_q [dict get $result amplitude_q]]]
}

proc report {prefix result} {
    puts [format "%sdone_ns = %.2f" $prefix [expr {1e9*[dict get $result done]}]]
    puts [format "%sport_mv = %.4f" $prefix [expr {1e3*[dict get $result port]}]]
    foreach side {i q} {
        puts [format "%sproduct_%s_uv = %.4f" $prefix $side [expr {1e6*[dict get $result amplitude_$side]}]]
        puts [format "%sphase_%s_deg = %.2f" $prefix $side [expr {180/acos(-1)*atan2([lindex [dict get $result product_$side] 1], [lindex [dict get $result product_$side] 0])}]]
        puts [format "%stone_%s_mv = %.4f" $prefix $side [expr {1e3*[dict get $result tone_$side]}]]
        puts [format "%soffset_%s_mv = %.4f" $prefix $side [expr {1e3*[dict get $result offset_$side]}]]
        puts [format "%sramp_%s_mv_per_us = %.4f" $prefix $side [expr {1e-3*[dict get $result ramp_$side]}]]
        puts [format "%sresidual_%s_uv = %.3f" $prefix $side [expr {1e6*[dict get $result residual_$side]}]]
    }
}

proc tag {temperature} {
    return [string map {- m} $temperature]c
}

# products of a record, each divided by its output's gain: {{real imaginary} {real imaginary}}
proc referred {result gains} {
    set products {}
    foreach side {i q} gain $gains {
        lassign [dict get $result product_$side] real imag
        lappend products [list [expr {$real/$gain}] [expr {$imag/$gain}]]
    }
    return $products
}

# committed trim codes of a sample: the seed, or "nominal" for a run without mismatch
proc committed {path key} {
    if {![file readable $path]} {
        error "no trim codes $path"
    }
    set found {}
    set row 0
    foreach line [split [iip2study::slurp $path] \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set codes [lrange $fields 1 end]
        if {[llength $codes] != 2 || [llength [lsearch -all -not -regexp $codes {^-?[0-9]+$}]]} {
            error "$path line $row is not a sample and two codes: $line"
        }
        if {[lindex $fields 0] eq $key} {
            if {$found ne {}} {
                error "$path gives sample $key twice"
            }
            set found $codes
        }
    }
    if {$found eq {}} {
        error "$path has no codes for sample $key"
    }
    return $found
}

proc print_codes {codes} {
    global code_names
    foreach name $code_names code $codes {
        puts "$name = $code"
    }
}

# IIP2 of both outputs at one temperature, printed under the temperature's tag
proc print_iip2 {prefix temperature result gains level} {
    lassign [intercepts $result $gains $level] iip2_i iip2_q
    set suffix [tag $temperature]
    puts [format "%siip2_i_%s_dbm = %.2f" $prefix $suffix $iip2_i]
    puts [format "%siip2_q_%s_dbm = %.2f" $prefix $suffix $iip2_q]
    puts [format "%sproduct_i_%s_uv = %.3f" $prefix $suffix [expr {1e6*[dict get $result amplitude_i]}]]
    puts [format "%sproduct_q_%s_uv = %.3f" $prefix $suffix [expr {1e6*[dict get $result amplitude_q]}]]
    return [list $iip2_i $iip2_q]
}

# at the committed codes: each output's IIP2 at each temperature, all judged by the row
if {$mode eq "check"} {
    set key [expr {$seed eq "" ? "nominal" : $seed}]
    if {[catch {committed [file join $root $codes_file] $key} codes]} {
        puts stderr "iip2 bench: $codes"
        exit 1
    }
    print_codes $codes
    foreach temperature $temperatures {
        set gains [gain_run gain_[tag $temperature] $temperature $codes]
        set result [record trimmed_[tag $temperature] $temperature $level_dbm $codes]
        foreach iip2 [print_iip2 "" $temperature $result $gains $level_dbm] {
            puts [format "iip2_dbm = %.2f" $iip2]
        }
        puts [format "gain_i_%s_db = %.3f" [tag $temperature] [expr {20*log10([lindex $gains 0])}]]
        puts [format "gain_q_%s_db = %.3f" [tag $temperature] [expr {20*log10([lindex $gains 1])}]]
    }
    exit 0
}

# Search: both products move linearly with both codes, so at 27 C a record at no trim and one with each
# code stepped give every code pair's products, and the pair whose worse product is smallest is read again.
# The codes are then kept at -40 and 105 C, where IIP2 is read before and after the trim.
if {$mode eq "search"} {
    set room [lindex $temperatures 0]
    set none {0 0}
    set gains [gain_run gain_[tag $room] $room $none]
    set base [record before_[tag $room] $room $level_dbm $none]
    set steps {}
    set sizes {}
    foreach name $code_names index {0 1} {
        set codes $none
        lset codes $index $step_code
        lappend steps [referred [record step_$name $room $level_dbm $codes] $gains]
        lappend sizes $step_code
    }
    if {[catch {iip2::codes [referred $base $gains] $steps $sizes $code_ranges} found]} {
        puts stderr "iip2 bench: $found"
        exit 1
    }
    set codes [lrange $found 0 1]
    lassign [lrange $found 2 3] predicted_i predicted_q
    print_codes $codes
    foreach side {i q} predicted [list $predicted_i $predicted_q] {
        puts [format "predicted_iip2_%s_%s_dbm = %.2f" $side [tag $room] \
            [expr {$level_dbm + 20*log10([dict get $base port]/$predicted)}]]
    }
    print_iip2 before_ $room $base $gains $level_dbm
    set after [record after_[tag $room] $room $level_dbm $codes]
    set trimmed [print_iip2 after_ $room $after $gains $level_dbm]
    foreach temperature [lrange $temperatures 1 end] {
        set gains_t [gain_run gain_[tag $temperature] $temperature $codes]
        print_iip2 before_ $temperature [record before_[tag $temperature] $temperature $level_dbm $none] \
            $gains_t $level_dbm
        foreach iip2 [print_iip2 after_ $temperature [record after_[tag $temperature] $temperature $level_dbm $codes] \
                $gains_t $level_dbm] {
            lappend trimmed $iip2
        }
    }
    foreach iip2 $trimmed {
        puts [format "iip2_dbm = %.2f" $iip2]
    }

    # slope of the untrimmed product against the tone level, and the floor with no tones at the codes
    if {$slope} {
        set lower [expr {$level_dbm - $slope_db}]
        set second [record before_[tag $room]_lower $room $lower $none]
        set standing 1
        foreach side {i q} {
            set value [linefit::slope $level_dbm [dict get $base amplitude_$side] $lower [dict get $second amplitude_$side]]
            puts [format "slope_%s_db_per_db = %.3f" $side $value]
            if {![linefit::stands $value 2 0.5]} {
                set standing 0
            }
        }
        puts "iip2_stands = $standing"
        set quiet [record floor_[tag $room] $room $floor_dbm $codes]
        foreach side {i q} {
            set margin [expr {20*log10([dict get $after amplitude_$side]/[dict get $quiet amplitude_$side])}]
            puts [format "floor_%s_uv = %.4f" $side [expr {1e6*[dict get $quiet amplitude_$side]}]]
            puts [format "floor_margin_%s_db = %.1f" $side $margin]
        }
    }
    exit 0
}

# design study: one record and its gain at each temperature
if {$mode eq "study"} {
    foreach temperature $temperatures {
        set tag [string map {- m} $temperature]
        set result [record study_$tag $temperature $level_dbm {0 0}]
        set gains [gain_run gain_$tag $temperature {0 0}]
        report "t${tag}_" $result
        lassign [intercepts $result $gains $level_dbm] iip2_i iip2_q
        puts [format "t%s_gain_i_db = %.3f" $tag [expr {20*log10([lindex $gains 0])}]]
        puts [format "t%s_gain_q_db = %.3f" $tag [expr {20*log10([lindex $gains 1])}]]
        puts [format "t%s_iip2_i_dbm = %.2f" $tag $iip2_i]
        puts [format "t%s_iip2_q_dbm = %.2f" $tag $iip2_q]
    }
    exit 0
}
