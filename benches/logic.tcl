#!/usr/bin/env tclsh
# SAR logic bench: the Verilator testbench and the Icarus reset test, run from the project root

set sources {rtl/sar_cal.sv rtl/sar_cal_cosim.sv}

# value of one "name = N" line
# The line must appear exactly once and hold a whole number, or the run is
# void. A line that starts with the name and reads otherwise counts as garbled.
proc figure {text name} {
    set found {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {![string match "$name*" $line]} continue
        if {![regexp "^$name = (\\d+)\$" $line -> value]} {
            error "garbled line '$line'"
        }
        lappend found $value
    }
    if {[llength $found] == 0} { error "no '$name' line" }
    if {[llength $found] > 1} { error "'$name' printed [llength $found] times" }
    return [scan [lindex $found 0] %d]
}

# figure of a run that must also show that it checked something
proc counted {text name count_name} {
    if {[figure $text $count_name] == 0} { error "$count_name is 0" }
    return [figure $text $name]
}

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# command with its output kept in a log
proc run {log args} {
    set status [catch {exec {*}$args 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} { fail "[lindex $args 0] failed, see $log\n[join [lrange [split $output \n] end-15 end] \n]" }
    return $output
}

proc main {} {
    foreach tool {verilator make c++ iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found" }
    }
    foreach source [concat $::sources benches/logic_bench.cpp benches/logic_reset.sv] {
        if {![file exists $source]} { fail "$source missing; run from the project root" }
    }

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work build/logic-bench
    }
    set work [file normalize $work]

    # Old builds go first, so that a failed build can never leave a stale program to run.
    file mkdir $work
    file delete -force $work/verilator $work/logic_reset.vvp

    # Verilator testbench
    # --x-initial-edge matches the d_cosim library in rtl/rtl.mk. Registers
    # start random (seeded in the testbench) to show what reset leaves behind.
    run $work/verilator.log verilator --cc --exe --build -j 2 --top-module sar_cal_cosim \
        --x-initial-edge --x-assign unique --x-initial unique \
        -Mdir $work/verilator -o logic_bench {*}$::sources benches/logic_bench.cpp
    set bench [run $work/logic_bench.log $work/verilator/logic_bench]

    # Icarus reset test
    run $work/iverilog.log iverilog -g2012 -Wall -o $work/logic_reset.vvp {*}$::sources benches/logic_reset.sv
    set reset [run $work/logic_reset.log vvp -n $work/logic_reset.vvp]

    if {[catch {
        set failures [counted $bench failures checks]
        set unknown [counted $reset unknown_outputs outputs_checked]
        set wrong [counted $reset wrong_searches searches_checked]
    } message]} {
        fail $message
    }
    if {$failures > 0} { puts stderr "logic bench: failed checks in $work/logic_bench.log" }
    if {$unknown > 0} { puts stderr "logic bench: unknown outputs in $work/logic_reset.log" }
    if {$wrong > 0} { puts stderr "logic bench: searches ending on a wrong code in $work/logic_reset.log" }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
    puts "wrong_searches = $wrong"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
