adamant-rail bench iq: current drawn from the output beyond the load, in regulation (corner input)
* .ic VOUT 3.3 V; EN at 2.5 us; 0.05 mA to 40 us, then 2 mA to 70 us.
* Post (benches/post/rail_post.py iq): iout_ua, everything drawn from the output beyond the load
* (VSNS, the shunt, the detector, the VOUT-side PNP), the larger of its means over 34-40 us
* (0.05 mA) and 64-70 us (2 mA).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/core.spice
.include ip/erramp.spice
.include ip/bias.spice
.include ip/pgcomp.spice
.include ip/lshift.spice
.include ip/divider.spice
.include ip/rail_analog.spice
.include benches/adamant_rail.inc
.include benches/source.inc
.include benches/harness.inc
.model seqsim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
venv env 0 pwl(0 0 1.25u {vin})
ven  en 0 pwl(0 0 2.5u 0 2.505u {vdd})
viset iset 0 pwl(0 0.05 40u 0.05 40.1u 2)
.ic v(vout)=3.3 v(vout_p)=3.3 v(vsns_p)=3.3
.tran 2n 70u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
set wr_singlescale
set wr_vecnames
* trtol 3 (the XSPICE devices lower it to 1 for the whole circuit): this bench's rows run at
* tt alone and agree there with the default's; 7 moved its stress row (doc/ci_time.md)
set xtrtol=3
source run.ctl
let vac1 = v(ac1)
let vac2 = v(ac2)
let isns = i(vsns)
let ipin = i(vpin)
let idmp1 = @m.xdut.xana.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let idmp2 = @m.xdut.xana.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
wrdata wave.txt vout vac1 vac2 isns ipin idmp1 idmp2
.include benches/control.inc
.endc
.end
