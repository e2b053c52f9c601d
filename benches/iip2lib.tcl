# rxfe IIP2: the intercept from a two-tone record and the trim code that nulls the product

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

# Both products move linearly with both trim codes, so a record at codes {0 0} and one with each code
# stepped give their slopes, and every code pair can be predicted. Products are phasors {real imaginary}
# of the I and Q outputs, each divided by that output's gain so that they compare as input-referred.
# Returns {code_i code_q predicted_i predicted_q}: the pair whose worse predicted product is smallest, and
# of pairs that tie there, the one whose other product is smallest.
proc iip2::codes {base step_i step_q step low high} {
    foreach code [list $step $low $high] {
        if {![string is integer -strict $code]} {
            error "code '$code' is not an integer"
        }
    }
    if {$step == 0 || $low > $high} {
        error "a step of $step or a code range of $low..$high can't be searched"
    }
    foreach record [list $base $step_i $step_q] {
        if {[llength $record] != 2} {
            error "'$record' is not a pair of products"
        }
        foreach product $record {
            if {[llength $product] != 2 || ![string is double -strict [lindex $product 0]] \
                    || ![string is double -strict [lindex $product 1]]} {
                error "'$product' is not a phasor"
            }
        }
    }
    foreach side {0 1} {
        lassign [lindex $base $side] real imag
        set base_real($side) $real
        set base_imag($side) $imag
        foreach trim {i q} record [list $step_i $step_q] {
            lassign [lindex $record $side] real imag
            set slope_real($side,$trim) [expr {($real - $base_real($side))/double($step)}]
            set slope_imag($side,$trim) [expr {($imag - $base_imag($side))/double($step)}]
        }
    }
    set best {}
    for {set code_i $low} {$code_i <= $high} {incr code_i} {
        for {set code_q $low} {$code_q <= $high} {incr code_q} {
            set worst 0.0
            set squares 0.0
            set predicted {}
            foreach side {0 1} {
                set real [expr {$base_real($side) + $code_i*$slope_real($side,i) + $code_q*$slope_real($side,q)}]
                set imag [expr {$base_imag($side) + $code_i*$slope_imag($side,i) + $code_q*$slope_imag($side,q)}]
                set size [expr {hypot($real, $imag)}]
                lappend predicted $size
                set worst [expr {max($worst, $size)}]
                set squares [expr {$squares + $size*$size}]
            }
            if {$best eq {}} {
                set better 1
            } else {
                lassign $best best_worst best_squares
                set tolerance [expr {1e-9*$best_worst}]
                set better [expr {$worst < $best_worst - $tolerance
                    || ($worst <= $best_worst + $tolerance && $squares < $best_squares)}]
            }
            if {$better} {
                set best [list $worst $squares $code_i $code_q {*}$predicted]
            }
        }
    }
    return [lrange $best 2 end]
}
