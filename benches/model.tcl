#!/usr/bin/env tclsh
# rxfe model bench: transistor runs at one corner, the Verilog-A model fitted to them, and its own records

source [file join [file dirname [info script]] modelfit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set root [pwd]
set work $env(SIGNOFF_DIR)
set pdk [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

# levels, dBm
set small_dbm -40
set fit_dbm -20
set check_dbm -16
set twotone_dbm -25
set sweep_dbm [list]
for {set level -30} {$level <= 0} {incr level} {
    lappend sweep_dbm $level
}

# model, compiled for this run
if {[catch {exec openvaf [file join $root model rxfe.va] -o [file join $work rxfe.osdi] 2>@1} message]} {
    puts stderr "model bench: openvaf failed: $message"
    exit 1
}

set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
foreach device {psp103 psp103_nqs r3_cmc mosvar} {
    puts $init "osdi [file join $pdk $device.osdi]"
}
puts $init "osdi [file join $work rxfe.osdi]"
puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
close $init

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
    set log [file join $work $name.log]
    if {[catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b '$deck' > '$log' 2>&1"} message]} {
        puts stderr "model bench: ngspice failed on $name: $message (see $log)"
        exit 1
    }
    return $log
}

proc figure {log name} {
    if {[catch {modelfit::figure $log $name} value]} {
        puts stderr "model bench: $value"
        exit 1
    }
    return $value
}

set transistors [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]

# transistor runs
set log [run tia "rxfe model bench: TIA pole" $transistors benches/model_tia.inc]
set fpole [figure $log fpole_hz]

foreach {name level} [list small $small_dbm fit $fit_dbm check $check_dbm] {
    set log [run $name "rxfe model bench: channel at $level dBm" \
        [concat $transistors [list ".param prf=$level"]] benches/model_chan.inc]
    set port($name) [expr {[figure $log vin_mv]*1e-3}]
    set output($name) [expr {[figure $log vout_mv]*1e-3}]
    set offset($name) [expr {[figure $log offset_mv]*1e-3}]
}

# model parameters
proc fitted {script} {
    if {[catch {uplevel 1 $script} value]} {
        puts stderr "model bench: fit failed: $value"
        exit 1
    }
    return $value
}
set rin [fitted {modelfit::port_resistance $port(small) [modelfit::emf $small_dbm]}]
set gain [fitted {modelfit::dc_gain [expr {$output(small)/$port(small)}] 10e6 $fpole}]
set c3 [fitted {modelfit::cubic $port(small) $output(small) $port(fit) $output(fit)}]
set parameters [list ".param rin=$rin gain=$gain c3=$c3 fpole=$fpole offset=$offset(small)"]

# model runs
set log [run model_small "rxfe model bench: model at $small_dbm dBm" \
    [concat $parameters [list ".param prf=$small_dbm"]] benches/model_tone.inc]
set gain_model [figure $log gain_db]

set levels [list $small_dbm]
set gains [list $gain_model]
foreach level $sweep_dbm {
    lappend levels $level
    set log [run model_sweep$level "rxfe model bench: model at $level dBm" \
        [concat $parameters [list ".param prf=$level"]] benches/model_tone.inc]
    lappend gains [figure $log gain_db]
}
set p1db [fitted {modelfit::p1db $levels $gains}]

set log [run twotone "rxfe model bench: model, two tones at $twotone_dbm dBm each" \
    [concat $parameters [list ".param prf=$twotone_dbm"]] benches/model_twotone.inc]
set iip3 [fitted {modelfit::iip3 $twotone_dbm [figure $log tone_low_mv] [figure $log tone_high_mv] \
    [figure $log product_low_mv] [figure $log product_high_mv]}]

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

# figures
set gain_transistors [expr {20*log10($output(small)/$port(small))}]
set compression_transistors [expr {$gain_transistors - 20*log10($output(check)/$port(check))}]
set compression_model [expr {$gain_model - [lindex $gains [lsearch -exact $levels $check_dbm]]}]

puts [format "rin_ohm = %.2f" $rin]
puts [format "gain_vv = %.4f" $gain]
puts [format "c3_per_v2 = %.4f" $c3]
puts [format "fpole_mhz = %.2f" [expr {$fpole*1e-6}]]
puts [format "offset_mv = %.3f" [expr {$offset(small)*1e3}]]
puts [format "gain_transistors_db = %.3f" $gain_transistors]
puts [format "gain_model_db = %.3f" $gain_model]
puts [format "gain_error_db = %.3f" [expr {$gain_model - $gain_transistors}]]
puts [format "compression_transistors_db = %.3f" $compression_transistors]
puts [format "compression_model_db = %.3f" $compression_model]
puts [format "iip3_dbm = %.2f" $iip3]
puts [format "p1db_dbm = %.2f" $p1db]
