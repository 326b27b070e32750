# ==============================================================================
# krum_fb.tcl    Magic layout of the Krummenacher feedback cell
# ==============================================================================

drc off
snap internal
load krum_fb
units microns

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from Metal1 up to the given metal, with pads that meet the
# minimum metal area on every level between
proc stack {x y top} {
    square metal1 $x $y 0.2
    for {set level 1} {$level < $top} {incr level} {
        square via$level $x $y 0.1
        square metal[expr {$level + 1}] $x $y 0.2
    }
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# The generator draws a narrow, long device (M4 and its replicas) with its
# contact bar 0.155 below the active area and its strips 0.1 higher, and its
# bar then comes within 0.145 um of the strips. The ends of the bar, clear of
# its contacts, are erased, and the gate takes its via in the middle.
proc narrow_long {w l} {
    expr {$w < 0.3 && $l >= 1}
}

# Every device is a cell of its own, drawn at the origin by the kit's
# generator with its gate contacts on the lower side only, so that the strips
# can leave upwards on Metal1. A device's geometry is taken from its sizes:
# active edges, strip centres at a pitch of l + 0.38 and the gate bar 0.22
# below the active area.
proc device_cell {kind w l nf} {
    global drawn
    set cell [string map {. p} "krum_${kind}_${w}_${l}_${nf}"]
    if {![info exists drawn($cell)]} {
        set drawn($cell) 1
        set common {guard 0 doports 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1}
        load $cell
        box values 0 0 0 0
        sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] $common [list w $w l $l nf $nf]]
        if {[narrow_long $w $l]} {
            set end [expr {$nf * ($l + 0.38) / 2.0}]
            foreach side {-1 1} {
                box values [expr {$side * $end - 0.3}]um -0.3um [expr {$side * $end + 0.3}]um -0.11um
                erase metal1
            }
        }
        load krum_fb
    }
    return $cell
}

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------
# Each entry is: kind w l nf {strip nets, left to right} gate net. The
# widths are those of one finger.
set dummy {nmos 0.3 0.2 1 {vss vss} vss}

set pair_a  {{in t1} {in t2} {in t3}}
set pair_b  {{t1 hs} {t2 hs} {t3 hs}}
set row_n1  [list $dummy]
foreach a $pair_a b $pair_b {
    lappend row_n1 [list nmos 0.3 0.2 1 $a vref] [list nmos 0.3 0.2 1 $b sense] $dummy
}
lappend row_n1 \
    {nmos 0.15 0.13 1 {t1 k1} hold_n} \
    {nmos 1    0.5  1 {t2 j2} lg} \
    {nmos 0.15 0.13 1 {j2 k2} hold_n} \
    {nmos 1    0.5  1 {t3 j3} lg} \
    {nmos 0.15 0.13 1 {j3 k3} hold_n} \
    {nmos 2    5    1 {k1 vss} vbk} \
    {nmos 2    5    1 {k2 vss} vbk} \
    {nmos 2    5    1 {k3 vss} vbk} \
    {nmos 0.3  0.5  1 {sense cu} sense} \
    {nmos 0.3  0.13 1 {cu in} acq} \
    {nmos 0.3  0.5  1 {in cd} in} \
    {nmos 0.3  0.13 1 {cd sense} acq} \
    {nmos 0.15 0.13 1 {in in} acq_n}

# Boost pair in ten single fingers each, ordered ABBA along the row so that
# both devices share one centroid, with a dummy at each end
set row_n2 [list $dummy]
foreach side {a b b a a b b a a b b a a b b a a b b a} {
    if {$side eq "a"} {
        lappend row_n2 {nmos 0.3 0.2 1 {sense tb} vref}
    } else {
        lappend row_n2 {nmos 0.3 0.2 1 {tb hb} sense}
    }
}
lappend row_n2 $dummy \
    {nmos 0.3  0.13 1 {tb kb} on} \
    {nmos 0.3  0.13 1 {hb hnode} acq} \
    {nmos 0.15 0.13 1 {hnode hnode} acq_n} \
    {nmos 2    5    2 {ks kd ks} vbk} \
    {nmos 0.15 0.13 1 {ks vss} on} \
    {nmos 4    5    1 {kr kq} vbk} \
    {nmos 0.15 0.13 1 {kq vss} prech} \
    {nmos 0.15 0.13 1 {nc c1} prech} \
    {nmos 0.15 0.13 1 {nc c2} prech}

