# adamant-rail datasheet (preliminary)

A SKY130 hard macro: a floating, series-tuned 13.56 MHz pickup coil in, a regulated 3.3 V rail at
up to 2 mA out, with power-good. One 5 V PMOS per coil end rectifies and regulates; a
cross-coupled 5 V NMOS pair clamps the other end; the sequencer (1.8 V logic) sequences wake-up,
power-down and power-good.

**Where the figures come from.** Every figure in the table below is from one run, `bash .ci/run`
on a clean clone of commit e734e0b (2026-12-25): ngspice 45 with the kit's models (KLU solver), the corners
tt (5.2 V, 27 C), ss_cold (5.0 V, -40 C) and ff_hot (5.4 V, 125 C). The core (pass devices,
clamps, well rectifier, field limiter) is simulated from its **extraction** (capacitance, the drawn
layout/core.tcl); every other block from its **schematic** with estimated wire loads. No figure
comes from a model (the cycle-averaged model is not built yet). Rows marked "missed" are open and
stand in signoff/pending with their causes.

## Pins

| pin | domain | function |
|---|---|---|
| AC1, AC2 | coil | coil ends (series-tuned by 14.7 pF off chip) |
| VOUT | power | output; 100 nF with at most 0.1 ohm ESR outside |
| VSNS | sense | Kelvin sense of the output at the capacitor |
| VREF | 1.2 V | reference input |
| VDD18, CLK, EN | 1.8 V | logic supply, 1 MHz clock, enable (low = power-down and reset); hold EN low for 2 clocks after VDD18 rises |
| PG | 1.8 V | power-good: high after 16 consecutive in-window samples of 2.97 to 3.465 V, low after 2 misses, so PG stays high for a few clock periods after the output leaves the window; low while EN is low |
| GND | | ground and substrate |

## Operating conditions

Input (EMF differential peak) 5.0 to 5.4 V; -40 to 125 C; load 0.05 to 2 mA; VDD18 1.62 to 1.98 V.
The coil: 9.4 uH, Q 20 (20 ohm a side); the reader field rises and falls in 1 us.

## Characteristics (worst of tt, ss_cold and ff_hot unless a corner is named)

