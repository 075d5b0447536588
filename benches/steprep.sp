adamant-rail bench steprep: a second up-step 60 us after the way back (corner input)
* .ic VOUT 3.3 V; EN at 2.5 us; 0.05 -> 2 mA at 60 us, back to 0.05 mA at 130 us, and 0.05 -> 2 mA
* again at 190 us, held to 260 us. After the way back the light-load loop carries ZC on a swing of
* about 100 us, near its top 60 us after the step, and the integrator's travel after an up-step
* grows with the level it starts from. Post: bench step's figures for the step at 190 us alone.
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
viset iset 0 pwl(0 0.05 60u 0.05 60.1u 2 130u 2 130.1u 0.05 190u 0.05 190.1u 2)
.ic v(vout)=3.3 v(vout_p)=3.3 v(vsns_p)=3.3
.tran 2n 260u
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