set row_n3 [list \
    {nmos 2   5   10 {vss kb vss kb vss kb vss kb vss kb vss} vbk} \
    {nmos 0.8 5   1  {c1 vss} vbk} \
    {nmos 0.5 0.5 1  {c2 c3} lg} \
    {nmos 1.6 5   1  {c3 vss} vbk}]

set row_p1 [list \
    {pmos 2    5    1 {hs s61} vbk6} \
    {pmos 2    5    1 {hs s62} vbk6} \
    {pmos 2    5    1 {hs s63} vbk6} \
    {pmos 0.15 0.13 1 {s61 vdd} hold} \
    {pmos 1    0.5  1 {s62 r62} lg_n} \
    {pmos 0.15 0.13 1 {r62 vdd} hold} \
    {pmos 1    0.5  1 {s63 r63} lg_n} \
    {pmos 0.15 0.13 1 {r63 vdd} hold} \
    {pmos 0.15 0.13 1 {hs hnode} hold} \
    {pmos 0.15 0.13 1 {kr hs} hold_n} \
    {pmos 0.3  0.5  1 {vss hnode} nc} \
    {pmos 0.3  0.13 1 {s6b vdd} off} \
    {pmos 0.3  0.13 1 {hnode hb} acq_n} \
    {pmos 0.15 0.13 1 {hnode hnode} acq} \
    {pmos 0.3  0.13 1 {kd hb} acq}]

# M4 between its replicas, all with the same orientation
set row_p2 [list \
    {pmos 0.15 10 1 {kr vdd} kr} \
    {pmos 0.15 10 1 {in vdd} hnode} \
    {pmos 0.15 10 1 {nc vdd} hnode} \
    {pmos 0.15 10 1 {kd vdd} kd}]

set row_p3 [list \
    {pmos 2 5 10 {s6b hb s6b hb s6b hb s6b hb s6b hb s6b} vbk6}]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Devices in a row share the top edge of their active area, and every strip
# and gate is brought up to the routing channel above its row on Metal2.
set gap      1.0
set pitch    0.5
set x_start  0.0
set pins     {}

proc place_row {row channel y_top} {
    global gap x_start pins
    set x $x_start
    foreach entry $row {
        lassign $entry kind w l nf strips gate
        set cell   [device_cell $kind $w $l $nf]
        set finger [expr {$l + 0.38}]
        set half   [expr {$nf * $finger / 2.0 + 0.15}]
        set shift  [expr {$w >= 0.3 ? 0.095 : [narrow_long $w $l] ? 0.1 : 0.135}]
        set height [expr {$w < 0.3 ? 0.3 : $w}]
        set x_mid  [expr {$x + $half}]
        set y_mid  [expr {$y_top - $height / 2.0 - $shift}]
        box values ${x_mid}um ${y_mid}um ${x_mid}um ${y_mid}um
        getcell $cell child 0 0

        set y_pad [expr {$y_top + 0.45}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x_strip [expr {$x_mid + ($k - $nf / 2.0) * $finger}]
            rect metal1 [expr {$x_strip - 0.13}] [expr {$y_top - 0.2}] [expr {$x_strip + 0.13}] [expr {$y_pad + 0.15}]
            square via1 $x_strip $y_pad 0.1
            lappend pins [list $channel [lindex $strips $k] $x_strip $y_pad]
        }

        set x_last [expr {$x_mid + $nf * $finger / 2.0}]
        if {[narrow_long $w $l]} {
            set y_bar  [expr {$y_top - $height - 0.155}]
            set x_gate $x_mid
        } else {
            set y_bar  [expr {$y_top - $height - 0.22}]
            set x_gate [expr {$x_mid + $half + 0.45}]
            rect metal1 $x_last [expr {$y_bar - 0.08}] $x_gate [expr {$y_bar + 0.08}]
        }
        square metal1 $x_gate $y_bar 0.15
        square via1 $x_gate $y_bar 0.1
        lappend pins [list $channel $gate $x_gate $y_bar]

        set x [expr {$x + 2 * $half + $gap}]
    }
    return $x
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Nets met in more than one channel, and the supplies, climb on Metal4
# columns left of the rows. Tracks of the other nets share a level where
# their spans leave room. The input column sits between the supply columns,
# and its tracks take the lowest level under vss, because every fF from the
# input to sense or vref adds to the 6 fF feedback capacitor.
set rows {n1 n2 n3 p1 p2 p3}
set columns {}
foreach name $rows {
    set nets {}
    foreach entry [set row_$name] {
        foreach net [concat [lindex $entry 4] [lindex $entry 5]] {
            dict set nets $net 1
        }
    }
    foreach net [dict keys $nets] {
        dict incr seen $net
    }
}
dict for {net count} $seen {
    if {$count > 1 && $net ni {vdd vss hnode in}} {
        lappend columns $net
    }
}
lappend columns hnode vss in vdd
set x_columns -1.0

proc column_x {net} {
    global columns x_columns
    expr {$x_columns - 0.6 * [lsearch $columns $net]}
}

proc route_channel {channel y_base} {
    global pins columns pitch
    set spans {}
    foreach pin $pins {
        lassign $pin where net x y
        if {$where != $channel} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }

    set order {}
    dict for {net span} $spans {
        lassign $span x0 x1
        if {$net in $columns} {
            set x0 [column_x $net]
        }
        set x1 [expr {max($x1, $x0 + 1.0)}]
        lappend order [list $net [expr {$x0 - 0.2}] [expr {$x1 + 0.2}]]
    }
    set order [lsort -real -index 1 $order]

    set ends {}
    set levels {}
    foreach item $order {
        lassign $item net x0 x1
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + 0.5 > $x0} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $x1
        } else {
            lset ends $level $x1
        }
        set y [expr {$y_base + $level * $pitch}]
        dict set levels $net $y
        rect metal3 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
        if {$net in $columns} {
            square via3 [column_x $net] $y 0.1
        }
    }

    foreach pin $pins {
        lassign $pin where net x y
        if {$where != $channel} continue
        set y_track [dict get $levels $net]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y_track + 0.15}]
        square via2 $x $y_track 0.1
    }
    return [list $levels [expr {$y_base + ([llength $ends] - 1) * $pitch}]]
}

