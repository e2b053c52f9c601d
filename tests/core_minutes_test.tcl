#!/usr/bin/env tclsh
# Tests of the core-minute table (runs/core_minutes.tcl) on run folders made here with known times.
# Run from the project root.

source runs/core_minutes.tcl

set failed 0
set count 0
set scratch [file join [pwd] build tests core_minutes]

proc check {name got expected} {
    global failed count
    incr count
    if {$got ne $expected} {
        puts "FAIL $name: got '$got', expected '$expected'"
        incr failed
    } else {
        puts "ok   $name"
    }
}

proc fails {name script} {
    global failed count
    incr count
    if {[catch {uplevel 1 $script} message]} {
        puts "ok   $name: $message"
    } else {
        puts "FAIL $name: no error"
        incr failed
    }
}

# a run folder whose files were written at start and start + seconds
proc make_run {folder first last start seconds} {
    file mkdir $folder
    foreach {name time} [list $first $start $last [expr {$start + $seconds}]] {
        set channel [open [file join $folder $name] w]
        close $channel
        file mtime [file join $folder $name] $time
    }
}

set base 1700000000
file delete -force $scratch
set tree [file join $scratch rxfe]
make_run $tree/spec/cal/slow_cold_sample_1 run.sp run.log $base 600
make_run $tree/spec/cal/slow_cold_sample_2 run.sp run.log $base 480
make_run $tree/spec/cal/slow_hot_sample_1 run.sp run.log $base 540
make_run $tree/spec/model/typical command.log.cmd command.log $base 300
make_run $tree/faults/gm_degeneration_shorted/run/spec/startup/typical run.sp run.log $base 12
make_run $tree/faults/gm_degeneration_shorted/run/spec/startup/slow_cold run.sp run.log $base 18

set runs [minutes::collect $tree]
check "cal runs" [lsort -integer [dict get $runs cal]] {480 540 600}
check "command bench" [dict get $runs model] 300
check "fault runs" [lsort -integer [dict get $runs "fault gm_degeneration_shorted, startup"]] {12 18}
set text [minutes::table [list $tree]]
check "cal line" [lsearch -inline [split $text \n] "| cal *"] "| cal | 3 | 27.0 | 10.0 |"
check "fault line" [lsearch -inline [split $text \n] "| fault *"] "| fault gm_degeneration_shorted, startup | 2 | 0.5 | 0.3 |"
check "total" [lindex [split $text \n] end] "| total | | 32.5 | |"

# the longest run is found whichever way round the runs come
make_run $scratch/order/spec/conv/a run.sp run.log $base 30
make_run $scratch/order/spec/conv/b run.sp run.log $base 90
check "longest first order" [lsearch -inline [split [minutes::table [list $scratch/order]] \n] "| conv *"] "| conv | 2 | 2.0 | 1.5 |"
make_run $scratch/order/spec/conv/a run.sp run.log $base 90
make_run $scratch/order/spec/conv/b run.sp run.log $base 30
check "longest second order" [lsearch -inline [split [minutes::table [list $scratch/order]] \n] "| conv *"] "| conv | 2 | 2.0 | 1.5 |"

# two folders name each line by its folder
make_run $scratch/lna/spec/lna/typical run.sp run.log $base 6
check "two folders" [lsearch -inline [split [minutes::table [list $scratch/order $scratch/lna]] \n] "| lna *"] "| lna lna | 1 | 0.1 | 0.1 |"

# input that must fail
make_run $scratch/no_log/spec/cal/a run.sp run.sp $base 0
file delete $scratch/no_log/spec/cal/a/run.log
fails "deck with no log" {minutes::collect $scratch/no_log}
make_run $scratch/backwards/spec/cal/a run.sp run.log $base -5
fails "log older than deck" {minutes::collect $scratch/backwards}
file mkdir $scratch/empty_run/spec/cal/a
fails "folder with no run" {minutes::collect $scratch/empty_run}
file mkdir $scratch/nothing
fails "no run at all" {minutes::collect $scratch/nothing}
fails "missing folder" {minutes::collect $scratch/absent}

file delete -force $scratch
puts "core-minute tests: [expr {$count - $failed}] of $count passed"
exit [expr {$failed > 0}]
