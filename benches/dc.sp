adamant-rail bench dc: load staircase at 5.0 V and at 5.4 V
* .ic VOUT 3.3 V; EN at 2.5 us. 5.0 V: 2 mA to 35 us (the wake-up settles), 1 mA to 50 us,
* 0.05 mA to 65 us; 65-66.25 us the EMF rises to 5.4 V; 5.4 V: 0.05 mA to 80 us, 1 mA to 95 us,
* 2 mA to 110 us.
* Each level is read as the output's mean over its last 4 us (the carrier ripple averages out).
* err_pct      worst distance from 3.3 V over the six levels
* line_pct     2 mA: |V(5.0 V) - V(5.4 V)| / V(5.4 V)
* line_mv_per_v the largest |V(5.4 V) - V(5.0 V)| / 0.4 V of the three loads
* vg_margin_v  0.05 mA, 5.4 V: the highest gate the driver reaches (VB - 0.1 V) less the gate held
* isub_ua      5.0 V, 2 mA (30-35 us): mean substrate current, the collectors of the five
*              parasitic PNPs (pass devices and active well switches, R10); isub_pct the same as a share of the load current
* irev_ua      5.0 V, 2 mA and 5.4 V, 0.05 mA: the mean current of MP1 and of MP2 from VOUT back
*              into their coil end, the larger (R3). The kit PMOS's @m[id] is positive when
*              current leaves the drain (forward, coil end to VOUT), so reverse is id < 0.
* inat_rev_na  5.4 V, 0.05 mA: the mean reverse current (well to coil end) of the two natives (R9)
* ovs_duty     the share of each level's last 4 us with the unload shunt's gate over 1 V (R5)
* eff_pct      (post) 5.0 V, 2 mA, over 67 carrier cycles ending at 35 us: load power plus the
*              output capacitor's energy change, over the power into both coil terminals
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
viset iset 0 pwl(0 2 35u 2 35.1u 1 50u 1 50.1u 0.05 80u 0.05 80.1u 1 95u 1 95.1u 2)
.ic v(vout)=3.3
.tran 2n 110u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
save v(xdut.xana.xerr.sg)
save @m.xdut.xana.xcore.xmw1.msky130_fd_pr__nfet_05v0_nvt[id]
save @m.xdut.xana.xcore.xmw2.msky130_fd_pr__nfet_05v0_nvt[id]
set wr_singlescale
set wr_vecnames
source run.ctl
meas tran va2 avg v(vout) from=31u to=35u
meas tran va1 avg v(vout) from=46u to=50u
meas tran va0 avg v(vout) from=61u to=65u
meas tran vb0 avg v(vout) from=76u to=80u
meas tran vb1 avg v(vout) from=91u to=95u
meas tran vb2 avg v(vout) from=106u to=110u
compose vlev values va2 va1 va0 vb0 vb1 vb2
let err = vecmax(abs(vlev - 3.3)) / 3.3 * 100
echo "err_pct = $&err"
let line = abs(va2 - vb2) / vb2 * 100
echo "line_pct = $&line"
compose dline values vb2-va2 vb1-va1 vb0-va0
let linemv = vecmax(abs(dline)) / 0.4 * 1000
echo "line_mv_per_v = $&linemv"
meas tran vgm avg v(xdut.xana.vg) from=76u to=80u
meas tran vbm avg v(xdut.xana.vb) from=76u to=80u
let margin = vbm - 0.1 - vgm
echo "vg_margin_v = $&margin"
let isub = -(@q.xdut.xana.xqac1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqac2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqout.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqaw1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqaw2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic])
meas tran isub_a avg isub from=30.059u to=35u
let isub_ua = isub_a * 1e6
let isub_pct = isub_a / 2e-3 * 100
echo "isub_ua = $&isub_ua"
echo "isub_pct = $&isub_pct"
let rev1 = (@m.xdut.xana.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] lt 0) * (-@m.xdut.xana.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id])
let rev2 = (@m.xdut.xana.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] lt 0) * (-@m.xdut.xana.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran irev1_hi avg rev1 from=30.059u to=35u
meas tran irev2_hi avg rev2 from=30.059u to=35u
meas tran irev1_lo avg rev1 from=76u to=80u
meas tran irev2_lo avg rev2 from=76u to=80u
compose irevs values irev1_hi irev2_hi irev1_lo irev2_lo
let irev = vecmax(irevs) * 1e6
echo "irev_ua = $&irev"
let nrev = (@m.xdut.xana.xcore.xmw1.msky130_fd_pr__nfet_05v0_nvt[id] lt 0) * (-@m.xdut.xana.xcore.xmw1.msky130_fd_pr__nfet_05v0_nvt[id]) + (@m.xdut.xana.xcore.xmw2.msky130_fd_pr__nfet_05v0_nvt[id] lt 0) * (-@m.xdut.xana.xcore.xmw2.msky130_fd_pr__nfet_05v0_nvt[id])
meas tran inat_rev avg nrev from=76u to=80u
let inat_rev_na = inat_rev * 1e9
echo "inat_rev_na = $&inat_rev_na"
let sgon = v(xdut.xana.xerr.sg) gt 1.0
meas tran ovs2 avg sgon from=31u to=35u
meas tran ovs1 avg sgon from=46u to=50u
meas tran ovs0 avg sgon from=61u to=65u
meas tran ovs3 avg sgon from=76u to=80u
meas tran ovs4 avg sgon from=91u to=95u
meas tran ovs5 avg sgon from=106u to=110u
compose ovss values ovs2 ovs1 ovs0 ovs3 ovs4 ovs5
let ovs_duty = vecmax(ovss)
echo "ovs_duty = $&ovs_duty"
let vac1 = v(ac1)
let vac2 = v(ac2)
let iac1 = i(v.xsrc.vp1)
let iac2 = i(v.xsrc.vp2)
let iload = v(iset) * 1e-3 * tanh(v(vout) / 0.2)
wrdata wave.txt vout vac1 iac1 vac2 iac2 iload
.include benches/control.inc
.endc
.end
