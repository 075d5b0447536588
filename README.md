# adamant-rail

A SKY130 hard macro that turns a floating, series-tuned 13.56 MHz pickup coil into a regulated
3.3 V rail at up to 2 mA, for battery-free sensor tags on rotating or sealed machinery, where the
reader's field comes in bursts. There is no comparator in the power path: one 5 V PMOS per coil
end both rectifies and regulates (the rectifier-regulator of E. K. F. Lee, "A Voltage Doubling
Passive Rectifier/Regulator Circuit for Biomedical Implants", sections 2 and 3), a cross-coupled
5 V NMOS pair returns the other coil end to ground, and an overdrive-detect PMOS keeps the shared
gate from falling to where a pass device would conduct backwards.

## Block diagram

```
 coil+EMF ─ AC1 ─┬─ MP1 ─┐                 VSNS ─ divider ─ FB, PGL, PGH taps
 (floating)      │       ├─ VOUT ── 100 nF     │
            AC2 ─┼─ MP2 ─┘   │                 bias ─ erramp: folded cascode (PI comp) ─ unload branch ─ shunt VOUT→GND
                 │  clamp    MPD senses VG<VOUT-|Vtp| ─┘   └─ class-AB gate driver: native follower + PMOS from VB (pull-up, hold),
                 │  MN1/MN2                                    NMOS sink (limited by MPD), start-up sink from VB ─── VG (shared gate)
                 │  native pre-clamp pair (cold start)
                 │  field limiter: NMOS per coil end to GND, knee from VREF
                 └─ well rectifier: natives + active PMOS well switches ─ VB: n-wells, gate-driver top, lshift
 sequencer (1.8 V, RTL) ─ HOLD ─ lshift ─ VB domain;  BIAS_EN, DIV_EN gate NMOS switches;  pgcomp WIN ─ sequencer ─ PG
```

The core (everything left of MPD: pass devices, clamp pair, pre-clamp pair, well rectifier and
switches, field limiter) is drawn (layout/core.tcl) and simulated extracted; every other block is
simulated from its schematic.

## Ports

| port | what you connect |
|---|---|
| AC1, AC2 | the two ends of the series-tuned pickup coil, floating; each end swings 0 to 5.4 V, the low one clamped near GND |
| VOUT | the pass devices' drains: put the 100 nF output capacitor (0.1 ohm ESR or less) and the load here |
| VSNS | Kelvin sense of the output: tie it to VOUT at the capacitor; the control blocks draw from it |
| VREF | a 1.2 V reference (gates only, no current) |
| VDD18 | the 1.8 V logic supply |
| CLK | a 1 MHz clock for the sequencer |
| EN | low = power-down and sequencer reset; hold it low for 2 clocks after VDD18 rises |
| PG | power-good (1.8 V logic): high after 16 clocks in a row with the output in 2.97 to 3.465 V, low after 2 clocks out of it, so PG stays high for a few clock periods after the output leaves the window |
| GND | ground and substrate |

## Results

The table is the CI run's `spec/table.md`: `bash .ci/run` on a clean clone of commit b1ec0c7
(2026-12-23), `signoff run signoff/rail.toml` over the corners tt (5.2 V, 27 C), ss_cold (5.0 V,
-40 C) and ff_hot (5.4 V, 125 C) and 10 fixed-seed mismatch samples (row regulation_mismatch),
ngspice 45 with the kit's models. In every whole-macro bench **the core is its capacitance
extraction** (build/extracted/core_sim.spice, from the drawn layout/core.tcl) and every other block
is its schematic with estimated wire loads; signoff's status column says "on the schematic"
because not every block is extracted. The same run's `signoff run signoff/core.toml` passed (DRC,
LVS, extraction, and the core's own row knee: 5.2 to 5.3 V at every corner). Bench step holds each
load until the output has settled (doc/failures.md item 70) and also runs at 5.4 V at ss_cold (the
rows ending in "5.4 V"). Two benches came later and are not in the table. Bench step at ff_hot and
5.0 V read an overshoot of 66.7 % with that run's circuit; with the overdrive limit on XL
(doc/failures.md item 72) its up-step settles in 8.3 us with no later lobe (a 100 us scratch copy
of the bench, `signoff sim`). Bench steprep, a second up-step 60 us after the way back at ss_cold
and 5.4 V, settles in 20.05 us with both circuits, which misses the 20 us limit (item 73). Still missed: step overshoot at ss_cold, the stress in power-down (benches
pdn and pdnhi), the repeated up-step of bench steprep, and the rows of the model, the sequencer's
benches and the flow, which are not built yet. Each stands in `signoff/pending` with its cause.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro regulates through a cold start and a carrier burst, 1 mA, typical | at most 2 | 0.12651 | % | tt | 0.12651 | 0.12651 | met on the schematic |
| whole macro regulates through a cold start and a carrier burst, 1 mA, every corner | at most 2 | 0.85609 | % | ss_cold | 0.12651 | 0.85609 | met on the schematic |
| output within 2% of 3.3 V, 0.05 to 2 mA, 5.0 to 5.4 V, untrimmed | at most 2 | 0.49241 | % | ss_cold | 0.27804 | 0.49241 | met on the schematic |
| the same over fixed-seed mismatch samples | at most 2 | 0.68289 | % | tt sample 4 | 0.20278 | 0.68289 | met on the schematic |
| output at 5.0 V and 2 mA against its value at 5.4 V | at most 0.2 | 0.10319 | % | ss_cold | 0.07037 | 0.10319 | met on the schematic |
| line regulation over 5.0 to 5.4 V | at most 2 | 45.267 | mV/V | ss_cold | 13.165 | 45.267 | missed on the schematic (stretch) |
| load power over coil-terminal power, quiescent included, 5.0 V and 2 mA | at least 70 | 75.962 | % | ff_hot | 75.962 | 79.905 | met on the schematic |
| load steps 0.05 to 2 mA and back in 100 ns settle within 0.2% | at most 20 | 17.028 | us | ss_cold | 8.5103 | 17.028 | met on the schematic |
| overshoot as a share of the first deviation | at most 30 | 46.014 | % | ss_cold | 0 | 46.014 | missed on the schematic |
| overshoots after each load step | at most 1 | 1 |  | ss_cold | 0 | 1 | met on the schematic |
| cold start from 0 V to within 1%, 5.0 V, 1 mA, no stuck state | at most 60 | 46.847 | us | ff_hot | 35.573 | 46.847 | met on the schematic |
| output back within 1% after EN rises, 1 mA held through 50 us of power-down, 5.0 V | at most 25 | 16.464 | us | ss_cold | 12.62 | 16.464 | met on the schematic |
| power-good high after EN rises, same run | at most 25 | 22.006 | us | tt | 21.006 | 22.006 | met on the schematic |
| current drawn from the output beyond the load, typical | at most 120 | 88.966 | uA | tt | 88.966 | 88.966 | met on the schematic |
| power-down current drawn from the output at 125 C, divider and bias included | at most 2 | 0.60917 | uA | ff_hot temp=125 | 0.47254 | 0.60917 | met on the schematic |
| regulation loop phase margin at 0.05 mA and 2 mA | at least 45 | 46.258 | deg | tt | 46.258 | 59.896 | met on the schematic |
| self-biased current reference starts | at most 2 | 1.1975 | us | ss_cold | 0.8525 | 1.1975 | met on the schematic |
| model efficiency against the transistors at 5.0 V and 2 mA | at most 3 |  | points |  |  |  | not measured |
| model replay of a 2 ms AM, duty-cycled carrier record: output error while the carrier is on | at most 2 |  | % |  |  |  | not measured |
| self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown sequencer outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| routing violations of the sequencer in the stock flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| largest voltage between any two terminals of any MOS, bench main | at most 5.5 | 4.7595 | V | ff_hot | 4.4439 | 4.7595 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench dc | at most 5.5 | 5.1199 | V | tt | 4.7819 | 5.1199 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench step | at most 5.5 | 5.4405 | V | ss_cold | 4.9064 | 5.4405 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench start | at most 5.5 | 4.4472 | V | ss_cold | 4.2076 | 4.4472 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench pdn | at most 5.5 | 5.8868 | V | ss_cold | 5.2807 | 5.8868 | missed on the schematic |
| largest voltage between any two terminals of any MOS, bench iq | at most 5.5 | 5.2499 | V | tt | 5.2499 | 5.2499 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench ipd | at most 5.5 | 3.3905 | V | ss_cold temp=125 | 3.3776 | 3.3905 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench stab | at most 5.5 | 5.4405 | V | ss_cold | 4.7829 | 5.4405 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench biasup | at most 5.5 | 3.8547 | V | ff_hot | 3.6672 | 3.8547 | met on the schematic |
| wake-up after a long power-down (output near 0 V, carrier on): back within 1%, no stuck state | at most 60 | 39.873 | us | ff_hot | 30.876 | 39.873 | met on the schematic |
| EN 20 us after the carrier: output within 1%, no stuck state | at most 60 | 40.306 | us | ff_hot | 31.318 | 40.306 | met on the schematic |
| output pulled to 1 V and released: back within 1%, no stuck state | at most 60 | 25.846 | us | ss_cold | 24.915 | 25.846 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench pdnlong | at most 5.5 | 5.2111 | V | ss_cold | 4.4416 | 5.2111 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench startlate | at most 5.5 | 5.2036 | V | ss_cold | 4.436 | 5.2036 | met on the schematic |
| largest voltage between any two terminals of any MOS, power-down at 5.4 V (bench pdnhi, R12, R22) | at most 5.5 | 6.2233 | V | ss_cold | 5.4486 | 6.2233 | missed on the schematic |
| power-down current at 125 C with one coil end starting at 3.3 V: no DC path through a well switch and a pre-clamp native (R19) | at most 2 | 0.60936 | uA | ff_hot temp=125 | 0.47285 | 0.60936 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench ipdhot | at most 5.5 | 3.3087 | V | ff_hot temp=125 | 3.307 | 3.3087 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench overload | at most 5.5 | 4.964 | V | ss_cold | 4.7348 | 4.964 | met on the schematic |
| lowest coil end during a cold start (R8: no substrate injection) | at least -0.3 | -0.23441 | V | ss_cold | -0.23441 | -0.2026 | met on the schematic |
| lowest coil end, bench main | at least -0.3 | -0.23161 | V | ss_cold | -0.23161 | -0.23047 | met on the schematic |
| lowest coil end, bench overload | at least -0.3 | -0.22102 | V | ff_hot | -0.22102 | -0.14882 | met on the schematic |
| peak coil current at cold start (R8) | at most 30 | 26.362 | mA | ff_hot | 25.054 | 26.362 | met on the schematic |
| time PG is high while VOUT is outside the window 2.97 to 3.465 V, bench main | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| time PG is high while VOUT is outside the window, bench start | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| time PG is high while VOUT is outside the window, bench pdn | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| substrate current (the parasitic PNPs' collectors) as a share of the 2 mA load at 5.0 V (R9, R10); the lower bound allows the collector-well junction's displacement current while VB drifts | at least -0.05, at most 1 | 0.00056629 | % | tt | 0.00056629 | 0.84259 | met on the schematic |
| mean reverse current of a pass device while its coil end is below VOUT (R3) | at most 10 | 8.7841 | uA | ff_hot | 0.030786 | 8.7841 | met on the schematic |
| share of steady-state time the unload shunt is on (R5) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| load steps 0.05 to 2 mA and back settle within 0.2%, 5.4 V | at most 20 | 18.263 | us | ss_cold vin=5.4 | 18.263 | 18.263 | met on the schematic |
| overshoot as a share of the first deviation, 5.4 V | at most 30 | 48.16 | % | ss_cold vin=5.4 | 48.16 | 48.16 | missed on the schematic |
| overshoots after each load step, 5.4 V | at most 1 | 1 |  | ss_cold vin=5.4 | 1 | 1 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench step, 5.4 V | at most 5.5 | 5.5978 | V | ss_cold vin=5.4 | 5.5978 | 5.5978 | missed on the schematic |

![bench main at typical](doc/main_tt.png)

How long each bench simulates at tt in the same run (`make test` prints every run's figures after
`signoff run`):

| bench | simulated us | time points (tt) |
|---|---|---|
| biasup | 30 | 6,038 |
| dc | 110 | 198,234 |
| iq | 70 | 65,826 |
| main | 130 | 133,325 |
| overload | 110 | 208,287 |
| pdn | 105 | 188,776 |
| pdnhi | 135 | 236,519 |
| pdnlong | 90 | 159,957 |
| stab | 250 | 426,290 |
| start | 80 | 146,374 |
| startlate | 90 | 159,827 |
| step | 260 | 432,963 |

The whole `.ci/run` took 84 minutes and 496 CPU-minutes on 8 cores (wall clock, `time bash .ci/run`
with an empty HOME, the machine to itself), against the 120 minutes that CI allows here and the 30
aimed at; bench step, which now holds each load until the output has settled and runs a fourth
time at 5.4 V at ss_cold, takes about 24 CPU-minutes a run, and the last of its runs alone held
the end of the run by about 14 minutes. Each whole-macro run takes 3 to 10 CPU-minutes, about twice
the time points that the same circuit takes without XSPICE bridges (doc/failures.md, item 29;
signoff/pending, ci-time). `set xtrtol=7` would take every carrier bench to about 0.4 of these
points, but it moves the stress rows of most benches by more than they can bear (up to 1.2 V at
tt; bench main's 4.93 to 5.52 V at ss_cold): only ipd and ipdhot take it, which saves little
(doc/ci_time.md, row by row). `set xtrtol=3` takes them to about 0.55 of their points and keeps
the rows of main at every corner and of iq: those two take it. Bench dc with 3 moved stress_dc
at ss_cold and line at ff_hot past what they need, so it keeps the default, as do the benches not
yet compared at ss_cold and ff_hot.

## Set-up on a fresh machine

The machine needs the tools of this workplace's chip kind: ngspice (with the Icarus bridge for
d_cosim), Icarus Verilog, the sky130A kit under `PDK_ROOT`, and **`signoff`**, the project's
sign-off command. `signoff` judges the design; only its last line **SIGNOFF PASS** is signed off
(SIGNOFF OPEN means that every failure is on the list in `signoff/pending`).

    make main        # the main job: the whole-circuit bench (cold start and a carrier burst) at typical
    make test        # the tests: pytest, then `signoff run` on each configuration in signoff/

Both install the Python packages they use (numpy, pytest) where they are missing; `.ci/run`
also installs any missing system package and then calls `make test`.

While designing: `make sim BENCH=dc CORNER=ss_cold` runs one bench at one corner
(`signoff sim signoff/rail.toml BENCH --corner CORNER --samples 0`).

Outside CI, `make -j2 crossings` runs each block's shortest bench (core_knee, biasup, start) at the
four crossings of the specification's ranges and writes doc/crossings.md.
`make step-mismatch JOBS=3` runs bench step over 10 fixed-seed mismatch samples at tt
(signoff/mismatch/rail.toml); doc/step_mismatch.md holds its figures.

## Layout of the repository

| folder | what |
|---|---|
| ip/ | one analog block a file (hand-written SPICE), and rail_analog.spice, which joins them with the estimated wire loads and the parasitic PNPs |
| rtl/ | the wake-up sequencer (SystemVerilog) and its d_cosim wrapper |
| benches/ | the ngspice decks, their shared includes (the macro with the sequencer, the coil source, the harness, the common control lines) and post/ (measurement scripts) |
| layout/ | core.tcl (the core cell drawn in Magic with the kit's generators; `make layout`), zero_pass_junctions.py (the simulated copy of its extraction; `make extracted`), plot_layout.py (doc/core_layout.png; `make layout-plot`) |
| signoff/ | rail.toml (kind models: every row of the specification, the whole-macro benches on the extracted core, the planted circuit fault), rail.limits.toml (copy of the locked rows), core.toml (kind analog: the drawn core's DRC, LVS, extraction, its own row knee and the planted layout fault), pending (every row not met or not built, with its figure and cause), crossings/ (the two configurations again with the four crossings as corners; not in CI), mismatch/ (rail.toml again with the step rows over 10 mismatch samples, for `make step-mismatch`; not in CI) |
| tests/ | pytest: the measurement scripts (known answers, both orders, garbled input), the stress figure, the device-current sign on a one-device deck, the parasitic PNPs, the simulated copy of the extracted core, the knee search, the crossings document; cases/ holds the test inputs the project writes, among them the planted faults (patches that signoff applies to a copy) |
| doc/ | datasheet.md (preliminary), design_review.rst (the review's findings and the test of each), failures.md (each design failure, its cause and fix; the open ones), loopgain.md (`make loopgain`), crossings.md (`make crossings`), ci_time.md (`set xtrtol=7` against the default trtol, row by row, and the time it saves), main_tt.png and its generator plot_main.py, core_layout.png (the drawn core, from layout/plot_layout.py) |
