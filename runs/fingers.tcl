#!/usr/bin/env tclsh
# Merged LNA netlist against Magic's finger by finger: LNA curves at the four corners, conv at slow_hot and 2 GHz
# Usage: tclsh runs/fingers.tcl OUT_DIR REPORT

namespace eval fingers {
    variable netlists {
        merged build/extracted/lna_merged.spice
        fingers build/extracted/lna.spice
    }
    variable corners {typical slow_cold slow_hot fast_cold}
    variable curves {lna_gain.txt gain_db lna_s11.txt s11_db lna_nf.txt nf_db}
}

# wrdata table: frequency and one value a line, after a header line
proc fingers::curve {path} {
    if {![file readable $path]} {
        error "no curve $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set points {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] \
                || ![string is double -strict [lindex $words 1]] || [regexp -nocase {nan|inf} $line]} {
            error "$path: unparsed line '$line'"
        }
        lappend points {*}$words
    }
    if {[llength $points] < 4} {
        error "$path holds no curve"
    }
    return $points
}

# largest difference between two curves on the same frequencies, and where
proc fingers::largest_difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "curves of [expr {[llength $first]/2}] and [expr {[llength $second]/2}] points"
    }
    set worst ""
    set where 0
    foreach {f1 v1} $first {f2 v2} $second {
        if {abs($f1 - $f2) > 1e-6*abs($f1)} {
            error "frequencies differ: $f1 and $f2"
        }
        set difference [expr {$v1 - $v2}]
        if {$worst eq "" || abs($difference) > abs($worst)} {
            set worst $difference
            set where $f1
        }
    }
    return [list $worst $where]
}

# one printed figure of a run log
proc fingers::figure {log name} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "$log: no single $name"
    }
    return [lindex $values 1]
}

# one signoff sim run without mismatch samples, returning its folder and CPU seconds
proc fingers::run {out bench corner netlist args} {
    file delete -force $out
    set command [list signoff sim signoff/rxfe.toml $bench --corner $corner -D lna_netlist=$netlist --samples 0 -j 1 \
        --out $out {*}$args]
    if {[catch {exec /usr/bin/time -f "cpu %U %S" {*}$command 2>@1} output]} {
        error "[join $command] failed: $output"
    }
    if {![regexp {cpu (\S+) (\S+)} $output -> user system]} {
        error "no CPU time from [join $command]"
    }
    set folders [glob -nocomplain -type d [file join $out spec $bench $corner*]]
    if {[llength $folders] != 1} {
        error "[join $command]: no single run folder"
    }
    return [list [lindex $folders 0] [expr {$user + $system}]]
}

proc fingers::main {out report} {
    variable netlists
    variable corners
    variable curves
    set lines {}
    lappend lines "| corner | netlist | gain at 1 GHz (dB) | highest S11 (dB) | highest NF (dB) | CPU (s) |"
    lappend lines "|---|---|---|---|---|---|"
    set differences {}
    foreach corner $corners {
        foreach {name netlist} $netlists {
            lassign [run [file join $out $name lna_$corner] lna $corner $netlist] folder cpu($name)
            foreach {file figure} $curves {
                set curve($name,$file) [curve [file join $folder $file]]
            }
            set log [file join $folder run.log]
            lappend lines [format "| %s | %s | %.3f | %.3f | %.3f | %.1f |" $corner $name [figure $log lna_gain_db] \
                [figure $log s11_db] [figure $log nf_db] $cpu($name)]
        }
        foreach {file figure} $curves {
            lassign [largest_difference $curve(merged,$file) $curve(fingers,$file)] worst where
            lappend differences [format "| %s | %s | %+.4f | %.2f |" $corner $figure $worst [expr {$where*1e-9}]]
        }
    }
    lappend lines "" "| corner | curve | largest difference, merged less fingers (dB) | at (GHz) |" "|---|---|---|---|"
    lappend lines {*}$differences

    lappend lines "" "| netlist | conv gain, slow_hot, LO 2 GHz (dB) | power (mW) | CPU (s) |" "|---|---|---|---|"
    foreach {name netlist} $netlists {
        lassign [run [file join $out $name conv] conv slow_hot $netlist --at flo=2e9] folder seconds
        set log [file join $folder run.log]
        set gain($name) [figure $log gain_db]
        lappend lines [format "| %s | %.3f | %.3f | %.1f |" $name $gain($name) [figure $log power_mw] $seconds]
    }
    lappend lines "" [format "conv difference, merged less fingers: %+.4f dB" [expr {$gain(merged) - $gain(fingers)}]]

    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh runs/fingers.tcl OUT_DIR REPORT"
        exit 2
    }
    if {[catch {fingers::main {*}$argv} message]} {
        puts stderr "fingers: $message"
        exit 1
    }
}