# ------------------------------------------------------------------------------
# Rows and channels, bottom to top
# ------------------------------------------------------------------------------
# Each row is placed above the last track of the channel below, clear of its
# gate pads and the deepest device of the row.
proc row_depth {row} {
    set depth 0
    foreach entry $row {
        set w [lindex $entry 1]
        set depth [expr {max($depth, $w < 0.3 ? 0.3 : $w)}]
    }
    expr {$depth + 0.22 + 0.55}
}

set y_tap_low 0.0
set y_floor   0.6
set tracks    {}
set right     0.0
set channel   0
foreach name $rows {
    set row [set row_$name]
    if {$name eq "p1"} {
        set y_well  [expr {$y_floor + 2.0}]
        set y_tap_n [expr {$y_well + 0.9}]
        set y_tap_p [expr {$y_floor + 0.7}]
        set y_floor [expr {$y_tap_n + 0.6}]
    }
    set y_top [expr {$y_floor + [row_depth $row]}]
    set right [expr {max($right, [place_row $row $channel $y_top])}]
    lassign [route_channel $channel [expr {$y_top + 0.95}]] levels y_last
    dict set tracks $channel $levels
    set y_floor [expr {$y_last + 0.3}]
    incr channel
}
set y_tap_top [expr {$y_floor + 0.4}]

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
# A column reaches from its lowest to its highest track. The supply columns
# also reach the tap strips, and vdd the plate of the hold capacitor.
set y_cap [expr {-1.2 + 1.8 + 9.7}]
foreach net $columns {
    set ys {}
    dict for {channel levels} $tracks {
        if {[dict exists $levels $net]} {
            lappend ys [dict get $levels $net]
        }
    }
    switch $net {
        vss   { lappend ys $y_tap_low $y_tap_p }
        vdd   { lappend ys $y_tap_n $y_tap_top [expr {$y_cap + 6.0}] }
        hnode { lappend ys -1.2 }
    }
    set x [column_x $net]
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}]
}

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
set x_left [expr {[column_x [lindex $columns end]] - 0.4}]
set x_right [expr {$right + 0.5}]

proc ptap {y} {
    global x_left x_right
    box values [expr {$x_left + 0.1}]um [expr {$y - 0.25}]um [expr {$x_right - 0.1}]um [expr {$y + 0.25}]um
    sg13g2::subconn_draw
    stack [column_x vss] $y 4
}

