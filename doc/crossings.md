# Crossings

The locked corners pair slow transistors with the cold end, the low supply and the slow passives,
and fast transistors with the hot end, the high supply and the fast passives. The specification's
ranges allow other pairings too. Before you count the corners as closed, you run each block's
shortest bench once at four crossings of those ranges. They are corners of two configurations
that are kept out of CI (`signoff/crossings/rail.toml` and `signoff/crossings/core.toml`, which
include `signoff/rail.toml` and `signoff/core.toml` and add only these corners), and `make
crossings` runs them and writes this document (`benches/post/crossings.py`). Everything but the
notes between the markers is generated, so edit the script, not the tables.

| crossing | transistors | temperature | VDD18 | input (vin) | resistors and capacitors |
|---|---|---|---|---|---|
| slow_cold_high | ss | -40 C | 1.98 V | 5.4 V | high |
| fast_hot_low | ff | 125 C | 1.62 V | 5.0 V | low |
| fast_rc_high | ff | 125 C | 1.98 V | 5.4 V | high |
| slow_rc_low | ss | -40 C | 1.62 V | 5.0 V | low |

`make -j2 crossings` runs two at a time, one folder a run under `build/crossings/` with the
console output beside it (`BENCH-CORNER.log`). `signoff sim` exits 1 when a row is missed. The
target records that code and goes on, and this document judges each run from what it printed. A
run that crashed or printed no figures is reported as such, never as met.

## Benches

| block | bench | run length | why it is the shortest bench for the block |
|---|---|---|---|
| core (pass devices, clamps, well rectifier, field limiter) | core_knee | a 10 us hold, then 5 or 20 us segments until the knee settles (90 to 120 us here) | The core alone, in power-down, with the limiter's knee searched in segments. It simulates more carrier than start, but without the rest of the macro it takes about half of start's time (210 s against 440 s at slow_cold_high, one thread). It holds the one row that signoff/core.toml judges on the drawn core, and the limiter is the part of the core that no whole-macro bench isolates. |
| bias | biasup | 30 us | The bias cell alone, started from a VSNS ramp and again from BIAS_EN, against 20 unit loads on each line. Nothing shorter starts the cell. |
| erramp, divider, pgcomp, lshift, sequencer | start | 80 us | The cold start from 0 V at 5.0 V and 1 mA: HOLD (through lshift) holds the gate at the well while EN is low, then the start-up sink and the error amplifier bring the output up through the divider, pgcomp crosses the PG window from below and the sequencer raises PG. Bench iq is 10 us shorter but starts with the output charged, so neither the start-up path nor the window's lower edge acts in it, and its current row is judged at typical only. |

Note that not every corner setting reaches every bench. core_knee has no logic supply and its
EMF is stepped by the search, so only the transistors, the temperature and the passives act in it
(its slow_cold_high and fast_hot_low runs repeat the core at ss_cold and ff_hot). biasup uses
VDD18 only as BIAS_EN's high level. start runs its carrier at 5.0 V whatever the corner's vin, as
its row (the cold start at 5.0 V) asks, so the crossings' 5.4 V input acts in none of these three
benches. The whole-macro benches that take the corner's input (main, iq, step, stab, overload)
are longer and are not run here.

The core is simulated from its extraction (capacitance only) wherever it is present. In start it
is the copy that `signoff/rail.toml`'s core cell names (`build/extracted/core_sim.spice`, with the
pass junctions carried by the parasitic PNPs), and in core_knee the extraction that
`signoff/core.toml` makes of the drawn core. Every other block is simulated from its schematic
with estimated wire loads. Each run is one sample with no mismatch.

## Results

The runs were made at commit cf660be (a + marks uncommitted changes to ip/, layout/, benches/ or signoff/). Each figure is in its row's unit, and **MISSED** marks one outside its limit.

### core_knee

Configuration `signoff/crossings/core.toml`.

| row | limit | slow_cold_high | fast_hot_low | fast_rc_high | slow_rc_low |
|---|---|---|---|---|---|
| knee | 5.2 to 5.3 V | 5.259 | 5.266 | 5.25 | 5.287 |

| run | state | exit code | simulated | commit |
|---|---|---|---|---|
| core_knee-slow_cold_high | every row met | 0 | 14 segments | cf660be |
| core_knee-fast_hot_low | every row met | 0 | 11 segments | cf660be |
| core_knee-fast_rc_high | every row met | 0 | 11 segments | cf660be |
| core_knee-slow_rc_low | every row met | 0 | 13 segments | cf660be |

### biasup

Configuration `signoff/crossings/rail.toml`.

| row | limit | slow_cold_high | fast_hot_low | fast_rc_high | slow_rc_low |
|---|---|---|---|---|---|
| bias_start | at most 2 us | 1.192 | 0.8625 | 1.093 | 1.123 |
| stress_biasup | at most 5.5 V | 3.822 | 3.707 | 3.856 | 3.667 |

