adamant-rail bench pdnhi: 100 us of power-down at 1 mA and 5.4 V, then EN rises
* The field at the top of the input range with the coil unloaded: the limiter alone holds the coil
* ends. .ic VOUT 3.3 V; EN at 2.5 us; 25 us EN falls; 125 us EN rises; 135 us end. The 100 us of
* power-down let VB and VG settle (they creep by some tenths of a volt over 50 us).
* vmos_max_v over the whole run; vmos_pd_v over the last 25 us of power-down (settled);
* vmos_en_v the largest stress in the first 2 us after EN rises.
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
venv env 0 pwl(0 0 1.25u 5.4)
ven  en 0 pwl(0 0 2.5u 0 2.505u {vdd} 25u {vdd} 25.005u 0 125u 0 125.005u {vdd})
viset iset 0 1
.ic v(vout)=3.3 v(vout_p)=3.3 v(vsns_p)=3.3
.tran 2n 135u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
* trtol 3 (the XSPICE devices lower it to 1 for the whole circuit): this bench's rows agree
* with the default's at tt, ss_cold and ff_hot (doc/ci_time.md)
set xtrtol=3
source run.ctl
.include benches/control.inc
* largest stress over the settled power-down, and in the first 2 us after EN rises
shell python3 $projroot/benches/post/stress.py expanded.lst stress_pd.ctl --window vmos_pd_v 1e-04 1.25e-04
source stress_pd.ctl
shell python3 $projroot/benches/post/stress.py expanded.lst stress_en.ctl --window vmos_en_v 1.25e-04 1.27e-04
source stress_en.ctl
.endc
.end
