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

RESULTS_TABLE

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
| signoff/ | rail.toml (kind models), rail.limits.toml (copy of the locked rows), pending |
| tests/ | pytest: the measurement scripts, the stress figure, the parasitic PNPs; cases/, fixtures/, faults/ |
| docs/ | datasheet, design review table, failures |
