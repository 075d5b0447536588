adamant-rail bench main: cold start at the corner's input and 1 mA, a 10 us carrier gap, a new burst
* The whole macro (every analog block as transistors, the sequencer in Icarus) from 0 V.
* 0 us carrier on (10-90 % in 1 us); 2.5 us EN rises (held low 2 clocks after VDD18);
* 80 us carrier off; 91.25 us carrier back; 130 us end.
* reg_err_pct: the worst of the output's distance from 3.3 V over 65-80 us and 115-130 us.
* pg_false_us (post): time PG is high while VOUT is outside the window 2.97 to 3.465 V.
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
venv env 0 pwl(0 0 1.25u {vin} 80u {vin} 81.25u 0 91.25u 0 92.5u {vin})
ven  en 0 pwl(0 0 2.5u 0 2.505u {vdd})
viset iset 0 1
.tran 2n 130u
.control
set projroot = "$ROOT"
.include benches/prerun.inc
set wr_singlescale
set wr_vecnames
* trtol 3 (the XSPICE devices lower it to 1 for the whole circuit): this bench's rows agree
* with the default's at tt, ss_cold and ff_hot; 7 moved its stress row (doc/ci_time.md)
set xtrtol=3
source run.ctl
meas tran vhi1 max v(vout) from=65u to=80u
meas tran vlo1 min v(vout) from=65u to=80u
meas tran vhi2 max v(vout) from=115u to=130u
meas tran vlo2 min v(vout) from=115u to=130u
compose vext values vhi1 vlo1 vhi2 vlo2
let reg_err = vecmax(abs(vext - 3.3)) / 3.3 * 100
echo "reg_err_pct = $&reg_err"
meas tran ipk1 max i(v.xsrc.vp1)
meas tran ipk2 min i(v.xsrc.vp1)
compose ipks values ipk1 ipk2
let inrush = vecmax(abs(ipks)) * 1e3
echo "inrush_ma = $&inrush"
wrdata wave.txt vout pg
.include benches/control.inc
.endc
.end
