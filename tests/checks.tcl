# Checks shared by the Tcl tests: each counts, prints ok or FAIL, and the last call reports the count.

set failed 0
set count 0

proc near {name got expected tolerance} {
    global failed count
    incr count
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance} {
        puts "FAIL $name: $got, expected $expected"
        incr failed
    } else {
        puts "ok   $name: $got"
    }
}

proc check {name condition detail} {
    global failed count
    incr count
    if {$condition} {
        puts "ok   $name"
    } else {
        puts "FAIL $name: $detail"
        incr failed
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


proc same {name got expected} {
    check $name [expr {$got eq $expected}] "got '$got', expected '$expected'"
}

proc finish {what} {
    global failed count
    puts "$what: [expr {$count - $failed}] of $count passed"
    exit [expr {$failed > 0}]
}
