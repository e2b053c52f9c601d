#!/usr/bin/env tclsh
# Merge the unit fingers of an extracted netlist into one instance with m per group.
# Usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED

namespace eval merge {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}
}

# logical lines, with + continuations joined
proc merge::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match +* $line]} {
            if {![llength $lines]} {
                error "continuation with no line before it"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Fingers group when nets, model and every parameter but m agree exactly. Drain and source are
# not swapped to find more partners, so the junction areas stay where Magic put them.
proc merge::netlist {text} {
    variable mos_models
    set out {}
    set count {}
    set first_name {}
    set fingers 0
    set dummies 0
    set in_subckt 0
    set seen_ends 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$in_subckt || $seen_ends} {
                error "more than one .subckt"
            }
            set in_subckt 1
            lappend out $line
            continue
        }
        if {$first eq ".ends"} {
            if {!$in_subckt} {
                error ".ends with no .subckt"
            }
            set in_subckt 0
            set seen_ends 1
            dict for {key multiplier} $count {
                lassign $key nets model parameters
                lappend out "[dict get $first_name $key] [join $nets] $model [join $parameters] m=$multiplier"
            }
            lappend out $line
            continue
        }
        if {![string match x* $first] || [lsearch -exact $mos_models [lindex $words 5]] < 0} {
            lappend out $line
            continue
        }
        if {!$in_subckt} {
            error "device outside the subcircuit: $line"
        }
        set nets [lrange $words 1 4]

        # A dummy with all four terminals on one net carries nothing, and LVS drops it too.
        if {[llength [lsort -unique $nets]] == 1} {
            incr dummies
            continue
        }
        set model [lindex $words 5]
        set multiplier 1
        set parameters {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} [string tolower $word] -> key value]} {
                error "unparsed parameter '$word' in: $line"
            }
            if {$key eq "m"} {
                if {![string is integer -strict $value] || $value < 1} {
                    error "m is not a positive integer in: $line"
                }
                set multiplier $value
            } else {
                lappend parameters $word
            }
        }
        foreach key {w l} {
            if {[lsearch -glob $parameters $key=*] < 0} {
                error "no $key in: $line"
            }
        }
        set key [list $nets $model [lsort $parameters]]
        if {[dict exists $count $key]} {
            dict incr count $key $multiplier
        } else {
            dict set count $key $multiplier
            dict set first_name $key [lindex $words 0]
        }
        incr fingers $multiplier
    }
    if {!$seen_ends || $in_subckt} {
        error "no complete .subckt"
    }
    if {!$fingers} {
        error "no MOS device found"
    }
    return [list [join $out \n] $fingers [dict size $count] $dummies]
}

proc merge::file {input output} {
    if {![::file readable $input]} {
        error "no netlist $input"
    }
    set channel [open $input]
    set text [read $channel]
    close $channel
    lassign [netlist $text] merged fingers instances dummies
    set channel [open $output w]
    puts $channel "* merged by layout/merge_fingers.tcl from [::file tail $input]: $fingers MOS fingers as $instances instances, $dummies shorted dummies left out"
    puts $channel $merged
    close $channel
    return [list $fingers $instances $dummies]
}

if {[info exists argv0] && [::file tail $argv0] eq [::file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    if {[catch {merge::file {*}$argv} result]} {
        puts stderr "merge_fingers: $result"
        catch {::file delete [lindex $argv 1]}
        exit 1
    }
    puts "merge_fingers: [lindex $result 0] MOS fingers as [lindex $result 1] instances, [lindex $result 2] shorted dummies left out"
}