| figure | limit | value | status |
|---|---|---|---|
| regulation through a cold start and a burst, 1 mA (bench main) | at most 2 % | 0.08 % tt, 0.13 % worst (ss_cold) | met |
| output error, 0.05 to 2 mA, 5.0 to 5.4 V (bench dc) | at most 2 % | 0.519 % (ss_cold) | met |
| the same over 10 mismatch samples at tt | at most 2 % | 0.78 % | met |
| line: 5.0 V against 5.4 V at 2 mA | at most 0.2 % | 0.12 % (ss_cold) | met |
| line regulation (stretch) | at most 2 mV/V | 48 mV/V (ss_cold) | missed |
| efficiency, 5.0 V, 2 mA, quiescent included | at least 70 % | 75.6 % (ff_hot; 79.5 % best) | met |
| load step 0.05 to 2 mA and back: settling to 0.2 % | at most 20 us | 17.0 us ss_cold (13.8 us tt; 18.4 us at 5.4 V, ss_cold; 8.4 us at 5.0 V, ff_hot) | met |
| overshoot as a share of the first deviation, any swing past the final value | at most 30 % | 45.7 % ss_cold (46.3 % at 5.4 V; 11.2 % tt, 25.5 % ff_hot) | missed |
| the same at ff_hot and 5.0 V (bench step) | at most 30 % | 28.5 % | met |
| a second up-step 60 us after the way back, ss_cold, 5.4 V: settling (bench steprep) | at most 20 us | 20.07 us (not mended after four attempts, doc/failures.md item 73) | missed |
| cold start to 1 %, 5.0 V, 1 mA | at most 60 us | 48.6 us ff_hot | met |
| cold start to 1 %, 5.4 V, 0.05 mA (bench startlight) | at most 60 us | 33.5 us ff_hot | met |
| output within 1 % after EN rises (50 us power-down) | at most 25 us | 16.8 us ff_hot (14.6 us tt) | met |
| PG high after EN rises | at most 25 us | 23.0 us ss_cold | met |
| wake-up after a long power-down; EN 20 us after the carrier | at most 60 us | 42.4 us (ff_hot); 42.7 us (ff_hot) | met |
| output pulled to 1 V and released | at most 60 us | 26.4 us (ss_cold) | met |
| current from the output beyond the load, tt | at most 120 uA | 89.0 uA | met |
| power-down current at 125 C | at most 2 uA | 0.61 uA | met |
| the same with one coil end preset to 3.3 V | at most 2 uA | 0.61 uA | met |
| loop phase margin (bench stab) | at least 45 deg | 46.2 deg (tt) | met |
| bias start-up | at most 2 us | 1.20 us (ss_cold) | met |
| largest voltage across any MOS, bench main | at most 5.5 V | 4.79 V (ff_hot) | met |
| largest voltage across any MOS, bench start | at most 5.5 V | 4.28 V (tt) | met |
| largest voltage across any MOS, bench startlight (cold start, 5.4 V, 0.05 mA) | at most 5.5 V | 5.24 V (ss_cold; 5.17 V tt) | met |
| largest voltage across any MOS, bench iq | at most 5.5 V | 5.22 V (tt) | met |
| largest voltage across any MOS, bench ipd | at most 5.5 V | 3.49 V (tt temp=125) | met |
| largest voltage across any MOS, bench ipdhot | at most 5.5 V | 3.36 V (ff_hot temp=125) | met |
| largest voltage across any MOS, bench biasup | at most 5.5 V | 3.85 V (ff_hot) | met |
| largest voltage across any MOS, bench overload | at most 5.5 V | 4.96 V (ss_cold) | met |
| largest voltage across any MOS, bench pdnlong | at most 5.5 V | 5.46 V (tt) | met |
| largest voltage across any MOS, bench startlate | at most 5.5 V | 5.495 V (tt) | met |
| largest voltage across any MOS, bench dc | at most 5.5 V | 5.18 V (ss_cold) | met |
| largest voltage across any MOS, bench step | at most 5.5 V | 5.27 V (ss_cold) | met |
| the same at 5.4 V, ss_cold | at most 5.5 V | 5.49 V | met |
| largest voltage across any MOS, bench pdn | at most 5.5 V | 5.89 V (ss_cold) | missed |
| largest voltage across any MOS, bench pdnhi (power-down at 5.4 V) | at most 5.5 V | 6.17 V (ss_cold) | missed |
| lowest coil end at cold start | at least -0.3 V | -0.230 V (ss_cold) | met |
| peak coil current at cold start | at most 30 mA | 26.2 mA (ff_hot; 25.5 mA tt) | met |
| substrate current, share of the 2 mA load | at most 1 % | 0.85 % (ff_hot) | met |
| mean reverse current of a pass device | at most 10 uA | 7.9 uA (ff_hot) | met |
| unload shunt on in steady state | 0 | 0.00 of a level at every corner; bench dc holds the level after the step to 5.4 V 5 us longer than the others, and at ss_cold the pulse that ends the creep after that step ended about 4 us before the level's last 5 us on the circuit before the unload boost was held off while DET stands high (doc/ci_time.md, section "The third comparison"; doc/failures.md item 76) | met |
| PG high while the output is outside its window | 0 us | 0 us in benches main, start and pdn, in which the output stays in its window while PG is high | met |

![bench main at typical](main_tt.png)

The main curve: bench main at tt (5.2 V, 1 mA), extracted core, from the CI run of commit 3b0e389, before the fourth cut of the error amplifier (not redrawn); drawn by
doc/plot_main.py (`make plots RUN="..."`).

You should know of one fault that these figures carry: the field limiter answers about 2 us
after its knee. When you take EN low with the carrier on, the coil climbs while the shared gate
rises to the well, and its peak overshoots to 5.9 V at tt and ss_cold (6.2 V at 5.4 V, ss_cold)
before the limiter holds it near 5.3 V; that is over the 5.5 V that the 5 V devices may see, and
it is open (doc/failures.md item 58). At a cold start the same comparator lags the well rail's
rise (item 63); with VG's capacitor split between the well and the output (item 62) the lowest
coil end and the peak coil current now meet their limits at every corner, but that lag was not
traced again.

Bench dc reads regulation and line 10 to 15 us after each change of load or input (15 to 20 us
after the step to 5.4 V at 0.05 mA). With the third
cut of the amplifier the output had not quite settled by then at ss_cold: a scratch copy holding
each level 45 us read 0.21 % and 0.12 % there, against the bench's 0.48 % and 0.14 % on the same
circuit (doc/failures.md item 70). That comparison was not repeated with the fourth cut, whose
figures the table gives.

The output draws 60 uA beyond your load while the bias runs (a minimum load for the loop at light
load, item 69): it is part of the 89.0 uA in the table, and none of it flows in power-down.

