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
# Each entry is: kind w l nf {strip nets, left to right} gate net, and
# optionally "down" for a gate taken into the channel below. The widths are
# those of one finger. Rows are listed bottom to top, NMOS first. The pair
# row and the M4 row meet across the well edge, so that the input stays
# short, and the rows that carry sense sit next to each other.
set dummy {nmos 0.3 1 1 {vss vss} vss}

set row_boost_tail_a [list \
    {nmos 2   5   5 {vss kb vss kb vss kb} vbk}]

set row_boost_tail_b [list \
    {nmos 2   5   5 {kb vss kb vss kb vss} vbk} \
    {nmos 4   5   1 {kr kq} vbk}]

set row_tail [list \
    {nmos 2   5   1 {k1 vss} vbk} \
    {nmos 2   5   1 {k2 vss} vbk} \
    {nmos 2   5   1 {k3 vss} vbk} \
    {nmos 2   5   2 {ks kd ks} vbk}]

set row_switch [list \
    {nmos 0.15 0.13 1 {t1 k1} hold_n} \
    {nmos 0.15 0.13 1 {t1 j2} lg} \
    {nmos 0.15 0.13 1 {j2 k2} hold_n} \
    {nmos 0.15 0.13 1 {t1 j3} lg} \
    {nmos 0.15 0.13 1 {j3 k3} hold_n} \
    {nmos 0.15 0.13 1 {kq vss} prech} \
    {nmos 0.5  0.5  1 {c2 c3} lg} \
    {nmos 5.6  5    1 {c1 vss} vbk} \
    {nmos 11.2 5    1 {c3 vss} vbk}]

# Unit pairs side by side between dummies, then the feedback clamp. Every
# pin of a net that follows out (sense, out, the pair tails) leaves the pair row
# downwards into the boost channel, and cu and cd are joined on Metal1 beside
# their devices, so that the input track above the row is crossed by quiet
# nets only. Any fF from the input to those nets adds to the 6 fF feedback
# capacitor.
set pair_a  {{t1 in}}
set pair_b  {{hs t1}}
set row_pair [list $dummy]
foreach a $pair_a b $pair_b {
    lappend row_pair [list nmos 0.3 1 1 $b sense down] [list nmos 0.3 1 1 $a vref] $dummy
}
lappend row_pair \
    {nmos 0.3  0.13 1 {in cu} acq} \
    {nmos 0.3  0.13 1 {cu out} out down} \
    {nmos 0.3  0.13 1 {out cd} acq} \
    {nmos 0.3  0.13 1 {cd in} in} \
    {nmos 0.15 0.13 1 {in in} acq_n} \
    {nmos 0.15 0.13 1 {nc c1} prech} \
    {nmos 0.15 0.13 1 {c2 nc} prech}
set links_pair {cu local cd local t1 down sense down out down hs drop}

# Boost pair as two halves of five fingers each, ABBA between dummies, with
# the outer halves mirrored so that both devices share one centroid. The bus
# switches turn their gate risers towards hb and their dummies towards the
# hold node, so that acq and acq_n couple to it about equally.
set row_boost [list $dummy \
    {nmos 0.3  1    5 {tb sense tb sense tb sense} vref} \
    {nmos 0.3  1    5 {tb hb tb hb tb hb} sense} \
    {nmos 0.3  1    5 {hb tb hb tb hb tb} sense} \
    {nmos 0.3  1    5 {sense tb sense tb sense tb} vref} \
    $dummy \
    {nmos 0.3  0.13 1 {tb kb} on} \
    {nmos 0.3  0.13 1 {hnode hb} acq} \
    {nmos 0.6  0.13 1 {hnode hnode} acq_n} \
    {nmos 0.15 0.13 1 {ks vss} on}]

# M6 units side by side, with their switches and the hold switch
set row_unit_load [list \
    {pmos 2    5    1 {hs s61} vbk6} \
    {pmos 2    5    1 {hs s62} vbk6} \
    {pmos 2    5    1 {hs s63} vbk6} \
    {pmos 0.15 0.13 1 {s61 vdd} hold} \
    {pmos 0.15 1    1 {s62 r62} lg_n} \
    {pmos 0.15 0.13 1 {r62 vdd} hold} \
    {pmos 0.15 1    1 {s63 r63} lg_n} \
    {pmos 0.15 0.13 1 {r63 vdd} hold} \
    {pmos 0.15 0.13 1 {hs hnode} hold} \
    {pmos 0.15 1    1 {kr hs} hold_n} \
    {pmos 0.15 10   1 {kr vdd} kr}]

