adamant-rail bench dc: load staircase at 5.0 V and at 5.4 V
* .ic VOUT 3.3 V; EN at 2.5 us. 5.0 V: 2 mA to 30 us, 1 mA to 50 us, 0.05 mA to 75 us;
* 75-76.25 us the EMF rises to 5.4 V; 5.4 V: 0.05 mA to 100 us, 1 mA to 120 us, 2 mA to 145 us.
* Each level is read as the output's mean over its last 4 us (the carrier ripple averages out).
* err_pct      worst distance from 3.3 V over the six levels
* line_pct     2 mA: |V(5.0 V) - V(5.4 V)| / V(5.4 V)
* line_mv_per_v the largest |V(5.4 V) - V(5.0 V)| / 0.4 V of the three loads
* vg_margin_v  0.05 mA, 5.4 V: the highest gate the driver reaches (VB - 0.1 V) less the gate held
* eff_pct      (post) 5.0 V, 2 mA, over 67 carrier cycles ending at 30 us: load power plus the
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
venv env 0 pwl(0 5.0 75u 5.0 76.25u 5.4)
ven  en 0 pwl(0 0 2.5u 0 2.505u {vdd})
viset iset 0 pwl(0 2 30u 2 30.1u 1 50u 1 50.1u 0.05 100u 0.05 100.1u 1 120u 1 120.1u 2)
.ic v(vout)=3.3
.tran 2n 145u
.control
set projroot = "$ROOT"
set wr_singlescale
set wr_vecnames
run
meas tran va2 avg v(vout) from=26u to=30u
meas tran va1 avg v(vout) from=46u to=50u
meas tran va0 avg v(vout) from=71u to=75u
meas tran vb0 avg v(vout) from=96u to=100u
meas tran vb1 avg v(vout) from=116u to=120u
meas tran vb2 avg v(vout) from=141u to=145u
compose vlev values va2 va1 va0 vb0 vb1 vb2
let err = vecmax(abs(vlev - 3.3)) / 3.3 * 100
echo "err_pct = $&err"
let line = abs(va2 - vb2) / vb2 * 100
echo "line_pct = $&line"
compose dline values vb2-va2 vb1-va1 vb0-va0
let linemv = vecmax(abs(dline)) / 0.4 * 1000
echo "line_mv_per_v = $&linemv"
meas tran vgm avg v(xdut.xana.vg) from=96u to=100u
meas tran vbm avg v(xdut.xana.vb) from=96u to=100u
let margin = vbm - 0.1 - vgm
echo "vg_margin_v = $&margin"
let vac1 = v(ac1)
let vac2 = v(ac2)
let iac1 = i(v.xsrc.vp1)
let iac2 = i(v.xsrc.vp2)
let iload = v(iset) * 1e-3 * tanh(v(vout) / 0.2)
wrdata wave.txt vout vac1 iac1 vac2 iac2 iload
.include benches/control.inc
.endc
.end
