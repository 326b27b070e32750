# ==============================================================================
# csa_core.tcl    Magic layout of the telescopic-cascode core
# ==============================================================================

drc off
snap internal
load csa_core
units microns

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The generator always draws at the origin, so each device is a cell of its
# own, placed by its origin. Its source and drain strips stay on Metal1, its
# gate contacts are joined on Metal1 above and below, and every strap is
# drawn in the top cell.
proc device {cell kind params} {
    set common {guard 0 doports 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
    load $cell
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $common $params]
    load csa_core
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc strip {x nf l k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

# Metal2 bus over the listed strips of a row, with a via on each
proc bus {x y nf l strips} {
    set first [strip $x $nf $l [lindex $strips 0]]
    set last  [strip $x $nf $l [lindex $strips end]]
    rect metal2 [expr {$first - 0.13}] [expr {$y - 0.15}] [expr {$last + 0.13}] [expr {$y + 0.15}]
    foreach k $strips {
        via1 [strip $x $nf $l $k] $y
    }
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Outline and row centres (um)
set left   -6.2
set right   6.2
set y_m1    2.9
set y_m2    7.0
set y_m3   11.4
set y_m5   14.8
set half    1.5

# The input device M1 is split into two halves of two fingers, placed
# mirrored about the axis of the cascode M2 above them, so that M1 and M2
# share one centroid and a gradient across the row moves both alike.
device csa_core_input    sg13_lv_nmos {w 1.5 l 0.25 nf 2}
device csa_core_ncascode sg13_lv_nmos {w 4.0 l 2.0 nf 4}
device csa_core_pcascode sg13_lv_pmos {w 2.0 l 0.3 nf 4}
device csa_core_load     sg13_lv_pmos {w 2.0 l 1.0 nf 7}

place csa_core_input    -$half $y_m1
place csa_core_input     $half $y_m1
place csa_core_ncascode  0     $y_m2
place csa_core_pcascode  0     $y_m3
place csa_core_load      0     $y_m5

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
rect nwell $left 9.8 $right 17.7

box values -5.6um -0.25um 5.6um 0.25um
sg13g2::subconn_draw

rect nsc -5.6 16.65 5.6 17.15
rect nsd -5.67 16.58 5.67 17.22
rect metal1 -5.65 16.65 5.65 17.15

# ------------------------------------------------------------------------------
# Source and drain buses
# ------------------------------------------------------------------------------
# The x node takes the inner strips of M1 and the out node the inner strips
# of M2 and M3, which keeps their junction capacitance low.
foreach x [list -$half $half] {
    bus $x [expr {$y_m1 - 0.35}] 2 0.25 {0 2}
    bus $x [expr {$y_m1 + 0.35}] 2 0.25 {1}
}
rect metal2 -$half [expr {$y_m1 + 0.2}] $half [expr {$y_m1 + 0.5}]
rect metal2 -$half [expr {$y_m1 - 0.5}] $half [expr {$y_m1 - 0.2}]

bus 0 [expr {$y_m2 - 1.55}] 4 2.0 {0 2 4}
bus 0 [expr {$y_m2 + 1.55}] 4 2.0 {1 3}

bus 0 [expr {$y_m3 - 0.55}] 4 0.3 {1 3}
bus 0 [expr {$y_m3 + 0.55}] 4 0.3 {0 2 4}

bus 0 [expr {$y_m5 - 0.55}] 7 1.0 {1 3 5 7}
bus 0 [expr {$y_m5 + 0.55}] 7 1.0 {0 2 4 6}

# ------------------------------------------------------------------------------
# Links between rows
# ------------------------------------------------------------------------------
# x
rect metal2 -0.3 [expr {$y_m1 + 0.2}] 0.3 [expr {$y_m2 - 1.4}]

# out
rect metal2 -0.3 [expr {$y_m2 + 1.4}] 0.3 [expr {$y_m3 - 0.4}]

# y
rect metal2 -0.3 [expr {$y_m3 + 0.4}] 0.3 [expr {$y_m5 - 0.4}]

# vss
foreach x [list -$half $half] {
    rect metal2 [expr {$x - 0.3}] -0.15 [expr {$x + 0.3}] [expr {$y_m1 - 0.2}]
    via1 $x 0
}

# vdd
foreach x {-2.07 3.45} {
    rect metal2 [expr {$x - 0.3}] [expr {$y_m5 + 0.4}] [expr {$x + 0.3}] 17.05
    via1 $x 16.9
}

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------
# Each gate line leaves its top contact bar on Metal1 at the bar's own
# height, so it keeps the bar's spacing to the strips below.
proc gate {name x1 y index} {
    global left
    rect metal1 $left [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    rect metal1 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
    port_label $name metal1 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}] $index
}

gate in  $half [expr {$y_m1 + 0.97}] 3
gate vcn 0    [expr {$y_m2 + 2.22}] 7
gate vcp 0    [expr {$y_m3 + 1.22}] 6
gate vbp 0    [expr {$y_m5 + 1.22}] 5

# ------------------------------------------------------------------------------
# Supply and output ports
# ------------------------------------------------------------------------------
port_label vdd metal1 -5.6 16.65 -5.0 17.15 1
port_label vss metal1 -5.6 -0.25 -5.0 0.25 2
port_label out metal2 -0.3 [expr {$y_m2 + 2.6}] 0.3 [expr {$y_m2 + 3.0}] 4

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
file mkdir build/gds
gds write build/gds/csa_core.gds
quit -noprompt
