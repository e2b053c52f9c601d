# Magic script for the LNA layout (xschem/lna.sch), run by make in build/layout

# device sizes from the schematic
set unit_w 2.5
set unit_l 0.13
set cs_fingers 100
set cg_fingers 40
set m3_fingers 4
set m4_fingers 4
set m7_fingers 8
set cin_side 148.0
set ccs_side 51.59
set cg_side 44.67
set rb_w 1.0
set rb_l 2.73
set rb_units 4
set r4_series 5
array set res {
    R1  {4 6.82}
    R2  {16 6.99}
    R3  {0.5 5}
    R5  {0.5 5.68}
    Rhp {4 10.4}
    Rhn {16 6}
}
# total width, length and fingers
array set fet {
    M5   {80 0.5 8}
    M6   {80 0.5 8}
    MNI  {1 0.13 1}
    MPI  {2 0.13 1}
    M8   {2 0.13 1}
    M9   {2 0.13 1}
    M10  {10 0.13 4}
    M11  {40 0.13 16}
    MHPN {2.5 0.13 1}
    MHPP {12 0.5 2}
    MHNN {2.5 0.13 1}
    MHNP {12 0.5 2}
}

# Cin is drawn as 2 x 2 parallel units, because one MIM may cover 5625 um2 at most
set cin_split 2

# array plan: five rows, each with seven unit pairs on either side of a centre
# group of two pairs; c = CS pair, g = CG pair, listed from the row end towards the centre
set half_row {c g c c g c c}
set rows 5
set centre_row 2
set row_pitch 3.6
set cell_gap 0.24
set array_x 175.0
set array_y 80.0

# replica pairs in the centre group, rows from the bottom. M7 takes the two rows
# next to the centre and M3 and M4 the outer rows, cross-coupled, so that each
# replica has its centroid on the array's centre.
set centre_plan {
    {m3 m4}
    {m7 m7}
    {dummy dummy}
    {m7 m7}
    {m4 m3}
}

set plan_cs [expr {2 * $rows * 2 * [llength [lsearch -all $half_row c]]}]
set plan_cg [expr {2 * $rows * 2 * [llength [lsearch -all $half_row g]]}]
if {$plan_cs != $cs_fingers || $plan_cg != $cg_fingers} {
    error "array plan holds $plan_cs CS and $plan_cg CG fingers, not $cs_fingers and $cg_fingers"
}
foreach role {m3 m4 m7} {
    set planned [expr {2 * [llength [lsearch -all [concat {*}$centre_plan] $role]]}]
    if {$planned != [set ${role}_fingers]} {
        error "centre plan holds $planned fingers of $role, not [set ${role}_fingers]"
    }
}

# metal3 slots over the diffusion, from the bottom: x, vss, outp and replica stubs,
# outn, vss; gate tracks above (gcs) and below (gcg) every row
set slot {-0.97 -0.485 0.0 0.485 0.97}
set gate_track 1.47

