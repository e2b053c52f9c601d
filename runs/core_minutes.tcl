#!/usr/bin/env tclsh
# Core-minutes of each bench in signoff's output folders, from the times of each run's deck and log
# Usage: tclsh runs/core_minutes.tcl FOLDER...   (such as build/signoff/rxfe build/signoff/lna)

namespace eval minutes {}

# A deck run leaves run.sp when it starts and run.log when it ends; a command bench leaves command.log.cmd
# and command.log. Each run is single-threaded, so its wall time is its core time.
proc minutes::run_seconds {folder} {
    foreach {start end} {run.sp run.log command.log.cmd command.log} {
        if {[file exists [file join $folder $start]]} {
            if {![file exists [file join $folder $end]]} {
                error "$folder has $start but no $end"
            }
            set seconds [expr {[file mtime [file join $folder $end]] - [file mtime [file join $folder $start]]}]
            if {$seconds < 0} {
                error "$folder: $end is older than $start"
            }
            return $seconds
        }
    }
    error "$folder holds no run"
}

# Runs under FOLDER: spec/BENCH/RUN for the rows, faults/NAME/run/spec/BENCH/RUN for each fault.
# Returns a dict from a label ("BENCH" or "fault NAME, BENCH") to the list of its runs' seconds.
proc minutes::collect {folder} {
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    set runs [dict create]
    foreach run [glob -nocomplain -type d [file join $folder spec * *]] {
        dict lappend runs [file tail [file dirname $run]] [run_seconds $run]
    }
    foreach run [glob -nocomplain -type d [file join $folder faults * run spec * *]] {
        set bench [file tail [file dirname $run]]
        set fault [file tail [file dirname [file dirname [file dirname [file dirname $run]]]]]
        dict lappend runs "fault $fault, $bench" [run_seconds $run]
    }
    if {[dict size $runs] == 0} {
        error "no run under $folder"
    }
    return $runs
}

# table rows: label, runs, core-minutes, longest run in minutes; then the total
proc minutes::table {folders} {
    set lines [list "| bench | runs | core-minutes | longest run (min) |" "|---|---|---|---|"]
    set total 0
    foreach folder $folders {
        set runs [collect $folder]
        foreach label [lsort [dict keys $runs]] {
            set seconds [dict get $runs $label]
            set sum [tcl::mathop::+ {*}$seconds]
            set total [expr {$total + $sum}]
            lappend lines [format "| %s%s | %d | %.1f | %.1f |" \
                [expr {[llength $folders] > 1 ? "[file tail $folder] " : ""}] $label [llength $seconds] \
                [expr {$sum/60.0}] [expr {[tcl::mathfunc::max {*}$seconds]/60.0}]]
        }
    }
    lappend lines [format "| total | | %.1f | |" [expr {$total/60.0}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh runs/core_minutes.tcl FOLDER..."
        exit 2
    }
    if {[catch {puts [minutes::table $argv]} message]} {
        puts stderr "core_minutes: $message"
        exit 1
    }
}
