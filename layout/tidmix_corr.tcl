# tidmix_corr: squarer pairs, coupling capacitors, bias resistors and gate tracks in one common-centroid order
# Segment order along the row, down the resistor rows and across the tracks: 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4,
# A left of B up to the centre pair and B left of A after it, a dummy pair at each end
# Each unit has its own full-length gate track, so the wiring loads every segment in proportion.
load tidmix_corr
snap internal

set order {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
set columns [expr {[llength $order] + 2}]
set pitch 4.5
set last [expr {$columns - 1}]

# heights (um)
set logic_vss 0.0
set nfet_y 1.5
set gap_y 2.6
set pfet_y 4.0
set logic_vdd 5.4
set cascode_top 14.0
set upper_bus 15.8
set square_vss 27.6
set square_y 29.2
set gate_via2 30.4
set res_y 43.6
set cap_y 58.8
set bus_pitch 0.9
set bus_width 0.48

proc u {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# rectangle between two points in any order
proc span {layer xa ya xb yb} {
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

# vertical and horizontal wires, centred on a line
proc vwire {layer x y1 y2 {half 0.1}} {
    span $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {half 0.1}} {
    span $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Vias carry more of both metals than Magic's contact, for the one-side enclosure rules. The centre
# is snapped first, so that rounding never shaves a cut below its size.
proc cut {lower upper layer x y size margin} {
    set cx [expr {[u $x] / 200.0}]
    set cy [expr {[u $y] / 200.0}]
    set outer [expr {$size / 2 + $margin}]
    foreach metal [list $lower $upper] {
        rect $metal [expr {$cx - $outer}] [expr {$cy - $outer}] [expr {$cx + $outer}] [expr {$cy + $outer}]
    }
    rect $layer [expr {$cx - $size / 2}] [expr {$cy - $size / 2}] [expr {$cx + $size / 2}] [expr {$cy + $size / 2}]
}

proc via1 {x y} {
    cut metal1 metal2 via1 $x $y 0.26 0.03
}

proc via2 {x y} {
    cut metal2 metal3 via2 $x $y 0.28 0.05
}

proc via3 {x y} {
    cut metal3 metal4 via3 $x $y 0.32 0.06
}

# substrate or well tap strip under a metal1 rail
proc tap {kind x1 y x2} {
    rect ${kind}diff $x1 $y $x2 [expr {$y + 0.6}]
    rect ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    rect locali [expr {$x1 + 0.1}] [expr {$y + 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.47}]
    rect viali [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    rect metal1 $x1 $y $x2 [expr {$y + 0.6}]
}

proc tag {name index layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $index
}

# Put a generated cell's origin at x, y. Unturned cells are placed from their own extent, since a
# pfet's well makes it taller on one side; the turned capacitors and resistors are symmetric about
# their origin, so their bounding box is centred.
proc device {kind name params x y {turn ""}} {
    box 0 0 0 0
    magic::gencell sky130::$kind $name {*}$params
    if {$turn eq ""} {
        set def [instance list celldef $name]
        load $def
        select top cell
        lassign [box values] llx lly
        load tidmix_corr
        select cell $name
        move to [expr {[u $x] + $llx}] [expr {[u $y] + $lly}]
    } else {
        select cell $name
        {*}$turn
        lassign [box values] x1 y1 x2 y2
        move to [expr {[u $x] - ($x2 - $x1) / 2}] [expr {[u $y] - ($y2 - $y1) / 2}]
    }
    select clear
}

proc mos {type w l top bottom} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p topc $top
    dict set p botc $bottom
    return $p
}

# every wire of a bus net is collected first, then each bus is drawn over the span it needs
proc reach {net x} {
    global reach
    lappend reach($net) $x
}

proc column_x {column} {
    global pitch
    return [expr {$column * $pitch}]
}

# squarer pairs
set square [mos nfet 0.42 1 1 0]
set drain_y [expr {$square_y - 0.155}]
set centre [expr {$columns / 2}]
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    if {$column == 0 || $column == $last} {
        device sky130_fd_pr__nfet_01v8 dummy${column}l $square [expr {$x - 1}] $square_y
        device sky130_fd_pr__nfet_01v8 dummy${column}r $square [expr {$x + 1}] $square_y
        rect metal1 [expr {$x - 1.8}] $square_vss [expr {$x + 1.8}] [expr {$square_y + 0.445}]
        continue
    }
    set segment [lindex $order [expr {$column - 1}]]
    set sides [expr {$column <= $centre ? {a b} : {b a}}]
    foreach side $sides offset {-1 1} {
        device sky130_fd_pr__nfet_01v8 sq${side}$column $square [expr {$x + $offset}] $square_y
        set drain [expr {$x + 1.645 * $offset}]
        via1 $drain $drain_y
        set drain_wire($column,$side) $drain
        reach drain_${side}$segment $drain
    }

    # sources on the rail, gates joined on top and taken up to the capacitor
    rect metal1 [expr {$x - 0.47}] $square_vss [expr {$x + 0.47}] [expr {$square_y + 0.055}]
    rect metal1 [expr {$x - 1.48}] [expr {$square_y + 0.215}] [expr {$x + 1.48}] [expr {$square_y + 0.445}]
    rect metal1 [expr {$x - 0.16}] [expr {$square_y + 0.215}] [expr {$x + 0.16}] [expr {$square_y + 0.535}]
    via1 $x [expr {$square_y + 0.375}]
    vwire metal2 $x [expr {$square_y + 0.215}] $gate_via2 0.16
    via2 $x $gate_via2
}
tap psub -8.0 $square_vss [expr {[column_x $last] + 2.0}]

# coupling capacitors, bottom plate down to the pair, bottom-plate stub turned to face it
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 2.8
dict set p l 2.8
for {set column 1} {$column < $last} {incr column} {
    set x [column_x $column]
    set segment [lindex $order [expr {$column - 1}]]
    device sky130_fd_pr__cap_mim_m3_1 cc$column $p $x $cap_y {clockwise 90}
    vwire metal3 $x $gate_via2 [expr {$cap_y - 2.0}] 0.2
    lappend segment_x($segment) $x
}
set first_cap [expr {[column_x 1] - 1.2}]
set last_cap [expr {[column_x [expr {$last - 1}]] + 1.2}]
rect metal4 $first_cap [expr {$cap_y - 0.4}] $last_cap [expr {$cap_y + 0.4}]

# bias resistors: 31 units and two dummies lying along x beside the row, one unit a row in the
# same order, each row's gate end carried across the array on its own track
set r [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set r l 120
dict set r nx [expr {[llength $order] + 2}]
set res_x [expr {[column_x $last] + 3.3 + 62.91}]
device sky130_fd_pr__res_high_po_0p35 rb $r $res_x $res_y {clockwise 90}
set rows [expr {[llength $order] + 2}]
set row_pitch 0.83
set head_in 59.945
set head_out 62.05
proc row_y {row} {
    global res_y row_pitch rows
    return [expr {$res_y + ($row - ($rows - 1) / 2) * $row_pitch}]
}

set top_row [expr {$rows - 2}]
set track_x [expr {$res_x - ($head_in + $head_out) / 2}]
for {set row 1} {$row <= $top_row} {incr row} {
    set segment [lindex $order [expr {$row - 1}]]
    set y [row_y $row]
    via1 $track_x $y
    hwire metal2 $y [expr {[column_x 1] - 0.5}] $track_x
    foreach x $segment_x($segment) {
        via2 $x $y
    }
}

# vb_sq on the far heads
rect metal1 [expr {$res_x + $head_in}] [expr {[row_y 1] - 0.125}] [expr {$res_x + $head_out}] [expr {[row_y $top_row] + 0.125}]

# Dummy rows: both heads and the body under one metal1 strip, tied to the resistor guard ring.
set ring_in [expr {($rows - 1) / 2 * $row_pitch + 0.655}]
foreach row [list 0 [expr {$rows - 1}]] toward {-1 1} {
    set y [row_y $row]
    rect metal1 [expr {$res_x - $head_out}] [expr {$y - 0.125}] [expr {$res_x + $head_out}] [expr {$y + 0.125}]
    set ring [expr {$res_y + $toward * $ring_in}]
    set ring_far [expr {$ring + $toward * 0.17}]
    span metal1 [expr {$res_x - 5}] $y [expr {$res_x + 5}] [expr {$ring_far + $toward * 0.06}]
    span viali [expr {$res_x - 4.9}] $ring [expr {$res_x + 4.9}] $ring_far
}

# vb_sq decoupling under the resistors, turned so its bottom-plate stub faces the array
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 20
dict set p l 20
set decouple_x [expr {$res_x + $head_out - 10.93}]
set decouple_y 18.6
device sky130_fd_pr__cap_mim_m3_1 cdec $p $decouple_x $decouple_y sideways
set vb_x [expr {$res_x + ($head_in + $head_out) / 2}]
set vb_y [row_y 1]
rect metal4 [expr {$vb_x - 5.3}] $decouple_y [expr {$vb_x - 4.3}] [expr {$vb_y + 0.22}]
via3 [expr {$vb_x - 4.8}] $vb_y
rect metal3 [expr {$vb_x - 4.8}] [expr {$vb_y - 0.22}] [expr {$vb_x - 1.4}] [expr {$vb_y + 0.22}]
via2 [expr {$vb_x - 1.4}] $vb_y
rect metal2 [expr {$vb_x - 1.4}] [expr {$vb_y - 0.19}] $vb_x [expr {$vb_y + 0.19}]
via1 $vb_x $vb_y

# vss: the decoupling bottom plate to the logic rail, the logic rail to the squarer rail on the left
set trunk -7.8
set vss_x [expr {[column_x $last] + 3.0}]
rect metal3 $vss_x [expr {$decouple_y - 1}] [expr {$decouple_x - 10.9}] [expr {$decouple_y + 1}]
via2 $vss_x $decouple_y
vwire metal2 $vss_x [expr {$logic_vss + 0.1}] $decouple_y 0.2
via1 $vss_x [expr {$logic_vss + 0.3}]
vwire metal2 $trunk [expr {$logic_vss + 0.1}] [expr {$square_vss + 0.5}] 0.2
via1 $trunk [expr {$square_vss + 0.3}]
via1 $trunk [expr {$logic_vss + 0.3}]

# decode slices under the cascodes of each drain net, one slice every third column
set slices {a4 1 a3 4 a2 7 a1 10 a0 13 b0 16 b1 19 b2 22 b3 25 b4 28}
set nfet [mos nfet 0.42 0.15 1 0]
set pfet [mos pfet 0.84 0.15 0 1]
set n_stripe [expr {$nfet_y - 0.155}]
set p_stripe [expr {$pfet_y + 0.18}]
proc input_y {name} {
    set index [lsearch {trim0 trim1 trim2 trim3 trim4 trim5 sign_b} $name]
    return [expr {-1.2 - $index * 0.9 + 0.24}]
}
proc gate_link {x} {
    global nfet_y pfet_y
    rect metal1 [expr {$x - 0.145}] [expr {$nfet_y + 0.215}] [expr {$x + 0.145}] [expr {$pfet_y - 0.445}]
}
proc to_rail {x from to} {
    span metal1 [expr {$x + 0.105}] $from [expr {$x + 0.335}] $to
}

# a gate link taken from a stub to an m2 wire at x_wire, which runs down to an input bus
proc input {link x_wire net} {
    global gap_y
    rect metal1 [expr {$link - 0.145}] [expr {$gap_y - 0.16}] [expr {$x_wire + 0.16}] [expr {$gap_y + 0.16}]
    via1 $x_wire $gap_y
    set y [input_y $net]
    vwire metal2 $x_wire $y $gap_y
    via2 $x_wire $y
    reach $net $x_wire
}

foreach {net column} $slices {
    set side [string index $net 0]
    set segment [string index $net 1]
    set select [expr {$side eq "a" ? "sign_b" : "trim5"}]
    set c0 [expr {[column_x $column] - 0.44}]
    set c1 [expr {$c0 + 2}]
    set c2 [expr {$c0 + 4}]

    # inverter (c0), then the NAND's trim input (c1) and select input (c2)
    foreach c [list $c0 $c1 $c2] name {inv nand_trim nand_select} {
        device sky130_fd_pr__nfet_01v8 ${net}_${name}_n $nfet $c $nfet_y
        device sky130_fd_pr__pfet_01v8 ${net}_${name}_p $pfet $c $pfet_y
        gate_link $c
    }
    to_rail $c0 [expr {$pfet_y + 0.6}] $logic_vdd
    to_rail [expr {$c1 - 0.44}] [expr {$pfet_y + 0.6}] $logic_vdd
    to_rail $c2 [expr {$pfet_y + 0.6}] $logic_vdd
    to_rail $c0 [expr {$logic_vss + 0.6}] [expr {$nfet_y - 0.365}]
    to_rail $c2 [expr {$logic_vss + 0.6}] [expr {$nfet_y - 0.365}]

    # NAND output on the pfet pair and the top of the nfet stack, stack middle below
    rect metal1 [expr {$c1 + 0.105}] [expr {$p_stripe - 0.16}] [expr {$c2 - 0.105}] [expr {$p_stripe + 0.16}]
    rect metal1 [expr {$c1 + 0.105}] [expr {$n_stripe - 0.16}] [expr {$c2 - 0.105}] [expr {$n_stripe + 0.16}]
    set enable_b [expr {$c1 - 0.9}]
    via1 [expr {$c1 + 1}] $p_stripe
    via1 [expr {$c1 - 0.22}] $n_stripe
    hwire metal2 $p_stripe $enable_b [expr {$c1 + 1}]
    hwire metal2 $n_stripe $enable_b [expr {$c1 - 0.22}]
    rect metal1 [expr {$c0 - 0.145}] [expr {$gap_y - 0.16}] [expr {$enable_b + 0.16}] [expr {$gap_y + 0.16}]
    via1 $enable_b $gap_y

    # inverter output
    set enable [expr {$c0 - 0.22}]
    via1 $enable $p_stripe
    via1 $enable $n_stripe

    input $c1 [expr {$c1 + 1}] trim$segment
    input $c2 [expr {$c2 + 1}] $select

    # cascodes: out on the left, dump on the right, sources joined between them
    set w [expr {0.42 * (1 << $segment)}]
    set cascode [mos nfet $w 0.15 0 1]
    set y [expr {$cascode_top - $w / 2 - 0.155}]
    device sky130_fd_pr__nfet_01v8 ${net}_out $cascode $enable $y
    device sky130_fd_pr__nfet_01v8 ${net}_dump $cascode $enable_b $y
    set pad_top [expr {$cascode_top - $w - 0.16}]
    foreach x [list $enable $enable_b] {
        rect metal1 [expr {$x - 0.16}] [expr {$pad_top - 0.32}] [expr {$x + 0.16}] $pad_top
        via1 $x [expr {$pad_top - 0.16}]
    }
    vwire metal2 $enable $n_stripe [expr {$pad_top - 0.16}]
    vwire metal2 $enable_b $n_stripe [expr {$pad_top - 0.16}]

    set stripe_y [expr {$cascode_top - 0.21}]
    rect metal1 [expr {$c0 - 0.115}] [expr {$stripe_y - 0.16}] [expr {$c0 + 0.995}] [expr {$stripe_y + 0.16}]
    set output [expr {$side eq "a" ? "out_p" : "out_n"}]
    foreach x [list [expr {$c0 - 0.44}] [expr {$c0 + 0.44}] [expr {$c0 + 1.32}]] target [list $output drain_$net vdd] {
        via1 $x $stripe_y
        set riser($x) $target
        reach $target $x
    }
}

# sign inverter in the last column
set c0 [expr {[column_x [expr {$last - 1}]] - 0.44}]
device sky130_fd_pr__nfet_01v8 sign_n $nfet $c0 $nfet_y
device sky130_fd_pr__pfet_01v8 sign_p $pfet $c0 $pfet_y
gate_link $c0
to_rail $c0 [expr {$pfet_y + 0.6}] $logic_vdd
to_rail $c0 [expr {$logic_vss + 0.6}] [expr {$nfet_y - 0.365}]
input $c0 [expr {$c0 + 1}] trim5
set x [expr {$c0 - 0.22}]
via1 $x $p_stripe
via1 $x $n_stripe
vwire metal2 $x [input_y sign_b] $p_stripe
via2 $x [input_y sign_b]
reach sign_b $x

# logic rails, the well and its tap, vdd taken up to its bus at the right end
set right [expr {[column_x $last] + 0.5}]
set riser_x [column_x $last]
tap psub $trunk $logic_vss [expr {$vss_x + 0.5}]
tap nsub [expr {[column_x 1] - 2.2}] $logic_vdd $right
tap psub [expr {[column_x 1] - 2.2}] [expr {$cascode_top + 0.45}] $right
rect nwell [expr {[column_x 1] - 2.5}] [expr {$pfet_y - 1.0}] [expr {$right + 0.3}] [expr {$logic_vdd + 0.9}]
via1 $riser_x [expr {$logic_vdd + 0.3}]
set riser($riser_x) vdd
reach vdd $riser_x

# buses above the cascodes, with the squarer drains coming down and the cascodes going up
set upper {vdd out_n out_p drain_b4 drain_b3 drain_b2 drain_b1 drain_b0 drain_a0 drain_a1 drain_a2 drain_a3 drain_a4}
proc upper_y {net} {
    global upper upper_bus bus_pitch bus_width
    return [expr {$upper_bus + [lsearch $upper $net] * $bus_pitch + $bus_width / 2}]
}
foreach x [array names riser] {
    set y [upper_y $riser($x)]
    set from [expr {$x == $riser_x ? $logic_vdd + 0.3 : $cascode_top - 0.21}]
    vwire metal2 $x $from $y
    via2 $x $y
}
foreach key [array names drain_wire] {
    lassign [split $key ,] column side
    set x $drain_wire($key)
    set y [upper_y drain_${side}[lindex $order [expr {$column - 1}]]]
    vwire metal2 $x $y $drain_y
    via2 $x $y
}
foreach net $upper {
    set y [upper_y $net]
    hwire metal3 $y [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}] [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}] [expr {$bus_width / 2}]
}
foreach net {trim0 trim1 trim2 trim3 trim4 trim5 sign_b} {
    set y [input_y $net]
    hwire metal3 $y [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}] [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}] [expr {$bus_width / 2}]
}

