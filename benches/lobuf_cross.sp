* tidmix lobuf crossing: gp and gn crossing level and duty skew, bench LO in, switch gates out
.include circuits/tidmix_lobuf.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
xlobuf vdd vss lo_p lo_n gp gn tidmix_lobuf

* bench LO behind 50 ohm
Rlop lo_p lo_p_source 50
Rlon lo_n lo_n_source 50
.include benches/lo_running.inc

* switch pair gates as in tidmix_switch, drains held near their operating point
Vdrain drain 0 1.55
Itail tail vss 1.8m
xswp0 drain gp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn0 drain gn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswp1 drain gp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn1 drain gn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswp2 drain gp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn2 drain gn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswp3 drain gp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn3 drain gn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswp4 drain gp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn4 drain gn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswp5 drain gp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn5 drain gn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswp6 drain gp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn6 drain gn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswp7 drain gp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn7 drain gn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire loads of tidmix_top
cwgp gp vss 8f
cwgn gn vss 8f

.control
set num_threads=1
tran 0.5p 6.5n 0 1p

* lowest crossing over twelve LO periods, after 1 ns of settling
meas tran level find v(gp) when v(gp)=v(gn) cross=1 td=1n
let crossing_v = level
foreach count 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  meas tran level find v(gp) when v(gp)=v(gn) cross=$count td=1n
  if level < crossing_v
    let crossing_v = level
  end
end

* high times at half supply, summed over ten periods from the first gp rise after 1 ns
let supply = v(vdd)
let half = supply[0] / 2
meas tran start when v(gp)=$&half rise=1 td=1n
let high_p = 0
let high_n = 0
foreach count 1 2 3 4 5 6 7 8 9 10
  meas tran rise_p when v(gp)=$&half rise=$count td=$&start
  meas tran fall_p when v(gp)=$&half fall=1 td=$&rise_p
  meas tran rise_n when v(gn)=$&half rise=$count td=$&start
  meas tran fall_n when v(gn)=$&half fall=1 td=$&rise_n
  let high_p = high_p + fall_p - rise_p
  let high_n = high_n + fall_n - rise_n
end
let duty_skew_ps = (high_p - high_n) / 10 * 1e12

echo "crossing_v = $&crossing_v"
echo "duty_skew_ps = $&duty_skew_ps"
.endc
.end
