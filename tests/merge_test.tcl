#!/usr/bin/env tclsh
# Tests of layout/merge_fingers.tcl on small extracted netlists with known answers.
# Run from the project root: tclsh tests/merge_test.tcl

set failed 0
set passed 0
proc check {name condition detail} {
    if {$condition} {
        incr ::passed
        puts "pass $name"
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

proc merge {source} {
    set target [file join [pwd] build tests merged_[file tail $source]]
    file mkdir [file dirname $target]
    file delete $target
    set status [catch {exec tclsh layout/merge_fingers.tcl $source $target 2>@1} output]
    set text ""
    if {[file exists $target]} {
        set handle [open $target]
        set text [read $handle]
        close $handle
    }
    return [list $status $output $text]
}

proc device {text gate} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 2] eq $gate && [string match X* [lindex $words 0]]} { return $words }
    }
    return {}
}

proc param {words key} {
    foreach word $words {
        if {[regexp "^$key=(\\S+)$" $word -> value]} { return $value }
    }
    return ""
}

# known merge
lassign [merge tests/cases/merge_fingers.spice] status output text
check merge_runs [expr {$status == 0}] $output
set nmos [device $text g]
check merge_nets [expr {[lrange $nmos 1 5] eq {a g b vss sg13_lv_nmos}}] $nmos
check merge_fingers [expr {[param $nmos ng] == 3}] "ng [param $nmos ng]"
check merge_width [expr {abs([param $nmos w] - 7.5e-6) < 1e-12}] "w [param $nmos w]"
# drain a collects 0.5p + 0.5p (swapped finger) + 0.5p, source b 0.9p + 0.9p + 0.5p
check merge_drain_area [expr {abs([param $nmos ad] - 1.5e-12) < 1e-16}] "ad [param $nmos ad]"
check merge_source_area [expr {abs([param $nmos as] - 2.3e-12) < 1e-16}] "as [param $nmos as]"
check merge_source_perimeter [expr {abs([param $nmos ps] - 15e-6) < 1e-12}] "ps [param $nmos ps]"
check other_gate_kept [expr {[param [device $text h] ng] == 1}] [device $text h]
check pmos_joined [regexp {X5m c g vdd vdd sg13_lv_pmos w=1e-05 [^\n]*pre_layout=0} $text] $text
check dummy_dropped [expr {![regexp {vss vss vss vss} $text]}] $text
check wiring_kept [expr {[regexp {(?n)^Cw0 a b 1.5e-15$} $text] && [regexp {(?n)^X6 a vss rppd} $text]}] $text

# garbled and missing input must stop it
lassign [merge tests/cases/merge_garbled.spice] status output text
check garbled_fails [expr {$status != 0 && $text eq ""}] $output
lassign [merge tests/cases/no_such_file.spice] status output text
check missing_fails [expr {$status != 0 && $text eq ""}] $output

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
