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

# Copies of the channel and of the cells that an offset touches, each offset (volts) on one device of
# the I path: the gate of one mixer switch or of its straight pair, one transconductor gate and one TIA
# input.
# Returns {channel file, extra netlist files}.
proc iip2study::shifted {offsets netlist channel work} {
    set cells [slurp $netlist]
    set top [slurp $channel]
    set extra {}
    dict for {kind shift} $offsets {
        if {$shift == 0} {
            continue
        }
        switch -- $kind {
            switch_gate {
                append extra [variant $cells mixer mixer_shift [list {^(XMSP \S+ )lop } "\\1lop_shift " \
                    {^\.ends} "Vshift lop_shift lop dc $shift\n.ends"]]
                set edits [list {^(xmixi .* )mixer$} mixer_shift]
            }
            lop_gate {
                append extra [variant $cells mixer mixer_shift [list {^(XMSP \S+ )lop } "\\1lop_shift " \
                    {^(XMSN \S+ )lop } "\\1lop_shift " {^\.ends} "Vshift lop_shift lop dc $shift\n.ends"]]
                set edits [list {^(xmixi .* )mixer$} mixer_shift]
            }
            mode_a - mode_b {
                # mode_a: the lop pair up by half the offset and the lon pair down; mode_b: the two
                # switches on ifp up and the two on ifn down
                set half [expr {0.5*$shift}]
                set signs [expr {$kind eq "mode_a" ? {1 1 -1 -1} : {1 -1 -1 1}}]
                set edits {}
                set sources {}
                foreach device {XMSP XMSN XMXP XMXN} sign $signs phase {lop lop lon lon} {
                    set node [string tolower $device]_gate
                    lappend edits "^($device \\S+ )$phase " "\\1$node "
                    append sources "V$node $node $phase dc [expr {$sign*$half}]\n"
                }
                lappend edits {^\.ends} "$sources.ends"
                set instance [expr {[dict exists $offsets mixer] && [dict get $offsets mixer] == 1 ? "xmixq" : "xmixi"}]
                append extra [variant $cells mixer mixer_$kind $edits]
                set edits [list "^($instance .* )mixer\$" mixer_$kind]
            }
            mixer {
                continue
            }
            phase_gates {
                # gate offsets of each LO phase's pair of switches, {lo0 lo90 lo180 lo270}
                lassign $shift gate0 gate90 gate180 gate270
                append extra [variant $cells mixer mixer_phase [list {^(\.subckt mixer_phase .*)$} "\\1 params: dlop=0 dlon=0" \
                    {^(XMS[PN] \S+ )lop } "\\1lop_shift " {^(XMX[PN] \S+ )lon } "\\1lon_shift " \
                    {^\.ends} "Vlop lop_shift lop dc {dlop}\nVlon lon_shift lon dc {dlon}\n.ends"]]
                foreach {instance lop lon} [list xmixi $gate0 $gate180 xmixq $gate90 $gate270] {
                    if {![regsub -nocase -line "^($instance .* )mixer\$" $top "\\1mixer_phase dlop=$lop dlon=$lon" top]} {
                        error "the channel has no $instance"
                    }
                }
                continue
            }
            gm_gate {
                append extra [variant $cells gm_core gm_core_shift [list {^(XRgp )vbn } "\\1vbn_shift " \
                    {^\.ends} "Vshift vbn_shift vbn dc $shift\n.ends"]]
                append extra [variant $cells gm gm_shift [list { gm_core$} " gm_core_shift"]]
                set edits [list {^(xgmi .* )gm$} gm_shift]
            }
            tia_input {
                append extra [variant $cells tia tia_shift [list {^(XAMP )inp } "\\1inp_shift " \
                    {^\.ends} "Vshift inp_shift inp dc $shift\n.ends"]]
                set edits [list {^(xtiai .* )tia$} tia_shift]
            }
            default {
                error "no offset kind $kind"
            }
        }
        lassign $edits pattern name
        if {![regsub -nocase -line $pattern $top "\\1$name" top]} {
            error "the channel has no instance for $kind"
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

# A copy of the cells with the mismatch of every kit device in the named subcircuits turned off, to find
# which blocks make a sample's product. Returns the copy's path.
proc iip2study::exact {names netlist work} {
    set lines {}
    set inside 0
    foreach line [split [slurp $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {[lsearch -exact $names [string tolower $name]] >= 0}]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x\S*\s.*\s(sg13_lv_nmos|sg13_lv_pmos|rppd|rsil|cap_cmim)(\s|$)} $line]} {
            append line " mm_ok=0"
        }
        lappend lines $line
    }
    set path [file join $work exact.spice]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}
