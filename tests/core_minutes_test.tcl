#!/usr/bin/env tclsh
# Tests of the core-minute table (runs/core_minutes.tcl) on run folders made here with known times.
# Run from the project root.

source runs/core_minutes.tcl
source tests/checks.tcl

set scratch [file join [pwd] build tests core_minutes]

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
same "cal runs" [lsort -integer [dict get $runs cal]] {480 540 600}
same "command bench" [dict get $runs model] 300
same "fault runs" [lsort -integer [dict get $runs "fault gm_degeneration_shorted, startup"]] {12 18}
set text [minutes::table [list $tree]]
same "cal line" [lsearch -inline [split $text \n] "| cal *"] "| cal | 3 | 27.0 | 10.0 |"
same "fault line" [lsearch -inline [split $text \n] "| fault *"] "| fault gm_degeneration_shorted, startup | 2 | 0.5 | 0.3 |"
same "total" [lindex [split $text \n] end] "| total | | 32.5 | |"

# the longest run is found whichever way round the runs come
make_run $scratch/order/spec/conv/a run.sp run.log $base 30
make_run $scratch/order/spec/conv/b run.sp run.log $base 90
same "longest first order" [lsearch -inline [split [minutes::table [list $scratch/order]] \n] "| conv *"] "| conv | 2 | 2.0 | 1.5 |"
make_run $scratch/order/spec/conv/a run.sp run.log $base 90
make_run $scratch/order/spec/conv/b run.sp run.log $base 30
same "longest second order" [lsearch -inline [split [minutes::table [list $scratch/order]] \n] "| conv *"] "| conv | 2 | 2.0 | 1.5 |"

# two folders name each line by its folder
make_run $scratch/lna/spec/lna/typical run.sp run.log $base 6
same "two folders" [lsearch -inline [split [minutes::table [list $scratch/order $scratch/lna]] \n] "| lna *"] "| lna lna | 1 | 0.1 | 0.1 |"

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
finish "core-minute tests"
