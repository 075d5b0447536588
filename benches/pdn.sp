adamant-rail bench pdn: 50 us of power-down at 1 mA and 5.0 V, then EN rises
* .ic VOUT 3.3 V; EN at 2.5 us; 25 us EN falls (gate held at the well, bias and divider off);
* 75 us EN rises; 105 us end.
* Post: vout_us (EN rising to the output's last entry into 3.3 V +- 1 %), entry_us (to the
* window's low edge 2.97 V), pg_us (to PG high), pg_false_us (PG high outside the window).
* vmos_en_v: the largest stress in the first 2 us after EN rises.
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
ven  en 0 pwl(0 0 2.5u 0 2.505u {vdd} 25u {vdd} 25.005u 0 75u 0 75.005u {vdd})
viset iset 0 1
.ic v(vout)=3.3 v(vout_p)=3.3 v(vsns_p)=3.3
.tran 2n 105u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
set wr_singlescale
set wr_vecnames
source run.ctl
wrdata wave.txt vout pg
.include benches/control.inc
* largest stress in the first 2 us after EN rises
shell python3 $projroot/benches/post/stress.py expanded.lst stress_en.ctl --window vmos_en_v 7.5e-05 7.7e-05
source stress_en.ctl
.endc
.end
