# tidmix_load: R_L in common centroid (p n n p p n n p) between two dummies, R_f and C_L below

# device sizes (um)
set rl_w 5.73
set rl_l 16.35
set rf_w 5.73
set rf_l 0.8
set cl_w 6
set cl_l 6

# res_high_po spacing inside one generated row
set res_gap 0.48
set rl_order {dummy p n n p p n n p dummy}
set rf_order {p n n p}

# wiring (um)
set bus_width 1.5
set strap_width 2.0
set neck 0.8
set cap_gap 2.0

units microns
load tidmix_load
snap internal

proc rect {layer x1 y1 x2 y2} {
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
    paint $layer
}

# rectangle between two x and two y in either order
proc span {layer xa ya xb yb} {
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

proc bounds {name} {
    select cell $name
    return [box values]
}

# Put an instance's bounding box at x, y and return the new box.
proc place {name x y} {
    select cell $name
    move to {*}[format "%.3fum %.3fum" [expr {$x}] [expr {$y}]]
    set new [bounds $name]
    if {abs([lindex $new 0] - $x) > 0.01 || abs([lindex $new 1] - $y) > 0.01} {
        error "$name landed at $new, not at $x $y"
    }
    return $new
}

# A vertical strap necks down to where it crosses the other side's bus, which halves the
# coupling between out_p and out_n.
proc strap {layer x y1 y2 crossings} {
    global strap_width neck bus_width
    set half [expr {$strap_width / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach bus $crossings {
        set low [expr {$bus - 0.3}]
        set high [expr {$bus + $bus_width + 0.3}]
        box {*}[format "%.3fum %.3fum %.3fum %.3fum" [expr {$x - $half}] $low [expr {$x - $neck / 2}] $high]
        erase $layer
        box {*}[format "%.3fum %.3fum %.3fum %.3fum" [expr {$x + $neck / 2}] $low [expr {$x + $half}] $high]
        erase $layer
    }
}

# the kit has one res_high_po generator for each width
proc resistor {w} {
    return sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

proc tag {name layer x1 y1 x2 y2} {
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
    label $name c $layer
    port make
}

# generated devices
foreach name {rl rf} w [list $rl_w $rf_w] l [list $rl_l $rf_l] order [list $rl_order $rf_order] {
    box 0 0 0 0
    set p [[resistor $w]_defaults]
    dict set p l $l
    dict set p nx [llength $order]
    dict set p viagl 100
    dict set p viagr 100
    magic::gencell [resistor $w] $name {*}$p
}

set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w $cl_w
dict set p l $cl_l
# Magic refuses two identical uses on one spot, so the second is generated apart and moved later.
foreach side {p n} offset {0 20} {
    box ${offset}um 0 ${offset}um 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cl$side {*}$p
}
select cell cln
sideways

# R_L row with its buses below
lassign [place rl 0 0] rl_x1 rl_y1 rl_x2 rl_y2
set rl_cx [expr {($rl_x1 + $rl_x2) / 2}]
set rl_cy [expr {($rl_y1 + $rl_y2) / 2}]
set pitch [expr {$rl_w + $res_gap}]
set rl_top [expr {$rl_cy + $rl_l / 2}]
set rl_bottom [expr {$rl_cy - $rl_l / 2}]

set outp_y1 [expr {$rl_y1 - 2.5}]
set outn_y1 [expr {$outp_y1 - $bus_width - 2.0}]

# R_f row and the two capacitors centred on one line below the output buses
set rf_size [bounds rf]
set rf_width [expr {[lindex $rf_size 2] - [lindex $rf_size 0]}]
set rf_height [expr {[lindex $rf_size 3] - [lindex $rf_size 1]}]
set cap_size [bounds clp]
set cap_width [expr {[lindex $cap_size 2] - [lindex $cap_size 0]}]
set cap_height [expr {[lindex $cap_size 3] - [lindex $cap_size 1]}]
set row_cy [expr {$outn_y1 - 2 - max($rf_height, $cap_height) / 2}]

lassign [place rf [expr {$rl_cx - $rf_width / 2}] [expr {$row_cy - $rf_height / 2}]] rf_x1 rf_y1 rf_x2 rf_y2
set rf_cx [expr {($rf_x1 + $rf_x2) / 2}]
set rf_cy [expr {($rf_y1 + $rf_y2) / 2}]
set rf_top [expr {$rf_cy + $rf_l / 2}]
set rf_bottom [expr {$rf_cy - $rf_l / 2}]

set cap_y1 [expr {$row_cy - $cap_height / 2}]
lassign [place clp [expr {$rf_x1 - $cap_gap - $cap_width}] $cap_y1] cp_x1 cp_y1 cp_x2 cp_y2
lassign [place cln [expr {$rf_x2 + $cap_gap}] $cap_y1] cn_x1 cn_y1 cn_x2 cn_y2
if {$cp_x1 < $rl_x1 + 4 || $cn_x2 > $rl_x2 - 4} {
    error "C_L is too wide for the space beside R_f"
}

select clear

# R_L tops to vdd, bottoms to out_p or out_n
set vdd_y1 [expr {$rl_top + 0.1}]
set vdd_y2 [expr {$rl_top + 1.9}]
set count [llength $rl_order]
set outp_x {}
set outn_x {}
for {set k 0} {$k < $count} {incr k} {
    set x [expr {$rl_cx + ($k - ($count - 1) / 2.0) * $pitch}]
    set net [lindex $rl_order $k]
    if {$net eq "dummy"} {
        # dummy: both ends strapped to the guard ring
        if {$k == 0} {set edge [expr {$rl_x1 + 0.2}]} else {set edge [expr {$rl_x2 - 0.2}]}
        span metal1 $edge $vdd_y1 $x $vdd_y2
        span metal1 $edge [expr {$rl_bottom - 1.9}] $x [expr {$rl_bottom - 0.1}]
        continue
    }
    rect via1 [expr {$x - 2.5}] [expr {$vdd_y1 + 0.1}] [expr {$x + 2.5}] [expr {$vdd_y2 - 0.1}]
    if {$net eq "p"} {
        set y1 $outp_y1
        set crossings {}
    } else {
        set y1 $outn_y1
        set crossings [list $outp_y1]
    }
    strap metal1 $x $y1 [expr {$rl_bottom - 1}] $crossings
    rect via1 [expr {$x - 0.9}] [expr {$y1 + 0.2}] [expr {$x + 0.9}] [expr {$y1 + $bus_width - 0.2}]
    lappend out${net}_x $x
}

# R_f tops to out_p (over m3) or out_n, bottoms to if_p or if_n
set ifp_y1 [expr {$rf_y1 - 2.5}]
set ifn_y1 [expr {$ifp_y1 - 2.5}]
set count [llength $rf_order]
set ifp_x {}
set ifn_x {}
for {set j 0} {$j < $count} {incr j} {
    set x [expr {$rf_cx + ($j - ($count - 1) / 2.0) * $pitch}]
    set net [lindex $rf_order $j]
    if {$net eq "p"} {
        # via1 and via2 side by side, since Magic does not stack them here
        rect metal2 [expr {$x - 2.7}] [expr {$rf_top + 0.1}] [expr {$x + 2.7}] [expr {$rf_top + 1.9}]
        rect via1 [expr {$x - 2.5}] [expr {$rf_top + 0.3}] [expr {$x - 0.3}] [expr {$rf_top + 1.7}]
        rect via2 [expr {$x + 0.3}] [expr {$rf_top + 0.3}] [expr {$x + 2.5}] [expr {$rf_top + 1.7}]
        strap metal3 [expr {$x + 1.4}] [expr {$rf_top + 0.1}] [expr {$outp_y1 + $bus_width}] [list $outn_y1]
        rect via2 [expr {$x + 0.5}] [expr {$outp_y1 + 0.2}] [expr {$x + 2.3}] [expr {$outp_y1 + $bus_width - 0.2}]
        lappend outp_x [expr {$x + 1.4}]
        set y1 $ifp_y1
    } else {
        strap metal1 $x [expr {$rf_top + 1}] [expr {$outn_y1 + $bus_width}] {}
        rect via1 [expr {$x - 0.9}] [expr {$outn_y1 + 0.2}] [expr {$x + 0.9}] [expr {$outn_y1 + $bus_width - 0.2}]
        lappend outn_x $x
        set y1 $ifn_y1
    }
    if {$net eq "p"} {set crossings {}} else {set crossings [list $ifp_y1]}
    strap metal1 $x $y1 [expr {$rf_bottom - 1}] $crossings
    rect via1 [expr {$x - 0.9}] [expr {$y1 + 0.2}] [expr {$x + 0.9}] [expr {$y1 + $bus_width - 0.2}]
    lappend if${net}_x $x
}

# C_L top plates up to their output bus over m4
foreach side {p n} x1 [list $cp_x1 $cn_x1] x2 [list $cp_x2 $cn_x2] {
    set x [expr {($x1 + $x2) / 2}]
    set y1 [set out${side}_y1]
    if {$side eq "p"} {set crossings [list $outn_y1]} else {set crossings {}}
    strap metal4 $x [expr {$cap_y1 + $cap_height / 2}] [expr {$y1 + $bus_width - 0.1}] $crossings
    rect metal3 [expr {$x - 1}] [expr {$y1 + 0.1}] [expr {$x + 1}] [expr {$y1 + $bus_width - 0.1}]
    rect via3 [expr {$x - 0.9}] [expr {$y1 + 0.3}] [expr {$x - 0.1}] [expr {$y1 + $bus_width - 0.3}]
    rect via2 [expr {$x + 0.1}] [expr {$y1 + 0.3}] [expr {$x + 0.9}] [expr {$y1 + $bus_width - 0.3}]
    lappend out${side}_x $x
}

# C_L bottom plates out to the row ends and up to the vdd bus over m3, above the dummies
set vdd_x {}
foreach x1 [list [expr {$rl_x1 + 0.5}] [expr {$rl_x2 - 3.5}]] cap_x [list [expr {$cp_x1 + 1}] [expr {$cn_x2 - 1}]] {
    set x2 [expr {$x1 + 3}]
    span metal3 [expr {$x1 + 1.5}] [expr {$cap_y1 + 0.5}] $cap_x [expr {$cap_y1 + $cap_height - 0.5}]
    rect metal3 $x1 [expr {$cap_y1 + 0.5}] $x2 $vdd_y2
    rect via2 [expr {$x1 + 0.3}] [expr {$vdd_y1 + 0.2}] [expr {$x2 - 0.3}] [expr {$vdd_y2 - 0.2}]
    lappend vdd_x $x1 $x2
}

# R_f guard ring tied to the R_L guard ring at both ends, under the capacitors
foreach edge [list [expr {$rl_x1 + 0.2}] [expr {$rl_x2 - 0.2}]] inward {0.8 -0.8} ring [list [expr {$rf_x1 + 0.3}] [expr {$rf_x2 - 0.3}]] {
    span metal1 $edge [expr {$rf_cy - 0.4}] [expr {$edge + $inward}] [expr {$rl_bottom - 1}]
    span metal1 $edge [expr {$rf_cy - 0.4}] $ring [expr {$rf_cy + 0.4}]
}

# buses
foreach {net y1} [list outp $outp_y1 outn $outn_y1 ifp $ifp_y1 ifn $ifn_y1] {
    set xs [set ${net}_x]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 2}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + 2}] [expr {$y1 + $bus_width}]
}
rect metal2 [tcl::mathfunc::min {*}$vdd_x] $vdd_y1 [tcl::mathfunc::max {*}$vdd_x] $vdd_y2

# ports
set mid [expr {$rl_cx - 1}]
tag vdd metal2 $mid $vdd_y1 [expr {$mid + 2}] $vdd_y2
tag vss metal1 [expr {$rl_x1 + 0.2}] [expr {$rl_cy - 1}] [expr {$rl_x1 + 0.3}] [expr {$rl_cy + 1}]
tag out_p metal2 $mid $outp_y1 [expr {$mid + 2}] [expr {$outp_y1 + $bus_width}]
tag out_n metal2 $mid $outn_y1 [expr {$mid + 2}] [expr {$outn_y1 + $bus_width}]
tag if_p metal2 $mid $ifp_y1 [expr {$mid + 2}] [expr {$ifp_y1 + $bus_width}]
tag if_n metal2 $mid $ifn_y1 [expr {$mid + 2}] [expr {$ifn_y1 + $bus_width}]

select top cell
gds write tidmix_load.gds
quit -noprompt
