# rxfe model fit: figures from ngspice logs, the model's parameters and its intercept points

namespace eval modelfit {}

# the one value printed as "name = number" in a log
proc modelfit::figure {log name} {
    if {![file readable $log]} {
        error "no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "$log prints $name [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$log: $name = $value is not a number"
    }
    return $value
}

proc modelfit::positive {args} {
    foreach value $args {
        if {!([string is double -strict $value] && $value > 0)} {
            error "amplitude $value is not a positive number"
        }
    }
}

# source e.m.f. amplitude of an available power in dBm, 50 ohm
proc modelfit::emf {dbm} {
    return [expr {sqrt(8*50*1e-3*pow(10, $dbm/10.0))}]
}

# port resistance that gives the port amplitude from a 50 ohm source of this e.m.f.
proc modelfit::port_resistance {port emf} {
    positive $port $emf
    if {$port >= $emf} {
        error "port amplitude $port is not below the source e.m.f. $emf"
    }
    return [expr {50.0*$port/($emf - $port)}]
}

# Third-order term of y = x + c3 x^3 at the port, from the conversion gain of a small and a large run.
# A tone of amplitude a comes out as G (a + 3/4 c3 a^3), so the ratio r of the two runs' gains is
# (1 + 3/4 c3 aL^2)/(1 + 3/4 c3 aS^2).
proc modelfit::cubic {small_in small_out large_in large_out} {
    positive $small_in $small_out $large_in $large_out
    if {$large_in <= 2*$small_in} {
        error "large run ($large_in) is not well above the small run ($small_in)"
    }
    set ratio [expr {($large_out/$large_in)/($small_out/$small_in)}]
    return [expr {4.0*($ratio - 1)/(3*($large_in*$large_in - $ratio*$small_in*$small_in))}]
}

# gain at zero IF from the gain at fif through one pole
proc modelfit::dc_gain {gain fif fpole} {
    positive $gain $fif $fpole
    return [expr {$gain*sqrt(1 + pow($fif/$fpole, 2))}]
}

# Two-tone intercept from the tone power and the output amplitudes of both tones and both third-order
# products. The larger product and the smaller tone set the figure, so the worse side counts.
proc modelfit::iip3 {dbm tone_low tone_high product_low product_high} {
    positive $tone_low $tone_high $product_low $product_high
    set tone [expr {min($tone_low, $tone_high)}]
    set product [expr {max($product_low, $product_high)}]
    if {$product >= $tone} {
        error "third-order product $product is not below the tone $tone"
    }
    return [expr {$dbm + 10*log10($tone/$product)}]
}

# input power where the gain has fallen 1 dB from the first level's, linear between levels
proc modelfit::p1db {levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "p1db needs two or more levels, each with its gain"
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    set previous_level [lindex $levels 0]
    set previous_gain [lindex $gains 0]
    foreach level [lrange $levels 1 end] gain [lrange $gains 1 end] {
        if {$level <= $previous_level} {
            error "levels must rise: $previous_level then $level"
        }
        if {$gain <= $target} {
            return [expr {$previous_level + ($level - $previous_level)*($previous_gain - $target)/($previous_gain - $gain)}]
        }
        set previous_level $level
        set previous_gain $gain
    }
    error "gain never falls 1 dB up to [lindex $levels end] dBm"
}
