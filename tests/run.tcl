#!/usr/bin/env tclsh
# Tests of the benches' measurement code (benches/measure.ngs, fit.ngs, tone_port.ngs, tone_gain.ngs, ready.ngs, pm.ngs, iq.ngs, stop.ngs, larger.ngs and dnl.ngs) on circuits with known answers.
# Run from the project root. A case listed in tests/misses is reported and does not fail the run.

# case, then figure, expected value, tolerance; a case marked "error" must fail in ngspice
set cases {
    fit.sp {
        if_alone 0.3 0.0015
        if_alone_offset 0.1 0.0005
        if_with_lo 0.3 0.0015
        lo_with_if 0.05 0.0005
        rf_alone 0.004 0.00004
        rf_alone_offset -0.02 0.0001
    }
    fit_terms.sp {
        offset 0.025 0.00002
        cosine 0.02 0.00002
        sine 0.034641 0.00002
        amplitude 0.04 0.00002
        negative_offset -0.008 0.00002
    }
    ready.sp {
        positive_ns 59.915 0.05
        positive_offset_mv 5.0 0.01
        positive_amplitude_mv 50.0 0.02
        negative_ns 89.872 0.05
        late_small_ns 70.986 0.05
        late_large_ns 78.444 0.05
        kickback_ns 61.20 0.05
    }
    s11.sp {
        flat_db -9.5424 0.05
        rising_db -10.4658 0.05
        falling_db -8.6431 0.05
    }
    nf.sp {
        flat_db 3.0103 0.02
        rising_db 3.5851 0.02
        falling_db 4.4689 0.02
    }
    pm.sp {
        pm_a_deg 26.643 0.5
        fc_a_hz 2.0181e8 2e6
        pm_b_deg 67.393 0.5
        fc_b_hz 4.1920e8 4e6
    }
    pm_crossings.sp {
        pm_last_deg 37.107 0.5
        fc_last_hz 3.3335e7 3e5
        pm_first_deg 45.731 0.5
        fc_first_hz 4.7811e6 5e4
    }
    tone_gain.sp {
        port_raw_mv 4.0 0.004
        vin_mv 4.0 0.004
        vout_mv 80.0 0.01
        offset_mv -20.0 0.01
        gain_db 26.0206 0.005
    }
    iq.sp {
        a_gain_db 0.08643 0.0005
        a_phase_deg 1.0 0.005
        a_irr_db 39.9607 0.01
        b_gain_db -0.08643 0.0005
        b_irr_db 39.9607 0.01
        c_phase_deg 1.0 0.005
        c_irr_db 39.9607 0.01
        d_gain_db -0.08643 0.0005
        d_irr_db -39.9607 0.01
        e_gain_db 6.0206 0.0005
        e_irr_db 9.5424 0.001
        f_phase_deg 10.0 0.005
        f_irr_db 21.1610 0.001
        g_phase_deg -10.0 0.005
        g_irr_db 21.1610 0.001
    }
    stop.sp {
        a_dip_v 0.05 0.0005
        a_rise_v 0.03 0.0005
        a_runt_v 0.05 0.0005
        b_dip_v 0.05 0.0005
        b_rise_v 0.03 0.0005
        b_runt_v 0.05 0.0005
        c_runt_v 0.08 0.0005
        d_runt_v 0.6 0.0005
    }
    larger.sp {
        ab_up 5 0.001
        ab_down 5 0.001
        negative_up -46.8 0.001
        negative_down -46.8 0.001
    }
    dnl.sp {
        ideal_lsb_mv 2 1e-9
        ideal_dnl 0 1e-9
        stuck_early_dnl 1 1e-9
        stuck_late_dnl 1 1e-9
        half_dnl 0.5 1e-9
        falling_lsb_mv -2 1e-9
        falling_dnl 0 1e-9
    }
    fit_missing.sp error
    tone_gain_no_port.sp error
    tone_port_missing.sp error
    fit_no_frequency.sp error
    fit_stale.sp error
    ready_late_window.sp error
    ready_missing.sp error
    ready_stale.sp error
    pm_no_crossing.sp error
    iq_missing.sp error
    iq_side.sp error
    stop_missing.sp error
    stop_late.sp error
    larger_missing.sp error
    larger_stale.sp error
    dnl_missing.sp error
    dnl_flat.sp error
}

proc run_case {file} {
    if {[catch {exec ngspice -b tests/cases/$file 2>@1} out]} {
        # ngspice exits non-zero on some errors; its output is still read below
        set out $::errorInfo
    }
    return $out
}

proc values {out} {
    set found {}
    foreach line [split $out \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

if {[auto_execok ngspice] eq ""} {
    puts "FAIL: ngspice not found"
    exit 1
}

set misses {}
if {[file exists tests/misses]} {
    set handle [open tests/misses]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} { lappend misses $name }
    }
    close $handle
}

set failed 0
set listed 0
foreach {file expect} $cases {
    if {![file exists tests/cases/$file]} {
        puts "FAIL $file: the case file is missing"
        incr failed
        continue
    }
    set out [run_case $file]
    set got [values $out]
    set problems {}
    if {$expect eq "error"} {
        if {![regexp -line {^\s*Error\M|error:} $out]} { lappend problems "ngspice reported no error" }
        if {[dict size $got] > 0} { lappend problems "it printed [dict keys $got]" }
    } else {
        foreach {name value tolerance} $expect {
            if {![dict exists $got $name]} {
                lappend problems "$name missing"
            } elseif {abs([dict get $got $name] - $value) > $tolerance} {
                lappend problems "$name = [dict get $got $name], expected $value +- $tolerance"
            }
        }
    }
    if {[llength $problems] == 0} {
        puts "pass $file"
    } elseif {$file in $misses} {
        puts "miss $file (listed): [join $problems {; }]"
        incr listed
    } else {
        puts "FAIL $file: [join $problems {; }]"
        incr failed
    }
}

puts "[expr {[dict size $cases] - $failed - $listed}] passed, $listed listed misses, $failed failed"
exit [expr {$failed > 0}]
