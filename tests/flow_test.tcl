#!/usr/bin/env tclsh
# Tests of the report parsing in flow/flow.tcl on the reports in tests/cases/flow; run from the project root

source flow/flow.tcl

set failed 0
set passed 0
set cases tests/cases/flow

proc check {name script expected} {
    if {[catch {uplevel 1 $script} got]} {
        puts "FAIL $name: $got"
        incr ::failed
    } elseif {[string is double -strict $got] && abs($got - $expected) < 1e-9} {
        incr ::passed
    } else {
        puts "FAIL $name: got '$got', expected $expected"
        incr ::failed
    }
}

proc must_fail {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr ::passed
            return
        }
        puts "FAIL $name: expected an error matching '$pattern', got '$message'"
    } else {
        puts "FAIL $name: expected an error, got '$message'"
    }
    incr ::failed
}

proc report {name} {
    return [flow::read_file $::cases/$name]
}

# a routed run's own report
check "setup from a full report" {flow::worst_slack [report timing.rpt] setup {slow fast}} 1.081
check "hold from a full report" {flow::worst_slack [report timing.rpt] hold {slow fast}} 0.126
check "setup at slow alone" {flow::worst_slack [report timing.rpt] setup slow} 1.081
check "hold at slow alone" {flow::worst_slack [report timing.rpt] hold slow} 0.374

# worst of two corners, sections in both orders
foreach name {corners_slow_first.rpt corners_fast_first.rpt} {
    check "setup, $name" {flow::worst_slack [report $name] setup {slow fast}} -0.25
    check "hold, $name" {flow::worst_slack [report $name] hold {slow fast}} 0.05
    check "setup, $name, corners reversed" {flow::worst_slack [report $name] setup {fast slow}} -0.25
}

# broken timing reports
must_fail "garbled slack" {flow::worst_slack [report garbled.rpt] hold {slow fast}} "*not a number*"
must_fail "missing corner" {flow::worst_slack [report no_fast_hold.rpt] hold {slow fast}} "*no hold section for corner fast*"
must_fail "no paths" {flow::worst_slack [report no_paths.rpt] hold {slow fast}} "*no slack*"
must_fail "section twice" {flow::worst_slack [report twice.rpt] setup {slow fast}} "*appears twice*"
must_fail "empty report" {flow::worst_slack "" setup {slow fast}} "*no setup section*"
must_fail "missing report" {report absent.rpt} "missing *"

# route metrics
check "violations, clean route" {flow::route_violations [report route.json]} 0
check "violations left" {flow::route_violations [report route_left.json]} 3
must_fail "violation count missing" {flow::route_violations [report route_no_count.json]} "*found 0*"
must_fail "violation count garbled" {flow::route_violations [report route_garbled.json]} "*not a count*"
must_fail "empty metrics" {flow::route_violations ""} "*found 0*"

puts "flow parsing: $passed passed, $failed failed"
exit [expr {$failed > 0}]
