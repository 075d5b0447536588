adamant-rail bench step: load steps 0.05 -> 2 -> 0.05 mA with 100 ns edges (corner input)
* .ic VOUT 3.3 V; EN at 2.5 us; 60 us step up, after the wake-up at 0.05 mA;
* 130 us step down; 260 us end. Each load is held until the output has settled, so that the
* final value is the settled level: 70 us at 2 mA, 130 us at 0.05 mA, where the light-load loop's
* mode is about 100 us long. Held 40 us, the final value still moved by a few mV at ss_cold.
* Post: settle_us (to within 0.2 % of the mean of the last 8 us before the next step),
* overshoot_pct (largest swing past the final value, in the band or not, over the first
* deviation), overshoots (later lobes outside 0.2 %), the worse of the two steps.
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
viset iset 0 pwl(0 0.05 60u 0.05 60.1u 2 130u 2 130.1u 0.05)
.ic v(vout)=3.3 v(vout_p)=3.3 v(vsns_p)=3.3
.tran 2n 260u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
* trtol 3 (the XSPICE devices lower it to 1 for the whole circuit): this bench's rows keep the
* verdicts and figures of the last whole run at the default, every corner and input (doc/ci_time.md)
set xtrtol=3
set wr_singlescale
set wr_vecnames
source run.ctl
wrdata wave.txt vout iset
.include benches/control.inc
.endc
.end
