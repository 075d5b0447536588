adamant-rail bench overload: the output pulled to 1 V and released (corner input, 1 mA)
* .ic VOUT 3.3 V; EN at 2.5 us; 30 us a 1 V source through a 1 ohm switch pulls VOUT down;
* 40 us released; 110 us end.
* t_us (post): from the release to the output's last entry into 3.3 V +- 1 % (no stuck state).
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
viset iset 0 1
vpull pull 0 1
vpc pc 0 pwl(0 0 30u 0 30.1u 1 40u 1 40.1u 0)
spull vout pull pc 0 swpull
.model swpull sw vt=0.5 vh=0.1 ron=1 roff=1g
.ic v(vout)=3.3 v(vout_p)=3.3 v(vsns_p)=3.3
.tran 2n 110u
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
.endc
.end
