# tidmix_gm: M_gm in one row of 30 fingers between two dummies, C_B above the gate, C_ex beside it
units microns
load tidmix_gm
snap internal

# sizes (um)
set finger_w 1.65
set fingers 30
set pitch 0.48
set dummy_x 8.4
set link_x1 7.58
set link_x2 7.84
set rb_l 20.2
set cex_side 17

# C_B, C_ex and R_B centres, picked from the generated cells' extents. The gate head of R_B
# sits l / 2 + 1 um from its centre, under the right gate link.
set cb_x 5.2
set cb_y 29.4
# C_ex grows right and down from its top-left corner
set cex_x [expr {18.0 + ($cex_side - 15.1) / 2}]
set cex_y [expr {-3.5 - ($cex_side - 15.1) / 2}]
set rb_x [expr {($link_x1 + $link_x2) / 2 - $rb_l / 2 - 1.0}]
set rb_y -5.0

proc rect {layer x1 y1 x2 y2} {
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
    paint $layer
}

proc tag {name index layer x1 y1 x2 y2} {
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
    label $name c $layer
    port make $index
}

# via1 with 0.03 um more of both metals all round, for the one-side enclosure rules
proc via {x1 y1 x2 y2} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    }
    rect via1 $x1 $y1 $x2 $y2
}

# Put an instance's own origin at x, y. The MIM arrays do not sit centred on the box that
# gencell is given, so the offset comes from the cell's own extent.
proc place {name x y} {
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] llx lly
    load tidmix_gm
    select cell $name
    move to {*}[format "%.3fum %.3fum" [expr {$x + $llx}] [expr {$y + $lly}]]
    lassign [box values] newx newy
    if {abs($newx - $x - $llx) > 0.01 || abs($newy - $y - $lly) > 0.01} {
        error "$name landed at $newx $newy"
    }
    select clear
}

# Centre a turned instance on x, y; only for cells drawn symmetric about their origin.
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to {*}[format "%.3fum %.3fum" [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc generate {name device params} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
}

# devices
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w $finger_w
dict set p l 0.15
dict set p nf $fingers
dict set p guard 0
generate mgm sky130_fd_pr__nfet_01v8 $p
place mgm 0 0

dict set p nf 1
generate dummy_left sky130_fd_pr__nfet_01v8 $p
place dummy_left -$dummy_x 0
generate dummy_right sky130_fd_pr__nfet_01v8 $p
place dummy_right $dummy_x 0

set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 22
dict set p l 22
dict set p nx 2
dict set p ny 2
generate cb sky130_fd_pr__cap_mim_m3_1 $p
place cb $cb_x $cb_y

dict set p w $cex_side
dict set p l $cex_side
dict set p nx 1
dict set p ny 1
generate cex sky130_fd_pr__cap_mim_m3_1 $p
place cex $cex_x $cex_y

# R_B lies on its side below the row, vb end on the left
set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set p l $rb_l
dict set p viagl 100
dict set p viagr 100
generate rb sky130_fd_pr__res_high_po_1p41 $p
select cell rb
clockwise 90
centre rb $rb_x $rb_y

# The generator alternates gate contacts at l = 0.15: even fingers below, odd ones above.
# Strip k lies at (k - 15) pitch; even strips are sources, odd strips drains.
set half [expr {$fingers / 2}]
set strip_end [expr {$half * $pitch}]
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {($k - $half) * $pitch}]
    if {$k % 2 == 0} {
        rect via1 [expr {$x - 0.13}] -0.76 [expr {$x + 0.13}] -0.2
        if {$k > 0 && $k < $fingers} {
            rect via2 [expr {$x - 0.14}] 0.36 [expr {$x + 0.14}] 0.72
        }
    } else {
        rect via1 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] 0.76
        rect via2 [expr {$x - 0.14}] -0.72 [expr {$x + 0.14}] -0.36
    }
}

# source band below, drain band above, each with its own metal3
set src_edge [expr {$strip_end + 0.16}]
set tail_edge [expr {$strip_end - $pitch + 0.16}]
rect metal2 -$src_edge -0.79 $src_edge -0.17
rect metal2 -$tail_edge 0.17 $tail_edge 0.79

