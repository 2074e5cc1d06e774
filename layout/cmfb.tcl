# CMFB layout

drc off
units internal
snap internal
load cmfb

# Paint in microns
proc internal {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

# Label a port on metal
proc tag {name layer x y} {
    square $layer $x $y 0.2
    label $name center $layer
}

# Place a generated device with its bounding box centred on (x, y)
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

# Set the track and bus levels
set track_a 3.0
set track_b 3.7
set track_c 4.4
set bus_p1 -3.0
set bus_p2 -3.7
set bus_p1b -4.4
set bus_p2b -5.1
set rail_avdd -5.8
set rail_avss -6.5

# Set the capacitor centres
# Metal3 of another net must stay 1.34 um from a capm edge (capm.11). That rule sets the gaps
# between the capacitors and the height of the Cc pair above the switches.
set sense_x 8.725
set sense_y [expr {5.2 + 7.195}]
set refresh_x 29.155
set refresh_y [expr {-6.7 + 10.125}]

# Run a source or drain strip up to its track
# The via pad grows away from the gate, so both strips of one switch can meet the same track.
proc terminal {x top track outward} {
    rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [expr {$track + 0.16}]
    if {$outward < 0} {
        set centre [expr {$x - 0.045}]
    } else {
        set centre [expr {$x + 0.045}]
    }
    via1 $centre $track
}

# Run a gate pad down to its clock bus
proc gate {x bottom half bus} {
    rect metal1 [expr {$x - $half}] $bus [expr {$x + $half}] $bottom
    via1 $x $bus
}

# Draw one side, mirrored about x = 0
# Side p lies left (s = -1) and side n right (s = 1).
proc side {s in out} {
    global track_a track_b track_c bus_p1 bus_p2 bus_p1b bus_p2b rail_avdd
    global sense_x sense_y refresh_x refresh_y

    # Place the capacitors with their bottom-plate strips outward
    set mirror [expr {$s < 0}]
    set suffix [expr {$s < 0 ? "p" : "n"}]
    place XCsense$suffix sky130_fd_pr__cap_mim_m3_1 [expr {$s * $sense_x}] $sense_y $mirror \
        w 13.99 l 13.99
    place XCref$suffix sky130_fd_pr__cap_mim_m3_1 [expr {$s * $refresh_x}] $refresh_y $mirror \
        w 19.85 l 19.85

    # Place the switches from the axis outward
    set nmos {w 1 l 0.15 nf 1 guard 0 topc 0}
    set pmos {w 2 l 0.35 nf 1 guard 1 topc 0}
    place XMfb2$suffix sky130_fd_pr__nfet_01v8_lvt [expr {$s * 1.0}] 0 0 {*}$nmos
    place XMref1$suffix sky130_fd_pr__nfet_01v8_lvt [expr {$s * 2.6}] 0 0 {*}$nmos
    place XMin${suffix}1n sky130_fd_pr__nfet_01v8_lvt [expr {$s * 4.2}] 0 0 {*}$nmos
    place XMout2n$suffix sky130_fd_pr__nfet_01v8_lvt [expr {$s * 5.8}] 0 0 {*}$nmos
    place XMout2p$suffix sky130_fd_pr__pfet_01v8_lvt [expr {$s * 7.8}] 0 0 {*}$pmos
    place XMin${suffix}1p sky130_fd_pr__pfet_01v8_lvt [expr {$s * 9.58}] 0 0 {*}$pmos

    # Connect the strips: track A takes out, top and vcmfb, B bottom and vcmb, C the input
    foreach {centre offset start track} [list \
        1.0 0.22 0.5 $track_a   1.0 -0.22 0.5 $track_a \
        2.6 0.22 0.5 $track_b   2.6 -0.22 0.5 $track_a \
        4.2 0.22 0.5 $track_b   4.2 -0.22 0.5 $track_c \
        5.8 0.22 0.5 $track_a   5.8 -0.22 0.5 $track_b \
        7.8 0.32 1.0 $track_b   7.8 -0.32 1.0 $track_a \
        9.58 0.32 1.0 $track_c  9.58 -0.32 1.0 $track_b] {
        terminal [expr {$s * ($centre + $offset)}] $start $track [expr {$s * $offset}]
    }

    # Connect the gates to the clock buses
    gate [expr {$s * 1.0}] -0.6 0.145 $bus_p2
    gate [expr {$s * 2.6}] -0.6 0.145 $bus_p1
    gate [expr {$s * 4.2}] -0.6 0.145 $bus_p1
    gate [expr {$s * 5.8}] -0.6 0.145 $bus_p2
    gate [expr {$s * 7.8}] -1.1 0.155 $bus_p2b
    gate [expr {$s * 9.58}] -1.1 0.155 $bus_p1b

    # Tie the PMOS ring to avdd
    set ring [expr {$s * 10.47}]
    rect viali [expr {$ring - 0.085}] -1.2 [expr {$ring + 0.085}] 1.2
    rect metal1 [expr {$ring - 0.115}] [expr {$rail_avdd - 0.16}] [expr {$ring + 0.115}] 1.26
    via1 $ring $rail_avdd

    # Route the output up into the bottom plate of Cc
    rect metal2 [expr {min($s * 5.905, $s * 7.595)}] [expr {$track_a - 0.16}] \
        [expr {max($s * 5.905, $s * 7.595)}] [expr {$track_a + 0.16}]
    via2 [expr {$s * 6.75}] $track_a
    rect metal3 [expr {$s * 6.75 - 0.25}] $track_a [expr {$s * 6.75 + 0.25}] 5.6
    tag $out metal3 [expr {$s * 6.75}] 4.4

    # Route the bottom net out to the bottom plate of Cs
    rect metal2 [expr {min($s * 4.305, $s * 17.8)}] [expr {$track_b - 0.16}] \
        [expr {max($s * 4.305, $s * 17.8)}] [expr {$track_b + 0.16}]
    via2 [expr {$s * 17.55}] $track_b
    rect metal3 [expr {min($s * 17.3, $s * 18.45)}] [expr {$track_b - 0.25}] \
        [expr {max($s * 17.3, $s * 18.45)}] [expr {$track_b + 0.25}]

    # Route the top net on metal4 to the top plate of Cs
    rect metal2 [expr {min($s * 1.105, $s * 2.495)}] [expr {$track_a - 0.16}] \
        [expr {max($s * 1.105, $s * 2.495)}] [expr {$track_a + 0.16}]
    via2 [expr {$s * 1.8}] $track_a
    rect metal3 [expr {$s * 1.8 - 0.25}] $track_a [expr {$s * 1.8 + 0.25}] 3.55
    via3 [expr {$s * 1.8}] 3.55
    rect metal4 [expr {min($s * 1.55, $s * 19.0)}] 3.3 [expr {max($s * 1.55, $s * 19.0)}] 3.8

    # Route the input
    rect metal2 [expr {min($s * 3.775, $s * 10.105)}] [expr {$track_c - 0.16}] \
        [expr {max($s * 3.775, $s * 10.105)}] [expr {$track_c + 0.16}]
    tag $in metal2 [expr {$s * 7.0}] $track_c
}

side -1 inp outp
side 1 inn outn

# Join vcmfb to both Cc top plates on metal4
rect metal2 -0.895 [expr {$track_a - 0.16}] 0.895 [expr {$track_a + 0.16}]
via2 0 $track_a
rect metal3 -0.25 $track_a 0.25 3.55
via3 0 3.55
rect metal4 -0.25 3.55 0.25 6.6
rect metal4 -1.6 5.8 1.6 6.6
tag vcmfb metal4 0 5.0

# Route vcmb
rect metal2 -3.025 [expr {$track_b - 0.16}] 3.025 [expr {$track_b + 0.16}]
tag vcmb metal2 -0.6 $track_b

# Draw the clock buses and the avdd rail
foreach {name y half} [list p1 $bus_p1 4.36 p2 $bus_p2 5.96 p1b $bus_p1b 9.74 \
        p2b $bus_p2b 7.96 avdd $rail_avdd 10.63] {
    rect metal2 -$half [expr {$y - 0.16}] $half [expr {$y + 0.16}]
    tag $name metal2 0 $y
}

# Draw the substrate guard ring around the switches
# Contacts stop 0.31 um short of the corners, as in the kit's own rings.
set outer_x 11.4
set inner_x 11.23
set outer_y 2.4
set inner_y 2.23
foreach layer {psubdiff locali} {
    rect $layer -$outer_x -$outer_y $outer_x -$inner_y
    rect $layer -$outer_x $inner_y $outer_x $outer_y
    rect $layer -$outer_x -$outer_y -$inner_x $outer_y
    rect $layer $inner_x -$outer_y $outer_x $outer_y
}
rect psubdiffcont -10.92 -$outer_y 10.92 -$inner_y
rect psubdiffcont -10.92 $inner_y 10.92 $outer_y
rect psubdiffcont -$outer_x -1.92 -$inner_x 1.92
rect psubdiffcont $inner_x -1.92 $outer_x 1.92

# Tie both sides of the ring to the avss rail
foreach x {-11.315 11.315} {
    rect viali [expr {$x - 0.085}] -1.8 [expr {$x + 0.085}] 1.8
    rect metal1 [expr {$x - 0.115}] [expr {$rail_avss - 0.16}] [expr {$x + 0.115}] 1.86
    via1 $x $rail_avss
}
rect metal2 -11.475 [expr {$rail_avss - 0.16}] 11.475 [expr {$rail_avss + 0.16}]
tag avss metal2 0 $rail_avss

# Write the layout
select top cell
gds write cmfb
quit -noprompt
