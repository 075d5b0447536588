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

The table is the CI run's `spec/table.md`: `bash .ci/run` on a clean clone of commit e734e0b
(2026-12-25), `signoff run signoff/rail.toml` over the corners tt (5.2 V, 27 C), ss_cold (5.0 V,
-40 C) and ff_hot (5.4 V, 125 C) and 10 fixed-seed mismatch samples (row regulation_mismatch),
ngspice 45 with the kit's models and its KLU solver. In every whole-macro bench **the core is its
capacitance extraction** (build/extracted/core_sim.spice, from the drawn layout/core.tcl) and every
other block is its schematic with estimated wire loads; signoff's status column says "on the
schematic" because not every block is extracted. The same run's `signoff run signoff/core.toml`
passed (DRC, LVS, extraction, and the core's own row knee: 5.2 to 5.3 V at every corner). Bench
step holds each load until the output has settled (doc/failures.md item 70) and also runs at 5.4 V
at ss_cold and at 5.0 V at ff_hot (the rows ending in "5.4 V" and "ff_hot at 5.0 V"), and its
overshoot counts every swing past the final value after the first deviation, inside the 0.2 % band
or not (item 76); bench steprep repeats the up-step 60 us after the way back at ss_cold and 5.4 V;
bench startlight makes a cold start at 5.4 V and 0.05 mA at every corner. Benches start, overload,
pdnlong, startlate, pdnhi, step and dc run with `set xtrtol=3`, main and iq as before, bench
startlight with the default, and bench dc holds its 5.4 V, 0.05 mA level 5 us longer than its
other levels (doc/ci_time.md, sections "The second comparison" and "The third comparison").
Still missed: step overshoot at ss_cold, the stress in power-down (benches pdn and pdnhi), the
repeated up-step of bench steprep, and the rows of the model, the sequencer's benches and the flow,
which are not built yet. Each stands in `signoff/pending` with its cause.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro regulates through a cold start and a carrier burst, 1 mA, typical | at most 2 | 0.082212 | % | tt | 0.082212 | 0.082212 | met on the schematic |
| whole macro regulates through a cold start and a carrier burst, 1 mA, every corner | at most 2 | 0.12706 | % | ss_cold | 0.034727 | 0.12706 | met on the schematic |
| output within 2% of 3.3 V, 0.05 to 2 mA, 5.0 to 5.4 V, untrimmed | at most 2 | 0.51937 | % | ss_cold | 0.28787 | 0.51937 | met on the schematic |
| the same over fixed-seed mismatch samples | at most 2 | 0.77992 | % | tt sample 4 | 0.14483 | 0.77992 | met on the schematic |
| output at 5.0 V and 2 mA against its value at 5.4 V | at most 0.2 | 0.11504 | % | ss_cold | 0.05018 | 0.11504 | met on the schematic |
| line regulation over 5.0 to 5.4 V | at most 2 | 47.68 | mV/V | ss_cold | 14.623 | 47.68 | missed on the schematic (stretch) |
| load power over coil-terminal power, quiescent included, 5.0 V and 2 mA | at least 70 | 75.633 | % | ff_hot | 75.633 | 79.546 | met on the schematic |
| load steps 0.05 to 2 mA and back in 100 ns settle within 0.2% | at most 20 | 17.047 | us | ss_cold | 8.5011 | 17.047 | met on the schematic |
| overshoot as a share of the first deviation | at most 30 | 45.712 | % | ss_cold | 11.188 | 45.712 | missed on the schematic |
| overshoots after each load step | at most 1 | 1 |  | ss_cold | 0 | 1 | met on the schematic |
| cold start from 0 V to within 1%, 5.0 V, 1 mA, no stuck state | at most 60 | 48.571 | us | ff_hot | 36.265 | 48.571 | met on the schematic |
| output back within 1% after EN rises, 1 mA held through 50 us of power-down, 5.0 V | at most 25 | 16.833 | us | ff_hot | 13.099 | 16.833 | met on the schematic |
| power-good high after EN rises, same run | at most 25 | 23.006 | us | ss_cold | 20.006 | 23.006 | met on the schematic |
| current drawn from the output beyond the load, typical | at most 120 | 88.962 | uA | tt | 88.962 | 88.962 | met on the schematic |
| power-down current drawn from the output at 125 C, divider and bias included | at most 2 | 0.60918 | uA | ff_hot temp=125 | 0.47255 | 0.60918 | met on the schematic |
| regulation loop phase margin at 0.05 mA and 2 mA | at least 45 | 46.17 | deg | tt | 46.17 | 60.557 | met on the schematic |
| self-biased current reference starts | at most 2 | 1.1975 | us | ss_cold | 0.8525 | 1.1975 | met on the schematic |
| model efficiency against the transistors at 5.0 V and 2 mA | at most 3 |  | points |  |  |  | not measured |
| model replay of a 2 ms AM, duty-cycled carrier record: output error while the carrier is on | at most 2 |  | % |  |  |  | not measured |
| self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown sequencer outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| routing violations of the sequencer in the stock flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| largest voltage between any two terminals of any MOS, bench main | at most 5.5 | 4.7882 | V | ff_hot | 4.208 | 4.7882 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench dc | at most 5.5 | 5.1759 | V | ss_cold | 4.8 | 5.1759 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench step | at most 5.5 | 5.2742 | V | ss_cold | 4.8887 | 5.2742 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench start | at most 5.5 | 4.2809 | V | tt | 4.1613 | 4.2809 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench pdn | at most 5.5 | 5.8853 | V | ss_cold | 5.2913 | 5.8853 | missed on the schematic |
| largest voltage between any two terminals of any MOS, bench iq | at most 5.5 | 5.2151 | V | tt | 5.2151 | 5.2151 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench ipd | at most 5.5 | 3.4871 | V | tt temp=125 | 3.3215 | 3.4871 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench stab | at most 5.5 | 5.3373 | V | ss_cold | 4.8581 | 5.3373 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench biasup | at most 5.5 | 3.8547 | V | ff_hot | 3.6672 | 3.8547 | met on the schematic |
| a 0.05 to 2 mA step 60 us after the way back settles within 0.2%, ss_cold at 5.4 V | at most 20 | 20.066 | us | ss_cold vin=5.4 | 20.066 | 20.066 | missed on the schematic |
| overshoot of that step as a share of its first deviation, ss_cold at 5.4 V | at most 30 | 0.037242 | % | ss_cold vin=5.4 | 0.037242 | 0.037242 | met on the schematic |
| overshoots after that step, ss_cold at 5.4 V | at most 1 | 0 |  | ss_cold vin=5.4 | 0 | 0 | met on the schematic |
| load steps 0.05 to 2 mA and back settle within 0.2%, 5.4 V | at most 20 | 18.374 | us | ss_cold vin=5.4 | 18.374 | 18.374 | met on the schematic |
| overshoot as a share of the first deviation, 5.4 V | at most 30 | 46.255 | % | ss_cold vin=5.4 | 46.255 | 46.255 | missed on the schematic |
| overshoots after each load step, 5.4 V | at most 1 | 1 |  | ss_cold vin=5.4 | 1 | 1 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench step, 5.4 V | at most 5.5 | 5.4876 | V | ss_cold vin=5.4 | 5.4876 | 5.4876 | met on the schematic |
| load steps 0.05 to 2 mA and back settle within 0.2%, ff_hot at 5.0 V | at most 20 | 8.3813 | us | ff_hot vin=5.0 | 8.3813 | 8.3813 | met on the schematic |
| overshoot as a share of the first deviation, ff_hot at 5.0 V | at most 30 | 28.53 | % | ff_hot vin=5.0 | 28.53 | 28.53 | met on the schematic |
| overshoots after each load step, ff_hot at 5.0 V | at most 1 | 0 |  | ff_hot vin=5.0 | 0 | 0 | met on the schematic |
| wake-up after a long power-down (output near 0 V, carrier on): back within 1%, no stuck state | at most 60 | 42.362 | us | ff_hot | 31.687 | 42.362 | met on the schematic |
| EN 20 us after the carrier: output within 1%, no stuck state | at most 60 | 42.703 | us | ff_hot | 32.12 | 42.703 | met on the schematic |
| output pulled to 1 V and released: back within 1%, no stuck state | at most 60 | 26.436 | us | ss_cold | 22.131 | 26.436 | met on the schematic |
| cold start from 0 V to within 1% at 5.4 V and 0.05 mA, no stuck state | at most 60 | 33.536 | us | ff_hot vin=5.4 | 28.392 | 33.536 | met on the schematic |
| largest voltage between any two terminals of any MOS, cold start at 5.4 V and 0.05 mA | at most 5.5 | 5.2388 | V | ss_cold vin=5.4 | 4.9199 | 5.2388 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench pdnlong | at most 5.5 | 5.4583 | V | tt | 4.9747 | 5.4583 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench startlate | at most 5.5 | 5.495 | V | tt | 4.9688 | 5.495 | met on the schematic |
| largest voltage between any two terminals of any MOS, power-down at 5.4 V (bench pdnhi, R12, R22) | at most 5.5 | 6.1739 | V | ss_cold | 5.4396 | 6.1739 | missed on the schematic |
| power-down current at 125 C with one coil end starting at 3.3 V: no DC path through a well switch and a pre-clamp native (R19) | at most 2 | 0.60904 | uA | ff_hot temp=125 | 0.47246 | 0.60904 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench ipdhot | at most 5.5 | 3.36 | V | ff_hot temp=125 | 3.307 | 3.36 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench overload | at most 5.5 | 4.9607 | V | ss_cold | 4.7844 | 4.9607 | met on the schematic |
| lowest coil end during a cold start (R8: no substrate injection) | at least -0.3 | -0.22998 | V | ss_cold | -0.22998 | -0.20097 | met on the schematic |
| lowest coil end, bench main | at least -0.3 | -0.22998 | V | ff_hot | -0.22998 | -0.22984 | met on the schematic |
| lowest coil end, bench overload | at least -0.3 | -0.21975 | V | ff_hot | -0.21975 | -0.14808 | met on the schematic |
| peak coil current at cold start (R8) | at most 30 | 26.25 | mA | ff_hot | 25.1 | 26.25 | met on the schematic |
| time PG is high while VOUT is outside the window 2.97 to 3.465 V, bench main | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| time PG is high while VOUT is outside the window, bench start | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| time PG is high while VOUT is outside the window, bench pdn | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| substrate current (the parasitic PNPs' collectors) as a share of the 2 mA load at 5.0 V (R9, R10); the lower bound allows the collector-well junction's displacement current while VB drifts | at least -0.05, at most 1 | 0.00051154 | % | tt | 0.00051154 | 0.85021 | met on the schematic |
| mean reverse current of a pass device while its coil end is below VOUT (R3) | at most 10 | 7.8994 | uA | ff_hot | 0.026503 | 7.8994 | met on the schematic |
| share of steady-state time the unload shunt is on (R5) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

![bench main at typical](doc/main_tt.png)

How long each bench simulates at tt in the same run (`make test` prints every run's figures after
`signoff run`):

| bench | simulated us | time points (tt) |
|---|---|---|
| biasup | 30 | 6,038 |
| dc | 115 | 113,303 |
| iq | 70 | 65,977 |
| main | 130 | 133,503 |
| overload | 110 | 117,999 |
| pdn | 105 | 190,156 |
| pdnhi | 135 | 123,914 |
| pdnlong | 90 | 88,053 |
| stab | 250 | 426,090 |
| start | 80 | 80,532 |
| startlate | 90 | 87,736 |
| startlight (tt, 5.4 V) | 80 | 135,612 |
| step | 260 | 237,762 |
| steprep (ss_cold, 5.4 V) | 260 | 474,441 |

The whole `.ci/run` took 4,192 s (70 minutes, wall clock) on 8 cores: `bash .ci/run` on a clean
clone of commit e734e0b with an empty HOME and nothing else on the machine, against the 7,200 s
that CI allows here and the 30 minutes aimed at. The run of commit 39b7e37, three bench runs fewer
(bench startlight), had taken 5,614 s here, and that of commit 14672cc 7,053 s, which CI stopped
at 7,200 s (doc/failures.md, item 75): the CPU time a time point takes on this machine has varied
from run to run (items 74 and 75). Every whole-macro deck takes ngspice's KLU solver (about 0.89
of Sparse's time), and the benches whose rows agree with the default at every corner take
`set xtrtol=3`, about 0.55 of the time points (doc/ci_time.md, sections "The second comparison"
and "The third comparison"); bench dc, the largest share, takes it since its 5.4 V light level is
held 5 us longer. Benches pdn, stab and steprep keep the default, because a row of each moves past
what it may with 3, and bench startlight keeps it because it was not compared. `make test` starts
pytest and both configurations together, and the rows of the longest runs come first in
signoff/rail.toml so that those runs start early; in the run of commit e734e0b benches stab and
steprep were running 37 minutes in and had ended 67 minutes in, when startlight at ss_cold and
ff_hot and pdnhi at every corner were the last runs going.
Each whole-macro run still takes about 6 to 55 minutes with the cores busy, far over the 3
CPU-minutes that design review R11 allows (signoff/pending, ci-time).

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
