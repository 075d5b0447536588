adamant-rail bench startlight: cold start from 0 V at the high input and 0.05 mA, EN high
* Bench start's timing at the high input and light load: the output reaches its target while the
* coil still charges it at the overdrive limit, and should VG then go to the well, the coil ends
* climb with both pass devices off. 0 us carrier on (10-90 % in 1 us); 2.5 us EN rises; 80 us end.
* t_us (post): from the carrier's start to the output's last entry into 3.3 V +- 1 %.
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
viset iset 0 0.05
.tran 2n 80u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
set wr_singlescale
set wr_vecnames
source run.ctl
wrdata wave.txt vout pg
.include benches/control.inc
.endc
.end
