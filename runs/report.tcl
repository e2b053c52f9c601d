#!/usr/bin/env tclsh
# doc/crossings.md and doc/mismatch.md from the runs of make crossings and make mismatch

namespace eval report {}

# readers

proc report::slurp {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice prints nan and inf as words that Tcl also takes for doubles, so they are refused here.
proc report::number {text context} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "$context: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc report::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# signoff's spec/values.csv: one dict a line
proc report::read_values {path} {
    set lines [split [string trim [slurp $path]] \n]
    set header [string trim [lindex $lines 0]]
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '$header'"
    }
    set entries {}
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields [string trimright $line \r]]
        if {[llength $fields] != 5} {
            error "$path: unparsed line '$line'"
        }
        lassign $fields row where value unit netlist
        lappend entries [dict create row $row where $where \
            value [number $value "$path, $row at $where"] unit $unit netlist $netlist]
    }
    return $entries
}

# printed figures of one ngspice log, as raw text, in the order printed
proc report::read_log {path} {
    set figures [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc report::log_figure {figures name index context} {
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] <= $index} {
        error "$context: $name is not printed"
    }
    return [number [lindex [dict get $figures $name] $index] "$context, $name"]
}

# corner, seed and parameters from the header that signoff puts on each deck
proc report::read_deck {path} {
    set text [slurp $path]
    set pattern {^\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C, res (\w+), cap (\w+)}
    if {![regexp -line $pattern $text -> process vdd temp res cap]} {
        error "$path: no corner line"
    }
    set mismatch [regexp -line {^\.lib \S+ \w+_mismatch$} $text]
    set deck [dict create process $process vdd $vdd temp $temp res $res cap $cap seed "" params {} mismatch $mismatch]
    if {[regexp -line {^\.option seed=(\d+)} $text -> seed]} {
        dict set deck seed $seed
    }
    foreach line [split $text \n] {
        if {[string match ".include cells.spice*" $line]} {
            break
        }
        if {[regexp {^\.param (\w+)=(\S+)$} $line -> name value]} {
            dict set deck params $name [number $value "$path, $name"]
        }
    }
    return $deck
}

proc report::read_status {path} {
    set status [dict create]
    foreach line [split [string trim [slurp $path]] \n] {
        if {![regexp {^(\w+) (.*)$} $line -> key value]} {
            error "$path: unparsed line '$line'"
        }
        dict set status $key $value
    }
    foreach key {command status seconds} {
        if {![dict exists $status $key] || ($key ne "command" && ![string is integer -strict [dict get $status $key]])} {
            error "$path: no $key"
        }
    }
    return $status
}

# name, figure, min, max and unit of each [[spec]] row of a limits file
proc report::read_limits {path} {
    set limits [dict create]
    set section ""
    set row {}
    foreach line [concat [split [slurp $path] \n] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$section eq "spec"} {
                foreach key {name figure} {
                    if {![dict exists $row $key]} {
                        error "$path: a spec row has no $key"
                    }
                }
                dict set limits [dict get $row name] $row
            }
            set section [expr {$line eq {[[spec]]} ? "spec" : ""}]
            set row [dict create unit ""]
            continue
        }
        if {$section ne "spec" || ![regexp {^(name|figure|min|max|unit)\s*=\s*(.*?)\s*(#.*)?$} $line -> key value]} {
            continue
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {$key in {min max}} {
            set value [number $value "$path, $key"]
        } else {
            error "$path: unparsed line '$line'"
        }
        dict set row $key $value
    }
    return $limits
}

# The specification's rows from the locked limits, and the project's own from the configuration
proc report::read_project_limits {tree} {
    set limits [read_limits $tree/signoff/rxfe.limits.toml]
    dict for {name row} [read_limits $tree/signoff/rxfe.toml] {
        if {[dict exists $limits $name]} {
            error "$tree/signoff/rxfe.toml: row $name is in the locked limits too"
        }
        dict set limits $name $row
    }
    return $limits
}

# judging and statistics

proc report::within {value limit} {
    if {[dict exists $limit min] && $value < [dict get $limit min]} {
        return 0
    }
    if {[dict exists $limit max] && $value > [dict get $limit max]} {
        return 0
    }
    return 1
}

proc report::limit_text {limit} {
    set unit [expr {[dict get $limit unit] eq "" ? "" : " [dict get $limit unit]"}]
    set low [dict exists $limit min]
    set high [dict exists $limit max]
    if {$low && $high} {
        return "[format %g [dict get $limit min]] to [format %g [dict get $limit max]]$unit"
    } elseif {$low} {
        return "at least [format %g [dict get $limit min]]$unit"
    } elseif {$high} {
        return "at most [format %g [dict get $limit max]]$unit"
    }
    return "none"
}

# The worst value is the one farthest into the limit's failing side: the highest
# under a lone max, the lowest under a lone min, and the farthest from the band's
# middle under both (or from zero under none). Ties keep the first.
proc report::worst {values limit} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set low [dict exists $limit min]
    set high [dict exists $limit max]
    set centre 0.0
    if {$low && $high} {
        set centre [expr {([dict get $limit min] + [dict get $limit max]) / 2.0}]
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$high && !$low} {
            set worse [expr {$value > $worst}]
        } elseif {$low && !$high} {
            set worse [expr {$value < $worst}]
        } else {
            set worse [expr {abs($value - $centre) > abs($worst - $centre)}]
        }
        if {$worse} {
            set worst $value
        }
    }
    return $worst
}

