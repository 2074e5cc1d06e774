# OTA layout

drc off
units internal
snap internal
load ota

# Paint in microns
proc internal {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Stack each via with its metal pads
proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.40
    square metal3 $x $y 0.50
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.50
    square metal4 $x $y 0.50
    square via3 $x $y 0.32
}

proc up3 {x y} {
    via1 $x $y
    via2 $x $y
}

proc up4 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# Label a port on metal
proc tag {name layer x y} {
    square $layer $x $y 0.2
    label $name center $layer
}

# Place a generated cell with its bounding box centred on (x, y)
proc place {name device x y mirror args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[internal $x] - $width / 2}] [expr {[internal $y] - $height / 2}]
    if {$mirror} {
        sideways
    }
    select clear
}

# Place a transistor with its diffusion centred on (x, y)
# Gate contacts at both ends keep the cell symmetric about its diffusion.
proc device {name model x y nf w l} {
    global devices
    place $name $model $x $y 0 w $w l $l nf $nf guard 0
    dict set devices $name [dict create x $x y $y nf $nf w $w l $l \
        pmos [string match *pfet* $model]]
}

proc param {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Source and drain strip k, counted from the left
proc column {name k} {
    set pitch [expr {[param $name l] + 0.29}]
    return [expr {[param $name x] + ($k - [param $name nf] / 2.0) * $pitch}]
}

proc finger {name k} {
    set pitch [expr {[param $name l] + 0.29}]
    return [expr {[column $name $k] + $pitch / 2.0}]
}

# Diffusion edge on side 1 (top) or -1 (bottom)
proc edge {name side} {
    return [expr {[param $name y] + $side * [param $name w] / 2.0}]
}

# Gate contact row and the via position just outside it
# The kit's generator puts the contact 0.16 um (nfet) or 0.205 um (pfet) off the diffusion. A via
# sits further out, so that its metal1 keeps 0.14 um from the strip ends.
proc padrow {name side} {
    set inner [expr {[param $name pmos] ? 0.205 : 0.16}]
    set outer [expr {[param $name pmos] ? 0.435 : 0.39}]
    set edge [edge $name $side]
    return [list [expr {$edge + $side * $inner}] [expr {$edge + $side * $outer}]]
}

proc padvia {name side} {
    set offset [expr {[param $name pmos] ? 0.365 : 0.32}]
    return [expr {[edge $name $side] + $side * $offset}]
}

# Join the gate contacts of one side, from x1 to x2 (default: all fingers)
proc gates {name side {x1 ""} {x2 ""}} {
    set half [expr {[param $name l] / 2.0 - 0.02}]
    if {$x1 eq ""} {
        set x1 [expr {[finger $name 0] - $half}]
    }
    if {$x2 eq ""} {
        set x2 [expr {[finger $name [expr {[param $name nf] - 1}]] + $half}]
    }
    lassign [padrow $name $side] y1 y2
    rect metal1 $x1 $y1 $x2 $y2
}

# Via from strip k up to a metal2 strap at y
proc tap {name k y} {
    via1 [column $name $k] $y
}

# Vias from every other strip, starting at k, to a strap at y
proc taps {name first y} {
    for {set k $first} {$k <= [param $name nf]} {incr k 2} {
        tap $name $k $y
    }
}

# Run strip k into its gate contact row
proc diode {name k side} {
    set x [column $name $k]
    lassign [padrow $name $side] y1 y2
    rect metal1 [expr {$x - 0.115}] [edge $name $side] [expr {$x + 0.115}] $y2
}

# Tap ring of a well or the substrate
# Contacts stop 0.31 um short of the inner corners, as in the kit's own rings.
proc ring {diffusion contact x1 y1 x2 y2} {
    set inner_x1 [expr {$x1 + 0.17}]
    set inner_y1 [expr {$y1 + 0.17}]
    set inner_x2 [expr {$x2 - 0.17}]
    set inner_y2 [expr {$y2 - 0.17}]
    foreach layer [list $diffusion locali] {
        rect $layer $x1 $y1 $x2 $inner_y1
        rect $layer $x1 $inner_y2 $x2 $y2
        rect $layer $x1 $y1 $inner_x1 $y2
        rect $layer $inner_x2 $y1 $x2 $y2
    }
    rect $contact [expr {$inner_x1 + 0.31}] $y1 [expr {$inner_x2 - 0.31}] $inner_y1
    rect $contact [expr {$inner_x1 + 0.31}] $inner_y2 [expr {$inner_x2 - 0.31}] $y2
    rect $contact $x1 [expr {$inner_y1 + 0.31}] $inner_x1 [expr {$inner_y2 - 0.31}]
    rect $contact $inner_x2 [expr {$inner_y1 + 0.31}] $x2 [expr {$inner_y2 - 0.31}]

    # Strap the ring on metal1
    set middle_x1 [expr {$x1 + 0.085}]
    set middle_y1 [expr {$y1 + 0.085}]
    set middle_x2 [expr {$x2 - 0.085}]
    set middle_y2 [expr {$y2 - 0.085}]
    hwire viali $middle_y1 [expr {$middle_x1 + 0.4}] [expr {$middle_x2 - 0.4}] 0.17
    hwire viali $middle_y2 [expr {$middle_x1 + 0.4}] [expr {$middle_x2 - 0.4}] 0.17
    vwire viali $middle_x1 [expr {$middle_y1 + 0.4}] [expr {$middle_y2 - 0.4}] 0.17
    vwire viali $middle_x2 [expr {$middle_y1 + 0.4}] [expr {$middle_y2 - 0.4}] 0.17
    hwire metal1 $middle_y1 [expr {$middle_x1 - 0.115}] [expr {$middle_x2 + 0.115}] 0.23
    hwire metal1 $middle_y2 [expr {$middle_x1 - 0.115}] [expr {$middle_x2 + 0.115}] 0.23
    vwire metal1 $middle_x1 $middle_y1 $middle_y2 0.23
    vwire metal1 $middle_x2 $middle_y1 $middle_y2 0.23
}

# Set the row levels
set msrc_y 46.125
set pboost_bottom 30.5
set mpc_y 53.0
set nboost_top 27.0
set mnc_y 19.5
set in_upper 22.9
set in_lower 13.6
set sink_upper 4.9
set sink_lower 0.0

# Set the strap levels
# Metal2 runs across, metal3 up and down, metal4 takes the few long crossings.
# An avdd strap lies between the two fold straps to keep them from coupling.
set link_p 30.8
set link_n 26.7
set foldp_low 31.8
set avdd_low 32.9
set foldn_low 34.0
set vbpc_y 46.865
set foldp_high 50.0
set avdd_high 50.9
set foldn_high 51.8
set mpc_out 55.5
set out_m4 64.35
set pgate_jog 40.0
set nboost_avss 25.35
set vbnc_y 24.68
set vbn_y 24.18
set mnc_sink 17.5
set mnc_out 21.0

# Set the rails and rings
set ring_x 66.0
set ring_strap 65.915
set ntap_bottom 29.2
set ntap_top 62.97
set ptap_bottom -6.3
set ptap_top 28.72
set inring_x 9.425
set inring_strap 9.34
set inring_bottom 8.35
set inring_top 28.15
set out_trunk 34.0

# Draw the PMOS sources, interdigitated ABBA ABBA under the compensation capacitors
# Two n-taps split the row, because the middle of the row lies over 15 um from the ring (LU.3).
set source_order {p n n p p n n p}
set source_x {-20.46 -14.74 -8.58 -2.86 2.86 8.58 14.74 20.46}
for {set u 0} {$u < 8} {incr u} {
    set name XMsrc[lindex $source_order $u]_$u
    device $name sky130_fd_pr__pfet_01v8 [lindex $source_x $u] $msrc_y 4 31.25 1
    taps $name 0 $avdd_low
    taps $name 0 $avdd_high
    if {[lindex $source_order $u] eq "p"} {
        taps $name 1 $foldp_low
        taps $name 1 $foldp_high
    } else {
        taps $name 1 $foldn_low
        taps $name 1 $foldn_high
    }
}

# Draw the two n-taps
foreach x {-11.66 11.66} {
    set y1 [expr {$msrc_y - 15.625}]
    set y2 [expr {$msrc_y + 15.625}]
    vwire nsubdiff $x $y1 $y2 0.17
    vwire locali $x $y1 $y2 0.17
    vwire nsubdiffcont $x [expr {$y1 + 0.12}] [expr {$y2 - 0.12}] 0.17
    vwire viali $x [expr {$y1 + 0.2}] [expr {$y2 - 0.2}] 0.17
    vwire metal1 $x [expr {$y1 + 0.14}] [expr {$y2 - 0.14}] 0.23
    via1 $x $avdd_low
    via1 $x $avdd_high
}

# Draw the fold and supply straps across the sources
hwire metal2 $foldp_low -27.6 21.95 0.5
hwire metal2 $foldn_low -21.95 27.6 0.5
hwire metal2 $foldp_high -50.45 21.95 0.5
hwire metal2 $foldn_high -21.95 50.45 0.5
hwire metal2 $avdd_low -$ring_strap $ring_strap 0.7
hwire metal2 $avdd_high -$ring_strap $ring_strap 0.7
foreach x [list -$ring_strap $ring_strap] {
    via1 $x $avdd_low
    via1 $x $avdd_high
}
tag avdd metal2 -15.0 $avdd_low

# Join the source gates and both sides' load gates on vbp
lassign [padrow XMsrcp_0 -1] y1 y2
rect metal1 -25.215 $y1 25.215 $y2
tag vbp metal1 0 [expr {($y1 + $y2) / 2.0}]

# Place the input pair, ABBA over BAAB, 4 fingers a unit
# A dummy finger ends each row. Its strips and gate are tied to the guard ring.
set input_rows [list $in_upper {p n n p} $in_lower {n p p n}]
foreach {y order} $input_rows {
    for {set u 0} {$u < 4} {incr u} {
        set side [lindex $order $u]
        set name XMin${side}_[expr {$y == $in_upper ? "a" : "b"}]$u
        device $name sky130_fd_pr__nfet_01v8_lvt [expr {($u - 1.5) * 3.72}] $y 4 8 0.5
        taps $name 0 $y
        if {$side eq "p"} {
            taps $name 1 [expr {$y + 2.7}]
            gates $name 1
            via1 [param $name x] [padvia $name 1]
        } else {
            taps $name 1 [expr {$y - 2.7}]
            gates $name -1
            via1 [param $name x] [padvia $name -1]
        }
    }
    foreach s {-1 1} {
        set name XMdummy[expr {$s < 0 ? "l" : "r"}][expr {$y == $in_upper ? "a" : "b"}]
        device $name sky130_fd_pr__nfet_01v8_lvt [expr {$s * 8.115}] $y 1 8 0.5
        rect metal1 [expr {$s * $inring_x}] [expr {$y - 4.39}] [expr {$s * 7.605}] [expr {$y + 4.39}]
    }

    # Straps of one row: fold nodes above and below, tail in the middle
    hwire metal2 [expr {$y + 2.7}] -7.4 7.4 0.8
    hwire metal2 $y -19.4 19.4 0.8
    hwire metal2 [expr {$y - 2.7}] -7.4 7.4 0.8
}

# Join the input gates row to row, xp on the left and xn on the right
set upper_top [padvia XMinp_a0 1]
set upper_bottom [padvia XMinn_a1 -1]
set lower_top [padvia XMinp_b1 1]
set lower_bottom [padvia XMinn_b0 -1]
hwire metal2 $upper_top -9.1 5.74 0.32
hwire metal2 $lower_top -9.1 2.02 0.32
hwire metal2 $upper_bottom -2.02 9.1 0.32
hwire metal2 $lower_bottom -5.74 9.1 0.32
foreach y [list $upper_top $lower_top] {
    via2 -8.94 $y
}
foreach y [list $upper_bottom $lower_bottom] {
    via2 8.94 $y
}
vwire metal3 -8.94 $lower_top $upper_top 0.3
vwire metal3 8.94 $lower_bottom $upper_bottom 0.3
tag xp metal3 -8.94 [expr {($lower_top + $upper_top) / 2.0}]
tag xn metal3 8.94 [expr {($lower_bottom + $upper_bottom) / 2.0}]

# Join the tail straps and run the fold nodes up to the sources
# The columns run in the gaps between units, clear of the input gates.
foreach {x y1 y2 y3} [list \
        0 $in_lower $in_upper "" \
        -3.72 [expr {$in_lower + 2.7}] [expr {$in_upper + 2.7}] $foldp_low \
        3.72 [expr {$in_lower - 2.7}] [expr {$in_upper - 2.7}] $foldn_low] {
    via2 $x $y1
    via2 $x $y2
    set top $y2
    if {$y3 ne ""} {
        via2 $x $y3
        set top $y3
    }
    vwire metal3 $x $y1 $top 0.3
}

# Balance the supply coupling of the gate straps
# The fold nodes follow avdd, so fold or supply coupling that xp has and xn lacks turns avdd ripple
# into a differential charge on X. The fold columns cross the xp straps three times and the xn
# straps once, and xp also runs nearer the supply wiring. A stub of each column across the lower
# xn strap and a foldn strip along its right half give xn the same share in the extraction.
set stub_bottom [expr {$lower_bottom - 0.6}]
vwire metal3 -3.72 $stub_bottom [expr {$in_lower + 2.7}] 0.3
vwire metal3 3.72 $stub_bottom [expr {$in_lower - 2.7}] 0.3
hwire metal3 $lower_bottom 3.57 8.3 0.3

# Draw the guard ring of the input pair
ring psubdiff psubdiffcont -$inring_x $inring_bottom $inring_x $inring_top

# Place the sinks, ABBA over BAAB, 4 fingers a unit
set sink_rows [list $sink_upper {p n n p} 1 $sink_lower {n p p n} -1]
foreach {y order outward} $sink_rows {
    for {set u 0} {$u < 4} {incr u} {
        set side [lindex $order $u]
        set name XMsink${side}_[expr {$y == $sink_upper ? "a" : "b"}]$u
        device $name sky130_fd_pr__nfet_01v8 [expr {($u - 1.5) * 11.32}] $y 4 3.6 2.4
        taps $name 0 [expr {$y + $outward * 1.1}]
        if {$side eq "p"} {
            taps $name 1 $y
        } else {
            taps $name 1 [expr {$y - $outward * 1.1}]
        }
    }

    # Gate strap on the outer contact row, and the source strap
    lassign [padrow $name $outward] y1 y2
    rect metal1 -23.01 $y1 23.01 $y2
    hwire metal2 [expr {$y + $outward * 1.1}] -$ring_strap $ring_strap 0.5
}
foreach x [list -$ring_strap $ring_strap] {
    via1 $x [expr {$sink_upper + 1.1}]
    via1 $x [expr {$sink_lower - 1.1}]
}
tag avss metal2 -28.0 [expr {$sink_lower - 1.1}]

# Straps of the sink drains
hwire metal2 $sink_upper -50.8 19.83 0.5
hwire metal2 [expr {$sink_upper - 1.1}] -8.5 50.8 0.5
hwire metal2 $sink_lower -50.8 8.5 0.5
hwire metal2 [expr {$sink_lower + 1.1}] -19.83 50.8 0.5

# Join both sink gate rows on vcmfb
set sink_top [lindex [padrow XMsinkp_a0 1] 1]
set sink_bottom [lindex [padrow XMsinkn_b0 -1] 1]
foreach x {-22.86 22.86} {
    vwire metal1 $x $sink_bottom $sink_top 0.3
}
tag vcmfb metal1 -22.86 $sink_upper

# Run vbn and vbnc across to both sides
hwire metal2 $vbn_y -29.395 29.395 0.32
hwire metal2 $vbnc_y -31.975 31.975 0.32
tag vbn metal2 -6.0 $vbn_y
tag vbnc metal2 -6.0 $vbnc_y

# Run vbpc across to both sense devices
hwire metal2 $vbpc_y -27.065 27.065 0.32
tag vbpc metal2 -15.0 $vbpc_y

# Draw one side, mirrored about x = 0
# Side p lies left (s = -1) and side n right (s = 1).
proc side {s} {
    global pboost_bottom mpc_y nboost_top mnc_y in_upper in_lower sink_upper sink_lower
    global link_p link_n foldp_low foldn_low avdd_low foldp_high foldn_high mpc_out
    global out_m4 pgate_jog nboost_avss vbn_y mnc_sink mnc_out
    global ring_strap ptap_top inring_strap out_trunk
    set suffix [expr {$s < 0 ? "p" : "n"}]
    set outer [expr {$s < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]
    set fold_low [expr {$s < 0 ? $foldp_low : $foldn_low}]
    set fold_high [expr {$s < 0 ? $foldp_high : $foldn_high}]

    # Place the PMOS booster devices beside the sources
    foreach {name model distance w l} {
        XMndiod sky130_fd_pr__pfet_01v8 31.975 13.5 1
        XMnmir sky130_fd_pr__pfet_01v8 29.395 13.5 1
        XMpsens sky130_fd_pr__pfet_01v8 27.065 16 0.5
        XMpload sky130_fd_pr__pfet_01v8 24.735 13.5 1} {
        device $name$suffix $model [expr {$s * $distance}] [expr {$pboost_bottom + $w / 2.0}] 1 $w $l
    }
    tap XMndiod$suffix $outer $avdd_low
    tap XMnmir$suffix $outer $avdd_low
    tap XMpload$suffix $outer $avdd_low
    tap XMpsens$suffix $outer $fold_low

    # Join the mirror gates to the diode on the n mirror's node
    gates XMndiod$suffix -1 [expr {$s * 32.455}] [expr {$s * 28.915}]
    diode XMndiod$suffix $inner -1

    # Take vbpc from the top of the sense device
    via1 [expr {$s * 27.065}] [padvia XMpsens$suffix 1]

    # Place the PMOS cascode above the boosters
    device XMpc$suffix sky130_fd_pr__pfet_01v8 [expr {$s * 28.355}] $mpc_y 12 10 0.5
    taps XMpc$suffix 0 $fold_high
    taps XMpc$suffix 1 $mpc_out
    gates XMpc$suffix -1
    hwire metal2 $mpc_out [expr {$s * 38.9}] [expr {$s * 24.25}] 0.5

    # Place the NMOS booster devices below their PMOS partners
    foreach {name distance w} {
        XMnsens 31.975 2
        XMnload 29.395 2.5
        XMpdiod 27.315 2
        XMpmir 24.735 2} {
        device $name$suffix sky130_fd_pr__nfet_01v8 [expr {$s * $distance}] \
            [expr {$nboost_top - $w / 2.0}] 1 $w 1
    }
    foreach name {XMnload XMpdiod XMpmir} {
        tap $name$suffix $outer $nboost_avss
    }
    hwire metal2 $nboost_avss [expr {$s * 30.2}] [expr {$s * $inring_strap}] 0.4
    via1 [expr {$s * $inring_strap}] $nboost_avss

    # Join the p mirror gates to its diode
    gates XMpdiod$suffix 1 [expr {$s * 27.795}] [expr {$s * 24.255}]
    diode XMpdiod$suffix $inner 1

    # Take the load and sense gates to vbn and vbnc
    via1 [expr {$s * 29.395}] [padvia XMnload$suffix -1]
    via1 [expr {$s * 31.975}] [padvia XMnsens$suffix -1]

    # Link the boosters across the well edge: nmir, ngate, pmir and pgate
    foreach {upper lower distance} {
        XMndiod XMnsens 31.33
        XMnmir XMnload 28.75
        XMpsens XMpdiod 26.67
        XMpload XMpmir 24.09} {
        set x [expr {$s * $distance}]
        up3 $x $link_p
        up3 $x $link_n
        vwire metal3 $x $link_n $link_p 0.3
    }

    # Take pgate up to the cascode gates
    # The capacitor's bottom plate covers this column on metal3, so pgate steps out of the load
    # device on metal2 and climbs on metal1 between the load and sense devices.
    set x1 [expr {$s * 24.09}]
    set x2 [expr {$s * 26.025}]
    via1 $x1 $pgate_jog
    via1 $x2 $pgate_jog
    hwire metal2 $pgate_jog $x1 $x2 0.32
    vwire metal1 $x2 $pgate_jog [lindex [padrow XMpc$suffix -1] 0] 0.23

    # Place the NMOS cascode below the boosters
    device XMnc$suffix sky130_fd_pr__nfet_01v8 [expr {$s * 28.4}] $mnc_y 4 6 1
    taps XMnc$suffix 0 $mnc_sink
    taps XMnc$suffix 1 $mnc_out
    gates XMnc$suffix 1
    set x [expr {$s * 28.75}]
    set y [padvia XMnc$suffix 1]
    up3 $x $y
    vwire metal3 $x $y $link_n 0.3

    # Run the sink node to the cascode and the n sense device
    hwire metal2 $mnc_sink [expr {$s * 34.9}] [expr {$s * 22.0}] 0.5
    set x [expr {$s * 32.62}]
    up3 $x $nboost_avss
    via2 $x $mnc_sink
    vwire metal3 $x $mnc_sink $nboost_avss 0.3
    set x [expr {$s * 22.0}]
    if {$s < 0} {
        set rows [list $sink_upper $sink_lower]
    } else {
        set rows [list [expr {$sink_upper - 1.1}] [expr {$sink_lower + 1.1}]]
    }
    foreach y [concat $rows $mnc_sink] {
        via2 $x $y
    }
    vwire metal3 $x [lindex $rows 1] $mnc_sink 0.3

    # Place the tail quarters beside the input pair
    foreach {y gate_side} [list $in_upper 1 $in_lower -1] {
        set name XMtail[expr {$s < 0 ? "l" : "r"}][expr {$y == $in_upper ? "a" : "b"}]
        device $name sky130_fd_pr__nfet_01v8 [expr {$s * 15.305}] $y 8 3.75 1
        taps $name 1 $y
        taps $name 0 [expr {$y - 1.3}]
        gates $name $gate_side [expr {$s * 21.15}] [expr {$s * 10.31}]
    }
    hwire metal2 [expr {$in_upper - 1.3}] [expr {$s * 20.6}] [expr {$s * $inring_strap}] 0.5
    hwire metal2 [expr {$in_lower - 1.3}] [expr {$s * $ring_strap}] [expr {$s * $inring_strap}] 0.5
    foreach x [list [expr {$s * $inring_strap}] [expr {$s * $ring_strap}]] {
        via1 $x [expr {$in_lower - 1.3}]
    }
    via1 [expr {$s * $inring_strap}] [expr {$in_upper - 1.3}]

    # Join the tail gates on vbn
    set half [expr {$s < 0 ? "l" : "r"}]
    set top [lindex [padrow XMtail${half}a 1] 1]
    set bottom [lindex [padrow XMtail${half}b -1] 1]
    vwire metal1 [expr {$s * 21.0}] $bottom $top 0.3
    via1 [expr {$s * 21.0}] $vbn_y

    # Place the compensation capacitor over the sources and boosters, its bottom plate strip outward
    # Metal3 of the other plate must stay 1.34 um from a capm edge (capm.11), so the caps sit 1.6 um apart.
    # The same rule sets the lower capm edge at 35.6 um, 1.35 um above the via of the foldn strap.
    place XCcomp$suffix sky130_fd_pr__cap_mim_m3_1 [expr {$s * 15.53}] 49.6 [expr {$s < 0}] \
        w 28 l 28

    # Tie the bottom plate to the substrate ring
    set x [expr {$s * 30.2}]
    vwire metal4 $x [expr {$ptap_top - 0.085}] 36.0 0.48
    up4 $x [expr {$ptap_top - 0.085}]

    # Run the output from the cascodes to the top plate
    set x [expr {$s * $out_trunk}]
    via2 $x $mnc_out
    via2 $x $mpc_out
    via3 $x $out_m4
    vwire metal3 $x $mnc_out $out_m4 0.3
    hwire metal2 $mnc_out $x [expr {$s * 26.9}] 0.5
    hwire metal4 $out_m4 $x [expr {$s * 14.475}] 0.5
    rect metal4 [expr {$s * 14.475}] 63.15 [expr {$s * 15.125}] [expr {$out_m4 + 0.25}]
    tag out$suffix metal3 $x 40.0
}

side -1
side 1

# Set the gain-8 column beyond the boosters
# The source, tail and sink units share one centre line. The drivers and switches form a stack of
# small devices, and metal3 tracks outside the stack carry their nets.
set unit_x 45.2
set stack_x 53.0
set track_first 54.6
set track_pitch 0.8
set mode8_y -7.5
set vcmb_y -8.3
set track_nets {on off onb offb m8b mode8 vbp_unit pgate_unit ngate_unit vcmb_unit vbn_unit vbp pgate ngate}

proc track {s net} {
    global track_nets track_first track_pitch
    return [expr {$s * ($track_first + [lsearch $track_nets $net] * $track_pitch)}]
}

# Note a point that a track must reach
proc reach {net y} {
    global reaches
    dict lappend reaches $net $y
}

# Run metal2 from a via on metal1 at (x, y) to its track
proc to_track {s net x y} {
    set end [track $s $net]
    via1 $x $y
    hwire metal2 $y $x $end 0.3
    via2 $end $y
    reach $net $y
}

# Run metal4 from a via stack at (x, y) to its track
proc land {s net x y} {
    set end [track $s $net]
    hwire metal4 $y $x $end 0.3
    via3 $end $y
    reach $net $y
}

# Run a supply strip out to the ring on metal1
proc to_ring {s x y} {
    global ring_strap
    hwire metal1 $y $x [expr {$s * $ring_strap}] 0.23
}

# Place one small device of the stack and wire it
# Inner strip, outer strip and gate name their nets, and avss or avdd on the outer strip goes to the ring.
proc small {s name model y inner outer gate side} {
    global stack_x
    set suffix [expr {$s < 0 ? "p" : "n"}]
    device $name$suffix $model [expr {$s * $stack_x}] $y 1 1 0.5
    set x_inner [expr {$s * ($stack_x - 0.395)}]
    set x_outer [expr {$s * ($stack_x + 0.395)}]
    if {$inner ne ""} {
        to_track $s $inner $x_inner [expr {$y - 0.3}]
    }
    if {$outer in {avss avdd}} {
        to_ring $s $x_outer [expr {$y + 0.3}]
    } else {
        to_track $s $outer $x_outer [expr {$y + 0.3}]
    }
    to_track $s $gate [expr {$s * $stack_x}] [padvia $name$suffix $side]
}

# Two devices in series from the supply, the middle strip left unconnected
proc series {s name model y inner inner_gate outer_gate} {
    global stack_x
    set suffix [expr {$s < 0 ? "p" : "n"}]
    device $name$suffix $model [expr {$s * $stack_x}] $y 2 1 0.5
    to_track $s $inner [expr {$s * ($stack_x - 0.79)}] [expr {$y - 0.3}]
    to_ring $s [expr {$s * ($stack_x + 0.79)}] [expr {$y + 0.3}]
    to_track $s $inner_gate [expr {$s * ($stack_x - 0.395)}] [padvia $name$suffix 1]
    to_track $s $outer_gate [expr {$s * ($stack_x + 0.395)}] [padvia $name$suffix -1]
}

# Vertical tap strip on metal1
proc tapstrip {diffusion contact x y1 y2} {
    vwire $diffusion $x $y1 $y2 0.17
    vwire locali $x $y1 $y2 0.17
    vwire $contact $x [expr {$y1 + 0.12}] [expr {$y2 - 0.12}] 0.17
    vwire viali $x [expr {$y1 + 0.2}] [expr {$y2 - 0.2}] 0.17
    vwire metal1 $x [expr {$y1 + 0.14}] [expr {$y2 - 0.14}] 0.23
}

proc units {s} {
    global unit_x stack_x msrc_y mpc_y mnc_y in_lower sink_upper sink_lower mode8_y
    global avdd_low avdd_high foldp_high foldn_high mpc_out mnc_sink mnc_out vbn_y vcmb_y reaches
    set suffix [expr {$s < 0 ? "p" : "n"}]
    set fold_high [expr {$s < 0 ? $foldp_high : $foldn_high}]
    set reaches [dict create]

    # Place the source unit beside the source row, 8 fingers of the same size
    set name XMsrc8$suffix
    device $name sky130_fd_pr__pfet_01v8 [expr {$s * $unit_x}] $msrc_y 8 31.25 1
    taps $name 0 $avdd_low
    taps $name 0 $avdd_high
    taps $name 1 $fold_high
    gates $name 1
    up4 [expr {$s * $unit_x}] [padvia $name 1]
    land $s vbp_unit [expr {$s * $unit_x}] [padvia $name 1]

    # Draw the n-tap between the source unit and the stack (LU.3)
    set x [expr {$s * 51.1}]
    set y1 [expr {$msrc_y - 15.625}]
    set y2 [expr {$msrc_y + 15.625}]
    tapstrip nsubdiff nsubdiffcont $x $y1 $y2
    via1 $x $avdd_low
    via1 $x $avdd_high

    # Draw an n-tap beside the booster devices, which the ring no longer reaches within 15 um (LU.3)
    tapstrip nsubdiff nsubdiffcont [expr {$s * 35.3}] 30.5 46.9
    via1 [expr {$s * 35.3}] $avdd_low

    # Place the PMOS cascode unit next to its cascode, 6 fingers
    set name XMpc8$suffix
    device $name sky130_fd_pr__pfet_01v8 [expr {$s * 36.3}] $mpc_y 6 10 0.5
    taps $name 0 $fold_high
    taps $name 1 $mpc_out
    gates $name 1
    up4 [expr {$s * 36.3}] [padvia $name 1]
    land $s pgate_unit [expr {$s * 36.3}] [padvia $name 1]

    # Place the NMOS cascode unit next to its cascode, 2 fingers
    set name XMnc8$suffix
    device $name sky130_fd_pr__nfet_01v8 [expr {$s * 33.3}] $mnc_y 2 6 1
    taps $name 0 $mnc_sink
    taps $name 1 $mnc_out
    gates $name 1
    set y [padvia $name 1]
    via1 [expr {$s * 33.3}] $y
    hwire metal2 $y [expr {$s * 33.3}] [expr {$s * 35.5}] 0.3
    via2 [expr {$s * 35.5}] $y
    via3 [expr {$s * 35.5}] $y
    land $s ngate_unit [expr {$s * 35.5}] $y

    # Place the tail unit in the lower tail row, 8 fingers, and run the tail strap out to it
    set name XMtail8$suffix
    device $name sky130_fd_pr__nfet_01v8 [expr {$s * $unit_x}] $in_lower 8 3.75 1
    taps $name 1 $in_lower
    taps $name 0 [expr {$in_lower - 1.3}]
    gates $name -1
    hwire metal2 $in_lower [expr {$s * 19.4}] [expr {$s * 50.45}] 0.8

    # Draw a p-tap between the tail unit and the stack (LU.2)
    tapstrip psubdiff psubdiffcont [expr {$s * 51.1}] 8.0 26.0
    via1 [expr {$s * 51.1}] [expr {$in_lower - 1.3}]
    up4 [expr {$s * $unit_x}] [padvia $name -1]
    land $s vbn_unit [expr {$s * $unit_x}] [padvia $name -1]

    # Place the sink units at the ends of the sink rows, 4 fingers each
    set drains [expr {$s < 0 ? [list $sink_upper $sink_lower] : [list [expr {$sink_upper - 1.1}] [expr {$sink_lower + 1.1}]]}]
    foreach {y outward drain} [list $sink_upper 1 [lindex $drains 0] $sink_lower -1 [lindex $drains 1]] {
        set name XMsink8${suffix}_[expr {$outward > 0 ? "a" : "b"}]
        device $name sky130_fd_pr__nfet_01v8 [expr {$s * $unit_x}] $y 4 3.6 2.4
        taps $name 0 [expr {$y + $outward * 1.1}]
        taps $name 1 $drain
        gates $name $outward [expr {$s * 39.985}] [expr {$s * 51.35}]
    }
    set top [lindex [padrow XMsink8${suffix}_a 1] 1]
    set bottom [lindex [padrow XMsink8${suffix}_b -1] 1]
    vwire metal1 [expr {$s * 51.2}] $bottom $top 0.3
    up4 [expr {$s * 51.2}] 3.5
    land $s vcmb_unit [expr {$s * 51.2}] 3.5

    # Take vcmb up from the line below the ring, and vbn out from the boosters, to the stack
    set x [expr {$s * ($stack_x - 0.395)}]
    via2 $x $vcmb_y
    vwire metal3 $x $vcmb_y 2.45 0.3
    up3 $x 2.45
    hwire metal2 $vbn_y [expr {$s * 29.395}] [expr {$s * ($stack_x - 0.395)}] 0.32
    via1 [expr {$s * ($stack_x - 0.395)}] $vbn_y

    # Take vbp, pgate and ngate to their tracks
    # vbp leaves its gate strap on metal2 and climbs past the capacitor's bottom-plate tie.
    via1 [expr {$s * 24.9}] 30.135
    hwire metal2 30.135 [expr {$s * 24.9}] [expr {$s * 35.5}] 0.3
    via2 [expr {$s * 35.5}] 30.135
    via3 [expr {$s * 35.5}] 30.135
    land $s vbp [expr {$s * 35.5}] 30.135
    set y [padvia XMpc$suffix -1]
    via1 [expr {$s * 32.70}] $y
    hwire metal2 $y [expr {$s * 32.70}] [expr {$s * 35.0}] 0.3
    via2 [expr {$s * 35.0}] $y
    via3 [expr {$s * 35.0}] $y
    land $s pgate [expr {$s * 35.0}] $y
    via3 [expr {$s * 28.75}] 23.8
    land $s ngate [expr {$s * 28.75}] 23.8

    # Stack the NMOS switches and drivers
    set n sky130_fd_pr__nfet_01v8
    small $s XMvbp_on $n -4.79 vbp_unit vbp on 1
    small $s XMpgate_on $n -2.64 pgate_unit pgate on 1
    small $s XMmode8_inverted_n $n -0.19 m8b avss mode8 1
    small $s XMvcmb_on $n 2.75 "" vcmb_unit on 1
    small $s XMunits_on_na $n 4.91 on avss m8b -1
    small $s XMunits_on_nb $n 7.06 on avss off 1
    small $s XMunits_off_na $n 9.21 off avss mode8 1
    small $s XMunits_off_nb $n 11.36 off avss on -1
    small $s XMunits_on_inverted_n $n 13.51 onb avss on 1
    small $s XMunits_off_inverted_n $n 15.66 offb avss off 1
    series $s XMngate_off $n 17.81 ngate_unit off onb
    series $s XMvcmb_off $n 19.96 vcmb_unit off onb
    series $s XMvbn_off $n 22.11 vbn_unit off onb
    small $s XMvbn_on $n 24.48 "" vbn_unit on 1

    # Stack the PMOS switches and drivers
    set p sky130_fd_pr__pfet_01v8
    small $s XMmode8_inverted_p $p 30.67 m8b avdd mode8 1
    small $s XMunits_on_inverted_p $p 33.97 onb avdd on 1
    series $s XMunits_on_p $p 36.32 on off m8b
    series $s XMunits_off_p $p 38.67 off on mode8
    small $s XMunits_off_inverted_p $p 41.02 offb avdd off 1
    series $s XMvbp_off $p 43.37 vbp_unit offb on
    series $s XMpgate_off $p 45.72 pgate_unit offb on
    small $s XMngate_on $p 48.07 ngate_unit ngate onb 1

    # Take mode8 in from the line below the ring
    via2 [track $s mode8] $mode8_y
    reach mode8 $mode8_y

    # Draw each track over the span of its connections
    dict for {net ys} $reaches {
        vwire metal3 [track $s $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    }
}

units -1
units 1

# Run mode8 and vcmb to both columns below the substrate ring
hwire metal2 $mode8_y [track -1 mode8] [track 1 mode8] 0.3
tag mode8 metal2 0 $mode8_y
hwire metal2 $vcmb_y [expr {-($stack_x - 0.395)}] [expr {$stack_x - 0.395}] 0.3
tag vcmb metal2 0 $vcmb_y

# Draw the wells and tap rings
rect nwell [expr {-$ring_x - 0.18}] [expr {$ntap_bottom - 0.18}] [expr {$ring_x + 0.18}] [expr {$ntap_top + 0.18}]
ring nsubdiff nsubdiffcont -$ring_x $ntap_bottom $ring_x $ntap_top
ring psubdiff psubdiffcont -$ring_x $ptap_bottom $ring_x $ptap_top

# Write the layout
select top cell
gds write ota
quit -noprompt
