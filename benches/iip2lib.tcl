# rxfe IIP2: the intercept from a two-tone record and the trim code that nulls the product

source [file join [file dirname [info script]] linefit.tcl]

namespace eval iip2 {}

proc iip2::positive {args} {
    foreach value $args {
        if {!([string is double -strict $value] && $value > 0 && $value < 1e300)} {
            error "'$value' is not a positive number"
        }
    }
}

# Second-order intercept referred to the available power of one tone (dBm): the product at the output,
# brought back to the port with the channel's gain at the product's IF, against the tone at the port.
# IIP2 = 2 Pin - Pim2,in with Pim2,in = Pin + 20 log(product / (gain port)).
proc iip2::intercept {dbm port gain product} {
    if {![string is double -strict $dbm]} {
        error "tone level '$dbm' is not a number"
    }
    positive $port $gain $product
    return [expr {$dbm + 20*log10($gain*$port/$product)}]
}

# A product as a phasor {real imaginary} from a line's amplitude and phase (x = a cos(w t + phase))
proc iip2::phasor {amplitude phase} {
    if {![string is double -strict $amplitude] || $amplitude < 0 || ![string is double -strict $phase]} {
        error "'$amplitude' at '$phase' is not a line"
    }
    return [list [expr {$amplitude*cos($phase)}] [expr {$amplitude*sin($phase)}]]
}

# Both products move linearly with every trim code, so a record at no trim and one with each code stepped
# give every code set's products. Products are phasors {real imaginary} of the I and Q outputs, each divided
# by that output's gain so that they compare as input-referred. base is the record at no trim, steps one
# record for each code, sizes the step of each code and ranges its {low high}. The least-squares null is
# taken first, clamped to the ranges, and every code set within three steps of it is then predicted.
# Returns the codes followed by {predicted_i predicted_q}: the set whose worse predicted product is smallest,
# and of sets that tie there, the one whose other product is smallest.
proc iip2::codes {base steps sizes ranges} {
    set count [llength $steps]
    if {$count == 0 || [llength $sizes] != $count || [llength $ranges] != $count} {
        error "each code needs one step record, one step size and one range"
    }
    foreach size $sizes range $ranges {
        if {![string is integer -strict $size] || $size == 0} {
            error "step '$size' is not a whole number of codes"
        }
        if {[llength $range] != 2 || ![string is integer -strict [lindex $range 0]]
                || ![string is integer -strict [lindex $range 1]] || [lindex $range 0] > [lindex $range 1]} {
            error "'$range' is not a code range"
        }
    }
    set vectors {}
    foreach record [concat [list $base] $steps] {
        if {[llength $record] != 2} {
            error "'$record' is not a pair of products"
        }
        set vector {}
        foreach product $record {
            if {[llength $product] != 2 || ![string is double -strict [lindex $product 0]] \
                    || ![string is double -strict [lindex $product 1]]} {
                error "'$product' is not a phasor"
            }
            lappend vector {*}$product
        }
        lappend vectors $vector
    }
    set origin [lindex $vectors 0]
    set slopes {}
    foreach vector [lrange $vectors 1 end] size $sizes {
        set slope {}
        foreach value $vector zero $origin {
            lappend slope [expr {($value - $zero)/double($size)}]
        }
        lappend slopes $slope
    }

    # least-squares null from the normal equations
    for {set row 0} {$row < $count} {incr row} {
        set right($row) 0.0
        foreach a [lindex $slopes $row] b $origin {
            set right($row) [expr {$right($row) - $a*$b}]
        }
        for {set column 0} {$column < $count} {incr column} {
            set sum 0.0
            foreach a [lindex $slopes $row] b [lindex $slopes $column] {
                set sum [expr {$sum + $a*$b}]
            }
            set matrix($row,$column) $sum
        }
    }
    set index 0
    foreach value [linefit::solve matrix right $count [expr {1e-12*max(1e-300, abs($matrix(0,0)))}] \
            "the codes do not move the products independently"] {
        set null($index) $value
        incr index
    }

    # every code set within three steps of the clamped null
    set candidates {{}}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $ranges $index] low high
        set centre [expr {max($low, min($high, round($null($index))))}]
        set next {}
        foreach partial $candidates {
            for {set code [expr {max($low, $centre - 3)}]} {$code <= min($high, $centre + 3)} {incr code} {
                lappend next [concat $partial $code]
            }
        }
        set candidates $next
    }
    set best {}
    foreach codes $candidates {
        set vector $origin
        foreach code $codes slope $slopes {
            set moved {}
            foreach value $vector a $slope {
                lappend moved [expr {$value + $code*$a}]
            }
            set vector $moved
        }
        lassign $vector real_i imag_i real_q imag_q
        set size_i [expr {hypot($real_i, $imag_i)}]
        set size_q [expr {hypot($real_q, $imag_q)}]
        set worst [expr {max($size_i, $size_q)}]
        set squares [expr {$size_i*$size_i + $size_q*$size_q}]
        if {$best eq {}} {
            set better 1
        } else {
            lassign $best best_worst best_squares
            set tolerance [expr {1e-9*$best_worst}]
            set better [expr {$worst < $best_worst - $tolerance
                || ($worst <= $best_worst + $tolerance && $squares < $best_squares)}]
        }
        if {$better} {
            set best [list $worst $squares {*}$codes $size_i $size_q]
        }
    }
    return [lrange $best 2 end]
}
