#!/usr/bin/env tclsh
# Tests of the finger merge (layout/merge_fingers.tcl) on small netlists with known groups.
# Run from the project root.

source layout/merge_fingers.tcl
source tests/checks.tcl

set cases tests/cases/merge

proc read_case {name} {
    set channel [open $name]
    set text [read $channel]
    close $channel
    return $text
}

# Five fingers of a (one line carries m=2), two of a turned the other way, one of b, and a dummy on vss.
lassign [merge::netlist [read_case $cases/fingers.spice]] merged fingers instances dummies
check fingers_counted [expr {$fingers == 8}] "$fingers fingers"
check instances_counted [expr {$instances == 3}] "$instances instances"
check dummy_counted [expr {$dummies == 1}] "$dummies dummies"
set lines [split $merged \n]
set mos [lsearch -all -inline -regexp $lines {sg13_lv_[np]mos}]
check one_line_a [expr {[llength [lsearch -all -regexp $mos {^X1 out in vss vss .* m=5$}]] == 1}] $mos
check one_line_a_turned [expr {[llength [lsearch -all -regexp $mos {^X2 vss in out vss .*as=0.475p.* m=2$}]] == 1}] $mos
check one_line_b [expr {[llength [lsearch -all -regexp $mos {^X4 bias bias vdd vdd sg13_lv_pmos .* m=1$}]] == 1}] $mos
check dummy_left_out [expr {[lsearch -regexp $lines {^X10 }] < 0}] $mos
check turned_keeps_areas [expr {[llength [lsearch -all -regexp $mos {^X1 .*ad=0.475p.*as=0.85p}]] == 1}] $mos
foreach passive {{^X8 vdd out vss rppd} {^X9 in bias cap_cmim} {^C0 out vss 1.5e-15}} {
    check "kept [lindex $passive 0]" [expr {[llength [lsearch -all -regexp $lines $passive]] == 1}] $passive
}
set last [lindex [lsearch -all -inline -not -exact $lines ""] end]
check ends_last [string match .ends* $last] $last
check subckt_kept [expr {[lsearch -regexp $lines {^\.subckt pair in out bias vdd vss$}] >= 0}] [lindex $lines 1]

# A merged netlist merges again to itself.
lassign [merge::netlist $merged] again fingers_again instances_again
check merge_twice [expr {$again eq $merged && $fingers_again == 8}] $again

# input that must fail
fails garbled_parameter {merge::netlist [read_case $cases/garbled.spice]}
fails no_ends {merge::netlist [read_case $cases/no_ends.spice]}
fails no_mos {merge::netlist [read_case $cases/no_mos.spice]}
fails zero_m {merge::netlist [read_case $cases/zero_m.spice]}
fails no_width {merge::netlist [read_case $cases/no_width.spice]}
fails two_subckts {merge::netlist [read_case $cases/two_subckts.spice]}
fails empty {merge::netlist ""}
fails missing_file {merge::file $cases/absent.spice [file join [pwd] build merge_absent.spice]}

finish "merge tests"
