adamant-rail bench pdnlong: wake-up after a long power-down (5.0 V, 1 mA)
* 400 us of power-down at 1 mA leaves the output near 0 V with the carrier on and the gate held at
* the well. The run starts in that state (.ic: VOUT 0.1 V), holds power-down 20 us more, and EN
* rises at 20 us; 90 us end.
* t_us (post): from EN rising to the output's last entry into 3.3 V +- 1 % (no stuck state).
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
ven  en 0 pwl(0 0 20u 0 20.005u {vdd})
viset iset 0 1
.ic v(vout)=0.1 v(vout_p)=0.1 v(vsns_p)=0.1
.tran 2n 90u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
* trtol 3 (the XSPICE devices lower it to 1 for the whole circuit): this bench's rows agree
* with the default's at tt, ss_cold and ff_hot (doc/ci_time.md)
set xtrtol=3
set wr_singlescale
set wr_vecnames
source run.ctl
wrdata wave.txt vout pg
.include benches/control.inc
* largest stress in the first 2 us after EN rises
shell python3 $projroot/benches/post/stress.py expanded.lst stress_en.ctl --window vmos_en_v 2e-05 2.2e-05
source stress_en.ctl
.endc
.end
