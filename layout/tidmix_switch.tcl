# tidmix_switch: switching pair and tail bleed
# Switch row: dummy, A B B A A B B A A B B A A B B A, dummy (A drives out_p, B drives out_n)

load tidmix_switch
snap internal

# rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

# generated device with its cell origin at (x, y); the generators centre the cell's bounding box on it
proc device {kind name params x y} {
    box 0 0 0 0
    magic::gencell sky130::$kind $name {*}$params
    select cell $name
    set bounds [box values]
    set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2}]
    move to [expr {round($x * 200) - $half_width}] [expr {round($y * 200) - $half_height}]
    select clear
}

proc via1 {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
    rect metal2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    label $name c $layer
    port make $index
}

# switch fingers
set pitch 1.2
set pattern {A B B A A B B A A B B A A B B A}
set last [expr {[llength $pattern] + 1}]

set nfet [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set nfet w 5
dict set nfet l 0.15
dict set nfet guard 0

# Every channel spans y -2.5 to 2.5. A fingers take their gate contact on top and B fingers
# below, so that the row is its own mirror image about y = 0 with out_p and out_n exchanged.
# The generator shifts the channel by 0.155 away from a one-sided contact.
set count(A) 0
set count(B) 0
for {set i 0} {$i <= $last} {incr i} {
    set x [expr {$i * $pitch}]
    if {$i == 0 || $i == $last} {
        device sky130_fd_pr__nfet_01v8 dummy$i $nfet $x 0
        continue
    }
    set side [lindex $pattern [expr {$i - 1}]]
    set params $nfet
    if {$side eq "A"} {
        set name swp$count(A)
        dict set params botc 0
        set y 0.155
    } else {
        set name swn$count(B)
        dict set params topc 0
        set y -0.155
    }
    incr count($side)
    device sky130_fd_pr__nfet_01v8 $name $params $x $y
}

# trunks over the channels
set left [expr {$pitch - 0.5}]
set right [expr {[llength $pattern] * $pitch + 0.5}]
array set trunk {out_p {1.3 2.3} tail {-0.5 0.5} out_n {-2.3 -1.3} gp {3.3 3.9} gn {-3.9 -3.3}}
foreach net {out_p tail out_n gp gn} {
    lassign $trunk($net) bottom top
    rect metal2 $left $bottom $right $top
}

# Each finger's drain faces the drain of its neighbour on the other side and its source faces
# a source, so out_p and out_n see the same strips; odd fingers have the source on the left.
for {set i 1} {$i < $last} {incr i} {
    set x [expr {$i * $pitch}]
    set side [lindex $pattern [expr {$i - 1}]]
    set source_side [expr {$i % 2 ? -1 : 1}]
    set source [expr {$x + 0.265 * $source_side}]
    set drain [expr {$x - 0.265 * $source_side}]

    lassign $trunk(tail) bottom top
    via1 [expr {$source - 0.13}] [expr {$bottom + 0.1}] [expr {$source + 0.13}] [expr {$top - 0.1}]
    lassign $trunk([expr {$side eq "A" ? "out_p" : "out_n"}]) bottom top
    via1 [expr {$drain - 0.13}] [expr {$bottom + 0.1}] [expr {$drain + 0.13}] [expr {$top - 0.1}]

    if {$side eq "A"} {
        rect metal1 [expr {$x - 0.145}] 2.66 [expr {$x + 0.145}] 4.0
        lassign $trunk(gp) bottom top
    } else {
        rect metal1 [expr {$x - 0.145}] -4.0 [expr {$x + 0.145}] -2.66
        lassign $trunk(gn) bottom top
    }
    via1 [expr {$x - 0.13}] [expr {$bottom + 0.05}] [expr {$x + 0.13}] [expr {$top - 0.05}]
}

# substrate taps above and below, joined by the dummies
set tap_left -0.6
set tap_right [expr {$last * $pitch + 0.6}]
foreach y {4.6 -5.2} {
    rect psubdiff $tap_left $y $tap_right [expr {$y + 0.6}]
    rect psubdiffcont [expr {$tap_left + 0.2}] [expr {$y + 0.215}] [expr {$tap_right - 0.2}] [expr {$y + 0.385}]
    rect locali [expr {$tap_left + 0.1}] [expr {$y + 0.13}] [expr {$tap_right - 0.1}] [expr {$y + 0.47}]
    rect viali [expr {$tap_left + 0.2}] [expr {$y + 0.215}] [expr {$tap_right - 0.2}] [expr {$y + 0.385}]
    rect metal1 $tap_left $y $tap_right [expr {$y + 0.6}]
}
foreach i [list 0 $last] {
    set x [expr {$i * $pitch}]
    rect metal1 [expr {$x - 0.335}] -5.2 [expr {$x + 0.335}] 5.2
}

# bleed: 30 fingers in one device, ring tied to vdd along its bottom
set pfet [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set pfet w 4
dict set pfet l 0.5
dict set pfet nf 30
dict set pfet topc 1
dict set pfet botc 0
dict set pfet viagb 100

# In the cell's own frame the strips are 0.79 apart at y -2.18 to 1.82, the gate pads at
# y 2.025 to 2.255 and the ring's bottom metal at y -2.77 to -2.54.
set bleed_x [expr {$last * $pitch + 15.5}]
set bleed_y 0.18
device sky130_fd_pr__pfet_01v8 bleed $pfet $bleed_x $bleed_y
lassign $trunk(tail) bottom top
rect metal2 $right $bottom [expr {$bleed_x + 12.2}] $top
for {set k 0} {$k <= 30} {incr k} {
    set x [expr {$bleed_x + ($k - 15) * 0.79}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] [expr {$bleed_y - 2.6}] [expr {$x + 0.115}] [expr {$bleed_y - 2.18}]
    } else {
        via1 [expr {$x - 0.13}] [expr {$bottom + 0.1}] [expr {$x + 0.13}] [expr {$top - 0.1}]
    }
}
set gate_end [expr {14.5 * 0.79 + 0.23}]
rect metal1 [expr {$bleed_x - $gate_end}] [expr {$bleed_y + 2.025}] [expr {$bleed_x + $gate_end}] [expr {$bleed_y + 2.255}]

# ports, in the order of the schematic
foreach {net index} {out_p 1 out_n 2 gp 3 gn 4 tail 5} {
    lassign $trunk($net) bottom top
    port_label $net metal2 $left $bottom [expr {$left + 0.6}] $top $index
}
port_label vdd metal1 [expr {$bleed_x - 1}] [expr {$bleed_y - 2.77}] [expr {$bleed_x + 1}] [expr {$bleed_y - 2.54}] 6
port_label vss metal1 $tap_left 4.6 [expr {$tap_left + 1}] 5.2 7
port_label vb_bleed metal1 [expr {$bleed_x - 1}] [expr {$bleed_y + 2.025}] [expr {$bleed_x + 1}] [expr {$bleed_y + 2.255}] 8

select top cell
drc check
drc catchup
puts "DRC [drc list count total]"
gds write tidmix_switch.gds
quit -noprompt
