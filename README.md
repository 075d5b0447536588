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
                 │  MN1/MN2                                    NMOS sink (cut by MPD), start-up sink from VB ─── VG (shared gate)
                 └─ well rectifier (natives) ─ VB: n-wells, gate-driver top, lshift
 sequencer (1.8 V, RTL) ─ HOLD ─ lshift ─ VB domain;  BIAS_EN, DIV_EN gate NMOS switches;  pgcomp WIN ─ sequencer ─ PG
```

Ports: AC1, AC2 (coil ends), VOUT (pass-device drains, 100 nF with 0.1 ohm ESR outside), VSNS
(Kelvin sense of the output), VREF (1.2 V), VDD18, CLK (1 MHz), EN (low = power-down and reset;
hold it low for 2 clocks after VDD18 rises), PG (power-good), GND.

## Results

Every figure below is **schematic** (ngspice 45, kit models, estimated junction areas and wire
loads; the core was not drawn at that commit). They are the CI run's `spec/table.md`: `bash .ci/run` on a clean
clone of commit e50cfd9 (2026-12-22), `signoff run signoff/rail.toml` over the corners tt (5.2 V,
27 C), ss_cold (5.0 V, -40 C) and ff_hot (5.4 V, 125 C) and 10 fixed-seed mismatch samples.
In that run the locked row main_tt (and main, at every corner) is met. The rows it missed, and
the parts not built yet, are listed with their figures and causes in `signoff/pending`, which was
written from that run's report after it ended (that run itself ended SIGNOFF FAIL, on the earlier,
shorter list).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro regulates through a cold start and a carrier burst, 1 mA, typical | at most 2 | 0.48521 | % | tt | 0.48521 | 0.48521 | met on the schematic |
| whole macro regulates through a cold start and a carrier burst, 1 mA, every corner | at most 2 | 0.60979 | % | ff_hot | 0.48521 | 0.60979 | met on the schematic |
| output within 2% of 3.3 V, 0.05 to 2 mA, 5.0 to 5.4 V, untrimmed | at most 2 | 1.0621 | % | ff_hot | 0.28339 | 1.0621 | met on the schematic |
| the same over fixed-seed mismatch samples | at most 2 | 2.4109 | % | tt sample 1 | 0.44042 | 2.4109 | missed on the schematic |
| output at 5.0 V and 2 mA against its value at 5.4 V | at most 0.2 | 0.90164 | % | ff_hot | 0.30258 | 0.90164 | missed on the schematic |
| line regulation over 5.0 to 5.4 V | at most 2 | 74.265 | mV/V | ff_hot | 24.968 | 74.265 | missed on the schematic (stretch) |
| load power over coil-terminal power, quiescent included, 5.0 V and 2 mA | at least 70 | 78.36 | % | ff_hot | 78.36 | 84.001 | met on the schematic |
| load steps 0.05 to 2 mA and back in 100 ns settle within 0.2% | at most 20 | 40 | us | ss_cold | 22.529 | 40 | missed on the schematic |
| overshoot as a share of the first deviation | at most 30 | 552.76 | % | tt | 53.234 | 552.76 | missed on the schematic |
| overshoots after each load step | at most 1 | 3 |  | tt | 1 | 3 | missed on the schematic |
| cold start from 0 V to within 1%, 5.0 V, 1 mA, no stuck state | at most 60 | 69.653 | us | tt | 50.313 | 69.653 | missed on the schematic |
| output back within 1% after EN rises, 1 mA held through 50 us of power-down, 5.0 V | at most 25 | 29.996 | us | ss_cold | 16.703 | 29.996 | missed on the schematic |
| power-good high after EN rises, same run | at most 25 | 30 | us | ss_cold | 21.006 | 30 | missed on the schematic |
| current drawn from the output beyond the load, typical | at most 120 | 18.197 | uA | tt | 18.197 | 18.197 | met on the schematic |
| power-down current drawn from the output at 125 C, divider and bias included | at most 2 | 0.38036 | uA | ff_hot temp=125 | 0.32607 | 0.38036 | met on the schematic |
| regulation loop phase margin at 0.05 mA and 2 mA | at least 45 | 0.036494 | deg | tt | 0.036494 | 0.036494 | missed on the schematic |
| self-biased current reference starts | at most 2 | 1.1975 | us | ss_cold | 0.8525 | 1.1975 | met on the schematic |
| model efficiency against the transistors at 5.0 V and 2 mA | at most 3 |  | points |  |  |  | not measured |
| model replay of a 2 ms AM, duty-cycled carrier record: output error while the carrier is on | at most 2 |  | % |  |  |  | not measured |
| self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown sequencer outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| routing violations of the sequencer in the stock flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| largest voltage between any two terminals of any MOS, bench main | at most 5.5 | 4.6208 | V | ff_hot | 4.391 | 4.6208 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench dc | at most 5.5 | 5.0877 | V | ss_cold | 4.9703 | 5.0877 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench step | at most 5.5 | 5.2823 | V | ss_cold | 5.0685 | 5.2823 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench start | at most 5.5 | 4.4908 | V | ss_cold | 4.211 | 4.4908 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench pdn | at most 5.5 | 5.8496 | V | ss_cold | 4.9808 | 5.8496 | missed on the schematic |
| largest voltage between any two terminals of any MOS, bench iq | at most 5.5 | 4.9872 | V | tt | 4.9872 | 4.9872 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench ipd | at most 5.5 | 3.3319 | V | ff_hot temp=125 | 3.3177 | 3.3319 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench stab | at most 5.5 | 5.2823 | V | ss_cold | 4.9876 | 5.2823 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench biasup | at most 5.5 | 3.8547 | V | ff_hot | 3.6672 | 3.8547 | met on the schematic |
| wake-up after a long power-down (output near 0 V, carrier on): back within 1%, no stuck state | at most 60 | 69.03 | us | tt | 52.585 | 69.03 | missed on the schematic |
| EN 20 us after the carrier: output within 1%, no stuck state | at most 60 | 69.113 | us | tt | 52.806 | 69.113 | missed on the schematic |
| output pulled to 1 V and released: back within 1%, no stuck state | at most 60 | 48.505 | us | tt | 36.862 | 48.505 | met on the schematic |
| largest voltage between any two terminals of any MOS, bench pdnlong | at most 5.5 | 5.7196 | V | ss_cold | 4.5164 | 5.7196 | missed on the schematic |
| largest voltage between any two terminals of any MOS, bench startlate | at most 5.5 | 5.7168 | V | ss_cold | 4.505 | 5.7168 | missed on the schematic |
| largest voltage between any two terminals of any MOS, bench overload | at most 5.5 | 5.2449 | V | ss_cold | 4.4394 | 5.2449 | met on the schematic |
| lowest coil end during a cold start (R8: no substrate injection) | at least -0.3 | -0.38638 | V | ss_cold | -0.38638 | -0.21747 | missed on the schematic |
| lowest coil end, bench main | at least -0.3 | -0.38638 | V | ss_cold | -0.38638 | -0.23095 | missed on the schematic |
| lowest coil end, bench overload | at least -0.3 | -0.23667 | V | ss_cold | -0.23667 | -0.15981 | met on the schematic |
| peak coil current at cold start (R8) | at most 30 | 28.66 | mA | ff_hot | 24.182 | 28.66 | met on the schematic |
| time PG is high while VOUT is outside the window 2.97 to 3.465 V, bench main | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| time PG is high while VOUT is outside the window, bench start | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| time PG is high while VOUT is outside the window, bench pdn | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| substrate current (the parasitic PNPs' collectors) as a share of the 2 mA load at 5.0 V (R9, R10); the lower bound allows the collector-well junction's displacement current while VB drifts | at least -0.05, at most 1 | 2.1668 | % | ff_hot | -0.0059093 | 2.1668 | missed on the schematic |
| mean reverse current of a pass device while its coil end is below VOUT (R3) | at most 10 | 0 | uA | tt | 0 | 0 | met on the schematic |
| share of steady-state time the unload shunt is on (R5) | at most 0 | 0.15147 |  | ss_cold | 0 | 0.15147 | missed on the schematic |

![bench main at typical](doc/main_tt.png)

How long each bench simulates (the same run; `make test` prints this table after `signoff run`):

| bench | simulated us | time points (tt) |
|---|---|---|
| main | 130 | 233,459 |
| dc | 110 | 201,474 |
| step | 140 | 244,888 |
| start | 80 | 141,596 |
| pdn | 105 | 186,519 |
| iq | 70 | 124,994 |
| ipd | 300 | 69,396 |
| stab | 180 | 328,639 |
| biasup | 30 | 6,038 |
| pdnlong | 90 | 158,894 |
| startlate | 90 | 158,744 |
| overload | 110 | 203,337 |

The whole `signoff run` took 44 minutes on 8 cores (2,624 s for the specification rows), over the
30 minutes aimed at: each whole-macro run takes 3 to 10 CPU-minutes, about twice the time points
that the same circuit takes without XSPICE bridges (doc/failures.md).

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

## Layout of the repository

| folder | what |
|---|---|
| ip/ | one analog block a file (hand-written SPICE), and rail_analog.spice, which joins them with the estimated wire loads and the parasitic PNPs |
| rtl/ | the wake-up sequencer (SystemVerilog) and its d_cosim wrapper |
| benches/ | the ngspice decks, their shared includes (the macro with the sequencer, the coil source, the harness, the common control lines) and post/ (measurement scripts) |
| layout/ | core.tcl (the core cell drawn in Magic with the kit's generators; `make layout`), zero_pass_junctions.py (the simulated copy of its extraction; `make extracted`), plot_layout.py (doc/core_layout.png; `make layout-plot`) |
| signoff/ | rail.toml (kind models), rail.limits.toml (copy of the locked rows), core.toml (kind analog: the drawn core's DRC, LVS and extraction), pending |
| tests/ | pytest: the measurement scripts, the stress figure, the parasitic PNPs, the simulated copy of the extracted core; cases/, fixtures/, faults/ |
| doc/ | datasheet.md (preliminary, schematic figures), design-review.md (the review's findings and the test of each), failures.md (each design failure, its cause and fix; the open ones), main_tt.png and its generator plot_main.py, core_layout.png (the drawn core) |