# ports, in the order of the schematic
set edge [expr {[column_x 1] - 0.5}]
set y [upper_y vdd]
tag vdd 1 metal3 [expr {[tcl::mathfunc::min {*}$reach(vdd)] - 0.3}] [expr {$y - 0.24}] [expr {[tcl::mathfunc::min {*}$reach(vdd)] + 0.3}] [expr {$y + 0.24}]
tag vss 2 metal1 $trunk $square_vss [expr {$trunk + 1}] [expr {$square_vss + 0.6}]
tag gate 3 metal4 $first_cap [expr {$cap_y - 0.4}] [expr {$first_cap + 1}] [expr {$cap_y + 0.4}]
tag vb_sq 4 metal1 [expr {$res_x + $head_in}] [expr {$res_y - 0.5}] [expr {$res_x + $head_out}] [expr {$res_y + 0.5}]
set index 5
foreach net {out_p out_n trim0 trim1 trim2 trim3 trim4 trim5} {
    set y [expr {[string match out* $net] ? [upper_y $net] : [input_y $net]}]
    set x [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    tag $net $index metal3 $x [expr {$y - 0.24}] [expr {$x + 0.6}] [expr {$y + 0.24}]
    incr index
}

select top cell
gds write tidmix_corr.gds
quit -noprompt