# mean, sample standard deviation (n - 1), worst and the count within the limit
proc report::stats {values limit} {
    set count [llength $values]
    if {$count == 0} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set sigma ""
    if {$count > 1} {
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($squares / ($count - 1))}]
    }
    set inside 0
    foreach value $values {
        incr inside [within $value $limit]
    }
    return [dict create mean $mean sigma $sigma worst [worst $values $limit] count $count inside $inside]
}

# Fixed decimals keep a figure near its limit from reading as the limit itself.
proc report::fmt {value} {
    if {$value eq ""} {
        return "n/a"
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        set text [format %.1f $value]
    } elseif {$magnitude >= 1 || $magnitude == 0} {
        set text [format %.2f $value]
    } else {
        set text [format %.3f $value]
    }
    if {$text eq "-0.00" || $text eq "-0.000"} {
        set text [string range $text 1 end]
    }
    return $text
}

proc report::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc report::duration {seconds} {
    return [format "%d:%02d" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

# one run folder of signoff sim: status, values and each deck's header and figures
# signoff sim exits 1 when a row misses its limit, so a run that exited 1 is read
# as long as its log judges every row either met or missed, and misses one.
proc report::read_run {base bench {voided_samples 0}} {
    set run [dict create status [read_status $base.status] log $base.log decks {} unexplained ""]
    set code [dict get $run status status]
    if {$code != 0} {
        set lines [split [string trim [slurp $base.log]] \n]
        set missed 0
        set other ""
        foreach line $lines {
            if {[regexp {^row \w+, (\w+)} $line -> verdict]} {
                if {$verdict eq "missed"} {
                    incr missed
                } elseif {$verdict ne "met"} {
                    set other $line
                }
            }
        }
        if {$missed == 0 || $other ne ""} {
            set reason "signoff sim exited $code: [expr {$other ne "" ? $other : [lindex $lines end]}]"
            if {!$voided_samples} {
                error $reason
            }
            dict set run unexplained $reason
        }
    }
    dict set run values [read_values $base/spec/values.csv]
    dict set run netlists [read_netlists $base/netlists]
    set folders [lsort [glob -nocomplain -type d $base/spec/$bench/*]]
    if {[llength $folders] == 0} {
        error "no run folder under $base/spec/$bench"
    }
    foreach folder $folders {
        set deck [read_deck $folder/run.sp]
        dict set deck figures [read_log $folder/run.log]
        dict set deck folder $folder
        dict lappend run decks $deck
    }
    check_values $run $bench
    return $run
}

# Every row value that signoff recorded must be one that a deck of this run printed,
# which catches a stale or mismatched log.
proc report::check_values {run bench} {
    variable limits
    foreach entry [dict get $run values] {
        set row [dict get $entry row]
        if {![dict exists $limits $row]} {
            error "values.csv has row $row, which the limits file lacks"
        }
        lassign [split [dict get $limits $row figure] .] figure_bench name
        set found 0
        foreach deck [dict get $run decks] {
            if {![dict exists $deck figures $name]} {
                continue
            }
            foreach text [dict get $deck figures $name] {
                if {[string is double -strict $text] && abs($text - [dict get $entry value]) <= 1e-6 * max(1.0, abs($text))} {
                    set found 1
                }
            }
        }
        if {!$found} {
            error "values.csv gives $row = [dict get $entry value], which no log of $bench printed"
        }
    }
}

# schematic or extracted, for each block, from the netlists that signoff simulated
# The netlist column of values.csv reads schematic even with the LNA extracted, so
# each run's netlists folder is read instead.
proc report::read_netlists {folder} {
    set kinds [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
        set name [file tail $path]
        if {[regexp {^(\w+)\.schematic\.spice$} $name -> cell]} {
            dict set kinds $cell schematic
        } elseif {[regexp {^(\w+)\.spice$} $name -> cell] && [string match -nocase "*extracted*" [lindex [split [slurp $path] \n] 0]]} {
            dict set kinds $cell extracted
        } else {
            error "$path: neither a schematic nor an extraction"
        }
    }
    if {[dict size $kinds] == 0} {
        error "no netlist in $folder"
    }
    return $kinds
}

# the nominal deck whose parameters match, exactly one
proc report::find_deck {run select context} {
    set matches {}
    foreach deck [dict get $run decks] {
        set match [expr {![dict get $deck mismatch]}]
        dict for {name value} $select {
            if {![dict exists $deck params $name] || abs([dict get $deck params $name] - $value) > 1e-9 * abs($value)} {
                set match 0
            }
        }
        if {$match} {
            lappend matches $deck
        }
    }
    if {[llength $matches] != 1} {
        error "$context: [llength $matches] decks match {$select}"
    }
    return [lindex $matches 0]
}

# the mismatch decks, by seed
proc report::samples {run context} {
    set decks {}
    foreach deck [dict get $run decks] {
        if {[dict get $deck mismatch]} {
            lappend decks $deck
        }
    }
    if {[llength $decks] == 0} {
        error "$context: no mismatch sample"
    }
    return [lsort -command {apply {{a b} {expr {[dict get $a seed] - [dict get $b seed]}}}} $decks]
}

# Samples that failed, by seed, with the first ngspice error of each. One failed
# sample leaves a row with no value in values.csv for any sample, so a sample
# missing there with a clean log is read from its log, and counts as failed only
# when no other sample explains the gap.
proc report::voided {run row} {
    set kept {}
    foreach entry [dict get $run values] {
        if {[dict get $entry row] eq $row && [regexp {sample (\d+)$} [dict get $entry where] -> seed]} {
            lappend kept $seed
        }
    }
    set failed [dict create]
    set unrecorded {}
    foreach deck [samples $run $row] {
        set seed [dict get $deck seed]
        foreach line [split [slurp [dict get $deck folder]/run.log] \n] {
            if {[string match "Error:*" $line]} {
                dict set failed $seed [string map {| /} [string trim $line]]
                break
            }
        }
        if {![dict exists $failed $seed] && $seed ni $kept} {
            lappend unrecorded $seed
        }
    }
    if {[dict size $failed] == 0} {
        foreach seed $unrecorded {
            dict set failed $seed "no value in values.csv"
        }
        set unrecorded {}
    }
    return [list $failed $unrecorded]
}

proc report::commit {dir} {
    set commit [string trim [slurp $dir/tree.commit]]
    if {![regexp {^[0-9a-f]{40}$} $commit]} {
        error "$dir/tree.commit: no commit"
    }
    return [string range $commit 0 6]
}

# A bench that leaves a block out (startup has no LNA) has no netlist of it, so
# blocks are compared one by one.
proc report::netlist_sentence {runs} {
    set kinds [dict create]
    foreach run $runs {
        dict for {cell kind} [dict get $run netlists] {
            if {![dict exists $kinds $cell] || $kind ni [dict get $kinds $cell]} {
                dict lappend kinds $cell $kind
            }
        }
    }
    set extracted {}
    set mixed {}
    dict for {cell found} $kinds {
        if {[llength $found] > 1} {
            lappend mixed [string toupper $cell]
        } elseif {$found eq "extracted"} {
            lappend extracted [string toupper $cell]
        }
    }
    if {[llength $mixed] > 0} {
        return "The runs simulated [words $mixed] from the schematic in some runs and extracted in others, so each figure's source must be read from its own run's netlists folder."
    }
    if {[llength $extracted] == 0} {
        return "Every figure comes from the schematics, the LNA's included, as each run's netlists folder shows."
    }
    return "Every figure comes from the extracted layout of the [words $extracted] (Magic, capacitance only, with its identical unit fingers merged into instances with m) with the other blocks as schematics, as each run's netlists folder shows."
}

# failures as {where what message}, under the two headings given
proc report::failure_table {headings failures} {
    if {[llength $failures] == 0} {
        return "Every run finished and printed every figure.\n\n"
    }
    lassign $headings where what
    set table "| $where | $what | failure |\n|---|---|---|\n"
    foreach failure $failures {
        lassign $failure place name message
        append table "| $place | $name | [string map [list | / "[pwd]/" ""] $message] |\n"
    }
    return "$table\n"
}

proc report::write_file {path text} {
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

# crossings

# label, bench, printed name, which print, deck selection, limit row
set report::crossing_figures {
    {"conversion gain, LO 0.4 GHz" conv gain_db 0 {flo 4e8} gain}
    {"conversion gain, LO 1.0 GHz" conv gain_db 0 {flo 1e9} gain}
    {"conversion gain, LO 2.0 GHz" conv gain_db 0 {flo 2e9} gain}
    {"supply power, LO 0.4 GHz (mW)" conv power_mw 0 {flo 4e8} ""}
    {"supply power, LO 1.0 GHz (mW)" conv power_mw 0 {flo 1e9} ""}
    {"supply power, LO 2.0 GHz" conv power_mw 0 {flo 2e9} power}
    {"LNA noise figure, highest" lna nf_db 0 {} nf}
    {"S11, highest" lna s11_db 0 {} s11}
    {"TIA loop phase margin" loop pm_deg 0 {} tia_pm}
    {"TIA common-mode loop phase margin" loop cm_pm_deg 0 {} cm_pm}
    {"transconductor drain loop phase margin" loop gm_cm_pm_deg 0 {} gm_cm_pm}
    {"vdd less the highest mirror-set NMOS gate (V)" loop mirror_headroom_v 0 {} ""}
    {"I TIA input common mode (V)" loop tia_i_cm_v 0 {} ""}
    {"Q TIA input common mode (V)" loop tia_q_cm_v 0 {} ""}
    {"TIA output CM over vdd, supply ramp" startup cm_ratio 0 {} startup}
    {"TIA output CM over vdd, outputs from vdd" startup cm_ratio 1 {} startup}
    {"drain CM over vdd, supply ramp" startup gm_cm_ratio 0 {} startup_gm}
    {"drain CM over vdd, drains from vdd" startup gm_cm_ratio 1 {} startup_gm}
}

# label, printed name, limit row
set report::cal_figures {
    {"offset before trim (mV)" offset_before_mv ""}
    {"residual offset" offset_mv offset}
    {"search time" search_ns search_time}
}

set report::cmp_figures {
    {"comparator decision on 0.5 mV or less" resolve_ns cmp_resolve}
}

proc report::limit_of {row} {
    variable limits
    if {$row eq ""} {
        return [dict create unit ""]
    }
    if {![dict exists $limits $row]} {
        error "no limit row $row"
    }
    return [dict get $limits $row]
}

proc report::label {label row} {
    set limit [limit_of $row]
    if {$row ne "" && [dict get $limit unit] ne ""} {
        return "$label ([dict get $limit unit])"
    }
    return $label
}

# a table cell, with a miss in bold
proc report::cell {value row} {
    set text [fmt $value]
    if {$row ne "" && ![within $value [limit_of $row]]} {
        return "**$text** (miss)"
    }
    return $text
}

# A table of a sampled bench at each crossing, one line for each sample. Failures and misses are added to
# the caller's lists.
proc report::sample_table {runs crossing_names bench figures voided_row failures_name misses_name} {
    upvar 1 $failures_name failures $misses_name misses
    set table "| crossing | seed |"
    set rule "|---|---|"
    foreach figure $figures {
        lassign $figure label name row
        append table " [label $label $row] |"
        append rule "---|"
    }
    append table "\n$rule\n"
    set limit_line "| limit | |"
    foreach figure $figures {
        append limit_line " [limit_text [limit_of [lindex $figure 2]]] |"
    }
    append table "$limit_line\n"
    foreach crossing $crossing_names {
        if {![dict exists $runs $crossing $bench]} {
            append table "| $crossing | no run |[string repeat { |} [llength $figures]]\n"
            continue
        }
        set run [dict get $runs $crossing $bench]
        lassign [voided $run $voided_row] failed unrecorded
        foreach deck [samples $run "$bench at $crossing"] {
            set line "| $crossing | [dict get $deck seed] |"
            if {[dict exists $failed [dict get $deck seed]]} {
                set reason [dict get $failed [dict get $deck seed]]
                lappend failures [list $crossing $bench "seed [dict get $deck seed] failed: $reason"]
                append table "$line run failed: $reason |[string repeat { |} [expr {[llength $figures] - 1}]]\n"
                continue
            }
            foreach figure $figures {
                lassign $figure label name row
                set context "$bench at $crossing, seed [dict get $deck seed]"
                if {[catch {log_figure [dict get $deck figures] $name 0 $context} value]} {
                    lappend failures [list $crossing $bench $value]
                    append line " no figure |"
                    continue
                }
                append line " [cell $value $row] |"
                if {$row ne "" && ![within $value [limit_of $row]]} {
                    lappend misses [list $crossing $bench "[label $label $row], seed [dict get $deck seed]" $value [limit_text [limit_of $row]]]
                }
            }
            append table "$line\n"
        }
        if {[dict get $run unexplained] ne "" && [dict size $failed] == 0} {
            lappend failures [list $crossing $bench [dict get $run unexplained]]
        }
    }
    return $table
}

proc report::crossings {dir output crossing_names benches} {
    variable limits
    variable crossing_figures
    variable cal_figures
    variable cmp_figures
    set limits [read_project_limits $dir/tree]
    set commit [commit $dir]
    set failures {}
    set misses {}
    set runs [dict create]
    set all_runs {}
    set corners [dict create]

    # runs
    foreach crossing $crossing_names {
        foreach bench $benches {
            if {[catch {read_run $dir/$crossing/$bench $bench [expr {$bench in {cal cmp}}]} run]} {
                lappend failures [list $crossing $bench $run]
                continue
            }
            dict set runs $crossing $bench $run
            lappend all_runs $run
            dict set corners $crossing [lindex [dict get $run decks] 0]
        }
    }

    # figure table
    set header "| bench | figure | limit |"
    set rule "|---|---|---|"
    foreach crossing $crossing_names {
        append header " $crossing |"
        append rule "---|"
    }
    set table "$header\n$rule\n"
    foreach figure $crossing_figures {
        lassign $figure label bench name index select row
        set line "| $bench | [label $label $row] | [limit_text [limit_of $row]] |"
        foreach crossing $crossing_names {
            if {![dict exists $runs $crossing $bench]} {
                append line " no run |"
                continue
            }
            set run [dict get $runs $crossing $bench]
            set context "$bench at $crossing"
            if {[catch {
                set deck [find_deck $run $select $context]
                set value [log_figure [dict get $deck figures] $name $index $context]
            } message]} {
                lappend failures [list $crossing $bench $message]
                append line " no figure |"
                continue
            }
            append line " [cell $value $row] |"
            if {$row ne "" && ![within $value [limit_of $row]]} {
                lappend misses [list $crossing $bench [label $label $row] $value [limit_text [limit_of $row]]]
            }
        }
        append table "$line\n"
    }

    # sampled benches, one line for each sample
    set cal_table [sample_table $runs $crossing_names cal $cal_figures offset failures misses]
    set cmp_table ""
    if {"cmp" in $benches} {
        set cmp_table [sample_table $runs $crossing_names cmp $cmp_figures cmp_resolve failures misses]
    }

    # crossing table
    set corner_table "| crossing | MOS | vdd (V) | temperature (C) | resistors and capacitors |\n|---|---|---|---|---|\n"
    foreach crossing $crossing_names {
        if {![dict exists $corners $crossing]} {
            append corner_table "| $crossing | no run | | | |\n"
            continue
        }
        set deck [dict get $corners $crossing]
        set passives [dict get $deck res]
        if {[dict get $deck cap] ne $passives} {
            set passives "res [dict get $deck res], cap [dict get $deck cap]"
        }
        append corner_table "| $crossing | [dict get $deck process] | [dict get $deck vdd] | [dict get $deck temp] | $passives |\n"
    }

    # run times
    set time_table "| bench |"
    set time_rule "|---|"
    foreach crossing $crossing_names {
        append time_table " $crossing |"
        append time_rule "---|"
    }
    append time_table "\n$time_rule\n"
    set total 0
    foreach bench $benches {
        set line "| $bench |"
        foreach crossing $crossing_names {
            if {[catch {read_status $dir/$crossing/$bench.status} status]} {
                append line " no status |"
                continue
            }
            incr total [dict get $status seconds]
            append line " [duration [dict get $status seconds]] |"
        }
        append time_table "$line\n"
    }

    # command patterns, each with its benches
    set patterns [dict create]
    foreach crossing $crossing_names {
        foreach bench $benches {
            if {[catch {read_status $dir/$crossing/$bench.status} status]} {
                continue
            }
            set pattern [string map [list "[pwd]/" "" "/$crossing/$bench" /CROSSING/BENCH \
                " $bench " " BENCH " " $crossing " " CROSSING "] [dict get $status command]]
            if {![dict exists $patterns $pattern] || $bench ni [dict get $patterns $pattern]} {
                dict lappend patterns $pattern $bench
            }
        }
    }
    set commands ""
    dict for {pattern used} $patterns {
        append commands "For [words $used]:\n\n    $pattern\n\n"
    }

    # document
    set text "# Crossing runs\n\n"
    append text "The tables in this file are generated by `runs/report.tcl` from the runs of `make crossings`.\n\n"
    append text "The four locked corners pair slow transistors with slow (wcs) resistors and capacitors and fast with fast (bcs). "
    append text "The crossings take the low supply throughout and cross the other ranges: slow transistors cold, fast transistors hot, "
    append text "and slow transistors against fast passives and fast against slow, each at both ends of the temperature range. "
    if {"slow_cold" in $crossing_names} {
        append text "The slow and cold crossing is the locked slow_cold corner itself. "
    }
    append text "`runs/crossings.toml` includes `signoff/rxfe.toml` and names the crossings that the lock lacks.\n\n"
    append text "Each block's shortest bench was run once at each crossing, on commit $commit exported with `git archive` and built, "
    append text "so edits that were not committed stayed out of the runs. "
    append text "The runs were single-threaded and three ran at a time, "
    append text "with the commands below (BENCH and CROSSING stand for each run's own).\n\n$commands"
    append text "signoff sim takes no `--samples 1`, so the cal bench ran its first two mismatch samples. "
    set extra {}
    dict for {crossing by_bench} $runs {
        dict for {bench run} $by_bench {
            if {$bench ni {cal cmp} && $bench ni $extra && [catch {samples $run $bench}] == 0} {
                lappend extra $bench
            }
        }
    }
    if {[llength $extra] > 0} {
        append text "The runs of [words $extra] made mismatch samples as well, which the tables leave out, showing only their nominal runs. "
    }
    append text "The chan bench and the model were not run here. "
    append text "[netlist_sentence $all_runs] "
    append text "A figure in bold misses its limit, and its row's limit is the specification's (`signoff/rxfe.limits.toml`) or the project's own (`signoff/rxfe.toml`).\n\n"
    append text "## Crossings\n\n$corner_table\n"
    append text "## Figures\n\n$table\n"
    append text "## Calibration\n\nThe cal bench calibrates with the LO at 1 GHz. Each line is one mismatch sample, named by its ngspice seed. "
    append text "Where a sample failed, signoff's values.csv holds no value for its crossing, and the other sample's figures are read from its own log.\n\n$cal_table\n"
    if {$cmp_table ne ""} {
        append text "## Comparator\n\nThe cmp bench runs the comparator alone on a staircase from -8 mV in 0.5 mV steps, three mismatch samples at each crossing.\n\n$cmp_table\n"
    }
    append text "## Misses\n\n"
    if {[llength $misses] == 0} {
        append text "Every figure with a limit meets it at every crossing.\n\n"
    } else {
        append text "| crossing | bench | figure | value | limit |\n|---|---|---|---|---|\n"
        foreach miss $misses {
            lassign $miss crossing bench label value limit
            append text "| $crossing | $bench | $label | [fmt $value] | $limit |\n"
        }
        append text "\n"
    }
    append text "## Runs that failed\n\n[failure_table {crossing bench} $failures]"
    append text "## Run times\n\nWall time of each run (minutes:seconds), [duration $total] in all.\n\n$time_table"
    write_file $output $text
    return [list [llength $misses] [llength $failures]]
}

# mismatch

proc report::mismatch {dir output} {
    variable limits
    set limits [read_project_limits $dir/tree]
    set commit [commit $dir]
    set run [read_run $dir/cal cal 1]
    set offset_limit [limit_of offset]
    set search_limit [limit_of search_time]

    # samples
    set before {}
    set after {}
    set search {}
    set voided {}
    set sample_table "| seed | offset before trim (mV) | residual offset (mV) | search time (ns) |\n|---|---|---|---|\n"
    set decks [samples $run cal]
    lassign [voided $run offset] failed unrecorded
    foreach deck $decks {
        set context "cal, seed [dict get $deck seed]"
        set figures [dict get $deck figures]
        if {[dict exists $failed [dict get $deck seed]]} {
            lappend voided [dict get $deck seed]
            append sample_table "| [dict get $deck seed] | run failed: [dict get $failed [dict get $deck seed]] | | |\n"
            continue
        }
        lappend before [log_figure $figures offset_before_mv 0 $context]
        lappend after [log_figure $figures offset_mv 0 $context]
        lappend search [log_figure $figures search_ns 0 $context]
        append sample_table "| [dict get $deck seed] | [fmt [lindex $before end]] | [cell [lindex $after end] offset] | [cell [lindex $search end] search_time] |\n"
    }
    if {[dict get $run unexplained] ne "" && [llength $voided] == 0} {
        error [dict get $run unexplained]
    }
    if {[llength $after] == 0} {
        error "cal: every sample was voided"
    }
    set corner [lindex $decks 0]
    set count [llength $after]

    # statistics
    set misses 0
    set summary "| figure | mean | sigma | worst | samples within [limit_text $offset_limit] | limit |\n|---|---|---|---|---|---|\n"
    foreach {label values limit row} [list "offset before trim (mV)" $before $offset_limit "" \
            "residual offset (mV)" $after $offset_limit offset "search time (ns)" $search $search_limit search_time] {
        set stats [stats $values $limit]
        set worst [fmt [dict get $stats worst]]
        if {$row ne "" && ![within [dict get $stats worst] $limit]} {
            set worst "**$worst** (miss)"
            incr misses
        }
        set inside "[dict get $stats inside] of $count"
        if {$row eq "search_time"} {
            set inside "not judged"
        }
        set judged [expr {$row eq "" ? "none (printed)" : [limit_text $limit]}]
        append summary "| $label | [fmt [dict get $stats mean]] | [fmt [dict get $stats sigma]] | $worst | $inside | $judged |\n"
    }

    set status [dict get $run status]
    set command [string map [list "[pwd]/" ""] [dict get $status command]]
    set text "# Offset mismatch at slow_cold\n\n"
    append text "The tables in this file are generated by `runs/report.tcl` from the run of `make mismatch`.\n\n"
    append text "The offset search trims the I output's differential offset at start-up. "
    append text "The cal bench was run at slow_cold ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C, "
    append text "[dict get $corner res] passives) over [llength $decks] fixed-seed mismatch samples, on commit $commit exported with `git archive` and built:\n\n"
    append text "    $command\n\n"
    if {[llength $voided] > 0} {
        if {[llength $voided] == 1} {
            append text "Sample $voided failed, and the samples table gives its first ngspice error. "
        } else {
            append text "Samples [words $voided] failed, and the samples table gives the first ngspice error of each. "
        }
        append text "The statistics leave out what failed, so they cover $count samples."
        if {[llength $unrecorded] > 0} {
            append text " A failed sample leaves the row with no value in signoff's values.csv, so the figures of the other samples are read from their own logs."
        }
        append text "\n\n"
    }
    append text "The run took [duration [dict get $status seconds]] (minutes:seconds) of wall time. "
    append text "The offsets are the cal bench's own figures, offset_before_mv before the search starts and offset_mv once it has ended. "
    append text "Sigma is the sample standard deviation (n - 1), and the worst value is the one farthest from zero, or the longest search. "
    append text "[netlist_sentence [list $run]] "
    append text "The limits are the specification's, from `signoff/rxfe.limits.toml`, and a figure in bold misses its limit.\n\n"
    append text "## Summary\n\n$summary\n"
    append text "## Samples\n\n$sample_table"
    write_file $output $text
    return [list $misses [llength $voided]]
}

# two-tone

# figures of a command bench's one run folder, and its netlists
proc report::read_command_run {base bench} {
    set status [read_status $base.status]
    if {[dict get $status status] != 0} {
        set lines [split [string trim [slurp $base.log]] \n]
        error "signoff sim exited [dict get $status status]: [lindex $lines 0]"
    }
    set folders [lsort [glob -nocomplain -type d $base/spec/$bench/*]]
    if {[llength $folders] != 1} {
        error "[llength $folders] run folders under $base/spec/$bench"
    }
    return [dict create status $status figures [read_log [lindex $folders 0]/command.log] \
        netlists [read_netlists $base/netlists]]
}

proc report::ghz {flo} {
    return [format %.1f [expr {$flo*1e-9}]]
}

# a two-tone intercept, in bold under the stretch row's limit
proc report::intercept {value} {
    variable stretch_iip3
    set text [format %.2f $value]
    if {$value < $stretch_iip3} {
        return "**$text**"
    }
    return $text
}

# the figures of one two-tone run, whose intercept must be the worse of its two sides
proc report::twotone_cells {figures context} {
    set cells {}
    foreach name {level_dbm gain_low_db gain_high_db tone_low_mv tone_high_mv product_low_uv product_high_uv iip3_low_dbm iip3_high_dbm iip3_dbm} {
        dict set cells $name [log_figure $figures $name 0 $context]
    }
    foreach name {tone_low_mv tone_high_mv product_low_uv product_high_uv} {
        if {[dict get $cells $name] <= 0} {
            error "$context: $name [dict get $cells $name] is not positive"
        }
    }
    set worse [expr {min([dict get $cells iip3_low_dbm], [dict get $cells iip3_high_dbm])}]
    if {abs($worse - [dict get $cells iip3_dbm]) > 0.011} {
        error "$context: iip3_dbm [dict get $cells iip3_dbm] is not the worse of its two sides"
    }
    return $cells
}

proc report::twotone {dir output corner_names flos} {
    variable limits
    variable stretch_iip3
    set limits [read_project_limits $dir/tree]
    set stretch_iip3 [dict get [limit_of iip3_stretch] min]
    set commit [commit $dir]
    set failures {}
    set all_runs {}
    set runs [dict create]
    set specs [dict create]
    set models [dict create]
    foreach corner $corner_names {
        foreach flo $flos {
            if {[catch {read_command_run $dir/$corner/$flo twotone} run]} {
                lappend failures [list $corner "twotone, LO [ghz $flo] GHz" $run]
                continue
            }
            dict set runs $corner $flo $run
            lappend all_runs $run
        }
        if {[catch {read_command_run $dir/$corner/spec twotone} run]} {
            lappend failures [list $corner "twotone, 1005 and 1006 MHz" $run]
        } else {
            dict set specs $corner $run
            lappend all_runs $run
        }
        if {[catch {read_command_run $dir/$corner/model model} run]} {
            lappend failures [list $corner model $run]
            continue
        }
        dict set models $corner $run
    }

    # slope table, for the corners that ran a second level
    set slope ""
    set falls [dict create]
    foreach corner $corner_names {
        set records {}
        foreach flo $flos {
            if {[dict exists $runs $corner $flo]} {
                lappend records $flo [dict get $runs $corner $flo figures] "LO [ghz $flo] GHz" [ghz $flo]
            }
        }
        if {[dict exists $specs $corner]} {
            lappend records spec [dict get $specs $corner figures] "1005 and 1006 MHz" "1.0, 1005 and 1006 MHz"
        }
        foreach {flo figures where label} $records {
            if {![dict exists $figures slope_low_db_per_db]} {
                continue
            }
            set context "twotone at $corner, $where"
            if {[catch {
                set level [log_figure $figures level_dbm 0 $context]
                set second [log_figure $figures level_second_dbm 0 $context]
                set low [log_figure $figures slope_low_db_per_db 0 $context]
                set high [log_figure $figures slope_high_db_per_db 0 $context]
                set stands [log_figure $figures iip3_stands 0 $context]
                set second_iip3 [log_figure $figures iip3_second_dbm 0 $context]
                if {$stands != ([expr {abs($low - 3) <= 0.5}] && [expr {abs($high - 3) <= 0.5}])} {
                    error "$context: iip3_stands $stands disagrees with the slopes $low and $high"
                }
            } message]} {
                lappend failures [list $corner "twotone, $where" $message]
                continue
            }
            append slope "| $corner | $label | [format %g $level] and [format %g $second] | [fmt $low] | [fmt $high] | [intercept $second_iip3] | [expr {$stands ? "yes" : "**no**"}] |\n"
            if {!$stands} {
                dict set falls $corner $flo 1
            }
        }
    }
    if {$slope ne ""} {
        set slope "| corner | LO (GHz) | levels (dBm) | lower product (dB/dB) | upper product (dB/dB) | IIP3 at the second level (dBm) | stands |\n|---|---|---|---|---|---|---|\n$slope"
    }

    # band table
    set band "| corner | LO (GHz) | gain at f1 (dB) | gain at f2 (dB) | lower product (uV) | upper product (uV) | IIP3, lower (dBm) | IIP3, upper (dBm) | IIP3 (dBm) |\n"
    append band "|---|---|---|---|---|---|---|---|---|\n"
    set values [dict create]
    foreach corner $corner_names {
        foreach flo $flos {
            set line "| $corner | [ghz $flo] |"
            if {![dict exists $runs $corner $flo]} {
                append band "$line no run | | | | | | |\n"
                continue
            }
            set context "twotone at $corner, LO [ghz $flo] GHz"
            if {[catch {twotone_cells [dict get $runs $corner $flo figures] $context} cells]} {
                set message $cells
                lappend failures [list $corner "twotone, LO [ghz $flo] GHz" $message]
                append band "$line no figure | | | | | | |\n"
                continue
            }
            dict set values $corner $flo $cells
            foreach name {gain_low_db gain_high_db} {
                append line " [fmt [dict get $cells $name]] |"
            }
            foreach name {product_low_uv product_high_uv} {
                append line " [fmt [dict get $cells $name]] |"
            }
            foreach name {iip3_low_dbm iip3_high_dbm iip3_dbm} {
                append line " [intercept [dict get $cells $name]]"
                if {$name eq "iip3_dbm" && [dict exists $falls $corner $flo]} {
                    append line ", does not stand"
                }
                append line " |"
            }
            append band "$line\n"
        }
    }

    # model beside the transistors at 1 GHz
    set model "| corner | model (dBm) | lower (dBm) | upper (dBm) | from the mean product (dBm) | worse side (dBm) | less model (dB) | worse side (dBm) | less model (dB) |\n"
    append model "|---|---|---|---|---|---|---|---|---|\n"
    set largest [dict create]
    foreach corner $corner_names {
        set line "| $corner |"
        if {![dict exists $models $corner]} {
            append model "$line no run | | | | | | | |\n"
            continue
        }
        if {[catch {log_figure [dict get $models $corner figures] iip3_dbm 0 "model at $corner"} model_iip3]} {
            lappend failures [list $corner model $model_iip3]
            append model "$line no figure | | | | | | | |\n"
            continue
        }
        append line " [intercept $model_iip3] |"
        set context "twotone at $corner, 1005 and 1006 MHz"
        if {![dict exists $specs $corner]} {
            append line " no run | | | | |"
        } elseif {[catch {twotone_cells [dict get $specs $corner figures] $context} cells]} {
            lappend failures [list $corner "twotone, 1005 and 1006 MHz" $cells]
            append line " no figure | | | | |"
        } else {
            # the intercept of the mean tone against the mean of the two products, as a memoryless channel with
            # that mean product would read; not the mean of the two sides' intercepts
            set mean [expr {[dict get $cells level_dbm] + 10*log10(1e3*([dict get $cells tone_low_mv] + [dict get $cells tone_high_mv])/([dict get $cells product_low_uv] + [dict get $cells product_high_uv]))}]
            set difference [expr {[dict get $cells iip3_dbm] - $model_iip3}]
            set stand [expr {[dict exists $falls $corner spec] ? ", does not stand" : ""}]
            append line " [intercept [dict get $cells iip3_low_dbm]] | [intercept [dict get $cells iip3_high_dbm]] | [intercept $mean] | [intercept [dict get $cells iip3_dbm]]$stand | [format %.2f $difference] |"
            if {![dict exists $largest spec] || abs($difference) > abs([lindex [dict get $largest spec] 1])} {
                dict set largest spec [list $corner $difference]
            }
        }
        if {![dict exists $values $corner 1e9]} {
            append line " no run | |"
        } else {
            set cells [dict get $values $corner 1e9]
            set difference [expr {[dict get $cells iip3_dbm] - $model_iip3}]
            append line " [intercept [dict get $cells iip3_dbm]] | [format %.2f $difference] |"
            if {![dict exists $largest band] || abs($difference) > abs([lindex [dict get $largest band] 1])} {
                dict set largest band [list $corner $difference]
            }
        }
        append model "$line\n"
    }

    # run times
    set total 0
    set times "| corner |"
    set rule "|---|"
    foreach flo $flos {
        append times " LO [ghz $flo] GHz |"
        append rule "---|"
    }
    append times " 1005 and 1006 MHz | model |\n$rule---|---|\n"
    foreach corner $corner_names {
        set line "| $corner |"
        foreach base [concat [lmap flo $flos {string cat $corner/$flo}] [list $corner/spec $corner/model]] {
            if {[catch {read_status $dir/$base.status} status]} {
                append line " no status |"
                continue
            }
            incr total [dict get $status seconds]
            append line " [duration [dict get $status seconds]] |"
        }
        append times "$line\n"
    }

    # document
    set text "# Two-tone on transistors\n\n"
    append text "The tables in this file are generated by `runs/report.tcl` from the runs of `make twotone` on commit $commit, "
    append text "exported with `git archive` and built. "
    append text "Each two-tone run (`benches/twotone.tcl`) drives the channel from 50 ohm with two tones of equal available power at LO + 22.5 and LO + 30 MHz, "
    append text "the offset DAC at 1000000, lets it settle for 200 ns and fits an offset, a ramp and every line above the products in one least-squares fit over the next 400 ns "
    append text "(the tones, IM2, the 40 MHz clock and its second harmonic, the lines where either moves a tone, and the tones' second-order lines). "
    append text "The third-order products lie at 15 MHz (2 f1 - f2) and 37.5 MHz (2 f2 - f1), off f2 - f1, off every harmonic of either IF tone and off every line where the clock moves a tone. "
    append text "Each side's IIP3 is the tone power plus half the ratio in dB of its own tone to its product at the output, and the worse side is the figure. "
    append text "At slow_cold, where the simulation's own floor shows first, each run reads a second tone level, and its figure stands only where both products move 3 dB per dB within 0.5 dB per dB between the two. "
    append text "[netlist_sentence $all_runs] "
    append text "The model's IIP3 comes from the model bench (`benches/model.tcl`) at each corner on the same commit, with the specification's tones at 1005 and 1006 MHz. "
    append text "The specification's iip3 rows are read on the model at 1 GHz, so the figures here are not judged; a figure in bold lies under the stretch row's [format %g $stretch_iip3] dBm.\n\n"
    set levels {}
    foreach run $all_runs {
        if {![catch {log_figure [dict get $run figures] level_dbm 0 "a two-tone run"} level] && $level ni $levels} {
            lappend levels $level
        }
    }
    append text "## IIP3 across the band\n\n"
    if {[llength $levels] == 1} {
        append text "Tones of [format %g [lindex $levels 0]] dBm each.\n\n"
    } elseif {[llength $levels] > 1} {
        append text "The runs disagree on the tone level ([words [lmap level $levels {format %g $level}]] dBm).\n\n"
        lappend failures [list all twotone "the runs disagree on the tone level"]
    }
    append text "$band\n"
    if {$slope ne ""} {
        append text "## Slope\n\n$slope\n"
    }
    append text "## Model beside the transistors at LO 1 GHz\n\n"
    append text "The model's tones are the specification's, 1005 and 1006 MHz. The transistors run at those tones over a 1 us window (columns three to six), "
    append text "and at LO + 22.5 and 30 MHz as in the band table (the last two columns). "
    append text "Every difference is the transistors' worse side less the model.\n\n$model\n"
    foreach {key words} {spec "At the specification's tones" band "At LO + 22.5 and 30 MHz"} {
        if {[dict exists $largest $key]} {
            lassign [dict get $largest $key] corner difference
            append text "$words the largest difference is [format %.2f $difference] dB, at $corner.\n"
        }
    }
    append text "\n"
    append text "## Runs that failed\n\n[failure_table {corner run} $failures]"
    append text "## Run times\n\nWall time of each single-threaded run (minutes:seconds), [duration $total] in all.\n\n$times"
    write_file $output $text
    set falling 0
    dict for {corner by_flo} $falls {
        incr falling [dict size $by_flo]
    }
    return [list [llength $failures] $falling]
}

proc report::main {arguments} {
    lassign $arguments mode dir output
    if {$mode eq "crossings" && [llength $arguments] == 5} {
        lassign [crossings $dir $output [lindex $arguments 3] [lindex $arguments 4]] misses failures
        puts "wrote $output: $misses figures miss their limits, $failures runs or figures failed"
        return [expr {$misses + $failures > 0}]
    } elseif {$mode eq "mismatch" && [llength $arguments] == 3} {
        lassign [mismatch $dir $output] misses voided
        puts "wrote $output: $misses figures miss their limits, $voided samples voided"
        return [expr {$misses + $voided > 0}]
    } elseif {$mode eq "twotone" && [llength $arguments] == 5} {
        lassign [twotone $dir $output [lindex $arguments 3] [lindex $arguments 4]] failures falling
        puts "wrote $output: $failures runs or figures failed, $falling figures do not stand on their slope"
        return [expr {$failures + $falling > 0}]
    }
    puts stderr "usage: report.tcl crossings DIR OUTPUT CROSSINGS BENCHES | mismatch DIR OUTPUT | twotone DIR OUTPUT CORNERS FLOS"
    return 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {report::main $argv} code]} {
        puts stderr "report.tcl: $code"
        exit 2
    }
    exit $code
}
