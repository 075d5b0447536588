adamant-rail bench start: cold start from 0 V at 5.0 V and 1 mA, EN high
* 0 us carrier on (10-90 % in 1 us); 2.5 us EN rises (held low 2 clocks after VDD18); 80 us end.
* t_us (post): from the carrier's start to the output's last entry into 3.3 V +- 1 %.
* inrush_ma: peak coil current; vac_min_v: lowest coil end (R8, at least -0.3 V).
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
venv env 0 pwl(0 0 1.25u 5.0)
ven  en 0 pwl(0 0 2.5u 0 2.505u {vdd})
viset iset 0 1
.tran 2n 80u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
* trtol 3 (the XSPICE devices lower it to 1 for the whole circuit): this bench's rows agree
* with the default's at tt, ss_cold and ff_hot (doc/ci_time.md)
set xtrtol=3
set wr_singlescale
set wr_vecnames
source run.ctl
meas tran ipk1 max i(v.xsrc.vp1)
meas tran ipk2 min i(v.xsrc.vp1)
compose ipks values ipk1 ipk2
let inrush = vecmax(abs(ipks)) * 1e3
echo "inrush_ma = $&inrush"
wrdata wave.txt vout pg
.include benches/control.inc
.endc
.end
