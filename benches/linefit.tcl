# rxfe line fit: offset, ramp and chosen lines in one least-squares fit, and the intercept points from them

namespace eval linefit {}

# columns of a wrdata record written with wr_singlescale and wr_vecnames: a dict of name to list
proc linefit::read_record {path names} {
    if {![file readable $path]} {
        error "no record $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "$path holds no samples"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path has no column $name (header: $header)"
        }
        lappend columns $index
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path line $row has [llength $fields] fields where the header has [llength $header]"
        }
        foreach name $names index $columns {
            set value [lindex $fields $index]
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$path line $row: '$value' is not a number"
            }
            lappend column($name) $value
        }
    }
    set record {}
    foreach name $names {
        dict set record $name $column($name)
    }
    return $record
}

# every line holds a whole number of periods in the window, to 1e-6 of a period
proc linefit::whole_periods {window frequencies} {
    foreach frequency $frequencies {
        set periods [expr {$frequency*$window}]
        if {abs($periods - round($periods)) > 1e-6} {
            error "the [expr {$window*1e9}] ns window holds $periods periods of $frequency Hz"
        }
    }
}

# Solves the count x count system in the arrays matrix(row,column) and vector(row) of the caller, which it
# overwrites, by Gaussian elimination with partial pivoting. A pivot under floor means that the system is
# singular, and fails with the message. Returns the solution as a list.
proc linefit::solve {matrix_name vector_name count floor message} {
    upvar 1 $matrix_name matrix $vector_name vector
    for {set pivot 0} {$pivot < $count} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $count} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < $floor} {
            error "$message (term $pivot)"
        }
        if {$best != $pivot} {
            for {set column 0} {$column < $count} {incr column} {
                set swap $matrix($pivot,$column)
                set matrix($pivot,$column) $matrix($best,$column)
                set matrix($best,$column) $swap
            }
            set swap $vector($pivot)
            set vector($pivot) $vector($best)
            set vector($best) $swap
        }
        for {set row [expr {$pivot + 1}]} {$row < $count} {incr row} {
            set factor [expr {$matrix($row,$pivot)/$matrix($pivot,$pivot)}]
            for {set column $pivot} {$column < $count} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor*$matrix($pivot,$column)}]
            }
            set vector($row) [expr {$vector($row) - $factor*$vector($pivot)}]
        }
    }
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum $vector($row)
        for {set column [expr {$row + 1}]} {$column < $count} {incr column} {
            set sum [expr {$sum - $matrix($row,$column)*$solution($column)}]
        }
        set solution($row) [expr {$sum/$matrix($row,$row)}]
    }
    set result {}
    for {set row 0} {$row < $count} {incr row} {
        lappend result $solution($row)
    }
    return $result
}