set row_boost_load_a [list \
    {pmos 2    5    5 {s6b hb s6b hb s6b hb} vbk6} \
    {pmos 0.3  0.13 1 {hb hnode} acq_n} \
    {pmos 0.15 0.13 1 {hnode hnode} acq} \
    {pmos 0.3  0.13 1 {kd hb} acq} \
    {pmos 0.3  0.13 1 {s6b vdd} off}]

set row_boost_load_b [list \
    {pmos 2    5    5 {hb s6b hb s6b hb s6b} vbk6} \
    {pmos 0.15 10   1 {kd vdd} kd}]

# M4 among the seven fingers of its clamp replica, in two rows, all with the
# same orientation and finger width, so that the replica keeps M4's threshold.
# The replica node nc must stay small, because at the first enable at
# slow_cold it falls within pre-charge only by sharing charge with the sink
# drains c1 and c2, so its switches sit at the end of the pair row and the
# clamp Mpd beside the replica.
set replica_l {pmos 0.15 10 1 {vdd nc} hnode}
set replica_r {pmos 0.15 10 1 {nc vdd} hnode}
set row_hold [list $replica_l $replica_r $replica_l {pmos 0.15 10 1 {in vdd} hnode}]
set row_hold_b [list $replica_l $replica_r $replica_l $replica_r {pmos 0.3 0.5 1 {vss hnode} nc}]
set links_hold {nc up}
set links_hold_b {nc up}

set rows {boost_tail_a boost_tail_b tail switch boost pair hold hold_b unit_load boost_load_a boost_load_b}
set first_pmos hold

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Devices in a row share the top edge of their active area, and every strip
# and gate is brought up to the routing channel above its row on Metal2.
# With draw 0 the row is only measured, for the column plan.
set gap      1.0
set pitch    0.5
set pins     {}
set links    {}
set joins    {}