# gate bars, joined at both ends by metal2 links that rise to the gate plate
foreach y {0.985 -1.215} {
    rect metal1 -$link_x2 $y $link_x2 [expr {$y + 0.23}]
}
foreach side {-1 1} {
    set x1 [expr {$side > 0 ? $link_x1 : -$link_x2}]
    set x2 [expr {$side > 0 ? $link_x2 : -$link_x1}]
    via $x1 0.97 $x2 1.23
    via $x1 -1.23 $x2 -0.97
    rect metal2 [expr {$x1 - 0.03}] -1.26 [expr {$x2 + 0.03}] 3.6
    rect via2 [expr {$x1 - 0.01}] 2.8 [expr {$x2 + 0.01}] 3.4
}

# R_B's gate end on the right link
rect metal2 [expr {$link_x1 - 0.03}] [expr {$rb_y - 0.33}] [expr {$link_x2 + 0.03}] -1.26
via $link_x1 [expr {$rb_y - 0.3}] $link_x2 [expr {$rb_y + 0.3}]

# substrate taps above and below the row
foreach y {1.7 -2.3} {
    rect psubdiff -9.2 $y 9.2 [expr {$y + 0.6}]
    rect psubdiffcont -9.0 [expr {$y + 0.215}] 9.0 [expr {$y + 0.385}]
    rect locali -9.1 [expr {$y + 0.13}] 9.1 [expr {$y + 0.47}]
    rect viali -9.0 [expr {$y + 0.215}] 9.0 [expr {$y + 0.385}]
    rect metal1 -9.2 $y 9.2 [expr {$y + 0.6}]
}

# dummies: gate, source and drain on the taps
foreach x [list -$dummy_x $dummy_x] {
    rect metal1 [expr {$x - 0.335}] -1.7 [expr {$x + 0.335}] 1.7
}

# R_B guard to the lower tap
rect metal1 -3.0 [expr {$rb_y + 1.2}] -2.0 -1.9

# gate plate from the links up into the C_B bottom plates
set cb_bottom [expr {$cb_y - 23.0}]
rect metal3 -8.0 2.6 8.0 [expr {$cb_bottom + 0.2}]

# C_ex top plate from the gate plate in metal4
rect via3 4.2 3.0 6.8 3.8
rect metal4 4.0 2.8 $cex_x 4.0

# source plate, wide and short, into the C_ex bottom plate
set cex_left [expr {$cex_x - $cex_side / 2 - 0.93}]
rect metal3 -7.4 -4.0 [expr {$cex_left + 0.3}] -0.2

# tail out to the left
rect metal3 -12.0 0.2 $tail_edge 0.79
rect metal3 -12.0 -1.5 -9.5 2.0

# C_B top plates joined above the array
set stub_top [expr {$cb_y + 23.6}]
foreach x [list [expr {$cb_x - 13.52}] [expr {$cb_x + 11.54}]] {
    rect metal4 $x $stub_top [expr {$x + 0.52}] [expr {$stub_top + 0.5}]
}
rect metal4 [expr {$cb_x - 13.52}] [expr {$stub_top + 0.4}] [expr {$cb_x + 12.06}] [expr {$stub_top + 1.9}]

# ports, in the order of the schematic
tag rfg 1 metal4 [expr {$cb_x - 1}] [expr {$stub_top + 0.6}] [expr {$cb_x + 1}] [expr {$stub_top + 1.7}]
tag gate 2 metal3 -1 3.0 1 4.0
tag src 3 metal3 -1 -3.5 1 -2.5
tag tail 4 metal3 -11.8 -1.0 -9.7 1.5
tag vb 5 metal1 [expr {$rb_x - $rb_l / 2 - 1.5}] [expr {$rb_y - 0.3}] [expr {$rb_x - $rb_l / 2 - 0.5}] [expr {$rb_y + 0.3}]
tag vss 6 metal1 -6 -2.2 -4 -1.8

select top cell
gds write tidmix_gm.gds
quit -noprompt
