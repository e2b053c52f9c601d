#!/usr/bin/env tclsh
# Tests of runs/report.tcl on the run trees in tests/cases/report; run from the project root with make report-tests

source runs/report.tcl

set failed 0
set passed 0

proc check {name got expected {tolerance 0}} {
    if {[string is double -strict $expected] && [string is double -strict $got]} {
        set ok [expr {abs($got - $expected) <= $tolerance}]
    } else {
        set ok [expr {$got eq $expected}]
    }
    if {$ok} {
        incr ::passed
    } else {
        puts "FAIL $name: got '$got', expected '$expected'"
        incr ::failed
    }
}

proc must_fail {name script {pattern *}} {
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr ::passed
    } elseif {[info exists message]} {
        puts "FAIL $name: expected an error matching '$pattern', got '$message'"
        incr ::failed
    }
}

proc contains {name text part} {
    check $name [expr {[string first $part $text] >= 0}] 1
}

set scratch [file join [pwd] build report_test]
file delete -force $scratch
file mkdir $scratch

# a copy of a case tree, to damage
proc copy_case {name} {
    set target [file join $::scratch $name]
    file delete -force $target
    file copy tests/cases/report/[lindex [split $name _] 0] $target
    return $target
}

proc replace_line {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# worst value, unequal values in both orders
set both {min -12 max 12 unit mV}
set high {max 250 unit ns}
set low {min 20 unit dB}
set none {unit ""}
check "worst both sides, low first" [report::worst {-7 2} $both] -7
check "worst both sides, low last" [report::worst {2 -7} $both] -7
check "worst both sides, high first" [report::worst {7 -2} $both] 7
check "worst both sides, high last" [report::worst {-2 7} $both] 7
check "worst under max, ascending" [report::worst {180 190} $high] 190
check "worst under max, descending" [report::worst {190 180} $high] 190
check "worst under min, ascending" [report::worst {19.5 21} $low] 19.5
check "worst under min, descending" [report::worst {21 19.5} $low] 19.5
check "worst off centre band" [report::worst {2 9} {min 0 max 10 unit ""}] 9
check "worst off centre band, reversed" [report::worst {9 2} {min 0 max 10 unit ""}] 9
check "worst with no limit" [report::worst {3 -4} $none] -4
check "worst with no limit, reversed" [report::worst {-4 3} $none] -4

# limits, at and just past each edge
check "within at max" [report::within 12 $both] 1
check "past max" [report::within 12.001 $both] 0
check "past min" [report::within -12.001 $both] 0
check "within at lone min" [report::within 20 $low] 1
check "past lone min" [report::within 19.99 $low] 0
check "limit text, both" [report::limit_text $both] "-12 to 12 mV"
check "limit text, max" [report::limit_text $high] "at most 250 ns"
check "limit text, min" [report::limit_text $low] "at least 20 dB"
check "format keeps decimals" [report::fmt 19.996] 20.00
check "format small" [report::fmt -0.0047] -0.005

# limits file
set limits [report::read_limits tests/cases/report/mismatch/tree/signoff/rxfe.limits.toml]
check "limits rows" [lsort [dict keys $limits]] {nf offset s11 search_time}
check "limit with a comment" [dict get $limits offset max] 12.0
check "limit min" [dict get $limits offset min] -12.0
check "limit figure" [dict get $limits s11 figure] lna.s11_db

# the project's own rows join the locked ones; a row in both, or no configuration, fails
set limits [report::read_project_limits tests/cases/report/mismatch/tree]
check "project rows" [lsort [dict keys $limits]] {cmp_resolve nf offset s11 search_time}
check "project limit" [dict get $limits cmp_resolve max] 5.0
set tree [file join [copy_case mismatch_limits_twice] tree]
replace_line $tree/signoff/rxfe.toml {name = "cmp_resolve"} {name = "offset"}
must_fail "row in both files" {report::read_project_limits $tree} "*in the locked limits too*"
set tree [file join [copy_case mismatch_limits_no_config] tree]
file delete $tree/signoff/rxfe.toml
must_fail "no configuration" {report::read_project_limits $tree} "missing file*rxfe.toml"

# mismatch tree: after 3 -5 1 9, before -20 14 6 -8, search 170 180 175 190
set output [file join $scratch mismatch.md]
lassign [report::mismatch tests/cases/report/mismatch $output] misses voided
check "mismatch misses" $misses 0
check "mismatch voided" $voided 0
set stats [report::stats {3 -5 1 9} $both]
check "mean" [dict get $stats mean] 2.0 1e-9
check "sigma" [dict get $stats sigma] [expr {sqrt(100.0 / 3)}] 1e-9
check "worst" [dict get $stats worst] 9
check "inside" [dict get $stats inside] 4
set stats [report::stats {-20 14 6 -8} $both]
check "mean before" [dict get $stats mean] -2.0 1e-9
check "sigma before" [dict get $stats sigma] [expr {sqrt(680.0 / 3)}] 1e-9
check "worst before" [dict get $stats worst] -20
check "inside before" [dict get $stats inside] 2
check "one sample has no sigma" [dict get [report::stats {4} $both] sigma] ""
set text [report::slurp $output]
contains "summary after" $text "| residual offset (mV) | 2.00 | 5.77 | 9.00 | 4 of 4 | -12 to 12 mV |"
contains "summary before" $text "| offset before trim (mV) | -2.00 | 15.06 | -20.00 | 2 of 4 | none (printed) |"
contains "summary search" $text "| search time (ns) | 178.8 | 8.54 | 190.0 | not judged | at most 250 ns |"
contains "sample line" $text "| 10004 | -8.00 | 9.00 | 190.0 |"
contains "commit" $text "commit 8b6befb"
contains "schematic" $text "Every figure comes from the schematics, the LNA's included"
contains "generator" $text "generated by `runs/report.tcl` from the run of `make mismatch`"

# a residual offset past its limit is a miss, in bold
set tree [copy_case mismatch_miss]
replace_line $tree/cal/spec/cal/slow_cold_sample_10002/run.log "offset_mv = -5" "offset_mv = -12.5"
replace_line $tree/cal/spec/values.csv "sample 10002,-5," "sample 10002,-12.5,"
check "mismatch miss" [report::mismatch $tree $scratch/miss.md] {1 0}
contains "miss in bold" [report::slurp $scratch/miss.md] "| **-12.50** (miss) | 3 of 4 |"

# a sample that signoff voided is listed and left out of the statistics
set tree [copy_case mismatch_voided]
replace_line $tree/cal.status "status 0" "status 1"
replace_line $tree/cal.log "row offset, met on the schematic" "row offset, not measured: 1 of 4 runs gave no value"
replace_line $tree/cal/spec/values.csv "offset,slow_cold sample 10002,-5,mV,schematic\n" ""
replace_line $tree/cal/spec/cal/slow_cold_sample_10002/run.log "cmp_resolve_ns = 2.5" "Error: measure  tstart  when(WHEN) : out of interval\ncmp_resolve_ns = "
check "voided sample" [report::mismatch $tree $scratch/voided.md] {0 1}
set text [report::slurp $scratch/voided.md]
contains "voided line" $text "| 10002 | run failed: Error: measure  tstart  when(WHEN) : out of interval | | |"
contains "voided left out" $text "| residual offset (mV) | 4.33 | 4.16 | 9.00 | 3 of 3 |"

# the row left out of values.csv as a whole: clean samples are read from their logs
replace_line $tree/cal/spec/values.csv "offset,slow_cold sample 10001,3,mV,schematic\n" ""
check "row voided as a whole" [report::mismatch $tree $scratch/voided.md] {0 1}
contains "clean sample kept" [report::slurp $scratch/voided.md] "| 10001 | -20.00 | 3.00 | 170.0 |"

# a sample missing from values.csv with a clean log and no failed sample beside it
replace_line $tree/cal/spec/cal/slow_cold_sample_10002/run.log "Error: measure" "Note: measure"
check "unrecorded sample" [report::mismatch $tree $scratch/voided.md] {0 2}
contains "reason from values.csv" [report::slurp $scratch/voided.md] "| 10001 | run failed: no value in values.csv |"

# a failed run with every sample kept is unexplained
set tree [copy_case mismatch_unexplained]
replace_line $tree/cal.status "status 0" "status 1"
must_fail "unexplained exit" {report::mismatch $tree $scratch/x.md} "signoff sim exited 1*"

# missing and garbled inputs
set tree [copy_case mismatch_no_log]
file delete $tree/cal/spec/cal/slow_cold_sample_10003/run.log
must_fail "missing log" {report::mismatch $tree $scratch/x.md} "missing file*run.log"
set tree [copy_case mismatch_nan]
replace_line $tree/cal/spec/cal/slow_cold_sample_10001/run.log "offset_before_mv = -20" "offset_before_mv = nan"
must_fail "nan in a log" {report::mismatch $tree $scratch/x.md} "*not a number*"
set tree [copy_case mismatch_garbled_csv]
replace_line $tree/cal/spec/values.csv "sample 10001,3," "sample 10001,three,"
must_fail "word in values.csv" {report::mismatch $tree $scratch/x.md} "*not a number*"
set tree [copy_case mismatch_stale]
replace_line $tree/cal/spec/values.csv "sample 10004,9," "sample 10004,8,"
must_fail "values.csv unlike the log" {report::mismatch $tree $scratch/x.md} "*no log of cal printed*"
set tree [copy_case mismatch_no_figure]
replace_line $tree/cal/spec/cal/slow_cold_sample_10002/run.log "search_ns = 180" "search_ns = \$&search"
must_fail "unsubstituted echo" {report::mismatch $tree $scratch/x.md} "*not a number*"
set tree [copy_case mismatch_no_netlists]
file delete -force $tree/cal/netlists
must_fail "no netlists" {report::mismatch $tree $scratch/x.md} "no netlist in*"
set tree [copy_case mismatch_unknown_netlist]
file rename $tree/cal/netlists/gm.schematic.spice $tree/cal/netlists/gm.spice
must_fail "unknown netlist" {report::mismatch $tree $scratch/x.md} "*neither a schematic nor an extraction"
set tree [copy_case mismatch_no_commit]
file delete $tree/tree.commit
must_fail "no commit" {report::mismatch $tree $scratch/x.md} "missing file*tree.commit"
check "no document from a failed report" [file exists $scratch/x.md] 0

# crossings tree: lna met on s11 and over on nf, loop failed, startup never ran
set report::crossing_figures {
    {"LNA noise figure, highest" lna nf_db 0 {} nf}
    {"S11, highest" lna s11_db 0 {} s11}
    {"TIA input common mode (V)" loop tia_i_cm_v 0 {} ""}
}
set output [file join $scratch crossings.md]
lassign [report::crossings tests/cases/report/crossings $output hot {lna loop startup}] misses failures
check "crossing misses" $misses 1
check "crossing failures" $failures 2
set text [report::slurp $output]
contains "nf miss" $text "| lna | LNA noise figure, highest (dB) | at most 5 dB | **5.20** (miss) |"
contains "s11 met" $text "| lna | S11, highest (dB) | at most -7 dB | -9.25 |"
contains "loop no run" $text "| loop | TIA input common mode (V) | none | no run |"
contains "loop failure" $text "| hot | loop | signoff sim exited 1: SIGNOFF FAIL |"
contains "startup failure" $text "| hot | startup | missing file"
contains "crossing corner" $text "| hot | ff | 1.08 | 105 | wcs |"
contains "command pattern" $text "For lna and loop:\n\n    signoff sim runs/crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/CROSSING/BENCH\n"
contains "generator" $text "generated by `runs/report.tcl` from the runs of `make crossings`"
contains "extracted" $text "Every figure comes from the extracted layout of the LNA (Magic, capacitance only, with its identical unit fingers merged into instances with m) with the other blocks as schematics"

# netlists compared block by block, a bench without the LNA included
set with_lna {netlists {gm schematic lna extracted}}
set without_lna {netlists {gm schematic}}
contains "extracted with a bench that lacks the block" [report::netlist_sentence [list $with_lna $without_lna]] "extracted layout of the LNA (Magic, capacitance only, with its identical unit fingers merged into instances with m)"
contains "extracted, other order" [report::netlist_sentence [list $without_lna $with_lna]] "extracted layout of the LNA (Magic, capacitance only, with its identical unit fingers merged into instances with m)"
contains "schematic in one run, extracted in another" [report::netlist_sentence [list $with_lna {netlists {lna schematic}}]] "simulated LNA from the schematic in some runs"

# a run that exited 1 with a row that was neither met nor missed
set tree [copy_case crossings_unjudged]
replace_line $tree/hot/lna.log "row s11, met" "row s11, no figure"
lassign [report::crossings $tree $scratch/x.md hot lna] misses failures
check "unjudged row fails" $failures 1
contains "unjudged row named" [report::slurp $scratch/x.md] "| hot | lna | signoff sim exited 1: row s11, no figure"

# a run that exited 1 with no missed row
set tree [copy_case crossings_unexplained]
replace_line $tree/hot/lna.log "row nf, missed" "row nf, met"
lassign [report::crossings $tree $scratch/x.md hot lna] misses failures
check "unexplained exit fails" $failures 1

# two-tone tree: typical at 1 and 2 GHz, slow_cold at 1 and 2 GHz with a second level, the model at both
set twotone_corners {typical slow_cold}
set twotone_flos {1e9 2e9}
set output [file join $scratch twotone.md]
check "twotone result" [report::twotone tests/cases/report/twotone $output $twotone_corners $twotone_flos] {0 1}
set text [report::slurp $output]
contains "twotone generator" $text "generated by `runs/report.tcl` from the runs of `make twotone` on commit 0123456"
contains "twotone typical 1 GHz" $text "| typical | 1.0 | 25.80 | 25.42 | 88.90 | 52.10 | -3.63 | -1.50 | -3.63 |"
contains "twotone upper side worse, in bold" $text "| slow_cold | 2.0 | 22.90 | 22.60 | 100.0 | 210.0 | -3.40 | **-6.60** | **-6.60**, does not stand |"
contains "twotone slope stands" $text "| slow_cold | 1.0 | -35 and -29 | 3.02 | 2.95 | -5.10 | yes |"
contains "twotone slope at the specification's tones" $text "| slow_cold | 1.0, 1005 and 1006 MHz | -35 and -29 | 3.05 | 2.97 | -3.10 | yes |"
contains "twotone slope falls" $text "| slow_cold | 2.0 | -35 and -29 | 2.90 | 1.50 | **-6.20** | **no** |"
contains "twotone model typical" $text "| typical | -2.30 | -2.03 | -2.77 | -2.41 | -2.77 | -0.47 | -3.63 | -1.33 |"
contains "twotone model slow_cold" $text "| slow_cold | -2.70 | -2.50 | -3.30 | -3.12 | -3.30 | -0.60 | -5.00 | -2.30 |"
contains "twotone largest difference" $text "At LO + 22.5 and 30 MHz the largest difference is -2.30 dB, at slow_cold."
contains "twotone largest difference, specification's tones" $text "At the specification's tones the largest difference is -0.60 dB, at slow_cold."
contains "twotone extracted" $text "Every figure comes from the extracted layout of the LNA"
contains "twotone level" $text "Tones of -35 dBm each."

# the largest difference, the other way round
set tree [copy_case twotone_swapped]
replace_line $tree/typical/model/spec/model/typical/command.log "iip3_dbm = -2.30" "iip3_dbm = -0.30"
report::twotone $tree $scratch/x.md $twotone_corners $twotone_flos
contains "twotone largest difference, swapped" [report::slurp $scratch/x.md] "At LO + 22.5 and 30 MHz the largest difference is -3.33 dB, at typical."
contains "twotone largest difference, swapped, specification's tones" [report::slurp $scratch/x.md] "At the specification's tones the largest difference is -2.47 dB, at typical."

# the worse side must be the figure
set tree [copy_case twotone_side]
replace_line $tree/typical/1e9/spec/twotone/typical_flo_1e9/command.log "iip3_dbm = -3.63" "iip3_dbm = -1.50"
check "twotone figure not the worse side" [lindex [report::twotone $tree $scratch/x.md $twotone_corners $twotone_flos] 0] 1
contains "twotone side named" [report::slurp $scratch/x.md] "is not the worse of its two sides"

# a slope verdict that disagrees with its slopes
set tree [copy_case twotone_verdict]
replace_line $tree/slow_cold/2e9/spec/twotone/slow_cold_flo_2e9/command.log "iip3_stands = 0" "iip3_stands = 1"
check "twotone verdict against slopes" [report::twotone $tree $scratch/x.md $twotone_corners $twotone_flos] {1 0}

# a figure at the specification's tones that does not stand is marked beside the model
set tree [copy_case twotone_spec_falls]
replace_line $tree/slow_cold/spec/spec/twotone/slow_cold_flo_1e9_if_high_6e6/command.log "slope_low_db_per_db = 3.05" "slope_low_db_per_db = 1.60"
replace_line $tree/slow_cold/spec/spec/twotone/slow_cold_flo_1e9_if_high_6e6/command.log "iip3_stands = 1" "iip3_stands = 0"
check "twotone spec falls" [report::twotone $tree $scratch/x.md $twotone_corners $twotone_flos] {0 2}
contains "twotone spec falls marked" [report::slurp $scratch/x.md] "| slow_cold | -2.70 | -2.50 | -3.30 | -3.12 | -3.30, does not stand | -0.60 |"

# missing and garbled inputs
set tree [copy_case twotone_nan]
replace_line $tree/slow_cold/1e9/spec/twotone/slow_cold_flo_1e9/command.log "product_low_uv = 140.0" "product_low_uv = nan"
check "twotone nan" [lindex [report::twotone $tree $scratch/x.md $twotone_corners $twotone_flos] 0] 1
set tree [copy_case twotone_status]
file delete $tree/typical/2e9.status
check "twotone missing status" [lindex [report::twotone $tree $scratch/x.md $twotone_corners $twotone_flos] 0] 1
contains "twotone missing status named" [report::slurp $scratch/x.md] "| typical | twotone, LO 2.0 GHz | missing file"
set tree [copy_case twotone_exit]
replace_line $tree/slow_cold/model.status "status 0" "status 1"
check "twotone failed model" [lindex [report::twotone $tree $scratch/x.md $twotone_corners $twotone_flos] 0] 1
contains "twotone failed model named" [report::slurp $scratch/x.md] "| slow_cold | model | signoff sim exited 1"
set tree [copy_case twotone_spec]
file delete -force $tree/typical/spec
check "twotone missing run at the specification's tones" [lindex [report::twotone $tree $scratch/x.md $twotone_corners $twotone_flos] 0] 1
contains "twotone missing spec run named" [report::slurp $scratch/x.md] "| typical | twotone, 1005 and 1006 MHz | "
set tree [copy_case twotone_level]
replace_line $tree/typical/2e9/spec/twotone/typical_flo_2e9/command.log "level_dbm = -35" "level_dbm = -30"
check "twotone levels disagree" [lindex [report::twotone $tree $scratch/x.md $twotone_corners $twotone_flos] 0] 1
must_fail "twotone no commit" {
    set tree [copy_case twotone_commit]
    file delete $tree/tree.commit
    report::twotone $tree $scratch/x.md $twotone_corners $twotone_flos
} "missing file*tree.commit"

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