# Least-squares fit of x(t) = offset + ramp (t - tmid) + sum (a cos 2 pi f t + b sin 2 pi f t) over the record.
# Returns a dict with offset, ramp (per second), and amplitude and phase (radians) lists in the order of the
# frequencies, and the rms residual.
proc linefit::fit {times values frequencies} {
    set points [llength $times]
    if {$points != [llength $values]} {
        error "$points times but [llength $values] values"
    }
    set columns [expr {2 + 2*[llength $frequencies]}]
    if {$points < 2*$columns} {
        error "$points points are too few for $columns terms"
    }
    foreach frequency $frequencies {
        if {!([string is double -strict $frequency] && $frequency > 0)} {
            error "line frequency $frequency is not a positive number"
        }
    }
    if {[llength [lsort -unique -real $frequencies]] != [llength $frequencies]} {
        error "a line is listed twice in $frequencies"
    }
    set start [lindex $times 0]
    set stop [lindex $times end]
    if {$stop <= $start} {
        error "the record does not move forward in time"
    }
    set middle [expr {0.5*($start + $stop)}]
    set half [expr {0.5*($stop - $start)}]

    # normal equations, the ramp scaled to one at the window's ends
    for {set row 0} {$row < $columns} {incr row} {
        set vector($row) 0.0
        for {set column 0} {$column < $columns} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    set pi2 [expr {2*acos(-1)}]
    foreach time $times value $values {
        set basis [list 1.0 [expr {($time - $middle)/$half}]]
        foreach frequency $frequencies {
            set angle [expr {$pi2*$frequency*$time}]
            lappend basis [expr {cos($angle)}] [expr {sin($angle)}]
        }
        for {set row 0} {$row < $columns} {incr row} {
            set term [lindex $basis $row]
            set vector($row) [expr {$vector($row) + $term*$value}]
            for {set column $row} {$column < $columns} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + $term*[lindex $basis $column]}]
            }
        }
    }
    for {set row 1} {$row < $columns} {incr row} {
        for {set column 0} {$column < $row} {incr column} {
            set matrix($row,$column) $matrix($column,$row)
        }
    }

    set index 0
    foreach value [solve matrix vector $columns [expr {1e-12*$points}] "the terms are not independent over this record"] {
        set solution($index) $value
        incr index
    }

    # residual
    set squares 0.0
    foreach time $times value $values {
        set model [expr {$solution(0) + $solution(1)*($time - $middle)/$half}]
        set index 2
        foreach frequency $frequencies {
            set angle [expr {$pi2*$frequency*$time}]
            set model [expr {$model + $solution($index)*cos($angle) + $solution([expr {$index + 1}])*sin($angle)}]
            incr index 2
        }
        set squares [expr {$squares + ($value - $model)**2}]
    }

    set amplitudes {}
    set phases {}
    for {set index 2} {$index < $columns} {incr index 2} {
        set cosine $solution($index)
        set sine $solution([expr {$index + 1}])
        lappend amplitudes [expr {hypot($cosine, $sine)}]
        lappend phases [expr {atan2(-$sine, $cosine)}]
    }
    return [dict create offset $solution(0) ramp [expr {$solution(1)/$half}] amplitudes $amplitudes \
        phases $phases residual [expr {sqrt($squares/$points)}]]
}