# A linked net's strips in a row are joined on Metal1 just above the active
# area, well below the lowest track of the channel. A local one stays there,
# and a down one takes one Metal2 riser beside its last strip into the
# channel below, clear of the gate riser of the device to its left. A drop
# net takes a Metal2 riser straight down from each of its strips, and an up
# net one riser up from each pair of facing strips.
proc place_row {row channel y_top {draw 1}} {
    global gap pins links tracks joins
    set x 0.0
    set joined {}
    set y_pad  [expr {$y_top + 0.45}]
    set y_link [expr {$y_top + 0.2}]
    foreach entry $row {
        lassign $entry kind w l nf strips gate side
        if {$kind eq "space"} {
            set x [expr {$x + $w}]
            continue
        }
        set finger [expr {$l + 0.38}]
        set half   [expr {$nf * $finger / 2.0 + 0.15}]
        set shift  [expr {$w >= 0.3 ? 0.095 : [narrow_long $w $l] ? 0.1 : 0.135}]
        set height [expr {$w < 0.3 ? 0.3 : $w}]
        set x_mid  [expr {$x + $half}]
        set y_mid  [expr {$y_top - $height / 2.0 - $shift}]
        if {$draw} {
            set cell [device_cell $kind $w $l $nf]
            box values ${x_mid}um ${y_mid}um ${x_mid}um ${y_mid}um
            getcell $cell child 0 0
        }

        # A short multi-finger device joins its strips on Metal2 straps just
        # above it: the net of the first strip at y_pad, the other one level
        # higher, where its strips reach on Metal1 under the lower strap.
        # Each strap then takes one Metal2 riser to the channel. Long devices
        # keep a riser a strip, since their straps would run side by side
        # for tens of microns.
        set y_upper [expr {$y_pad + 0.55}]
        set lower [lindex $strips 0]
        set strapped [expr {$nf > 1 && $finger < 1.5}]
        set straps {}
        for {set k 0} {$k <= $nf} {incr k} {
            set x_strip [expr {$x_mid + ($k - $nf / 2.0) * $finger}]
            set net [lindex $strips $k]
            set y_via [expr {$strapped && $net ne $lower ? $y_upper : $y_pad}]
            if {!$strapped && [dict exists $links $net] && [dict get $links $net] eq "drop"} {
                if {$draw} {
                    rect metal1 [expr {$x_strip - 0.13}] [expr {$y_top - 0.2}] [expr {$x_strip + 0.13}] [expr {$y_link + 0.15}]
                    square via1 $x_strip $y_link 0.1
                }
                drop $channel $net $x_strip $y_link $draw
                continue
            }
            if {!$strapped && [dict exists $links $net]} {
                dict lappend joined $net $x_strip
                set y_join [expr {[dict get $links $net] eq "up" ? $y_pad : $y_link}]
                if {$draw} {
                    rect metal1 [expr {$x_strip - 0.13}] [expr {$y_top - 0.2}] [expr {$x_strip + 0.13}] [expr {$y_join + 0.15}]
                }
                continue
            }
            if {$draw} {
                rect metal1 [expr {$x_strip - 0.13}] [expr {$y_top - 0.2}] [expr {$x_strip + 0.13}] [expr {$y_via + 0.15}]
                square via1 $x_strip $y_via 0.1
            }
            if {!$strapped} {
                lappend pins [list $channel $net $x_strip $y_pad]
            } elseif {[dict exists $straps $net]} {
                lassign [dict get $straps $net] x0 x1 y
                dict set straps $net [list $x0 $x_strip $y]
            } else {
                dict set straps $net [list $x_strip $x_strip $y_via]
            }
        }
        dict for {net strap} $straps {
            lassign $strap x0 x1 y
            if {$draw} {
                rect metal2 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
            }
            lappend pins [list $channel $net $x0 $y]
        }

        set x_last [expr {$x_mid + $nf * $finger / 2.0}]
        if {[narrow_long $w $l]} {
            set y_bar  [expr {$y_top - $height - 0.155}]
            set x_gate $x_mid
        } else {
            set y_bar  [expr {$y_top - $height - 0.22}]
            set x_gate [expr {$x_mid + $half + 0.45}]
            if {$draw} {
                rect metal1 $x_last [expr {$y_bar - 0.08}] $x_gate [expr {$y_bar + 0.08}]
            }
        }
        if {$draw} {
            square metal1 $x_gate $y_bar 0.15
            square via1 $x_gate $y_bar 0.1
        }
        if {$side eq "down"} {
            drop $channel $gate $x_gate $y_bar $draw
        } else {
            lappend pins [list $channel $gate $x_gate $y_bar]
        }

        set x [expr {$x + 2 * $half + $gap}]
    }

    dict for {net xs} $joined {
        if {[dict get $links $net] eq "drop"} continue
        if {[dict get $links $net] eq "up"} {
            join_up $channel $net [lsort -real $xs] $y_pad $draw
            continue
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {[dict get $links $net] eq "down"} {
            dict lappend joins $channel [list $x0 $x1]
        }
        if {$draw} {
            rect metal1 [expr {$x0 - 0.13}] [expr {$y_link - 0.15}] [expr {$x1 + 0.13}] [expr {$y_link + 0.15}]
            box values [expr {$x0 - 0.1}]um [expr {$y_link - 0.1}]um [expr {$x0 + 0.1}]um [expr {$y_link + 0.1}]um
            label $net c metal1
        }
        if {[dict get $links $net] eq "down"} {
            set x_riser [expr {$x1 - 0.2}]
            if {$draw} {
                square via1 $x_riser $y_link 0.1
            }
            drop $channel $net $x_riser $y_link $draw
        }
    }
    return $x
}

# Strips of an up net that face each other across one gap are joined on
# Metal1 at the pad level and leave by one riser, and a lone strip keeps its
# own.
proc join_up {channel net xs y_pad draw} {
    global pins
    set groups {}
    set group {}
    foreach x $xs {
        if {[llength $group] && $x - [lindex $group end] > 2.0} {
            lappend groups $group
            set group {}
        }
        lappend group $x
    }
    lappend groups $group
    foreach group $groups {
        set x0 [lindex $group 0]
        set x1 [lindex $group end]
        if {$draw} {
            rect metal1 [expr {$x0 - 0.13}] [expr {$y_pad - 0.15}] [expr {$x1 + 0.13}] [expr {$y_pad + 0.15}]
            square via1 $x0 $y_pad 0.1
        }
        lappend pins [list $channel $net $x0 $y_pad]
    }
}

# A pin taken into the channel below: listed there while the rows are
# measured, and drawn as a Metal2 riser down to its track once that channel
# is routed.
proc drop {channel net x y draw} {
    global pins tracks
    set below [expr {$channel - 1}]
    if {!$draw} {
        lappend pins [list $below $net $x down]
        return
    }
    set y_track [dict get [dict get $tracks $below] $net]
    rect metal2 [expr {$x - 0.1}] [expr {$y_track - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    square via2 $x $y_track 0.1
}

# ------------------------------------------------------------------------------
# Column plan
# ------------------------------------------------------------------------------
# Nets met in more than one row climb on Metal4 columns. The supplies take
# fixed columns left of the rows. Every other column stands over its own
# pins, so that its tracks stay short, and columns whose row spans overlap
# keep 0.6 um apart. The input column keeps 1.8 um from any other, because
# every fF on the input lowers the charge gain and every fF from it to sense
# or vref adds to the 6 fF feedback capacitor.
set fixed {vss vdd}
set x_columns -1.0
set channel 0
set widths {}
foreach name $rows {
    set links [expr {[info exists links_$name] ? [set links_$name] : {}}]
    lappend widths [place_row [set row_$name] $channel 0.0 0]
    incr channel
}
set dropped {}
foreach pin $pins {
    if {[lindex $pin 3] eq "down"} {
        lappend dropped $pin
    }
}

set reach {}
foreach pin $pins {
    lassign $pin channel net x
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high sum count
        dict set reach $net [list [expr {min($low, $channel)}] [expr {max($high, $channel)}] \
            [expr {$sum + $x}] [expr {$count + 1}]]
    } else {
        dict set reach $net [list $channel $channel $x 1]
    }
}

set column_at {}
foreach net $fixed {
    dict set column_at $net [expr {$x_columns - 0.6 * [lsearch $fixed $net]}]
}
# The input column stands over M4's drain and the nc column over its
# switches, so that the long tracks of both stay in one channel each. The hs
# column stands left of the input track, which it would otherwise cross.
set column_row {in hold nc pair}
set column_fixed {hs 0.6}
set wanted {}
dict for {net span} $reach {
    lassign $span low high sum count
    if {[dict exists $column_row $net]} {
        set own [lsearch $rows [dict get $column_row $net]]
        set sum 0.0
        set count 0
        foreach pin $pins {
            lassign $pin channel name x
            if {$name eq $net && $channel == $own} {
                set sum [expr {$sum + $x}]
                incr count
            }
        }
    }
    if {[dict exists $column_fixed $net]} {
        set sum [dict get $column_fixed $net]
        set count 1
    }
    if {$high > $low && $net ni $fixed} {
        lappend wanted [list $net [expr {$sum / $count}] $low $high]
    }
}
# Quiet nets keep their columns and tracks away from the control lines,
# whose edges would otherwise kick the hold node and the input.
set quiet {in sense out hs hb hnode vref tb}
set loud  {acq acq_n hold hold_n prech on off lg lg_n}

proc column_space {net other} {
    global quiet loud
    if {$net in {in hnode nc} || $other in {in hnode nc}} {
        return 1.75
    }
    if {($net in $quiet && $other in $loud) || ($net in $loud && $other in $quiet)} {
        return 1.75
    }
    return 0.55
}

set placed {}
foreach item [lsort -real -index 1 $wanted] {
    lassign $item net x_want low high
    set x [expr {round($x_want / 0.6) * 0.6}]
    for {set step 0} {$step < 200} {incr step} {
        set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.6}]
        set x_try [expr {max(0.3, $x + $offset)}]
        set clear 1
        foreach other $placed {
            lassign $other x_other low_other high_other net_other
            set space [column_space $net $net_other]
            if {abs($x_try - $x_other) < $space && $low <= $high_other && $low_other <= $high} {
                set clear 0
                break
            }
        }
        if {$clear} break
    }
    dict set column_at $net $x_try
    lappend placed [list $x_try $low $high $net]
}
set columns [dict keys $column_at]
set pins $dropped

