# rxfe IIP2 study: copies of the channel with one device offset, to find what makes the product

namespace eval iip2study {}

# one subcircuit of a netlist text, renamed, with line edits {pattern replacement ...}
proc iip2study::variant {text name newname edits} {
    if {![regexp -nocase -line -indices "^\\.subckt\\s+$name\\s.*\$" $text start]} {
        error "no subcircuit $name"
    }
    set from [lindex $start 0]
    if {![regexp -nocase -line -indices -start $from "^\\.ends.*\$" $text end]} {
        error "subcircuit $name has no end"
    }
    set block [string range $text $from [lindex $end 1]]
    regsub -nocase -line "^(\\.subckt\\s+)$name\\s" $block "\\1$newname " block
    regsub -nocase -line {^\.ends.*$} $block ".ends $newname" block
    foreach {pattern replacement} $edits {
        if {![regsub -all -line $pattern $block $replacement block]} {
            error "'$pattern' is not in $name"
        }
    }
    return $block\n
}

proc iip2study::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Copies of the channel and of the cells that an offset touches: gate offsets (volts) on the mixer switches,
# one transconductor gate or one TIA input of the I path. The gate offsets are one switch of the I mixer
# (switch_gate), its straight pair (lop_gate), the lop pair against the lon pair (mode_a) or the switches on
# ifp against those on ifn (mode_b) of the mixer that mixer names (0 for I, 1 for Q), and each LO phase's
# pair (phase_gates, {lo0 lo90 lo180 lo270}). Returns {channel file, extra netlist files}.
proc iip2study::shifted {offsets netlist channel work} {
    set cells [slurp $netlist]
    set top [slurp $channel]
    set extra {}
    set devices {XMSP XMSN XMXP XMXN}
    foreach instance {xmixi xmixq} {
        foreach device $devices {
            set gate($instance,$device) 0.0
        }
    }
    set instance [expr {[dict exists $offsets mixer] && [dict get $offsets mixer] == 1 ? "xmixq" : "xmixi"}]
    dict for {kind shift} $offsets {
        switch -- $kind {
            mixer {}
            switch_gate {
                set gate(xmixi,XMSP) [expr {$gate(xmixi,XMSP) + $shift}]
            }
            lop_gate {
                foreach device {XMSP XMSN} {
                    set gate(xmixi,$device) [expr {$gate(xmixi,$device) + $shift}]
                }
            }
            mode_a - mode_b {
                set signs [expr {$kind eq "mode_a" ? {1 1 -1 -1} : {1 -1 -1 1}}]
                foreach device $devices sign $signs {
                    set gate($instance,$device) [expr {$gate($instance,$device) + 0.5*$sign*$shift}]
                }
            }
            phase_gates {
                foreach {mixer lop lon} [list xmixi {*}[lindex $shift 0] [lindex $shift 2] \
                        xmixq [lindex $shift 1] [lindex $shift 3]] {
                    foreach device $devices phase {lop lop lon lon} {
                        set gate($mixer,$device) [expr {$gate($mixer,$device) + [set $phase]}]
                    }
                }
            }
            gm_gate {
                if {$shift != 0} {
                    append extra [variant $cells gm_core gm_core_shift [list {^(XRgp )vbn } "\\1vbn_shift " \
                        {^\.ends} "Vshift vbn_shift vbn dc $shift\n.ends"]]
                    append extra [variant $cells gm gm_shift [list { gm_core$} " gm_core_shift"]]
                    if {![regsub -nocase -line {^(xgmi .* )gm$} $top "\\1gm_shift" top]} {
                        error "the channel has no xgmi"
                    }
                }
            }
            tia_input {
                if {$shift != 0} {
                    append extra [variant $cells tia tia_shift [list {^(XAMP )inp } "\\1inp_shift " \
                        {^\.ends} "Vshift inp_shift inp dc $shift\n.ends"]]
                    if {![regsub -nocase -line {^(xtiai .* )tia$} $top "\\1tia_shift" top]} {
                        error "the channel has no xtiai"
                    }
                }
            }
            default {
                error "no offset kind $kind"
            }
        }
    }

    # one mixer copy whose switches each take a gate offset from a parameter
    set offset 0
    foreach instance {xmixi xmixq} {
        foreach device $devices {
            if {$gate($instance,$device) != 0} {
                set offset 1
            }
        }
    }
    if {$offset} {
        set edits [list {^(\.subckt mixer_gates .*)$} "\\1 params: dxmsp=0 dxmsn=0 dxmxp=0 dxmxn=0"]
        set sources {}
        foreach device $devices {
            set node [string tolower $device]_gate
            if {![regexp -line "^$device \\S+ (\\S+) " $cells -> driven]} {
                error "no switch $device in the mixer"
            }
            lappend edits "^($device \\S+ )$driven " "\\1$node "
            append sources "V$node $node $driven dc {d[string tolower $device]}\n"
        }
        lappend edits {^\.ends} "$sources.ends"
        append extra [variant $cells mixer mixer_gates $edits]
        foreach instance {xmixi xmixq} {
            set values {}
            foreach device $devices {
                append values " d[string tolower $device]=$gate($instance,$device)"
            }
            if {![regsub -nocase -line "^($instance .* )mixer\$" $top "\\1mixer_gates$values" top]} {
                error "the channel has no $instance"
            }
        }
    }

    set extra_file [file join $work shifted.spice]
    set channel_file [file join $work rxfe_shifted.spice]
    foreach {path text} [list $extra_file $extra $channel_file $top] {
        set out [open $path w]
        puts -nonewline $out $text
        close $out
    }
    return [list $channel_file [list $extra_file]]
}