# The same fit on a uniform grid whose window holds whole periods of every line, which can then take many
# lines: each line is then orthogonal to the offset and to every other line, so only the ramp is solved
# for against them (a Schur complement), and the cost grows with points times lines.
proc linefit::fit_whole {times values frequencies} {
    set points [llength $times]
    if {$points != [llength $values]} {
        error "$points times but [llength $values] values"
    }
    if {$points < 4 + 4*[llength $frequencies]} {
        error "$points points are too few for [llength $frequencies] lines"
    }
    if {[llength [lsort -unique -real $frequencies]] != [llength $frequencies]} {
        error "a line is listed twice in $frequencies"
    }
    set start [lindex $times 0]
    set step [expr {([lindex $times end] - $start)/($points - 1)}]
    if {!($step > 0)} {
        error "the record does not move forward in time"
    }
    set index 0
    foreach time $times {
        if {abs($time - ($start + $index*$step)) > 1e-6*$step} {
            error "point $index at $time s is off the uniform grid"
        }
        incr index
    }
    set window [expr {$points*$step}]
    foreach frequency $frequencies {
        if {!([string is double -strict $frequency] && $frequency > 0)} {
            error "line frequency $frequency is not a positive number"
        }
        if {$frequency*$step >= 0.5} {
            error "line $frequency Hz is above half the sampling rate"
        }
    }
    whole_periods $window $frequencies

    # the ramp, scaled to one at the window's ends, and its and the record's projections on each line
    set middle [expr {$start + 0.5*($points - 1)*$step}]
    set half [expr {0.5*($points - 1)*$step}]
    set pi2 [expr {2*acos(-1)}]
    set sum_x 0.0
    set sum_u 0.0
    set sum_xu 0.0
    set sum_uu 0.0
    foreach time $times value $values {
        set ramp [expr {($time - $middle)/$half}]
        set sum_x [expr {$sum_x + $value}]
        set sum_u [expr {$sum_u + $ramp}]
        set sum_xu [expr {$sum_xu + $value*$ramp}]
        set sum_uu [expr {$sum_uu + $ramp*$ramp}]
    }
    set x_proj [list [expr {$sum_x/$points}]]
    set u_proj [list [expr {$sum_u/$points}]]
    set xu [expr {$sum_xu - $sum_x*$sum_u/$points}]
    set uu [expr {$sum_uu - $sum_u*$sum_u/$points}]
    foreach frequency $frequencies {
        set xc 0.0
        set xs 0.0
        set uc 0.0
        set us 0.0
        foreach time $times value $values {
            set angle [expr {$pi2*$frequency*$time}]
            set cosine [expr {cos($angle)}]
            set sine [expr {sin($angle)}]
            set ramp [expr {($time - $middle)/$half}]
            set xc [expr {$xc + $value*$cosine}]
            set xs [expr {$xs + $value*$sine}]
            set uc [expr {$uc + $ramp*$cosine}]
            set us [expr {$us + $ramp*$sine}]
        }
        lappend x_proj [expr {2*$xc/$points}] [expr {2*$xs/$points}]
        lappend u_proj [expr {2*$uc/$points}] [expr {2*$us/$points}]
        set xu [expr {$xu - ($xc*$uc + $xs*$us)*2/$points}]
        set uu [expr {$uu - ($uc*$uc + $us*$us)*2/$points}]
    }
    if {$uu < 1e-9*$points} {
        error "the ramp is spanned by the lines over this record"
    }
    set ramp_coefficient [expr {$xu/$uu}]
    set solution {}
    foreach x $x_proj u $u_proj {
        lappend solution [expr {$x - $ramp_coefficient*$u}]
    }

    # residual
    set squares 0.0
    foreach time $times value $values {
        set model [expr {[lindex $solution 0] + $ramp_coefficient*($time - $middle)/$half}]
        set index 1
        foreach frequency $frequencies {
            set angle [expr {$pi2*$frequency*$time}]
            set model [expr {$model + [lindex $solution $index]*cos($angle) + [lindex $solution $index+1]*sin($angle)}]
            incr index 2
        }
        set squares [expr {$squares + ($value - $model)**2}]
    }

    set amplitudes {}
    set phases {}
    foreach {cosine sine} [lrange $solution 1 end] {
        lappend amplitudes [expr {hypot($cosine, $sine)}]
        lappend phases [expr {atan2(-$sine, $cosine)}]
    }
    return [dict create offset [lindex $solution 0] ramp [expr {$ramp_coefficient/$half}] amplitudes $amplitudes \
        phases $phases residual [expr {sqrt($squares/$points)}]]
}

# amplitude of one line from a fit over the given lines
proc linefit::amplitude {result frequencies frequency} {
    foreach line $frequencies amplitude [dict get $result amplitudes] {
        if {abs($line - $frequency) <= 1e-9*$frequency} {
            return $amplitude
        }
    }
    error "$frequency Hz is not among the fitted lines $frequencies"
}

proc linefit::positive {args} {
    foreach value $args {
        if {!([string is double -strict $value] && $value > 0)} {
            error "amplitude $value is not a positive number"
        }
    }
}

# Two-tone intercept of each side, referred to the available power of one tone (dBm): the lower product
# (2 f1 - f2) against the tone at f1, the upper (2 f2 - f1) against f2. Returns {low high worst side}.
proc linefit::iip3 {dbm tone_low tone_high product_low product_high} {
    positive $tone_low $tone_high $product_low $product_high
    if {$product_low >= $tone_low || $product_high >= $tone_high} {
        error "a third-order product is not below its tone"
    }
    set low [expr {$dbm + 10*log10($tone_low/$product_low)}]
    set high [expr {$dbm + 10*log10($tone_high/$product_high)}]
    if {$low <= $high} {
        return [list $low $high $low low]
    }
    return [list $low $high $high high]
}

# dB of product per dB of tone between two tone levels (dBm), from the product amplitudes at each
proc linefit::slope {level_a product_a level_b product_b} {
    positive $product_a $product_b
    if {abs($level_a - $level_b) < 1} {
        error "the levels $level_a and $level_b dBm are less than 1 dB apart"
    }
    return [expr {20*log10($product_a/$product_b)/($level_a - $level_b)}]
}

# a product's figure stands only where it moves order dB per dB within the tolerance
proc linefit::stands {slope order tolerance} {
    return [expr {abs($slope - $order) <= $tolerance}]
}