proc column_x {net} {
    global column_at
    dict get $column_at $net
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Tracks of a channel share a level where their spans leave room; a column
# net's track reaches its column.
proc route_channel {channel y_base} {
    global pins columns pitch joins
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

    # The level above the input track is left empty over its whole length,
    # because every 0.1 fF from the input to a net that follows out adds
    # 1.7 % to the 6 fF feedback capacitor, and every fF to ground about
    # 0.1 % more.
    set clear {}
    foreach net {in nc} {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            if {$net in $columns} {
                set x0 [expr {min($x0, [column_x $net])}]
                set x1 [expr {max($x1, [column_x $net])}]
            }
            dict set clear $net [list "" [expr {$x0 - 0.7}] [expr {$x1 + 0.7}]]
        }
    }

    # The Metal1 joins of nets that follow out lie just under the input
    # track, so each gets a short vss piece on the lowest level, which
    # pushes the input track one level up, and a Metal2 strap from the
    # piece to the vss track. No other track may use the levels under the
    # input track.
    set pieces {}
    if {[dict exists $spans in] && [dict exists $joins $channel]} {
        foreach join [lsort -unique [dict get $joins $channel]] {
            lassign $join x0 x1
            lappend pieces [list piece [expr {$x0 - 0.6}] [expr {$x1 + 0.6}]]
        }
        lassign [dict get $spans vss] v0 v1
        foreach piece $pieces {
            set v0 [expr {min($v0, [lindex $piece 1])}]
            set v1 [expr {max($v1, [lindex $piece 2])}]
        }
        dict set spans vss [list $v0 $v1]
    }

    set order {}
    dict for {net span} $spans {
        lassign $span x0 x1
        if {$net in $columns} {
            set x0 [expr {min($x0, [column_x $net])}]
            set x1 [expr {max($x1, [column_x $net])}]
        }
        set x1 [expr {max($x1, $x0 + 1.0)}]
        lappend order [list $net [expr {$x0 - 0.2}] [expr {$x1 + 0.2}]]
    }
    set order [lsort -real -index 1 $order]

    # The input and nc take the lowest levels, each with an empty level
    # above it, then vss. The other quiet nets come next and the control
    # lines last, so that other tracks lie between them. tb, which follows
    # out, takes the lowest level of the boost channel, over the sense
    # straps of the boost pair.
    # Nets dropped from the row above come last, those with no pin below
    # at the very top, so that no riser going up meets one coming down.
    global quiet loud
    set up {}
    set down {}
    foreach pin $pins {
        lassign $pin where net x y
        if {$where != $channel} continue
        if {$y eq "down"} {
            lappend down $net
        } else {
            lappend up $net
        }
    }
    set groups {{} {} {} {} {} {} {} {}}

    foreach item $order {
        set net [lindex $item 0]
        if {$net in $down} {
            set group [expr {$net in $up ? 6 : 7}]
        } else {
            set group [expr {$net in {in tb} ? 0 : $net eq "nc" ? 1 : $net eq "vss" ? 2 : $net in $quiet ? 3 : $net in $loud ? 5 : 4}]
        }
        lset groups $group [concat [lindex $groups $group] [list $item]]
        if {[dict exists $clear $net]} {
            lset groups $group [concat [lindex $groups $group] [list [dict get $clear $net]]]
        }
    }
    set order [concat $pieces {*}$groups]

    # Over the dropped tracks, which follow out, a vss track runs under the
    # whole row above, whose input drains lie just over it, with an empty
    # level between.
    set x_drop {}
    foreach pin $pins {
        lassign $pin where net x y
        if {$where == $channel && $y eq "down"} {
            lappend x_drop $x
        }
    }
    if {[llength $x_drop]} {
        set x_end [expr {[tcl::mathfunc::max {*}$x_drop] + 1.0}]
        lappend order [list "" [expr {[column_x vss] - 0.2}] $x_end] [list shield [expr {[column_x vss] - 0.2}] $x_end]
    }

    set ends {}
    set levels {}
    set straps {}
    set floor 0
    set last_group -1
    foreach item $order {
        lassign $item net x0 x1
        set group [expr {$net in {shield ""} ? 7 : $net in $down ? ($net in $up ? 5 : 6) : 0}]
        if {$group != $last_group && $group > 0} {
            set floor [llength $ends]
        }
        set last_group $group
        set level $floor
        while {$level < [llength $ends] && [lindex $ends $level] + 0.5 > $x0} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $x1
        } else {
            lset ends $level $x1
        }
        if {$net eq "in"} {
            for {set below 0} {$below < $level} {incr below} {
                lset ends $below [expr {max([lindex $ends $below], $x1 + 0.2)}]
            }
        }
        set y [expr {$y_base + $level * $pitch}]
        if {$net eq ""} continue
        rect metal3 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
        if {$net eq "shield"} {
            square via3 [column_x vss] $y 0.1
            continue
        }
        if {$net eq "piece"} {
            lappend straps [list [expr {($x0 + $x1) / 2.0}] $y]
            continue
        }
        dict set levels $net $y
        if {$net in $columns} {
            square via3 [column_x $net] $y 0.1
        }
    }

    foreach strap $straps {
        lassign $strap x y
        set y_vss [dict get $levels vss]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y_vss + 0.15}]
        square via2 $x $y 0.1
        square via2 $x $y_vss 0.1
    }

    foreach pin $pins {
        lassign $pin where net x y
        if {$where != $channel || $y eq "down"} continue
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
# gate pads and the deepest device of the row. Rz stands right of the NMOS
# rows with both ends at the top, its hnode end taken into the boost channel.
proc row_depth {row} {
    set depth 0
    foreach entry $row {
        if {[lindex $entry 0] eq "space"} continue
        set w [lindex $entry 1]
        set depth [expr {max($depth, $w < 0.3 ? 0.3 : $w)}]
    }
    expr {$depth + 0.22 + 0.55}
}

set right_n 0.0
set right_p 0.0
set index 0
foreach name $rows width $widths {
    if {$index < [lsearch $rows $first_pmos]} {
        set right_n [expr {max($right_n, $width)}]
    } else {
        set right_p [expr {max($right_p, $width)}]
    }
    incr index
}

set segments 4
set r_pitch  1.4
set r_length 15.0
set r_half   [expr {$r_length / 2 + 0.24}]
set x_r0     [expr {$right_n + 2.0}]

set y_tap_low 0.0
set y_floor   0.6
set tracks    {}
set row_top   {}
set channel   0
foreach name $rows {
    set row [set row_$name]
    # A substrate tap strip under the switch row keeps every NMOS within
    # 20 um of a tie (LU.b).
    if {$name eq "switch"} {
        set y_tap_mid [expr {$y_floor + 0.3}]
        set y_floor [expr {$y_tap_mid + 0.6}]
    }
    if {$name eq $first_pmos} {
        set y_well  [expr {$y_floor + 2.0}]
        set y_tap_n [expr {$y_well + 0.9}]
        set y_tap_p [expr {$y_floor + 0.7}]
        set y_floor [expr {$y_tap_n + 0.6}]
    }
    set y_top [expr {$y_floor + [row_depth $row]}]
    set links [expr {[info exists links_$name] ? [set links_$name] : {}}]
    place_row $row $channel $y_top
    dict set row_top $name $y_top
    if {$name eq "boost"} {
        set y_r_end [expr {$y_top - 0.3}]
        stack $x_r0 $y_r_end 2
        lappend pins [list $channel hnode $x_r0 $y_r_end]
    }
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
# also reach the tap strips.
foreach net $columns {
    set ys {}
    dict for {channel levels} $tracks {
        if {[dict exists $levels $net]} {
            lappend ys [dict get $levels $net]
        }
    }
    switch $net {
        vss   { lappend ys $y_tap_low $y_tap_mid $y_tap_p }
        vdd   { lappend ys $y_tap_n $y_tap_top }
    }
    set x [column_x $net]
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}]
    dict set column_span $net [list [lindex $ys 0] [lindex $ys end]]
}

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
set x_left [expr {[column_x vdd] - 0.4}]
set x_right [expr {max($right_n, $right_p) + 0.5}]

