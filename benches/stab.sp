adamant-rail bench stab: small load steps at 0.05 and 2 mA (corner input)
* .ic VOUT 3.3 V; EN at 2.5 us. A small step at each load of the row: 0.05 -> 0.07 mA at 30 us,
* then a 5 us ramp to 2 mA at 150 us, 40 us of rest (a full load change settles in about 20 us),
* 2 -> 1.8 mA at 195 us; 100 ns edges; 250 us end. Each step's window runs to the next change of
* load (120 and 55 us): at 0.05 mA the loop's mode is about 100 us long and the fit needs at least
* a whole period of it. The wake-up's own transient at 0.05 mA is the same mode; the fit takes
* the record's constant, slow exponential and oscillating mode together.
* pm_deg (post): the phase margin of the second-order loop whose damping matches the oscillating
* mode fitted to the cycle-averaged output after each step, the worse of the two.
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
viset iset 0 pwl(0 0.05 30u 0.05 30.1u 0.07 150u 0.07 155u 2 195u 2 195.1u 1.8)
.ic v(vout)=3.3 v(vout_p)=3.3 v(vsns_p)=3.3
.tran 2n 250u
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