## Layout

![the drawn core](core_layout.png)

The core cell as drawn by layout/core.tcl (`make layout`; the picture from `make layout-plot`).
North: the pass devices MP1 and MP2 with the detector finger MPD between them, the active well
switches at each coil end's strap (MA, then ME outwards; on the west side also the diode MX that
sets their gate line VGW), the limiter's mirror MLM | MLO and driver pull-up MLP at the west end
and MIP and MS1 at the east end, in one n-well with its n+ ring on VB and the collector ring on
VOUT round it; west of the rings the limiter's hold capacitor CH and Miller capacitor CLC. Below:
the NMOS row in a p+ ring on GND, the clamp pair MN1/MN2 with the native pre-clamp pair, the well
rectifier's natives and the limiter NMOS beside them, the carrier detector at the east end, VGW's
sink MXR above MN1, and the limiter's comparator at the west end: the native followers MF1 over
MF2 with the replica MFR under them, the native pair MLA over MLB, the four VREF-biased units
MLT1, MLT2, MSH and MSR stacked over their enables MLTE, MSHE and MSRE (each between its node and
its sink), then MRE, the driver's pull-down and CDB's MLK. South: the
limiter's divider, its 26 MIM units in two rows (X1 above X2) and its 26 res_high_po units as one
serpentine of strips, which sets the cell's width: 400 um strips, and the six of 425 um between
X1 and X2 reaching 25 um further west.

`signoff run signoff/core.toml` on the drawing of commit 994ab4f: DRC passes (KLayout deck and
Magic's rules), LVS matches (95 devices, 8 ports), 437.0 x 91.5 um (39,976 um2), 1,692 fF of
extracted wiring; pex runs and `make extracted` builds the simulated copy. The divider's top MIM
units were then drawn at 8.34 um (the next commit): DRC, LVS and pex pass again, area 39,976 um2.
With each of the comparator's sinks under its own enable (MLTE, MSHE, MSRE; commit 3e4a725): DRC
passes, LVS matches (97 devices, 8 ports), pex runs; 437.0 x 91.5 um (39,976 um2) as before, 1,702
fF of extracted wiring (the sum of the C elements of build/extracted/core.spice). The divider's top
units then at 8.38 um: DRC, LVS and pex pass again, same area.

The core alone, in power-down (benches/core_knee.sp, row knee of signoff/core.toml): the field
limiter's knee, the peak of AC1 - AC2 at which the limiter NMOS carry 10 uA on average.

- As built now: each sink under its own enable, top divider units 8.38 um, extracted (`signoff
  run signoff/core.toml`, the next commit after 6113f29): 5.277 V tt, 5.259 V ss_cold, 5.266 V
  ff_hot against 5.2 to 5.3 V: met. With 8.34 um units (drawing of commit 3e4a725): 5.302 V tt,
  5.283 V ss_cold, 5.290 V ff_hot, tt missed by 2.2 mV; the 12 mV rise over the shared-enable
  circuit is the circuit's, not the drawing's (doc/failures.md, item 61).
- Peak detector against a VREF replica, extracted, top divider units 8.34 um, the enables under a
  shared source node (`signoff run signoff/core.toml`): 5.290 V tt, 5.270 V ss_cold, 5.282 V
  ff_hot against 5.2 to 5.3 V: met.
- The same circuit with 8.25 um top units (commit 84aeb7b), schematic, the deck run by hand with
  plain ngspice at each corner's models and temperature: 5.229 V ss_cold, 5.264 V tt, 5.229 V
  ff_hot; at an EMF giving a 4.5 V coil peak the limiter NMOS carry 0.024, 0.023 and 0.127 uA on
  average (their own leakage; LG stays at 0). Extracted as drawn then (commit 994ab4f): 5.325 to
  5.344 V, the drawn divider's lower ratio (doc/failures.md, items 41 and 59).
- The first comparator, as drawn (run of commit 101c562): 6.18 V tt, 6.28 V ss_cold and 5.99 V
  ff_hot extracted (schematic 6.08, 6.18 and 5.83 V): missed (item 55).

![limiter current against the coil peak](limiter_knee.png)

The picture: the segments of the knee search in the CI run of commit 3c31d37 (extracted core, as built now; build/signoff/core/spec/core_knee/CORNER/run.log), drawn by `python3 doc/plot_knee.py OUT.png LABEL CORNER=LOG ...`; the limiter holds the peak within 5.23 to 5.28 V from 10 uA to 300 uA (every segment of the three runs in that range).
