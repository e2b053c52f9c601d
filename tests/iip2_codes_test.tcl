#!/usr/bin/env tclsh
# Tests of the trim-code collection (runs/iip2_codes.tcl) on search logs with known contents. Run from the
# project root.

source runs/iip2_codes.tcl
source tests/checks.tcl

set cases tests/cases/iip2_codes
set out [file join [pwd] build tests iip2_codes]
file mkdir $out

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# good: the nominal run first, then the samples in number order, 10 after 2
iip2codes::main $cases/good.commit $out/codes.txt $out/record.md $cases/good $cases/nominal
set rows {}
foreach line [split [read_file $out/codes.txt] \n] {
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend rows $line
    }
}
same codes_rows $rows {{nominal 0 0} {1 5 -12} {2 -3 31} {10 -32 7}}
check codes_commit [string match "*commit 0123456*" [read_file $out/codes.txt]] "the codes do not name their commit"
check codes_generator [string match "*make iip2-search*" [read_file $out/codes.txt]] "the codes do not name their generator"
set record [read_file $out/record.md]
check record_row [string match "*| 1, 27 C | 5, -12 | 55.5, 55.5 | 46.4, 61.3 |*" $record] "sample 1 at 27 C is not in the record"
check record_slope [string match "*moves 2.01 dB per dB*on I and 1.98 on Q*" $record] "the slope is not in the record"

# the committed-codes reader of the bench takes what the collection wrote
source benches/iip2study.tcl
set script [read_file benches/iip2.tcl]
regexp {proc committed \{path key\} \{.*?\n\}\n} $script definition
eval $definition
same committed_seed [committed $out/codes.txt 2] {-3 31}
same committed_nominal [committed $out/codes.txt nominal] {0 0}
fails committed_absent {committed $out/codes.txt 4}
fails committed_no_file {committed $out/absent.txt 1}

# bad runs fail
foreach name {twice range fraction garbled noslope nofirst empty absent} {
    fails runs_$name {iip2codes::main $cases/good.commit $out/codes.txt $out/record.md $cases/$name}
}
fails runs_nominal_twice {iip2codes::main $cases/good.commit $out/codes.txt $out/record.md $cases/good $cases/nominal $cases/nominal}
fails commit_garbled {iip2codes::main $cases/garbled.commit $out/codes.txt $out/record.md $cases/good $cases/nominal}

finish "iip2 codes"