# helpers: coordinates in microns on the 5 nm grid
proc g {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return "[format %.3f [g $v]]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.2}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc cut {type x y {w 0.2} {h 0.2}} {
    rect $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# via stack between two metals (2 = metal2 ... 5 = metal5), with landing pads
proc stack {x y from to {pad 0.42}} {
    for {set m $from} {$m <= $to} {incr m} {
        cut metal$m $x $y $pad $pad
    }
    for {set m $from} {$m < $to} {incr m} {
        cut via$m $x $y
    }
}

# generated device: make the cell once, return its name
proc device {kind args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

# generator arguments of a schematic transistor: width per finger, length, fingers
proc fet_args {name} {
    global fet
    lassign $fet($name) w l ng
    return [list w [expr {double($w) / $ng}] l $l nf $ng]
}

# place a cell with its origin at x, y
proc place {def x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
}

# pin labels of a generated cell, read back from its file
proc pins {def} {
    writeall force $def
    set fd [open $def.mag]
    set scale 1.0
    set result {}
    foreach line [split [read $fd] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set scale [expr {double([lindex $line 1]) / [lindex $line 2]}]
        } elseif {[lindex $line 0] eq "rlabel"} {
            set x [expr {([lindex $line 2] + [lindex $line 4]) / 2.0 * 0.01 * $scale}]
            set y [expr {([lindex $line 3] + [lindex $line 5]) / 2.0 * 0.01 * $scale}]
            dict set result [lindex $line end] [list $x $y]
        }
    }
    close $fd
    return $result
}

load lna -silent
snap internal

# unit cells of the array
# The shared middle strip (the drain of a pair) gets a short metal2 strap, only as
# long as its via needs, to keep the drain's coupling to the sources small.
set cell(top) [device sg13_lv_nmos w $unit_w l $unit_l nf 2 topc 1 botc 0 conn_gates 1 viasrc 60]
set cell(bottom) [device sg13_lv_nmos w $unit_w l $unit_l nf 2 topc 0 botc 1 conn_gates 1 viasrc 35]
set cell(single) [device sg13_lv_nmos w $unit_w l $unit_l nf 1 topc 1 botc 0]
set half(top) 0.66
set half(bottom) 0.66
set half(single) 0.405

# row contents: kind and role of every cell, left to right
proc row_cells {r} {
    global half_row centre_plan
    set left {}
    foreach role $half_row {
        lappend left [list [expr {$role eq "c" ? "top" : "bottom"}] [expr {$role eq "c" ? "cs" : "cg"}]]
    }
    set middle {}
    foreach role [lindex $centre_plan $r] {
        lappend middle [list [expr {$role in {m3 m4} ? "top" : "bottom"}] $role]
    }
    return [concat {{single dummy}} $left $middle [lreverse $left] {{single dummy}}]
}

set cells [row_cells 0]
set row_width [expr {$cell_gap * ([llength $cells] - 1)}]
foreach c $cells { set row_width [expr {$row_width + 2 * $half([lindex $c 0])}] }
set row_left [g [expr {$array_x - $row_width / 2.0}]]
set row_right [g [expr {$array_x + $row_width / 2.0}]]

# spines on either side, named by net
set spine(x) [expr {$row_left - 0.8}]
set spine(gcs) [expr {$row_left - 1.6}]
set spine(vssl) [expr {$row_left - 2.4}]
set spine(outn) [expr {$row_right + 0.8}]
set spine(vssr) [expr {$row_right + 1.6}]
set spine(gcg) [expr {$row_right + 2.4}]

# replica exits: metal4 columns from the centre group up to the channel, each a
# net, a column and the slot it starts on. M7 takes gr and sr out next to the centre line.
set outp_columns {}
set replica_exits {}
set row_y {}
set gr_column [expr {$array_x - 0.25}]
set sr_column [expr {$array_x + 0.25}]

for {set r 0} {$r < $rows} {incr r} {
    set yc [g [expr {$array_y + ($r - $centre_row) * $row_pitch}]]
    lappend row_y $yc
    set s0 [expr {$yc + [lindex $slot 0]}]
    set s1 [expr {$yc + [lindex $slot 1]}]
    set s2 [expr {$yc + [lindex $slot 2]}]
    set s3 [expr {$yc + [lindex $slot 3]}]
    set s4 [expr {$yc + [lindex $slot 4]}]
    set top [expr {$yc + $gate_track}]
    set bottom [expr {$yc - $gate_track}]
    set mirror_cells {}
    set m7_cells {}

    set x $row_left
    foreach c [row_cells $r] {
        lassign $c kind role
        set cx [g [expr {$x + $half($kind)}]]
        set x [expr {$cx + $half($kind) + $cell_gap}]
        set oy [expr {$kind eq "bottom" ? $yc - 0.095 : $yc + 0.095}]
        place $cell($kind) $cx $oy

        switch $role {
            cs {
                rect metal2 [expr {$cx - 0.355}] [expr {$yc + 1.325}] [expr {$cx + 0.355}] [expr {$yc + 1.615}]
                foreach dx {-0.255 0.255} { cut via2 [expr {$cx + $dx}] $top }
                cut via2 $cx $s3
                foreach dx {-0.51 0.51} {
                    cut via2 [expr {$cx + $dx}] $s1
                    cut via2 [expr {$cx + $dx}] $s4
                }
            }
            cg {
                rect metal2 [expr {$cx - 0.355}] [expr {$yc - 1.615}] [expr {$cx + 0.355}] [expr {$yc - 1.325}]
                foreach dx {-0.255 0.255} { cut via2 [expr {$cx + $dx}] $bottom }
                foreach dx {-0.51 0.51} { cut via2 [expr {$cx + $dx}] $s0 }
                cut via2 $cx $s2
                cut via3 $cx $s2
                hwire metal3 $s2 [expr {$cx - 0.4}] [expr {$cx + 0.4}]
                if {$r == 0} { lappend outp_columns $cx }
            }
            dummy {
                if {$kind eq "bottom"} {
                    rect metal2 [expr {$cx - 0.61}] [expr {$yc - 1.615}] [expr {$cx + 0.61}] [expr {$yc - 0.9}]
                    rect metal2 [expr {$cx - 0.1}] [expr {$yc - 0.9}] [expr {$cx + 0.1}] [expr {$yc - 0.2}]
                    cut via2 $cx $s1
                } else {
                    rect metal2 [expr {$cx - 0.355}] [expr {$yc + 0.9}] [expr {$cx + 0.355}] [expr {$yc + 1.615}]
                }
                set strips [expr {$kind eq "bottom" ? {-0.51 0.51} : {-0.255 0.255}}]
                foreach dx $strips {
                    cut via2 [expr {$cx + $dx}] $s1
                    cut via2 [expr {$cx + $dx}] $s4
                }
            }
            m3 - m4 {
                rect metal2 [expr {$cx - 0.355}] [expr {$yc + 1.325}] [expr {$cx + 0.355}] [expr {$yc + 1.615}]
                foreach dx {-0.51 0.51} {
                    cut via2 [expr {$cx + $dx}] $s1
                    cut via2 [expr {$cx + $dx}] $s4
                }
                cut via2 $cx $s2
                if {$role eq "m3"} {
                    # diode: drain strip up to the gate bar
                    vwire metal2 $cx [expr {$yc + 0.6}] [expr {$yc + 1.4}]
                }
                # Exits of the lower row step outwards, clear of the columns of the upper row.
                set xr $cx
                if {$r < $centre_row} { set xr [expr {$cx < $array_x ? $cx - 0.5 : $cx + 0.5}] }
                hwire metal3 $s2 [expr {min($cx, $xr) - 0.4}] [expr {max($cx, $xr) + 0.4}]
                lappend replica_exits [list [expr {$role eq "m3" ? "ibias" : "pbias"}] $xr $s2]
                lappend mirror_cells $cx
            }
            m7 {
                # diode: gate bar to the drain strip
                rect metal2 [expr {$cx - 0.355}] [expr {$yc - 1.615}] [expr {$cx + 0.355}] [expr {$yc - 1.325}]
                vwire metal2 $cx [expr {$yc - 1.615}] [expr {$yc - 0.2}]
                cut via2 $cx $s2
                foreach dx {-0.51 0.51} { cut via2 [expr {$cx + $dx}] $s1 }
                lappend m7_cells $cx
            }
        }
    }

    # replica gates joined along the row, M7 drains on the outp slot and its
    # sources on the vss slot, which is cut here
    if {[llength $mirror_cells]} {
        rect metal2 [expr {[lindex $mirror_cells 0] - 0.355}] [expr {$yc + 1.325}] \
            [expr {[lindex $mirror_cells end] + 0.355}] [expr {$yc + 1.615}]
    }
    set sr_left ""
    if {[llength $m7_cells]} {
        set first [lindex $m7_cells 0]
        set last [lindex $m7_cells end]
        rect metal2 [expr {$first - 0.355}] [expr {$yc - 1.615}] [expr {$last + 0.355}] [expr {$yc - 1.325}]
        hwire metal3 $s2 [expr {$first - 0.3}] [expr {$last + 0.3}]
        set sr_left [expr {$first - 0.66}]
        set sr_right [expr {$last + 0.66}]
        hwire metal3 $s1 $sr_left $sr_right
        lappend replica_exits [list gr $gr_column $s2] [list sr $sr_column $s1]
    }

    # tracks of this row, each ending on its spine
    hwire metal3 $s0 [expr {$spine(x) - 0.25}] [expr {$row_right + 0.1}]
    hwire metal3 $top [expr {$spine(gcs) - 0.25}] [expr {$row_right + 0.1}]
    hwire metal3 $s3 [expr {$row_left - 0.1}] [expr {$spine(outn) + 0.25}]
    hwire metal3 $bottom [expr {$row_left - 0.1}] [expr {$spine(gcg) + 0.25}]
    hwire metal3 $s4 [expr {$spine(vssl) - 0.25}] [expr {$spine(vssr) + 0.25}]
    if {$sr_left ne ""} {
        hwire metal3 $s1 [expr {$spine(vssl) - 0.25}] [expr {$sr_left - 0.24}]
        hwire metal3 $s1 [expr {$sr_right + 0.24}] [expr {$spine(vssr) + 0.25}]
    } else {
        hwire metal3 $s1 [expr {$spine(vssl) - 0.25}] [expr {$spine(vssr) + 0.25}]
    }
    cut via3 $spine(x) $s0
    cut via3 $spine(gcs) $top
    cut via3 $spine(outn) $s3
    cut via3 $spine(gcg) $bottom
    foreach s [list $s1 $s4] {
        cut via3 $spine(vssl) $s
        cut via3 $spine(vssr) $s
    }
}

set array_bottom [expr {[lindex $row_y 0] - $gate_track - 0.5}]
set array_top [expr {[lindex $row_y end] + $gate_track + 0.5}]
foreach net {x gcs vssl outn vssr gcg} {
    vwire metal4 $spine($net) $array_bottom $array_top 0.4
}

# outp: one metal4 column on each CG column, joined above the array
set outp_y [expr {$array_top + 0.5}]
foreach cx $outp_columns {
    vwire metal4 $cx [expr {[lindex $row_y 0] - 0.15}] [expr {$outp_y + 0.15}]
    cut via3 $cx $outp_y
}

# metal3 channel above the array, one track a net, and the replica exits up to it
set channel_y [dict create vss 90.5 sr 91.3 ibias 92.1 pbias 92.9 gr 93.7 gcs 94.5 gcg 95.3 enb 96.1 en 96.9 \
    hpg 97.7 hng 98.5]
set channel_x [dict create]
foreach exit $replica_exits {
    lassign $exit net xr yr
    dict lappend channel_x $net $xr
    vwire metal4 $xr [expr {$yr - 0.15}] [expr {[dict get $channel_y $net] + 0.15}]
    cut via3 $xr $yr
    cut via3 $xr [dict get $channel_y $net]
}

# transistor with its strips taken down to a drain rail and a source rail below it,
# the guard ring tied to the source, and the gate bar on top; returns the rail and gate points
proc mos {def name cx oy ring_y} {
    lassign [fet_args $name] - w - l - nf
    set pitch [expr {$l + 0.38}]
    place $def $cx $oy
    set strip_bottom [expr {$oy - $w / 2.0 + 0.04}]
    set centre [expr {$oy - 0.095}]
    set pad_low [expr {$oy + $w / 2.0 - 0.02}]
    set pad_high [expr {$oy + $w / 2.0 + 0.27}]
    set ring [expr {$oy + $ring_y}]
    set drain_rail [expr {$ring - 0.8}]
    set source_rail [expr {$ring - 1.6}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {
            vwire metal2 $sx [expr {$drain_rail - 0.15}] $centre
            cut via2 $sx $drain_rail
            lappend drains $sx
        } else {
            vwire metal2 $sx [expr {$source_rail - 0.15}] $centre
            rect metal1 [expr {$sx - 0.1}] $ring [expr {$sx + 0.1}] [expr {$strip_bottom + 0.1}]
            cut via2 $sx $source_rail
            lappend sources $sx
        }
    }
    hwire metal3 $drain_rail [expr {[lindex $drains 0] - 0.4}] [expr {[lindex $drains end] + 0.4}]
    hwire metal3 $source_rail [expr {[lindex $sources 0] - 0.4}] [expr {[lindex $sources end] + 0.4}]
    set gate_left [expr {$first + $pitch / 2.0 - 0.26}]
    set gate_right [expr {$first + ($nf - 0.5) * $pitch + 0.26}]
    if {$nf == 1} { rect metal2 $gate_left $pad_low $gate_right $pad_high }
    set gate_y [expr {($pad_low + $pad_high) / 2.0}]
    return [dict create drain [list [lindex $drains 0] $drain_rail] drains $drains \
        source [list [lindex $sources 0] $source_rail] sources $sources \
        gate [list [expr {$first + ($nf - 0.5) * $pitch}] $gate_y] right [expr {$gate_right}]]
}

# resistor: returns the two head centres, top first
proc resistor {def cx cy l} {
    place $def $cx $cy
    set head [expr {$l / 2.0 + 0.24}]
    return [list [list $cx [expr {$cy + $head}]] [list $cx [expr {$cy - $head}]]]
}

# a metal4 drop from a point on metal3 (or a stacked metal2 pad) to a channel track
proc drop {x y net {from 3}} {
    global channel_y channel_x
    set ty [dict get $channel_y $net]
    dict lappend channel_x $net $x
    if {$from == 2} {
        stack $x $y 2 4
    } else {
        cut via3 $x $y
    }
    vwire metal4 $x [expr {min($y, $ty) - 0.15}] [expr {max($y, $ty) + 0.15}]
    cut via3 $x $ty
}

# substrate ties beside the array, on the vss tracks; they also keep every array
# finger within the 20 um of LU.b
proc ptap_strip {x y1 y2} {
    rect psd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect psc [expr {$x - 0.08}] [expr {$y1 + 0.2}] [expr {$x + 0.08}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
}
set tap_left [expr {$spine(vssl) - 1.0}]
set tap_right [expr {$spine(gcg) + 1.0}]
ptap_strip $tap_left $array_bottom $array_top
ptap_strip $tap_right $array_bottom $array_top
foreach yc $row_y {
    foreach s {1 4} {
        set ys [expr {$yc + [lindex $slot $s]}]
        foreach xt [list $tap_left $tap_right] {
            cut via1 $xt $ys
            cut via2 $xt $ys
        }
        hwire metal3 $ys [expr {$tap_left - 0.15}] [expr {$spine(vssl) + 0.1}]
        hwire metal3 $ys [expr {$spine(vssr) - 0.1}] [expr {$tap_right + 0.15}]
        hwire metal2 $ys [expr {$tap_left - 0.4}] [expr {$tap_left + 0.4}]
        hwire metal2 $ys [expr {$tap_right - 0.4}] [expr {$tap_right + 0.4}]
    }
}

# devices above the array
# Guard rings sit 0.6 um from the core, because the generator's default leaves
# 0.04 um between the ring's implant and the gate end that has no contact (pSD.i, pSD.j).
set guarded {guard 1 set_y_to_guard 0.6 topc 1 botc 0 conn_gates 1}
set nmos_switch [device sg13_lv_nmos {*}[fet_args M8] {*}$guarded]
set nmos_inverter [device sg13_lv_nmos {*}[fet_args MNI] {*}$guarded]
set pmos_inverter [device sg13_lv_pmos {*}[fet_args MPI] {*}$guarded]
# shorter source and drain straps keep metal2 clear of the gate bar at l = 0.5 um
set pmos_mirror [device sg13_lv_pmos {*}[fet_args M5] {*}$guarded viasrc 90 viadrn 90]
set nmos_m10 [device sg13_lv_nmos {*}[fet_args M10] {*}$guarded]
set nmos_m11 [device sg13_lv_nmos {*}[fet_args M11] {*}$guarded]
# hold drivers, the PMOS with the mirror's short straps
set nmos_hold [device sg13_lv_nmos {*}[fet_args MHPN] {*}$guarded]
set pmos_hold [device sg13_lv_pmos {*}[fet_args MHPP] {*}$guarded viasrc 90 viadrn 90]
foreach name {R1 R2 R3 R5 Rhp Rhn} {
    lassign $res($name) w l
    set rdef($name) [device rppd w $w l $l bar 0 guard 0]
}
set unit_res [device rppd w $rb_w l $rb_l bar 0 guard 0]
proc ring_of {def} { return [lindex [dict get [pins $def] B] 1] }

# gate taken right on metal3 and dropped to a channel track
proc gate_drop {m net} {
    lassign [dict get $m gate] gx gy
    set xr [expr {[dict get $m right] + 0.6}]
    cut via2 $gx $gy
    hwire metal3 $gy [expr {$gx - 0.15}] [expr {$xr + 0.15}]
    drop $xr $gy $net
}

set top_y 104.0
set pmos_y 107.175

# PMOS placed with its ring level with the mirror's, so that its source rail is the vdd rail
proc pmos_y_of {def} {
    global pmos_y pmos_mirror
    return [expr {$pmos_y + [ring_of $pmos_mirror] - [ring_of $def]}]
}

# R3 is 2.7 kohm, where its noise at 0.4 GHz is small and the CS gate still recovers in time after the mute
lassign [resistor $rdef(R3) 163.5 $top_y [lindex $res(R3) 1]] head_top head_bottom
drop {*}$head_bottom ibias 2
hwire metal2 [lindex $head_top 1] 163.5 164.6 0.37
drop 164.4 [lindex $head_top 1] gcs 2

set m [mos $nmos_switch M8 167.0 $top_y [ring_of $nmos_switch]]
drop {*}[dict get $m drain] gcs
drop {*}[dict get $m source] vss
gate_drop $m enb

# hold gate of M11 from the CS gate
set m [mos $nmos_hold MHNN 170.5 $top_y [ring_of $nmos_hold]]
drop {*}[dict get $m drain] hng
drop {*}[dict get $m source] vss
gate_drop $m gcs

set m [mos $pmos_hold MHNP 175.0 [pmos_y_of $pmos_hold] [ring_of $pmos_hold]]
drop {*}[dict get $m drain] hng
gate_drop $m pbias
set vdd_rail [lindex [dict get $m source] 1]
set vdd_left [expr {[lindex [dict get $m source] 0] - 0.15}]

set m [mos $nmos_inverter MNI 179.5 $top_y [ring_of $nmos_inverter]]
drop {*}[dict get $m drain] enb
drop {*}[dict get $m source] vss
gate_drop $m en

set m [mos $pmos_inverter MPI 183.0 [pmos_y_of $pmos_inverter] [ring_of $pmos_inverter]]
drop {*}[dict get $m drain] enb
gate_drop $m en

set m [mos $pmos_mirror M5 190.0 $pmos_y [ring_of $pmos_mirror]]
drop {*}[dict get $m drain] pbias
gate_drop $m pbias

set m [mos $pmos_mirror M6 200.5 $pmos_y [ring_of $pmos_mirror]]
drop {*}[dict get $m drain] gr
gate_drop $m pbias

lassign [resistor $rdef(R5) 206.5 $top_y [lindex $res(R5) 1]] head_top head_bottom
drop {*}$head_bottom gr 2
hwire metal2 [lindex $head_top 1] 205.4 206.5 0.37
drop 205.6 [lindex $head_top 1] gcg 2

set m [mos $nmos_switch M9 210.0 $top_y [ring_of $nmos_switch]]
drop {*}[dict get $m drain] gcg
drop {*}[dict get $m source] vss
gate_drop $m enb

# hold gate of M10 from the CG gate
set m [mos $nmos_hold MHPN 213.5 $top_y [ring_of $nmos_hold]]
drop {*}[dict get $m drain] hpg
drop {*}[dict get $m source] vss
gate_drop $m gcg

set m [mos $pmos_hold MHPP 218.0 [pmos_y_of $pmos_hold] [ring_of $pmos_hold]]
drop {*}[dict get $m drain] hpg
gate_drop $m pbias

# outputs: CG side above the array centre line, CS side below
set outn_y [expr {2 * $array_y - $outp_y}]
set outp_end 201.3
set outn_end 230.3
hwire metal3 $outp_y [expr {[lindex $outp_columns 0] - 0.15}] $outp_end
vwire metal4 $spine(outn) [expr {$outn_y - 0.15}] $array_top 0.4
cut via3 $spine(outn) $outn_y
hwire metal3 $outn_y [expr {$spine(outn) - 0.2}] $outn_end

set head [expr {[lindex $res(R1) 1] / 2.0 + 0.24}]
lassign [resistor $rdef(R1) 196.0 [expr {$outp_y + $head}] [lindex $res(R1) 1]] r1_vdd r1_out
cut via2 {*}$r1_out
stack {*}$r1_vdd 2 4
vwire metal4 [lindex $r1_vdd 0] [expr {[lindex $r1_vdd 1] - 0.2}] [expr {$vdd_rail + 0.15}]
cut via3 [lindex $r1_vdd 0] $vdd_rail

set head [expr {[lindex $res(Rhp) 1] / 2.0 + 0.24}]
lassign [resistor $rdef(Rhp) 201.0 [expr {$outp_y - $head}] [lindex $res(Rhp) 1]] rhp_out rhp_hold
cut via2 {*}$rhp_out

set m [mos $nmos_m10 M10 206.0 84.0 [ring_of $nmos_m10]]
lassign [dict get $m drain] dx dy
hwire metal3 $dy [expr {[lindex $rhp_hold 0] - 0.15}] $dx
stack {*}$rhp_hold 2 4
vwire metal4 [lindex $rhp_hold 0] [expr {[lindex $rhp_hold 1] - 0.15}] [expr {$dy + 0.15}]
cut via3 [lindex $rhp_hold 0] $dy
drop {*}[dict get $m source] vss
gate_drop $m hpg

set head [expr {[lindex $res(R2) 1] / 2.0 + 0.24}]
lassign [resistor $rdef(R2) 230.0 [expr {$outn_y + $head}] [lindex $res(R2) 1]] r2_vdd r2_out
cut via2 {*}$r2_out
stack {*}$r2_vdd 2 4
vwire metal4 [lindex $r2_vdd 0] [expr {[lindex $r2_vdd 1] - 0.2}] [expr {$vdd_rail + 0.15}]
cut via3 [lindex $r2_vdd 0] $vdd_rail
hwire metal3 $vdd_rail $vdd_left [expr {[lindex $r2_vdd 0] + 0.15}]

set head [expr {[lindex $res(Rhn) 1] / 2.0 + 0.24}]
lassign [resistor $rdef(Rhn) 213.0 [expr {$outn_y - $head}] [lindex $res(Rhn) 1]] rhn_out rhn_hold
cut via2 {*}$rhn_out

set vss_x 232.0
set m [mos $nmos_m11 M11 213.0 57.0 [ring_of $nmos_m11]]
lassign [dict get $m drain] dx dy
stack {*}$rhn_hold 2 4
vwire metal4 [lindex $rhn_hold 0] [expr {$dy - 0.15}] [expr {[lindex $rhn_hold 1] + 0.15}]
cut via3 [lindex $rhn_hold 0] $dy
lassign [dict get $m source] sx sy
hwire metal3 $sy $sx [expr {$vss_x + 0.15}]
cut via3 $vss_x $sy
gate_drop $m hng

# Rb and its replica R4 from one rppd unit, in four columns: Rb is the bottom row
# (x to vss) and R4 the rows above it, each row four units in parallel and the rows
# in series from vss up to sr
set unit_y 84.0
set unit_pitch 2.5
set unit_rise 4.3
set unit_head [expr {$rb_l / 2.0 + 0.24}]
set rb_first 133.5
set rb_last [expr {$rb_first + ($rb_units - 1) * $unit_pitch}]
set pad_half [expr {($rb_w - 0.07) / 2.0}]
for {set j 0} {$j <= $r4_series} {incr j} {
    for {set k 0} {$k < $rb_units} {incr k} {
        resistor $unit_res [expr {$rb_first + $k * $unit_pitch}] [expr {$unit_y + $j * $unit_rise}] $rb_l
    }
}

# head bars from the bottom: x, vss, the inner nodes of R4, sr
for {set j 0} {$j <= $r4_series + 1} {incr j} {
    set low [expr {$unit_y + ($j - 1) * $unit_rise + $unit_head}]
    set high [expr {$unit_y + $j * $unit_rise - $unit_head}]
    if {$j == 0} { set low $high }
    if {$j > $r4_series} { set high $low }
    rect metal2 [expr {$rb_first - $pad_half}] [expr {$low - 0.185}] [expr {$rb_last + $pad_half}] [expr {$high + 0.185}]
}

# vss up to its track on metal3, sr down to its track on metal4
set vss_y [dict get $channel_y vss]
set vss_bar [expr {$unit_y + $unit_rise / 2.0}]
cut via2 $rb_first $vss_bar
vwire metal3 $rb_first [expr {$vss_bar - 0.15}] $vss_y
drop $rb_last [expr {$unit_y + $r4_series * $unit_rise + $unit_head}] sr 2

# x: Rb bottoms to the metal5 bus
set xbus_y $array_y
set rb_tap [expr {($rb_first + $rb_last) / 2.0}]
stack $rb_tap [expr {$unit_y - $unit_head}] 2 5
vwire metal5 $rb_tap $xbus_y [expr {$unit_y - $unit_head}] 0.6

# input capacitor beside the RF port
# Its top and right edges stay where Ccs and the x bus begin, so it grows to the left and down.
set cin_high 120.62
set cin_unit [expr {$cin_side / $cin_split}]
set cin_def [device cap_cmim w $cin_unit l $cin_unit lmax 75 wmax 75]
set cin_pitch [expr {$cin_unit + 3.0}]
set cin_half [expr {$cin_unit / 2.0 + 0.6}]
set cin_origin [expr {$cin_high - $cin_half - ($cin_split - 1) * $cin_pitch}]
for {set i 0} {$i < $cin_split} {incr i} {
    for {set j 0} {$j < $cin_split} {incr j} {
        place $cin_def [expr {$cin_origin + $i * $cin_pitch}] [expr {$cin_origin + $j * $cin_pitch}]
    }
}
set cin_low [expr {$cin_origin - $cin_half}]
rect metal5 $cin_low $cin_low $cin_high $cin_high
rect metal6 [expr {$cin_low + 0.6}] [expr {$cin_low + 0.6}] [expr {$cin_high - 0.6}] [expr {$cin_high - 0.6}]

# x: Cin top plate to the metal5 bus and the array's x spine
set xbus_start [expr {$cin_high + 10.0}]
rect metal6 [expr {$cin_high - 1.0}] [expr {$xbus_y - 1.5}] [expr {$xbus_start + 1.5}] [expr {$xbus_y + 1.5}]
rect via5 [expr {$xbus_start - 0.8}] [expr {$xbus_y - 0.8}] [expr {$xbus_start + 0.8}] [expr {$xbus_y + 0.8}]
rect metal5 [expr {$xbus_start - 1.0}] [expr {$xbus_y - 1.0}] [expr {$spine(x) + 0.3}] [expr {$xbus_y + 1.0}]
cut via4 $spine(x) $xbus_y

# CS gate coupling under the resistors: bottom plate on x, top plate to the gcs spine
set ccs_def [device cap_cmim w $ccs_side l $ccs_side lmax 75 wmax 75]
set ccs_half [expr {$ccs_side / 2.0 + 0.6}]
set ccs_x [expr {$cin_high + 2.0 + $ccs_half}]
set ccs_y [expr {$ccs_half + 1.0}]
place $ccs_def $ccs_x $ccs_y
rect metal5 [expr {$xbus_start - 1.0}] [expr {$ccs_y + $ccs_half - 0.5}] [expr {$xbus_start + 1.0}] $xbus_y
set gcs_via_y [expr {$ccs_y + $ccs_half + 2.2}]
rect metal6 [expr {$spine(gcs) - 0.82}] [expr {$ccs_y + $ccs_half - 6.0}] [expr {$spine(gcs) + 0.82}] [expr {$gcs_via_y + 0.82}]
cut via5 $spine(gcs) $gcs_via_y 0.62 0.62
stack $spine(gcs) $gcs_via_y 4 5 0.62
vwire metal4 $spine(gcs) [expr {$gcs_via_y - 0.3}] $array_bottom 0.4

# CG gate decoupling below the outputs: top plate to the gcg spine, bottom plate to vss
set cg_def [device cap_cmim w $cg_side l $cg_side lmax 75 wmax 75]
set cg_half [expr {$cg_side / 2.0 + 0.6}]
set cg_x 205.0
set cg_y [expr {$cg_half + 1.0}]
place $cg_def $cg_x $cg_y
set gcg_via_y [expr {$cg_y + $cg_half + 2.2}]
rect metal6 [expr {$spine(gcg) - 0.82}] [expr {$cg_y + $cg_half - 6.0}] [expr {$spine(gcg) + 0.82}] [expr {$gcg_via_y + 0.82}]
cut via5 $spine(gcg) $gcg_via_y 0.62 0.62
stack $spine(gcg) $gcg_via_y 4 5 0.62
vwire metal4 $spine(gcg) [expr {$gcg_via_y - 0.3}] $array_bottom 0.4
rect metal5 [expr {$cg_x + $cg_half - 0.5}] [expr {$cg_y - 1.0}] [expr {$vss_x + 0.3}] [expr {$cg_y + 1.0}]
cut via4 $vss_x $cg_y
vwire metal4 $vss_x [expr {$cg_y - 0.3}] [expr {$vss_y + 0.15}] 0.4
cut via3 $vss_x $vss_y
dict lappend channel_x vss $vss_x

# spines up to their channel tracks
foreach {net side} {vss vssl vss vssr gcs gcs gcg gcg} {
    vwire metal4 $spine($side) $array_top [expr {[dict get $channel_y $net] + 0.15}] 0.4
    cut via3 $spine($side) [dict get $channel_y $net]
    dict lappend channel_x $net $spine($side)
}

# channel tracks; the port nets run on to the left end of the block
set port_x [expr {$xbus_start - 2.0}]
foreach net {ibias en vss} { dict lappend channel_x $net $port_x }
dict for {net xs} $channel_x {
    set xs [lsort -real $xs]
    hwire metal3 [dict get $channel_y $net] [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}]
}

# ports
proc port_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
port_label rfin metal5 [expr {$cin_low + 1.0}] [expr {($cin_low + $cin_high) / 2.0}]
port_label outp metal3 [expr {$outp_end - 0.2}] $outp_y
port_label outn metal3 [expr {$outn_end - 0.2}] $outn_y
port_label ibias metal3 [expr {$port_x}] [dict get $channel_y ibias]
port_label en metal3 [expr {$port_x}] [dict get $channel_y en]
port_label vss metal3 [expr {$port_x}] [dict get $channel_y vss]
port_label vdd metal3 [expr {[lindex $r2_vdd 0]}] $vdd_rail

select top cell
save lna
gds write lna.gds
quit -noprompt