proc ntap {y} {
    global x_left x_right
    rect nsc [expr {$x_left + 0.4}] [expr {$y - 0.25}] [expr {$x_right - 0.4}] [expr {$y + 0.25}]
    rect nsd [expr {$x_left + 0.33}] [expr {$y - 0.32}] [expr {$x_right - 0.33}] [expr {$y + 0.32}]
    rect metal1 [expr {$x_left + 0.05}] [expr {$y - 0.25}] [expr {$x_right - 0.05}] [expr {$y + 0.25}]
    stack [column_x vdd] $y 4
}

rect nwell $x_left $y_well $x_right [expr {$y_tap_top + 0.8}]
ptap $y_tap_low
ptap $y_tap_p
ntap $y_tap_n
ntap $y_tap_top

# ------------------------------------------------------------------------------
# Damping resistor
# ------------------------------------------------------------------------------
# Rz is four rhigh segments of 15 um in series, joined on Metal1 at
# alternate ends. Segment 0 (right) ends on hnode, segment 3 (left) on hc.
set segments 4
set r_pitch  1.4
set r_length 15.0
set r_half   [expr {$r_length / 2 + 0.24}]
set x_r0     [expr {$x_left - 1.0}]
set y_r0     [expr {-1.2 + $r_half}]
load krum_rz
box values 0 0 0 0
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] [list w 0.5 l $r_length bar 0 guard 0 vias 0 doports 0]]
load krum_fb
for {set k 0} {$k < $segments} {incr k} {
    set x [expr {$x_r0 - $k * $r_pitch}]
    box values ${x}um ${y_r0}um ${x}um ${y_r0}um
    getcell krum_rz child 0 0
    if {$k < $segments - 1} {
        set y_end [expr {$k % 2 ? -1.2 : $y_r0 + $r_half}]
        rect metal1 $x [expr {$y_end - 0.145}] [expr {$x - $r_pitch}] [expr {$y_end + 0.145}]
    }
}

# hnode end to its column
stack $x_r0 -1.2 3
rect metal3 $x_r0 -1.3 [expr {[column_x hnode] + 0.2}] -1.1
square via3 [column_x hnode] -1.2 0.1

# ------------------------------------------------------------------------------
# Hold capacitor
# ------------------------------------------------------------------------------
# The MIM sits above the resistor and the columns, with its Metal5 plate on
# vdd. Its top plate reaches the hc end of Rz on TopMetal1, beside the plate.
set x_hc [expr {$x_r0 - ($segments - 1) * $r_pitch}]
set x_cap [expr {$x_hc + 9.7}]
load krum_chold
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 18.2 l 18.2 doports 0}]
load krum_fb
box values ${x_cap}um ${y_cap}um ${x_cap}um ${y_cap}um
getcell krum_chold child 0 0

stack $x_hc -1.2 5
square via5 $x_hc -1.2 0.45
square metal5 $x_hc -1.2 0.6
rect metal6 [expr {$x_hc - 0.9}] -2.1 [expr {$x_hc + 0.9}] [expr {$y_cap - 5.0}]

set x_vdd [column_x vdd]
square via4 $x_vdd [expr {$y_cap + 6.0}] 0.1
square metal4 $x_vdd [expr {$y_cap + 6.0}] 0.2

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set index 1
foreach net {vdd vss in sense vref vbk vbk6 lg lg_n hold hold_n prech acq acq_n on off} {
    switch $net {
        vdd { port_label vdd metal1 [expr {$x_right - 1.0}] [expr {$y_tap_top - 0.25}] [expr {$x_right - 0.2}] [expr {$y_tap_top + 0.25}] $index }
        vss { port_label vss metal1 [expr {$x_right - 1.0}] -0.25 [expr {$x_right - 0.2}] 0.25 $index }
        default {
            dict for {channel levels} $tracks {
                if {[dict exists $levels $net]} break
            }
            set y [dict get $levels $net]
            set x [expr {$net in $columns ? [column_x $net] + 0.4 : [lindex [lsort -real -index 2 [lmap pin $pins {expr {[lindex $pin 1] eq $net ? $pin : [continue]}}]] 0 2]}]
            port_label $net metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $index
        }
    }
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
file mkdir build/gds
gds write build/gds/krum_fb.gds
quit -noprompt
