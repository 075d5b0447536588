adamant-rail bench iq: current drawn from the output beyond the load, in regulation (corner input)
* .ic VOUT 3.3 V; EN at 2.5 us; 0.05 mA to 40 us, then 2 mA to 70 us.
* iout_ua: the larger of the VSNS current's means over 34-40 us (0.05 mA) and 64-70 us (2 mA).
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
.ic v(vout)=3.3
.tran 2n 70u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
source run.ctl
meas tran isns_lo avg i(vsns) from=34u to=40u
meas tran isns_hi avg i(vsns) from=64u to=70u
compose isns values isns_lo isns_hi
let iout = vecmax(isns) * 1e6
echo "iout_ua = $&iout"
.include benches/control.inc
.endc
.end
