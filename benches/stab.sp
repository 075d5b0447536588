adamant-rail bench stab: small load steps at 0.05, 0.3, 1 and 2 mA (corner input)
* .ic VOUT 3.3 V; EN at 2.5 us. At each load a small step (0.05 -> 0.07 mA at 25 us,
* 0.3 -> 0.35 at 70 us, 1 -> 1.1 at 115 us, 2 -> 1.8 at 160 us, 100 ns edges); between them
* the load moves slowly (5 us ramps) to the next level; 180 us end.
* pm_deg (post): the phase margin of the second-order loop whose ringing (ratio of the first two
* opposite peaks of the cycle-averaged output, 20 us after each step) matches, the worst of the four.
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
viset iset 0 pwl(0 0.05 25u 0.05 25.1u 0.07 45u 0.07 50u 0.3 70u 0.3 70.1u 0.35
+ 90u 0.35 95u 1 115u 1 115.1u 1.1 135u 1.1 140u 2 160u 2 160.1u 1.8)
.ic v(vout)=3.3 v(vout_p)=3.3 v(vsns_p)=3.3
.tran 2n 180u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
set wr_singlescale
set wr_vecnames
source run.ctl
wrdata wave.txt vout iset
.include benches/control.inc
.endc
.end
