adamant-rail bench biasup: start-up of the bias cell from a VSNS ramp and from BIAS_EN
* The bias cell alone. VSNS ramps 0 -> 3.3 V in 1 us from 0.1 us through 10 ohm with BIAS_EN high;
* BIAS_EN falls at 10 us (power-down) and rises again at 20 us with VSNS at 3.3 V; 30 us end.
* The line loads are the consumers: 20 NMOS units on NB (drains on a copy of VSNS, one of them the
* probe) and 20 PMOS units on PB (sources and bodies on a copy of VSNS), so their currents do not
* count as the cell's.
* start_us (post): from each stimulus until the probe unit's current stays within 10 % of its value
* at the end of that phase, the worse of the two.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/bias.spice
vsup  vsup  0 pwl(0 0 0.1u 0 1.1u 3.3)
rsup  vsup  vsns 10
vld   vld   0 pwl(0 0 0.1u 0 1.1u 3.3)
vsl   vsl   0 pwl(0 0 0.1u 0 1.1u 3.3)
* logic source, 5 ns edges through 50 ohm
ven   enr   0 pwl(0 {vdd} 10u {vdd} 10.005u 0 20u 0 20.005u {vdd})
ren   enr   bias_en 50
x1 vsns nb pb bias_en 0 bias

* 20 unit NMOS on NB; XL1 is the probe
vprobe vld dprobe 0
xl1  dprobe nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2  vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3  vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4  vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5  vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6  vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl7  vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl8  vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl9  vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl10 vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl11 vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl12 vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl13 vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl14 vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl15 vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl16 vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl17 vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl18 vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl19 vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl20 vld nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 unit PMOS on PB, drains to GND; XK1 is the PMOS probe
vprobep dkp 0 0
xk1  dkp pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2  0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk3  0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk4  0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk5  0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk6  0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk7  0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk8  0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk9  0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk10 0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk11 0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk12 0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk13 0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk14 0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk15 0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk16 0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk17 0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk18 0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk19 0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk20 0 pb vsl vsl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 2n 30u 0 5n
.control
set projroot = "$ROOT"
set wr_singlescale
set wr_vecnames
listing e > expanded.lst
shell python3 $projroot/benches/post/stress.py expanded.lst stress.ctl run.ctl
save i(vprobe) i(vsup)
source run.ctl
let iunit = i(vprobe)
let icell = -i(vsup)
meas tran iunit_on avg iunit from=29u to=30u
meas tran icell_on avg icell from=28u to=30u
meas tran icell_off avg icell from=18u to=20u
wrdata wave.txt iunit
let sim_us = time[length(time) - 1] * 1e6
let tran_points = length(time)
echo "sim_us = $&sim_us"
echo "tran_points = $&tran_points"
* terminal stress (benches/post/stress.py)
source stress.ctl
.endc
.end