| run | state | exit code | simulated | commit |
|---|---|---|---|---|
| biasup-slow_cold_high | every row met | 0 | 30 us | cf660be |
| biasup-fast_hot_low | every row met | 0 | 30 us | cf660be |
| biasup-fast_rc_high | every row met | 0 | 30 us | cf660be |
| biasup-slow_rc_low | every row met | 0 | 30 us | cf660be |

### start

Configuration `signoff/crossings/rail.toml`.

| row | limit | slow_cold_high | fast_hot_low | fast_rc_high | slow_rc_low |
|---|---|---|---|---|---|
| cold_start | at most 60 us | 37.63 | 48.52 | 48.68 | 49.36 |
| stress_start | at most 5.5 V | 4.929 | 4.42 | 4.363 | 4.883 |
| coil_floor_start | at least -0.3 V | -0.3242 **MISSED** | -0.2428 | -0.2536 | -0.3086 **MISSED** |
| inrush | at most 30 mA | 34.47 **MISSED** | 27.16 | 27.58 | 33.13 **MISSED** |
| pg_false_start | at most 0 us | 0 | 0 | 0 | 0 |

| run | state | exit code | simulated | commit |
|---|---|---|---|---|
| start-slow_cold_high | 2 rows missed | 1 | 80 us | cf660be |
| start-fast_hot_low | every row met | 0 | 80 us | cf660be |
| start-fast_rc_high | every row met | 0 | 80 us | cf660be |
| start-slow_rc_low | 2 rows missed | 1 | 80 us | cf660be |

## Misses and stops

- start at slow_cold_high, row coil_floor_start: -0.3242 V (limit at least -0.3 V). The row: lowest coil end during a cold start (R8: no substrate injection).
- start at slow_rc_low, row coil_floor_start: -0.3086 V (limit at least -0.3 V). The row: lowest coil end during a cold start (R8: no substrate injection).
- start at slow_cold_high, row inrush: 34.47 mA (limit at most 30 mA). The row: peak coil current at cold start (R8).
- start at slow_rc_low, row inrush: 33.13 mA (limit at most 30 mA). The row: peak coil current at cold start (R8).

## Notes

<!-- notes -->
**Knee.** The core's knee stays inside 5.2 to 5.3 V at all four crossings. slow_cold_high and
fast_hot_low reproduce the extracted knee at ss_cold and ff_hot (5.259 and 5.266 V, as in
doc/failures.md item 61), which shows that the deck does not see the supply or the input.
slow_rc_low, slow transistors with fast passives, is the closest to its limit (5.287 V, 13 mV under
5.3 V). At slow_cold_high the search used all 14 segments and read the knee from a last current of
12.6 uA.

**Cold start at the slow crossings.** Bench start misses two rows at slow_cold_high and slow_rc_low,
the same two that it misses at ss_cold (signoff/pending): the coil floor (-0.324 and -0.309 V,
limit -0.3 V) and the inrush (34.5 and 33.1 mA, limit 30 mA). slow_cold_high gives the ss_cold
figures within 0.1 mA and 1 mV, so VDD18 does not move them, and the fast passives of slow_rc_low ease
both a little. A copy of the slow_cold_high deck that also writes the coil current, LG and the
limiter and clamp currents (plain ngspice, extracted core, first 6 us) shows where both come from.

- The floor is under -0.3 V only from 1.70 to 2.73 us, over the last microsecond of the
  power-down interval and just after EN rises (2.5 us), not in the first carrier cycles (-0.19 V
  at most in the first 0.5 us). Over that interval the field limiter is fully on. LG sits at 1.9
  to 2.4 V, and from 2.25 to 2.5 us the limiter NMOS carry 20.8 mA peak and take 43.5 mW of the
  46.9 mW that the coil delivers, while the coil's differential peak (about 5.2 V) is under the
  settled knee. That current returns through the clamp on the low end, which drops 0.32 V. A
  copy of the slow_rc_low deck (coil ends, VG and VB only) puts its floor in the same interval
  (1.92 to 2.59 us).
- The inrush peak (34.5 mA at 3.52 us, 1 us after EN) is the pass device charging the output
  (about 24 mA) plus about 10 mA still in the limiter. LG falls only slowly after EN (1.8 V at
  3.5 us, 1.2 V at 6 us).

The likely cause is the limiter's own start-up. Its comparator settles in tens of microseconds
(see the comment of benches/core_knee.sp), and while VB rises from 0 its output stage drives LG up
with VB. OA was not written, so the output stage's state is inferred. Mending the circuit is left
open (doc/failures.md item 63).

**Cold-start time.** Every crossing meets the 60 us row, but slow_rc_low takes 49.4 us against
37.6 us at slow_cold_high. Fast passives with slow transistors cost 12 us of the margin.

**Not run here.** The crossings' 5.4 V input acts only in the whole-macro benches that take the
corner's input (main, iq, step, stab, overload), and none of them was run at a crossing. No
mismatch samples were run.
<!-- end of notes -->
