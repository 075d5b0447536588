adamant-rail bench ipd: power-down current drawn from the output (carrier off, EN low)
* VOUT and VSNS held at 3.3 V by one source (vhold); the coil's EMF is 0; EN low throughout.
* Runs 300 us so that the coil ends settle; iout_ua is vhold's mean current over 280-300 us.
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
venv env 0 0
ven  en 0 0
viset iset 0 0
vhold vout 0 3.3
.ic v(ac1)=0 v(ac2)=0
.tran 5n 300u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
save i(vhold)
* trtol back to 7 (the XSPICE devices lower it to 1 for the whole circuit): this bench's rows
* agree with the default's at tt, ss_cold and ff_hot (doc/ci_time.md)
set xtrtol=7
source run.ctl
meas tran ihold avg i(vhold) from=280u to=300u
let iout = -ihold * 1e6
echo "iout_ua = $&iout"
meas tran vac1_end avg v(ac1) from=280u to=300u
meas tran vac2_end avg v(ac2) from=280u to=300u
.include benches/control.inc
.endc
.end