proc ptap {y x_end} {
    global x_left
    box values [expr {$x_left + 0.1}]um [expr {$y - 0.25}]um [expr {$x_end - 0.1}]um [expr {$y + 0.25}]um
    sg13g2::subconn_draw
    stack [column_x vss] $y 4
}

proc ntap {y x_end} {
    global x_left
    rect nsc [expr {$x_left + 0.4}] [expr {$y - 0.25}] [expr {$x_end - 0.4}] [expr {$y + 0.25}]
    rect nsd [expr {$x_left + 0.33}] [expr {$y - 0.32}] [expr {$x_end - 0.33}] [expr {$y + 0.32}]
    rect metal1 [expr {$x_left + 0.05}] [expr {$y - 0.25}] [expr {$x_end - 0.05}] [expr {$y + 0.25}]
    stack [column_x vdd] $y 4
}

set x_right_n [expr {$right_n + 0.5}]
rect nwell $x_left $y_well $x_right [expr {$y_tap_top + 0.8}]
ptap $y_tap_low $x_right_n
ptap $y_tap_mid $x_right_n
ptap $y_tap_p $x_right
ntap $y_tap_n $x_right
ntap $y_tap_top $x_right

# ------------------------------------------------------------------------------
# Damping resistor
# ------------------------------------------------------------------------------
# Rz is four rhigh segments of 15 um in series, joined on Metal1 at
# alternate ends. Segment 0 (left) ends on hnode, segment 3 (right) on hc,
# both at the top.
set y_r0 [expr {$y_r_end - $r_half}]
load krum_rz
box values 0 0 0 0
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] [list w 0.5 l $r_length bar 0 guard 0 vias 0 doports 0]]
load krum_fb
for {set k 0} {$k < $segments} {incr k} {
    set x [expr {$x_r0 + $k * $r_pitch}]
    box values ${x}um ${y_r0}um ${x}um ${y_r0}um
    getcell krum_rz child 0 0
    if {$k < $segments - 1} {
        set y_end [expr {$k % 2 ? $y_r_end : $y_r0 - $r_half}]
        rect metal1 $x [expr {$y_end - 0.145}] [expr {$x + $r_pitch}] [expr {$y_end + 0.145}]
    }
}

