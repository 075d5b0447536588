adamant-rail bench dc: load staircase at 5.0 V and at 5.4 V
* .ic VOUT 3.3 V; EN at 2.5 us. 5.0 V: 2 mA to 35 us (the wake-up settles), 1 mA to 50 us,
* 0.05 mA to 65 us; 65-66.25 us the EMF rises to 5.4 V; 5.4 V: 0.05 mA to 85 us, 1 mA to 100 us,
* 2 mA to 115 us. The level after the input step is held 5 us longer than the others: at ss_cold
* the output creeps up after the step until the unload shunt ends it near 75 us (doc/failures.md,
* item 73), and its last 5 us must be steady state (row unload_idle, item 75).
* Post (benches/post/rail_post.py dc): err_pct, line_pct and line_mv_per_v from the extremes of
* the carrier-averaged output over the last 5 us of each level; eff_pct, isub_ua and isub_pct at
* 5.0 V and 2 mA (the collectors of every parasitic PNP: pass devices and well switches);
* irev_ua and irev_pk_ma (a pass device's current back into its coil end while
* that end is below VOUT) and ovs_duty (unload shunt on) over every level.
* follower_share_<input>_<load> at each level (R2: 5p0_2 is 5.0 V, 2 mA): the native follower's
* mean current into VG over that of every pull-up (follower, driver PMOS, floor clamp, hold,
* start-up replicas), each counted while it flows into VG, over the level's whole carrier periods.
* In the deck: vg_margin_v (0.05 mA, 5.4 V: the highest gate the driver reaches, VB - 0.1 V, less
* the gate held) and inat_rev_na (the natives' mean current from VB back into a coil end). The
* kit's @m[id] is a magnitude either way, so directions come from the terminal voltages.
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
venv env 0 pwl(0 5.0 65u 5.0 66.25u 5.4)
ven  en 0 pwl(0 0 2.5u 0 2.505u {vdd})
viset iset 0 pwl(0 2 35u 2 35.1u 1 50u 1 50.1u 0.05 85u 0.05 85.1u 1 100u 1 100.1u 2)
.ic v(vout)=3.3 v(vout_p)=3.3 v(vsns_p)=3.3
.tran 2n 115u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
save v(xdut.xana.xerr.sg)
save @m.xdut.xana.xcore.xmw1.msky130_fd_pr__nfet_05v0_nvt[id]
save @m.xdut.xana.xcore.xmw2.msky130_fd_pr__nfet_05v0_nvt[id]
* VG's pull-ups (the post's follower_share): the native follower, the driver's PMOS, the floor
* clamp, the hold pull-up and the start-up replicas
save @m.xdut.xana.xerr.xmnf.msky130_fd_pr__nfet_05v0_nvt[id]
save @m.xdut.xana.xerr.xmpu1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xana.xerr.xmpu2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xana.xerr.xmpu3.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xana.xerr.xmpu4.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xana.xerr.xmnd.msky130_fd_pr__nfet_05v0_nvt[id]
save @m.xdut.xana.xerr.xmhold.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xana.xerr.xmra.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xana.xerr.xmrb.msky130_fd_pr__pfet_g5v0d10v5[id]
save v(xdut.xana.xerr.sa) v(xdut.xana.xerr.sb)
* trtol 3 (the XSPICE devices lower it to 1 for the whole circuit): this bench's rows agree
* with the default's at tt, ss_cold and ff_hot and in the ten mismatch samples (doc/ci_time.md)
set xtrtol=3
set wr_singlescale
set wr_vecnames
source run.ctl
meas tran vgm avg v(xdut.xana.vg) from=81u to=85u
meas tran vbm avg v(xdut.xana.vb) from=81u to=85u
let margin = vbm - 0.1 - vgm
echo "vg_margin_v = $&margin"
let nrev = (v(xdut.xana.vb) gt v(ac1)) * @m.xdut.xana.xcore.xmw1.msky130_fd_pr__nfet_05v0_nvt[id] + (v(xdut.xana.vb) gt v(ac2)) * @m.xdut.xana.xcore.xmw2.msky130_fd_pr__nfet_05v0_nvt[id]
meas tran inat_rev avg nrev from=81u to=85u
let inat_rev_na = inat_rev * 1e9
echo "inat_rev_na = $&inat_rev_na"
let vac1 = v(ac1)
let vac2 = v(ac2)
let iac1 = i(v.xsrc.vp1)
let iac2 = i(v.xsrc.vp2)
let iload = v(iset) * 1e-3 * tanh(v(vout) / 0.2)
let icsub = @q.xdut.xana.xqac1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqac2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqout.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqaw1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqaw2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let idmp1 = @m.xdut.xana.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let idmp2 = @m.xdut.xana.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let sg = v(xdut.xana.xerr.sg)
let vb = v(xdut.xana.vb)
let vg = v(xdut.xana.vg)
let vsa = v(xdut.xana.xerr.sa)
let vsb = v(xdut.xana.xerr.sb)
let inf = @m.xdut.xana.xerr.xmnf.msky130_fd_pr__nfet_05v0_nvt[id]
* MPU1 to MPU4 share their terminals: their magnitudes add
let ipu = @m.xdut.xana.xerr.xmpu1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xana.xerr.xmpu2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xana.xerr.xmpu3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xana.xerr.xmpu4.msky130_fd_pr__pfet_g5v0d10v5[id]
let ind = @m.xdut.xana.xerr.xmnd.msky130_fd_pr__nfet_05v0_nvt[id]
let ihold = @m.xdut.xana.xerr.xmhold.msky130_fd_pr__pfet_g5v0d10v5[id]
let ira = @m.xdut.xana.xerr.xmra.msky130_fd_pr__pfet_g5v0d10v5[id]
let irb = @m.xdut.xana.xerr.xmrb.msky130_fd_pr__pfet_g5v0d10v5[id]
wrdata wave.txt vout vac1 iac1 vac2 iac2 iload icsub idmp1 idmp2 sg vb vg vsa vsb inf ipu ind ihold ira irb
.include benches/control.inc
.endc
.end
