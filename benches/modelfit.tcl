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

# Third- and fifth-order terms of y = x + c3 x^3 + c5 x^5 at the port, from a small run and two large runs.
# A tone of amplitude a comes out as G a (1 + p a^2 + q a^4), with p = 3/4 c3 and q = 5/8 c5, so each large
# run's gain ratio r to the small run gives p (a^2 - r a0^2) + q (a^4 - r a0^4) = r - 1.
proc modelfit::odd_terms {small_in small_out first_in first_out second_in second_out} {
    positive $small_in $small_out $first_in $first_out $second_in $second_out
    if {$first_in <= 2*$small_in} {
        error "first large run ($first_in) is not well above the small run ($small_in)"
    }
    if {$second_in <= 1.1*$first_in} {
        error "second large run ($second_in) is not well above the first ($first_in)"
    }
    set rows {}
    foreach {input output} [list $first_in $first_out $second_in $second_out] {
        set ratio [expr {($output/$input)/($small_out/$small_in)}]
        lappend rows [list [expr {$input**2 - $ratio*$small_in**2}] [expr {$input**4 - $ratio*$small_in**4}] \
            [expr {$ratio - 1}]]
    }
    lassign [lindex $rows 0] a11 a12 b1
    lassign [lindex $rows 1] a21 a22 b2
    set determinant [expr {$a11*$a22 - $a12*$a21}]
    if {$determinant == 0} {
        error "the two large runs do not separate the third and fifth orders"
    }
    set p [expr {($b1*$a22 - $a12*$b2)/$determinant}]
    set q [expr {($a11*$b2 - $b1*$a21)/$determinant}]
    return [list [expr {4.0*$p/3}] [expr {8.0*$q/5}]]
}

# port amplitude of an available power in dBm, from a 50 ohm source into rin
proc modelfit::port_amplitude {dbm rin} {
    positive $rin
    return [expr {[emf $dbm]*$rin/(50.0 + $rin)}]
}

# With two tones of amplitude a each, the third-order product is 3/4 c3 a^3 and the fifth-order term adds
# 25/8 c5 a^5 to it. This is the size of that addition in dB.
proc modelfit::fifth_share_db {c3 c5 amplitude} {
    if {![string is double -strict $c3] || $c3 == 0} {
        error "no third-order term ($c3)"
    }
    set share [expr {1 + 25.0*$c5*$amplitude**2/(6.0*$c3)}]
    if {$share <= 0} {
        error "the fifth-order term outweighs the third at $amplitude V"
    }
    return [expr {20*log10($share)}]
}

# highest of the levels (dBm) at which the fifth-order term moves the two-tone product by less than limit_db
proc modelfit::twotone_level {c3 c5 rin levels limit_db} {
    foreach level [lsort -real -decreasing $levels] {
        set amplitude [port_amplitude $level $rin]
        if {$amplitude*$amplitude*abs($c5) < 6.0*abs($c3)/25 && abs([fifth_share_db $c3 $c5 $amplitude]) < $limit_db} {
            return $level
        }
    }
    error "the fifth-order term moves the product by $limit_db dB or more at every level in $levels"
}

# Two-tone intercept that the polynomial itself gives at this tone level. With two tones of amplitude a, each
# tone comes out as a (1 + 9/4 c3 a^2 + 25/4 c5 a^4) and each third-order product as 3/4 c3 a^3 + 25/8 c5 a^5.
proc modelfit::iip3_formula {dbm c3 c5 rin} {
    set amplitude [port_amplitude $dbm $rin]
    set tone [expr {abs(1 + 2.25*$c3*$amplitude**2 + 6.25*$c5*$amplitude**4)}]
    set product [expr {abs(0.75*$c3*$amplitude**2 + 3.125*$c5*$amplitude**4)}]
    if {$product == 0} {
        error "no third- or fifth-order term"
    }
    return [expr {$dbm + 10*log10($tone/$product)}]
}