# ------------------------------------------------------------------------------
# Hold capacitor
# ------------------------------------------------------------------------------
# The MIM sits over the PMOS rows, with its Metal5 plate on vdd through a
# stack on the lower n-tap strip. Its top plate reaches the hc end of Rz on
# a TopMetal1 strip whose right edge is flush with the plate's, because any
# step between them is a notch under the 1.64 um TopMetal1 spacing.
set x_hc  [expr {$x_r0 + ($segments - 1) * $r_pitch}]
set x_cap [expr {$x_hc + 0.9 - 8.9}]
set y_cap [expr {$y_tap_n + 9.5}]
load krum_chold
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 18.2 l 18.2 doports 0}]
load krum_fb
box values ${x_cap}um ${y_cap}um ${x_cap}um ${y_cap}um
getcell krum_chold child 0 0

set x_plate [expr {$x_cap - 8.5}]
for {set step 0} {$step < 60} {incr step} {
    set clear 1
    foreach net $columns {
        lassign [dict get $column_span $net] low high
        if {abs([column_x $net] - $x_plate) < 0.6 && $low <= $y_tap_n + 0.5 && $high >= $y_tap_n - 0.5} {
            set clear 0
        }
    }
    if {$clear} break
    set x_plate [expr {$x_plate + 0.3}]
}
stack $x_plate $y_tap_n 5

