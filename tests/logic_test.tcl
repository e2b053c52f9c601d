#!/usr/bin/env tclsh
# Tests of the result lines read by benches/logic.tcl; run from the project root with make measure-tests

source benches/logic.tcl

set failed 0
set passed 0

proc expect {name script expected} {
    if {[catch {uplevel 1 $script} got]} {
        puts "FAIL $name: $got"
        incr ::failed
    } elseif {$got != $expected} {
        puts "FAIL $name: got $got, expected $expected"
        incr ::failed
    } else {
        incr ::passed
    }
}

proc must_fail {name script} {
    if {[catch {uplevel 1 $script} message]} {
        incr ::passed
    } else {
        puts "FAIL $name: read '$message' where an error was due"
        incr ::failed
    }
}

# known-good outputs
set bench "FAIL codes after a decision, dq (threshold): di 0100000 dq 0100000 done 0, expected dq 1100000\ncases = 2514\nchecks = 85618\nfailures = 17\n"
expect bench_failures {counted $bench failures checks} 17
expect bench_clean {figure "checks = 5\r\nfailures = 0\r\n" failures} 0
expect reset_unknown {counted "outputs_checked = 2205\nunknown_outputs = 3\n" unknown_outputs outputs_checked} 3
expect reset_wrong {counted "outputs_checked = 2205\nunknown_outputs = 0\nsearches_checked = 4\nwrong_searches = 2\n" wrong_searches searches_checked} 2

# garbled, missing or repeated lines
must_fail missing {figure "cases = 2514\nchecks = 85618\n" failures}
must_fail empty {figure "" unknown_outputs}
must_fail garbled_word {figure "failures = none\n" failures}
must_fail garbled_negative {figure "failures = -1\n" failures}
must_fail garbled_fraction {figure "failures = 0.5\n" failures}
must_fail garbled_spacing {figure "failures=0\n" failures}
must_fail garbled_tail {figure "failures = 0 of 85618\n" failures}
must_fail cut_off {figure "checks = 85618\nfailu" failures}
must_fail repeated {figure "failures = 0\nfailures = 2\n" failures}
must_fail nothing_checked {counted "checks = 0\nfailures = 0\n" failures checks}
must_fail no_searches {counted "searches_checked = 0\nwrong_searches = 0\n" wrong_searches searches_checked}
must_fail count_missing {counted "unknown_outputs = 0\n" unknown_outputs outputs_checked}

# the whole script, where it can't run, exits non-zero and prints no figure
proc script_fails {name directory path} {
    set script [file normalize benches/logic.tcl]
    cd $directory
    set status [catch {exec env PATH=$path [info nameofexecutable] $script 2>@1} output]
    cd $::root
    if {$status && ![regexp -line {^\w+ = } $output]} {
        incr ::passed
    } else {
        puts "FAIL $name: status $status, output '$output'"
        incr ::failed
    }
}

set root [pwd]
set scratch [file join $root build logic_test]
file delete -force $scratch
file mkdir $scratch
script_fails no_sources $scratch $env(PATH)
script_fails no_tools $root /nonexistent

puts "logic bench results: $passed passed, $failed failed"
exit [expr {$failed > 0}]
