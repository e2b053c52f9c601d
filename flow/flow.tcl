#!/usr/bin/env tclsh
# sar_cal through the stock ORFS flow, then its route and slack figures

namespace eval flow {
    variable corners {slow fast}
    variable platform ihp-sg13g2
    variable design sar_cal
}

# report parsing

# Returns the lines of each section "== CHECK CORNER" of a timing report as a dict.
proc flow::sections {text} {
    set found {}
    set key {}
    foreach line [split $text \n] {
        if {[regexp {^== (\w+) (\w+)\s*$} $line -> check corner]} {
            set key [list $check $corner]
            if {[dict exists $found $key]} {
                error "timing report: section '$check $corner' appears twice"
            }
            dict set found $key {}
        } elseif {$key ne {}} {
            dict lappend found $key $line
        }
    }
    return $found
}

# Worst slack of one check (setup or hold) over the given corners. Every corner
# must have its section, and every section at least one slack.
proc flow::worst_slack {text check corners} {
    set found [sections $text]
    set worst {}
    foreach corner $corners {
        if {![dict exists $found [list $check $corner]]} {
            error "timing report: no $check section for corner $corner"
        }
        set slacks {}
        foreach line [dict get $found [list $check $corner]] {
            if {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value]} {
                if {![string is double -strict $value]} {
                    error "timing report: slack '$value' in '$check $corner' is not a number"
                }
                lappend slacks $value
            }
        }
        if {[llength $slacks] == 0} {
            error "timing report: no slack in '$check $corner'"
        }
        foreach value $slacks {
            if {$worst eq {} || $value < $worst} { set worst $value }
        }
    }
    return $worst
}

# Violations left after detailed routing, from the route step's metrics.
proc flow::route_violations {text} {
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text]
    if {[llength $found] != 2} {
        error "route metrics: expected one detailedroute__route__drc_errors, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "route metrics: violation count '$value' is not a count"
    }
    return $value
}

proc flow::read_file {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc flow::say {message} {
    puts stderr "flow: $message"
}

# run-time scripts

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y) on Metal1 to Metal5,
# because the platform's own tracks miss it and routing then takes three
# times as long.
set flow::tracks {
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
}

set flow::fastroute {
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

# Timing of the routed design. The SDC holds the 5% derates.
set flow::timing {
read_db {@ODB@}
define_corners slow fast
read_liberty -corner slow {@SLOW@}
read_liberty -corner fast {@FAST@}
read_sdc {@SDC@}
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {@RULES@}
write_spef {@SPEF@}
read_spef {@SPEF@}

foreach corner {slow fast} {
    puts "== setup $corner"
    report_checks -path_delay max -corner $corner -group_path_count 1 -digits 3
    puts "== hold $corner"
    report_checks -path_delay min -corner $corner -group_path_count 1 -digits 3
}
}

# flow

proc flow::run {command log} {
    if {[catch {exec {*}$command >& $log}]} {
        error "[lindex $command 0] failed, see $log"
    }
}

proc flow::main {} {
    variable corners
    variable platform
    variable design

    set root [pwd]
    if {![file isfile $root/rtl/sar_cal.sv] || ![file isfile $root/flow/config.mk]} {
        error "run from the project root"
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} { error "$tool not found" }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME does not name the OpenROAD flow"
    }
    set platform_folder $::env(FLOW_HOME)/platforms/$platform

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file normalize build/flow]
    }

    # ORFS skips steps whose results exist, so every run starts clean.
    foreach folder {logs objects reports results} {
        file delete -force $work/$folder
    }
    file mkdir $work
    write_file $work/tracks.tcl $flow::tracks
    write_file $work/fastroute.tcl $flow::fastroute

    set start [clock seconds]
    say "synthesis to detailed routing in $work"
    run [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2 route] \
        $work/make.log
    set results $work/results/$platform/$design/base
    set logs $work/logs/$platform/$design/base
    set violations [route_violations [read_file $logs/5_2_route.json]]

    set odb $results/5_route.odb
    if {![file isfile $odb]} { error "missing $odb" }
    write_file $work/timing.tcl [string map [list \
        @ODB@ $odb \
        @SLOW@ $platform_folder/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        @FAST@ $platform_folder/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        @SDC@ $root/flow/sar_cal.sdc \
        @RULES@ $platform_folder/rcx_patterns.rules \
        @SPEF@ $work/sar_cal.spef] $flow::timing]
    run [list openroad -exit -no_init -threads 2 $work/timing.tcl] $work/timing.log
    set report [read_file $work/timing.log]
    if {[regexp -line {^\[(ERROR|WARNING) (STA|RCX|ODB)-\d+\].*$} $report message]} {
        error "timing: $message"
    }
    set setup [worst_slack $report setup $corners]
    set hold [worst_slack $report hold $corners]
    say "done in [expr {[clock seconds] - $start}] s"

    puts "route_violations = $violations"
    puts [format "setup_slack_ns = %.3f" $setup]
    puts [format "hold_slack_ns = %.3f" $hold]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        flow::say "error: $message"
        exit 1
    }
}