stack $x_hc $y_r_end 5
square via5 $x_hc $y_r_end 0.45
square metal5 $x_hc $y_r_end 0.6
rect metal6 [expr {$x_hc - 0.9}] [expr {$y_r_end - 0.9}] [expr {$x_hc + 0.9}] $y_cap

# ------------------------------------------------------------------------------
# Ports and net names
# ------------------------------------------------------------------------------
# Every net with a track is named on it, so that the extracted netlist keeps
# the schematic's names; the ports are those of the schematic, in its order.
set port_order {vdd vss in sense vref vbk vbk6 lg lg_n hold hold_n prech acq acq_n on off out}
set named {}
foreach pin $pins {
    lassign $pin channel net x y
    if {$net in {vdd vss} || [dict exists $named $net]} continue
    if {![dict exists [dict get $tracks $channel] $net]} continue
    dict set named $net [list $x [dict get [dict get $tracks $channel] $net]]
}
dict for {net place} $named {
    lassign $place x y
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c metal3
    set index [lsearch $port_order $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}
port_label vdd metal1 [expr {$x_right - 1.0}] [expr {$y_tap_top - 0.25}] [expr {$x_right - 0.2}] [expr {$y_tap_top + 0.25}] 1
port_label vss metal1 [expr {$x_right_n - 1.0}] -0.25 [expr {$x_right_n - 0.2}] 0.25 2
box values [expr {$x_hc - 0.1}]um [expr {$y_r_end - 0.1}]um [expr {$x_hc + 0.1}]um [expr {$y_r_end + 0.1}]um
label hc c metal1

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
file mkdir build/gds
gds write build/gds/krum_fb.gds
quit -noprompt
