#!/usr/bin/env tclsh
# rxfe model bench: the Verilog-A model composed from block runs at one corner, checked against the channel

source [file join [file dirname [info script]] modelfit.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set root [pwd]
set work $env(SIGNOFF_DIR)

# levels, dBm
set small_dbm -40
set fit_dbm -20
set twotone_levels {-35 -40 -45 -50 -55}
set sweep_dbm [list]
for {set level -30} {$level <= 0} {incr level} {
    lappend sweep_dbm $level
}
set flo 1e9
set fif 10e6

# model, compiled for this run
if {[catch {exec openvaf [file join $root model rxfe.va] -o [file join $work rxfe.osdi] 2>@1} message]} {
    puts stderr "model bench: openvaf failed: $message"
    exit 1
}

write_spiceinit $work $root [list [file join $work rxfe.osdi]]

# one deck: title, includes and parameters, then the body
proc run {name title lines body} {
    global work
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel $title
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".include $body"
    puts $channel ".end"
    close $channel
    set log [run_deck model $work $name]
    return $log
}

proc figure {log name} {
    if {[catch {modelfit::figure $log $name} value]} {
        puts stderr "model bench: $value"
        exit 1
    }
    return $value
}

proc fitted {script} {
    if {[catch {uplevel 1 $script} value]} {
        puts stderr "model bench: fit failed: $value"
        exit 1
    }
    return $value
}

set transistors [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]

# channel on transistors at one level, from the conv bench's deck
proc channel_run {name level} {
    global transistors flo fif
    set log [run $name "rxfe model bench: channel at $level dBm" [concat $transistors \
        [list ".param flo=$flo frf={flo+$fif} prf=$level ton=0"]] benches/conv.inc]
    return [list [expr {[figure $log vin_mv]*1e-3}] [expr {[figure $log vout_mv]*1e-3}]]
}

# model at one level
proc model_gain {name level} {
    global parameters
    set log [run $name "rxfe model bench: model at $level dBm" \
        [concat $parameters [list ".param prf=$level"]] benches/model_tone.inc]
    return [figure $log gain_db]
}

# blocks
set log [run tia "rxfe model bench: TIA pole" $transistors benches/model_tia.inc]
set fpole [figure $log fpole_hz]

set log [run lna "rxfe model bench: LNA with both transconductor pairs" \
    [concat $transistors [list ".param frf=[expr {$flo + $fif}]"]] benches/model_lna.inc]
foreach name {lnap_dc lnan_dc lna_gain_vv port_ratio zout_p_ohm zout_p_ff zout_n_ohm zout_n_ff} {
    set lna($name) [figure $log $name]
}
foreach name {zout_p_ohm zout_n_ohm} {
    fitted {modelfit::positive $lna($name)}
}
if {$lna(port_ratio) >= 1} {
    puts stderr "model bench: port ratio $lna(port_ratio) is not below 1"
    exit 1
}

# the path gets the differential tone that the LNA hands it at the small level
set vsrc [expr {$lna(lna_gain_vv)*$lna(port_ratio)*[modelfit::emf $small_dbm]}]
set path_lines [list ".param flo=$flo frf={flo+$fif} vsrc=$vsrc"]
foreach name {lnap_dc lnan_dc zout_p_ohm zout_p_ff zout_n_ohm zout_n_ff} {
    lappend path_lines ".param $name=$lna($name)"
}
set log [run path "rxfe model bench: transconductor, mixer and TIA" [concat $transistors $path_lines] \
    benches/model_path.inc]
set path_gain [expr {[figure $log vout_mv]/[figure $log vin_mv]}]
set offset [expr {[figure $log offset_mv]*1e-3}]

# composed model
set rin [fitted {modelfit::port_resistance $lna(port_ratio) 1.0}]
set gain [fitted {modelfit::dc_gain [expr {$lna(lna_gain_vv)*$path_gain}] $fif $fpole}]

# Odd terms from the channel: a third-order term from -20 dBm first, then one more run 1.5 dB under the 1 dB
# point that this term alone gives. The transistors compress faster than a cubic above -20 dBm, so the real
# 1 dB point lies under the cubic's, and the two large runs then sit either side of it or close to it.
lassign [channel_run small $small_dbm] port(small) output(small)
lassign [channel_run fit $fit_dbm] port(fit) output(fit)
set c3_alone [fitted {modelfit::cubic $port(small) $output(small) $port(fit) $output(fit)}]
if {$c3_alone >= 0} {
    puts stderr "model bench: the channel does not compress at $fit_dbm dBm (c3 = $c3_alone)"
    exit 1
}
set amplitude [expr {sqrt((pow(10, -0.05) - 1)/(0.75*$c3_alone))}]
set second_dbm [expr {max($fit_dbm + 2.0,
    10*log10(pow($amplitude*(50 + $rin)/$rin, 2)/(8*50*1e-3)) - 1.5)}]
set second_dbm [format %.2f $second_dbm]
lassign [channel_run second $second_dbm] port(second) output(second)
lassign [fitted {modelfit::odd_terms $port(small) $output(small) $port(fit) $output(fit) \
    $port(second) $output(second)}] c3 c5

set parameters [list ".param rin=$rin gain=$gain c3=$c3 c5=$c5 fpole=$fpole offset=$offset"]

# model: gain, then its 1 dB point from a 1 dB sweep, refined in 0.1 dB steps
set gain_model [model_gain model_small $small_dbm]
set sweep [dict create $small_dbm $gain_model]
foreach level $sweep_dbm {
    dict set sweep $level [model_gain model_sweep$level $level]
}
set coarse [fitted {modelfit::p1db [dict keys $sweep] [dict values $sweep]}]
set start [expr {floor($coarse)}]
for {set step 1} {$step < 10} {incr step} {
    set level [format %.1f [expr {$start + 0.1*$step}]]
    dict set sweep $level [model_gain model_fine$level $level]
}
set levels [lsort -real [dict keys $sweep]]
set gains [lmap level $levels {dict get $sweep $level}]
set p1db [fitted {modelfit::p1db $levels $gains}]

# the transistors at the model's 1 dB point
lassign [channel_run check [format %.2f $p1db]] port(check) output(check)
set gain_transistors [expr {20*log10($output(small)/$port(small))}]
set compression_check [expr {$gain_transistors - 20*log10($output(check)/$port(check))}]

# two tones where the fifth-order term adds under 0.1 dB to the product
set twotone_dbm [fitted {modelfit::twotone_level $c3 $c5 $rin $twotone_levels 0.1}]
set fifth_share [fitted {modelfit::fifth_share_db $c3 $c5 [modelfit::port_amplitude $twotone_dbm $rin]}]
set log [run twotone "rxfe model bench: model, two tones at $twotone_dbm dBm each" \
    [concat $parameters [list ".param prf=$twotone_dbm"]] benches/model_twotone.inc]
set iip3 [fitted {modelfit::iip3 $twotone_dbm [figure $log tone_low_mv] [figure $log tone_high_mv] \
    [figure $log product_low_mv] [figure $log product_high_mv]}]

# The record must give what the polynomial gives, or the simulation's own floor has reached the products.
set iip3_formula [fitted {modelfit::iip3_formula $twotone_dbm $c3 $c5 $rin}]
if {abs($iip3 - $iip3_formula) > 0.1} {
    puts stderr [format "model bench: the two-tone record gives %.2f dBm where its polynomial gives %.2f dBm" \
        $iip3 $iip3_formula]
    exit 1
}

# line spectrum for the datasheet
set channel [open $log]
set table [open [file join $work twotone.csv] w]
puts $table "frequency_hz,output_dbv"
foreach line [split [read $channel] \n] {
    if {[regexp {^spectrum (\S+) (\S+)$} $line -> frequency amplitude]} {
        puts $table [format "%.6g,%.3f" $frequency [expr {20*log10($amplitude*1e-3)}]]
    }
}
close $channel
close $table

# compression curves of both, for the datasheet
set table [open [file join $work compression.csv] w]
puts $table "source,level_dbm,port_mv,gain_db"
foreach name {small fit second check} {
    set level [dict get [list small $small_dbm fit $fit_dbm second $second_dbm check [format %.2f $p1db]] $name]
    puts $table [format "transistors,%s,%.4f,%.4f" $level [expr {$port($name)*1e3}] \
        [expr {20*log10($output($name)/$port($name))}]]
}
foreach level $levels gain_level $gains {
    puts $table [format "model,%s,%.4f,%.4f" $level [expr {[modelfit::port_amplitude $level $rin]*1e3}] $gain_level]
}
close $table

# figures
puts [format "lna_gain_db = %.3f" [expr {20*log10($lna(lna_gain_vv))}]]
puts [format "path_gain_db = %.3f" [expr {20*log10($path_gain)}]]
puts [format "rin_ohm = %.2f" $rin]
puts [format "gain_vv = %.4f" $gain]
puts [format "c3_per_v2 = %.4f" $c3]
puts [format "c5_per_v4 = %.2f" $c5]
puts [format "c3_alone_per_v2 = %.4f" $c3_alone]
puts [format "fpole_mhz = %.2f" [expr {$fpole*1e-6}]]
puts [format "offset_mv = %.3f" [expr {$offset*1e3}]]
puts [format "gain_transistors_db = %.3f" $gain_transistors]
puts [format "gain_model_db = %.3f" $gain_model]
puts [format "gain_error_db = %.3f" [expr {$gain_model - $gain_transistors}]]
puts [format "second_fit_dbm = %.2f" $second_dbm]
puts [format "p1db_dbm = %.2f" $p1db]
puts [format "p1db_compression_db = %.3f" $compression_check]
puts [format "twotone_dbm = %.1f" $twotone_dbm]
puts [format "iip3_fifth_share_db = %.4f" $fifth_share]
puts [format "iip3_formula_dbm = %.2f" $iip3_formula]
puts [format "iip3_dbm = %.2f" $iip3]
