# tidmix_lobuf: chain p above the shared vss rail, chain n its mirror image below
units microns
load tidmix_lobuf

set nfet_top 6.23
set gap 1.5
set pfet_bottom [expr {$nfet_top + $gap}]
set pfet_w 4
set pitch 1.58
set stage_step 2.18

proc rect {layer x1 y1 x2 y2} {
    global mirror
    if {$mirror} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

set ports {vdd 1 vss 2 lo_p 3 lo_n 4 gp 5 gn 6}

proc tag {name layer x1 y1 x2 y2} {
    global mirror ports
    if {$mirror} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {[dict exists $ports $name]} {
        port make [dict get $ports $name]
    }
}

# via1 with 0.03 um more of both metals all round, for the one-side enclosure rules
proc via {x1 y1 x2 y2} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    }
    rect via1 $x1 $y1 $x2 $y2
}

# place a generated device with its cell origin at (x, y)
proc device {type name w x y} {
    global mirror
    box 0um 0um 0um 0um
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l 0.15
    if {$type eq "nfet"} {
        dict set p botc 0
    } else {
        dict set p topc 0
    }
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$mirror} {
        set y [expr {-$y}]
    }
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    if {$mirror} {
        upsidedown
    }
    select clear
}

# One inverter stage, the pfets side by side and the nfet under their middle. Every device is a
# single finger with its gate contact on the gap side only, so the gates join in one bar there.
# The small offsets (0.715, 2.74, 0.335 and so on) are those of the kit's generator cells.
proc stage {chain index nfet_w pfet_count x0 output} {
    global nfet_top pfet_bottom pfet_w pitch
    set bar_low [expr {$nfet_top + 0.6}]
    set bar_high [expr {$bar_low + 0.3}]
    set last [expr {$x0 + ($pfet_count - 1) * $pitch}]
    set nfet_x [expr {$x0 + ($pfet_count - 1) / 2 * $pitch + ($pfet_count % 2 == 0 ? $pitch / 2.0 : 0)}]

    # nfet, source down to vss
    set nfet_y [expr {$nfet_top - $nfet_w / 2.0 - 0.715}]
    device nfet ${chain}${index}n $nfet_w $nfet_x $nfet_y
    set ring_low [expr {$nfet_top - $nfet_w - 1.43}]
    rect metal1 [expr {$nfet_x - 0.335}] 0.4 [expr {$nfet_x - 0.105}] [expr {$nfet_y - $nfet_w / 2.0}]
    rect viali [expr {$nfet_x - 0.305}] $ring_low [expr {$nfet_x - 0.135}] [expr {$ring_low + 0.17}]
    rect metal1 [expr {$nfet_x - 0.145}] [expr {$nfet_top - 0.71}] [expr {$nfet_x + 0.145}] $bar_high

    # pfets, sources up to vdd
    set pfet_y [expr {$pfet_bottom + 2.74}]
    for {set finger 0} {$finger < $pfet_count} {incr finger} {
        set x [expr {$x0 + $finger * $pitch}]
        device pfet ${chain}${index}p$finger $pfet_w $x $pfet_y
        rect metal1 [expr {$x - 0.335}] [expr {$pfet_y + 2.0}] [expr {$x - 0.105}] [expr {$pfet_y + 3.5}]
        rect viali [expr {$x - 0.305}] [expr {$pfet_y + 2.57}] [expr {$x - 0.135}] [expr {$pfet_y + 2.74}]
        rect metal1 [expr {$x - 0.145}] $bar_low [expr {$x + 0.145}] [expr {$pfet_bottom + 0.715}]
        via [expr {$x + 0.09}] [expr {$pfet_bottom + 1.5}] [expr {$x + 0.35}] [expr {$pfet_bottom + 1.8}]
    }
    rect metal2 [expr {$x0 + 0.09}] [expr {$pfet_bottom + 1.5}] [expr {$last + 0.35}] [expr {$pfet_bottom + 1.8}]

    # gate bar, entered from the left
    rect metal1 [expr {$x0 - 1.1}] $bar_low [expr {$last + 0.145}] $bar_high
    via [expr {$x0 - 1.1}] $bar_low [expr {$x0 - 0.84}] $bar_high
    rect metal2 [expr {$x0 - 1.5}] $bar_low [expr {$x0 - 0.84}] $bar_high

    # drains to the output
    set drain [expr {$nfet_x + 0.09}]
    via $drain [expr {$nfet_top - 1.6}] [expr {$drain + 0.26}] [expr {$nfet_top - 1.3}]
    rect metal2 $drain [expr {$nfet_top - 1.6}] [expr {$drain + 0.26}] [expr {$pfet_bottom + 1.8}]
    rect metal2 $drain $bar_low [expr {$last + 1.5}] $bar_high
    tag $output metal2 [expr {$last + 0.5}] $bar_low [expr {$last + 0.7}] $bar_high
}

proc chain {name input output} {
    global nfet_top pfet_bottom stage_step pitch right
    set x 1.5
    foreach index {1 2 3 4} nfet_w {4 4 4 3} pfet_count {2 2 2 5} net [list ${name}1 ${name}2 ${name}3 $output] {
        stage $name $index $nfet_w $pfet_count $x $net
        set x [expr {$x + ($pfet_count - 1) * $pitch + $stage_step}]
    }
    tag $input metal2 0.1 [expr {$nfet_top + 0.6}] 0.3 [expr {$nfet_top + 0.9}]

    # vdd rail and pfet well
    set pfet_y [expr {$pfet_bottom + 2.74}]
    rect metal1 0 [expr {$pfet_y + 2.9}] [expr {$right + 18.6}] [expr {$pfet_y + 3.7}]
    rect nwell 0.4 [expr {$pfet_bottom - 0.18}] [expr {$right + 17.0}] [expr {$pfet_y + 2.92}]
    via [expr {$right + 17.9}] [expr {$pfet_y + 3.0}] [expr {$right + 18.5}] [expr {$pfet_y + 3.6}]
}

# the two-finger first stages push the last stage, the rails and the well right by two pitches
set right [expr {2 * $pitch}]

# chains mirrored about the vss rail, so each stage sits across from its twin
set mirror 0
chain p lo_p gp
set mirror 1
chain n lo_n gn
set mirror 0

# shared vss rail, vdd rails joined at the right edge
rect metal1 0 -0.5 [expr {$right + 18.6}] 0.5
set vdd_y [expr {$pfet_bottom + 2.74 + 3.7}]
rect metal2 [expr {$right + 17.9}] [expr {-$vdd_y}] [expr {$right + 18.5}] $vdd_y

tag vdd metal1 0.2 [expr {$vdd_y - 0.6}] 0.4 [expr {$vdd_y - 0.2}]
tag vss metal1 0.2 -0.2 0.4 0.2

select top cell
gds write tidmix_lobuf.gds
quit -noprompt
