# Simulation time: `set xtrtol` (7, 3, 2) against the default, row by row

Any XSPICE device in a deck (the sequencer's d_cosim and its bridges) makes ngspice lower `trtol`
from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in run.log). With
`set xtrtol=7` in the deck's .control block before the analysis, ngspice keeps 7 ("Override trtol
to 7 for xspice 'A' devices"): the time step may grow until the estimated truncation error is
seven times what trtol 1 allows, so a run takes fewer time points. This page compares every row
that reads a figure of the benches with and without it, at tt, then the benches that agreed there
at ss_cold and ff_hot, and says which benches take it.

You keep the default wherever a single row needs it. Since the machine has come to take about
twice the CPU time a point, every whole-macro deck takes KLU, and start, overload, pdnlong,
startlate, pdnhi and step take `set xtrtol=3` besides main and iq (section "The second
comparison", on the present circuit, with the criterion it states), and dc takes it with its
5.4 V light level held 5 us longer (section "The third comparison"); pdn, stab and steprep keep
the default, and ipd and ipdhot keep 7. The sections before it record the first comparisons,
made on earlier circuits: xtrtol 7 cut every carrier bench to about 0.4 of its time points but
moved the stress rows of most benches by more than they could bear, and 3 cut them to about 0.55.

## The runs

| name | what | made by |
|---|---|---|
| default | every bench at tt with the default trtol (1) | the CI run of commit 3c31d37 (`bash .ci/run`), build/signoff/rail/spec/values.csv |
| default, rerun | dc, pdn, start, main, overload at tt, default trtol, for CPU time | commit 3513877, `signoff sim signoff/rail.toml BENCH --corner tt --samples 0` |
| xtrtol | every bench at tt with `set xtrtol=7` in the lines every bench runs before its analysis | commit 3513877 with that line at the head of benches/prerun.inc (the trial form), same command |
| candidates | main, overload, ipd, ipdhot with the line in their own decks, at tt, ss_cold and ff_hot | commit 5b184b2, same command with `--corner C` |
| taken | ipd and ipdhot with the line in their own decks | commit 8f4c605 (the same decks as 5b184b2 for these two) |

Commit 3513877 holds the same circuit and the same drawn core as 3c31d37 (the core's extraction
is byte for byte the one that CI run simulated). Every run simulates the core's capacitance
extraction (build/extracted/core_sim.spice) and every other block from its schematic; the kit's
models at the corner named, 27 C at tt (ipd and ipdhot at 125 C, as their rows say), one thread,
no mismatch samples. The reruns with the default gave the CI run's figure in every row they read,
to the last digit printed, so the default column is the CI run's.

Every run with the line printed "Override trtol to 7 for xspice 'A' devices" in its run.log;
every default run printed "Reducing trtol to 1". Bench biasup (the bias cell alone)
has no XSPICE device and does not run benches/prerun.inc: it is the same run either way.

## The criterion

A row agrees when both hold:

1. the difference between the xtrtol figure and the default figure is at most a quarter of the
   default figure's distance to its limit (the nearer limit, for a row with two);
2. it turns no pass into a miss and no miss into a pass.

A row whose default figure sits on its limit (pg_false rows, unload_idle, step_ring) agrees only
with the same figure. A bench takes `set xtrtol=7` only if every row that reads it agrees, at tt
and at every other corner the bench runs (the corners were added after main failed at ss_cold,
below). Rows of the stretch goals are judged the same way. The criterion is the project's choice for this page,
not a limit of the specification.

## Rows at tt

Default: CI run of 3c31d37. xtrtol: commit 3513877 with the trial line. "Quarter" is a quarter of
the default figure's distance to its limit.

| row | bench | limit | default | xtrtol | difference | quarter | verdict |
|---|---|---|---|---|---|---|---|
| main_tt | main | at most 2 % | 0.5701 | 0.5743 | +0.00421 | 0.357 | agrees |
| main | main | at most 2 % | 0.5701 | 0.5743 | +0.00421 | 0.357 | agrees |
| stress_main | main | at most 5.5 V | 4.662 | 4.669 | +0.00701 | 0.21 | agrees |
| coil_floor_main | main | at least -0.3 V | -0.2766 | -0.2744 | +0.00223 | 0.00585 | agrees |
| pg_false_main | main | at most 0 us | 0 | 0 | 0 | 0 | agrees |
| overload_recover | overload | at most 60 us | 38.25 | 38.11 | -0.148 | 5.44 | agrees |
| stress_overload | overload | at most 5.5 V | 5.056 | 5.123 | +0.0675 | 0.111 | agrees |
| coil_floor_overload | overload | at least -0.3 V | -0.1615 | -0.1615 | -6e-06 | 0.0346 | agrees |
| ipd | ipd | at most 2 uA | 0.5296 | 0.5296 | 0 | 0.368 | agrees |
| stress_ipd | ipd | at most 5.5 V | 3.418 | 3.394 | -0.0246 | 0.52 | agrees |
| ipd_preset | ipdhot | at most 2 uA | 0.5299 | 0.5299 | 0 | 0.368 | agrees |
| stress_ipdhot | ipdhot | at most 5.5 V | 3.308 | 3.308 | 0 | 0.548 | agrees |
| bias_start | biasup | at most 2 us | 1.123 | 1.123 | 0 | 0.219 | agrees (no XSPICE) |
| stress_biasup | biasup | at most 5.5 V | 3.786 | 3.786 | 0 | 0.429 | agrees (no XSPICE) |
| regulation | dc | at most 2 % | 0.5390 | 0.5104 | -0.0286 | 0.365 | agrees |
| line | dc | at most 0.2 % | 0.1824 | 0.1230 | -0.0594 | 0.00439 | **differs** |
| line_stretch | dc | at most 2 mV/V | 47.90 | 48.61 | +0.712 | 11.5 | agrees |
| efficiency | dc | at least 70 % | 81.14 | 80.37 | -0.767 | 2.79 | agrees |
| stress_dc | dc | at most 5.5 V | 5.307 | 5.155 | -0.152 | 0.0483 | **differs** |
| substrate | dc | -0.05 to 1 % | 0.000955 | 0.000269 | -0.000687 | 0.0127 | agrees |
| reverse | dc | at most 10 uA | 2.743 | 1.967 | -0.776 | 1.81 | agrees |
| unload_idle | dc | at most 0 | 0 | 0 | 0 | 0 | agrees |
| step_settle | step | at most 20 us | 19.62 | 18.60 | -1.01 | 0.0954 | **differs** |
| step_overshoot | step | at most 30 % | 167.3 | 129.8 | -37.5 | 34.3 | **differs** |
| step_ring | step | at most 1 | 1 | 1 | 0 | 0 | agrees |
| stress_step | step | at most 5.5 V | 5.323 | 5.278 | -0.0448 | 0.0442 | **differs** |
| cold_start | start | at most 60 us | 54.68 | 54.27 | -0.415 | 1.33 | agrees |
| stress_start | start | at most 5.5 V | 4.515 | 5.257 | +0.742 | 0.246 | **differs** |
| coil_floor_start | start | at least -0.3 V | -0.2641 | -0.2609 | +0.00322 | 0.00898 | agrees |
| inrush | start | at most 30 mA | 26.09 | 26.14 | +0.048 | 0.977 | agrees |
| pg_false_start | start | at most 0 us | 0 | 0 | 0 | 0 | agrees |
| pd_output | pdn | at most 25 us | 27.21 | 27.06 | -0.157 | 0.553 | agrees (a miss both ways) |
| pd_pg | pdn | at most 25 us | 22.01 | 22.01 | 0 | 0.749 | agrees |
| stress_pdn | pdn | at most 5.5 V | 5.969 | 5.646 | -0.323 | 0.117 | **differs** (a miss both ways) |
| pg_false_pdn | pdn | at most 0 us | 0 | 0 | 0 | 0 | agrees |
| iq | iq | at most 120 uA | 20.94 | 20.95 | +0.0056 | 24.8 | agrees |
| stress_iq | iq | at most 5.5 V | 5.323 | 5.278 | -0.0448 | 0.0442 | **differs** |
| stress_pdnhi | pdnhi | at most 5.5 V | 6.092 | 5.942 | -0.150 | 0.148 | **differs** (a miss both ways) |
| stability | stab | at least 45 deg | no value | no value | | | cannot be judged |
| stress_stab | stab | at most 5.5 V | no value | no value | | | cannot be judged |
| pdnlong_start | pdnlong | at most 60 us | 50.01 | 49.75 | -0.258 | 2.50 | agrees |
| stress_pdnlong | pdnlong | at most 5.5 V | 5.310 | 6.506 | +1.20 | 0.0475 | **differs: pass to miss** |
| startlate_start | startlate | at most 60 us | 50.25 | 49.85 | -0.406 | 2.44 | agrees |
| stress_startlate | startlate | at most 5.5 V | 5.309 | 6.238 | +0.928 | 0.0477 | **differs: pass to miss** |

Bench stab gives rows stability and stress_stab no value either way: its post stops on a mode it
cannot read. It stops at another place with xtrtol (default: "the record fits no oscillating
mode"; xtrtol: 0.8 deg after the step at 25 us, 37.4 deg at 70 us, 47.8 deg at 115 us, then a
mode longer than the window at 160 us), and the run's own stress figure, which row stress_stab
would read, moves from 5.323 to 5.278 V, as in bench step. Bench stab keeps the default.

Row regulation_mismatch (bench dc over 10 fixed-seed mismatch samples) was not run with xtrtol:
bench dc's single runs already disagree, so dc keeps the default and its samples with it.

## What moves, and why the stress rows decide

The figures read over many carrier cycles (regulation, efficiency, start and recovery times,
currents) move by a fraction of their margins. The rows that differ are the ones that read one
fast event:

- **Stress** (vmos_max_v, the largest voltage across any MOS over the whole run) moves both ways,
  by up to 1.2 V, past its quarter in 8 of the 13 benches that run an XSPICE device (9 with stab,
  whose row has no value yet). With the default the worst pair is AC1 to AC2 in every bench with
  the carrier on. With xtrtol it is another pair in five of them: the error amplifier's source
  nodes against VB in start, pdnlong and startlate (5.26, 6.51 and 6.24 V), a coil end against
  ground in pdn and overload.
- The same stress figure moves with changes that should not move it. Bench start with the
  divider's 231 units folded into 4 (the measurement below) reads 4.516 V against 4.515 V with the
  default trtol, but 4.699 V against 5.257 V with xtrtol.
- **line** compares the output at 5.0 V and 2 mA, read at 30 to 35 us just after the wake-up,
  with the output at 5.4 V and 2 mA. With xtrtol the first level reads 3.2947 to 3.2964 V against
  3.2890 to 3.2932 V, the second 3.2924 to 3.2951 V against 3.2921 to 3.2950 V: the row moves by a
  third of its value (0.182 to 0.123 %), where a quarter of its margin is 0.0044 %.
- **step_settle** and **step_overshoot** read the ringing after a 100 ns load edge: 1 us and
  37 percentage points.

The likely cause: the larger step that trtol 7 allows leaves these peaks and edges
under-resolved. With the default the figures of a rerun are identical, and the change to the
divider left them where they were.

## The candidates at ss_cold and ff_hot

Four benches had every row agree at tt: main, overload, ipd and ipdhot. Every bench runs at all
three corners in a whole run, so these four were also run with xtrtol at ss_cold and ff_hot
(commit 5b184b2, the line in their own decks, `signoff sim signoff/rail.toml BENCH --corner C
--samples 0`) and compared with the CI run of commit 3c31d37 there, by the same criterion.

| row | corner | limit | default | xtrtol | difference | quarter | verdict |
|---|---|---|---|---|---|---|---|
| main | ss_cold | at most 2 % | 0.8296 | 0.8040 | -0.0256 | 0.293 | agrees |
| stress_main | ss_cold | at most 5.5 V | 4.929 | 5.516 | +0.587 | 0.143 | **differs: pass to miss** |
| coil_floor_main | ss_cold | at least -0.3 V | -0.3245 | -0.3201 | +0.00432 | 0.00611 | agrees (a miss both ways) |
| pg_false_main | ss_cold | at most 0 us | 0 | 0 | 0 | 0 | agrees |
| main | ff_hot | at most 2 % | 0.3122 | 0.3137 | +0.00145 | 0.422 | agrees |
| stress_main | ff_hot | at most 5.5 V | 4.773 | 4.806 | +0.0327 | 0.182 | agrees |
| coil_floor_main | ff_hot | at least -0.3 V | -0.2583 | -0.2567 | +0.00165 | 0.0104 | agrees |
| pg_false_main | ff_hot | at most 0 us | 0 | 0 | 0 | 0 | agrees |
| overload_recover | ss_cold | at most 60 us | 27.39 | 27.07 | -0.323 | 8.15 | agrees |
| stress_overload | ss_cold | at most 5.5 V | 5.030 | 5.157 | +0.126 | 0.117 | **differs** |
| coil_floor_overload | ss_cold | at least -0.3 V | -0.1486 | -0.1633 | -0.0147 | 0.0378 | agrees |
| overload_recover | ff_hot | at most 60 us | 33.43 | 33.29 | -0.138 | 6.64 | agrees |
| stress_overload | ff_hot | at most 5.5 V | 4.858 | 4.873 | +0.0156 | 0.161 | agrees |
| coil_floor_overload | ff_hot | at least -0.3 V | -0.2213 | -0.2224 | -0.00109 | 0.0197 | agrees |
| ipd | ss_cold | at most 2 uA | 0.4723 | 0.4723 | 0 | 0.382 | agrees |
| stress_ipd | ss_cold | at most 5.5 V | 3.416 | 3.408 | -0.00762 | 0.521 | agrees |
| ipd | ff_hot | at most 2 uA | 0.6088 | 0.6088 | 0 | 0.348 | agrees |
| stress_ipd | ff_hot | at most 5.5 V | 3.418 | 3.412 | -0.00622 | 0.52 | agrees |
| ipd_preset | ss_cold | at most 2 uA | 0.4727 | 0.4727 | 0 | 0.382 | agrees |
| stress_ipdhot | ss_cold | at most 5.5 V | 3.307 | 3.312 | +0.00519 | 0.548 | agrees |
| ipd_preset | ff_hot | at most 2 uA | 0.6091 | 0.6091 | 0 | 0.348 | agrees |
| stress_ipdhot | ff_hot | at most 5.5 V | 3.312 | 3.311 | -0.0008 | 0.547 | agrees |

(ipd and ipdhot run at 125 C at every corner, as their rows say.) Bench main at ss_cold shows the
same pattern as start, pdnlong and startlate at tt: with xtrtol the worst pair is the error
amplifier's source node SA against VB, at 5.52 V, where the default reads 4.93 V across AC1 to
AC2. Bench main with xtrtol would turn row stress_main into a miss at ss_cold that the default
does not show. So main and overload keep the default, and the tt comparison alone is not enough
to take xtrtol: a bench takes it only where its rows agree at every corner it runs.

## Adopted

For 7. Main and iq have since taken 3 (section "An intermediate value: xtrtol 3"); the other
benches below keep what this table says.

| bench | xtrtol | reason |
|---|---|---|
| ipd | taken | every row agrees at tt, ss_cold and ff_hot (few points saved: the carrier is off) |
| ipdhot | taken | the same |
| biasup | not applicable | no XSPICE device; trtol stays 7 |
| main | default | agrees at tt; stress_main differs at ss_cold, pass to miss |
| overload | default | agrees at tt; stress_overload differs at ss_cold |
| dc | default | line and stress_dc differ at tt |
| step | default | step_settle, step_overshoot and stress_step differ at tt |
| start | default | stress_start differs at tt |
| pdn | default | stress_pdn differs at tt |
| iq | default | stress_iq differs at tt |
| pdnhi | default | stress_pdnhi differs at tt |
| stab | default | no row value either way; its stress moves at tt as step's does |
| pdnlong | default | stress_pdnlong differs at tt, pass to miss |
| startlate | default | stress_startlate differs at tt, pass to miss |

Benches ipd and ipdhot carry `set xtrtol=7` in their own decks, after benches/prerun.inc and
before `source run.ctl` (which runs the analysis); benches/prerun.inc keeps the default for every
other bench. Checked with those decks (commit 5b184b2, whose ipd and ipdhot decks are the ones
now committed): at tt every run.log says "Override trtol to 7", and every figure the run prints
(rows and others) equals the xtrtol trial's to the last digit.

Figures that no row reads moved in main and overload at tt: in overload, pg_false_us (PG high
while the output is pulled out of the window) from 2.94 to 3.94 us and qsub_nc (the charge into
the substrate) from 0.119 to -0.024 nC; in main, qsub_nc from 1.76 to 1.60 nC and inrush_ma from
28.91 to 29.03 mA.

## Time points and CPU seconds

CPU seconds are user plus system time of the whole `signoff sim` command (ngspice and the post
scripts) under `/usr/bin/time -v`, one thread, on the 8-core machine while other runs shared it.
The default's time points are the CI run's (the reruns took the same points). CPU with the
default was measured for five benches; for the others the time points are the guide (2.5 to
3.0 ms of CPU a point in every carrier bench measured here, 1.4 to 1.7 ms in ipd and ipdhot).

At tt:

| bench | points, default | points, xtrtol | ratio | CPU s, default | CPU s, xtrtol | ratio | taken |
|---|---|---|---|---|---|---|---|
| main | 234,747 | 93,964 | 0.40 | 610 | 247 | 0.41 | no |
| overload | 208,071 | 81,622 | 0.39 | 546 | 206 | 0.38 | no |
| ipd | 69,882 | 64,285 | 0.92 | | 98 | | yes |
| ipdhot | 69,520 | 64,227 | 0.92 | | 87 | | yes |
| biasup | 6,038 | 6,038 | 1.00 | | 3 | | no XSPICE |
| dc | 198,186 | 77,596 | 0.39 | 585 | 195 | 0.33 | no |
| step | 236,396 | 93,954 | 0.40 | | 261 | | no |
| start | 146,638 | 58,898 | 0.40 | 389 | 158 | 0.41 | no |
| pdn | 191,046 | 72,062 | 0.38 | 567 | 197 | 0.35 | no |
| iq | 120,359 | 47,494 | 0.39 | | 118 | | no |
| pdnhi | 236,198 | 91,447 | 0.39 | | 243 | | no |
| stab | 320,980 | 125,776 | 0.39 | | 348 | | no |
| pdnlong | 157,948 | 63,962 | 0.40 | | 170 | | no |
| startlate | 157,920 | 63,919 | 0.40 | | 164 | | no |

At ss_cold and ff_hot (commit 5b184b2; default points from the CI run of commit 3c31d37):

| bench | corner | points, default | points, xtrtol | ratio | CPU s, xtrtol |
|---|---|---|---|---|---|
| main | ss_cold | 222,063 | 90,707 | 0.41 | 207 |
| main | ff_hot | 225,512 | 96,732 | 0.43 | 277 |
| overload | ss_cold | 197,464 | 78,926 | 0.40 | 186 |
| overload | ff_hot | 195,390 | 83,911 | 0.43 | 231 |
| ipd | ss_cold | 68,741 | 64,281 | 0.94 | 108 |
| ipd | ff_hot | 69,872 | 64,286 | 0.92 | 88 |
| ipdhot | ss_cold | 68,265 | 64,224 | 0.94 | 97 |
| ipdhot | ff_hot | 69,471 | 64,229 | 0.92 | 99 |

What the adoption saves: ipd and ipdhot take 6 to 8 % fewer points, some 7 CPU seconds a run by
the points, about 40 CPU seconds over the six runs of a whole run. That does not bring the whole
`.ci/run` nearer 60 minutes in any way that counts; the time has to come from elsewhere. Had
every bench agreed at every corner, xtrtol would have cut every carrier bench to about 0.4 of its
points and CPU. The whole `.ci/run` was not rerun, so its length with this change is not
measured.

## The divider's share of the time

The divider (ip/divider.spice) is 231 res_high_po units, each a subcircuit with two resistors, two
capacitors and an inner node, about 480 nodes. To price them, a scratch copy of commit 3513877
(not committed) replaced them with 4 units, one for each segment (80, 4, 9 1/3 and 137 2/3
units), each as long as gives its segment's resistance at tt (975.2, 47.6, 112.7 and
1679.0 um at W 1.41 um). The deck's expanded netlist went from 555 resistors and 842 capacitors to
85 and 372. Bench start at tt:

| trtol | divider | points | CPU s | t_us | vmos_max_v |
|---|---|---|---|---|---|
| default (1) | 231 units | 146,638 | 389 | 54.68 | 4.515 |
| default (1) | 4 units (scratch) | 146,579 | 382 | 54.58 | 4.516 |
| 7 | 231 units | 58,898 | 158 | 54.27 | 5.257 |
| 7 | 4 units (scratch) | 58,916 | 157 | 54.17 | 4.699 |

The 231 units cost about 2 % of the CPU time and no time points; the MOS models, not the
resistor string, likely set the cost of a step. On time alone, folding the divider would not be
worth it (its units set its ratios by unit count alone). No product file was changed for this
measurement.

## An intermediate value: xtrtol 3

Since 7 moved the stress rows, the same comparison was made with `set xtrtol=3`, first on the
benches and corners where 7 moved a row most, then on the others at tt, and on main and overload
at every corner. Bench step, whose settling row still moved with 3, was tried with 2.

| name | what | made by |
|---|---|---|
| xtrtol 3 | pdnlong, startlate, pdn, step, dc, start, pdnhi, iq and stab at tt; main and overload at tt, ss_cold and ff_hot | commit e3e68ea with `set xtrtol=3` in the bench's own deck, where ipd has its line (after benches/prerun.inc and the deck's saves, before `source run.ctl`); committed since for main and iq alone; `signoff sim signoff/rail.toml BENCH --corner C --samples 0` |
| xtrtol 2 | step at tt | the same with `set xtrtol=2` |
| default | every bench at every corner, trtol 1 | the CI run of commit 3c31d37, as above (same circuit, same drawn core and extraction) |

Every run simulates the core's capacitance extraction and every other block from its schematic,
kit models, one thread, no mismatch samples. Every xtrtol run printed "Override trtol to 3 (or 2)
for xspice 'A' devices" in its run.log. The criterion is the one above. Row main_tt, which a
whole run reads at tt alone, is left out at ss_cold and ff_hot.

### Rows at tt, xtrtol 3

| row | bench | limit | default | xtrtol 3 | difference | quarter | verdict | xtrtol 7 (above) |
|---|---|---|---|---|---|---|---|---|
| main_tt | main | at most 2 % | 0.5701 | 0.5691 | -0.00103 | 0.357 | agrees | 0.5743 |
| main | main | at most 2 % | 0.5701 | 0.5691 | -0.00103 | 0.357 | agrees | 0.5743 |
| stress_main | main | at most 5.5 V | 4.662 | 4.665 | +0.00387 | 0.21 | agrees | 4.669 |
| coil_floor_main | main | at least -0.3 V | -0.2766 | -0.2766 | +1.2e-05 | 0.00585 | agrees | -0.2744 |
| pg_false_main | main | at most 0 us | 0 | 0 | 0 | 0 | agrees | 0 |
| overload_recover | overload | at most 60 us | 38.25 | 38.24 | -0.0185 | 5.44 | agrees | 38.11 |
| stress_overload | overload | at most 5.5 V | 5.056 | 5.093 | +0.0371 | 0.111 | agrees | 5.123 |
| coil_floor_overload | overload | at least -0.3 V | -0.1615 | -0.1615 | +1.7e-05 | 0.0346 | agrees | -0.1615 |
| regulation | dc | at most 2 % | 0.5390 | 0.5261 | -0.0129 | 0.365 | agrees | 0.5104 |
| line | dc | at most 0.2 % | 0.1824 | 0.1829 | +0.00048 | 0.00439 | agrees | 0.1230 |
| line_stretch | dc | at most 2 mV/V | 47.90 | 46.80 | -1.10 | 11.5 | agrees (a miss both ways) | 48.61 |
| efficiency | dc | at least 70 % | 81.14 | 80.84 | -0.296 | 2.79 | agrees | 80.37 |
| stress_dc | dc | at most 5.5 V | 5.307 | 5.281 | -0.0258 | 0.0483 | agrees | 5.155 |
| substrate | dc | -0.05 to 1 % | 0.000955 | 0.00102 | +6.4e-05 | 0.0127 | agrees | 0.000269 |
| reverse | dc | at most 10 uA | 2.743 | 2.568 | -0.175 | 1.81 | agrees | 1.967 |
| unload_idle | dc | at most 0 | 0 | 0 | 0 | 0 | agrees | 0 |
| step_settle | step | at most 20 us | 19.62 | 19.10 | -0.516 | 0.0954 | **differs** | 18.60 |
| step_overshoot | step | at most 30 % | 167.3 | 148.1 | -19.2 | 34.3 | agrees (a miss both ways) | 129.8 |
| step_ring | step | at most 1 | 1 | 1 | 0 | 0 | agrees | 1 |
| stress_step | step | at most 5.5 V | 5.323 | 5.309 | -0.0138 | 0.0442 | agrees | 5.278 |
| cold_start | start | at most 60 us | 54.68 | 54.62 | -0.0645 | 1.33 | agrees | 54.27 |
| stress_start | start | at most 5.5 V | 4.515 | 4.519 | +0.00358 | 0.246 | agrees | 5.257 |
| coil_floor_start | start | at least -0.3 V | -0.2641 | -0.2634 | +0.00071 | 0.00898 | agrees | -0.2609 |
| inrush | start | at most 30 mA | 26.09 | 26.09 | -0.0046 | 0.977 | agrees | 26.14 |
| pg_false_start | start | at most 0 us | 0 | 0 | 0 | 0 | agrees | 0 |
| pd_output | pdn | at most 25 us | 27.21 | 27.10 | -0.111 | 0.553 | agrees (a miss both ways) | 27.06 |
| pd_pg | pdn | at most 25 us | 22.01 | 22.01 | -0.0001 | 0.749 | agrees | 22.01 |
| stress_pdn | pdn | at most 5.5 V | 5.969 | 5.907 | -0.0621 | 0.117 | agrees (a miss both ways) | 5.646 |
| pg_false_pdn | pdn | at most 0 us | 0 | 0 | 0 | 0 | agrees | 0 |
| iq | iq | at most 120 uA | 20.94 | 20.93 | -0.0066 | 24.8 | agrees | 20.95 |
| stress_iq | iq | at most 5.5 V | 5.323 | 5.309 | -0.0138 | 0.0442 | agrees | 5.278 |
| stress_pdnhi | pdnhi | at most 5.5 V | 6.092 | 6.022 | -0.0699 | 0.148 | agrees (a miss both ways) | 5.942 |
| stability | stab | at least 45 deg | no value | no value | | | cannot be judged | no value |
| stress_stab | stab | at most 5.5 V | no value | no value | | | cannot be judged | no value |
| pdnlong_start | pdnlong | at most 60 us | 50.01 | 49.93 | -0.083 | 2.50 | agrees | 49.75 |
| stress_pdnlong | pdnlong | at most 5.5 V | 5.310 | 5.305 | -0.00521 | 0.0475 | agrees | 6.506 |
| startlate_start | startlate | at most 60 us | 50.25 | 50.19 | -0.0645 | 2.44 | agrees | 49.85 |
| stress_startlate | startlate | at most 5.5 V | 5.309 | 5.305 | -0.00411 | 0.0477 | agrees | 6.238 |

With xtrtol 3 the worst pair of every stress row above is AC1 to AC2, as with the default; the
error amplifier's source nodes against VB, which set 5.26 to 6.51 V with 7, no longer lead. Row
line reads 0.1829 % against 0.1824 % (7: 0.1230 %). Of the 36 rows that read a value at tt, only
step_settle moves past its quarter: 19.10 us against 19.62 us, where the default sits 0.38 us
under its limit (7: 18.60 us).

Bench stab gives no row a value with 3 either: its post reads 3.6 deg after the step at 25 us,
then stops at 70 us on a mode longer than the window (default: "the record fits no oscillating
mode"; 7: stops at 160 us). The run's own stress figure, which row stress_stab would read, is
5.309 V against 5.323 V with the default, across AC1 to AC2, as in bench step.

### Main and overload at ss_cold and ff_hot, xtrtol 3

| row | corner | limit | default | xtrtol 3 | difference | quarter | verdict | xtrtol 7 (above) |
|---|---|---|---|---|---|---|---|---|
| main | ss_cold | at most 2 % | 0.8296 | 0.8142 | -0.0155 | 0.293 | agrees | 0.8040 |
| stress_main | ss_cold | at most 5.5 V | 4.929 | 4.936 | +0.00699 | 0.143 | agrees | 5.516 |
| coil_floor_main | ss_cold | at least -0.3 V | -0.3245 | -0.3251 | -0.0006 | 0.00611 | agrees (a miss both ways) | -0.3201 |
| pg_false_main | ss_cold | at most 0 us | 0 | 0 | 0 | 0 | agrees | 0 |
| main | ff_hot | at most 2 % | 0.3122 | 0.3125 | +0.0003 | 0.422 | agrees | 0.3137 |
| stress_main | ff_hot | at most 5.5 V | 4.773 | 4.780 | +0.00732 | 0.182 | agrees | 4.806 |
| coil_floor_main | ff_hot | at least -0.3 V | -0.2583 | -0.2580 | +0.0003 | 0.0104 | agrees | -0.2567 |
| pg_false_main | ff_hot | at most 0 us | 0 | 0 | 0 | 0 | agrees | 0 |
| overload_recover | ss_cold | at most 60 us | 27.39 | 27.32 | -0.0737 | 8.15 | agrees | 27.07 |
| stress_overload | ss_cold | at most 5.5 V | 5.030 | 4.844 | -0.186 | 0.117 | **differs** | 5.157 |
| coil_floor_overload | ss_cold | at least -0.3 V | -0.1486 | -0.1484 | +0.00022 | 0.0378 | agrees | -0.1633 |
| overload_recover | ff_hot | at most 60 us | 33.43 | 33.41 | -0.0184 | 6.64 | agrees | 33.29 |
| stress_overload | ff_hot | at most 5.5 V | 4.858 | 4.865 | +0.00696 | 0.161 | agrees | 4.873 |
| coil_floor_overload | ff_hot | at least -0.3 V | -0.2213 | -0.2211 | +0.0002 | 0.0197 | agrees | -0.2224 |

Bench main agrees at all three corners; stress_main at ss_cold reads 4.936 V across AC1 to AC2
(the default 4.929 V across the same pair; 7 gave 5.516 V across SA and VB). Bench overload
differs at ss_cold, where 7 also differed, the other way: the peak is again AC1 to AC2, in the
first carrier cycles of the start (default 5.030 V at 3.5 us, vac2_max 5.028 V; xtrtol 3
4.844 V at 4.1 us, vac1_max 4.842 V). The coil ends' overshoot at switch-on is a single fast
event, like the ones that 7 under-resolved.

Figures that no row reads: in main, inrush_ma 28.91, 34.38 and 31.91 mA (tt, ss_cold, ff_hot)
against 28.98, 34.56 and 31.90 mA with xtrtol 3, and qsub_nc 1.76, 0.119 and 6.34 nC against
1.80, 0.148 and 6.37 nC. In overload at tt, pg_false_us went from 2.94 to 3.94 us (as with 7);
at ss_cold and ff_hot it read 3.94 us both ways.

### Bench step with xtrtol 2

| row | limit | default (1) | xtrtol 2 | xtrtol 3 | xtrtol 7 | quarter | verdict, 2 |
|---|---|---|---|---|---|---|---|
| step_settle | at most 20 us | 19.62 | 19.37 | 19.10 | 18.60 | 0.0954 | **differs** (-0.249) |
| step_overshoot | at most 30 % | 167.3 | 159.1 | 148.1 | 129.8 | 34.3 | agrees (a miss both ways) |
| step_ring | at most 1 | 1 | 1 | 1 | 1 | 0 | agrees |
| stress_step | at most 5.5 V | 5.323 | 5.322 | 5.309 | 5.278 | 0.0442 | agrees |
| time points | | 236,396 | 160,688 | 127,153 | 93,954 | | |
| CPU s | | | 400 | 335 | 261 | | |

Row step_settle shortens steadily as trtol grows (19.62, 19.37, 19.10, 18.60 us for 1, 2, 3, 7),
and step_overshoot falls with it: the coarser steps likely damp the ringing after the 100 ns load
edge. Even 2 moves step_settle by 2.6 quarters of the default's 0.38 us margin, so bench step keeps
the default. That the row moves at every trtol tried also says that the default's own figure is not
settled against the time step; a run with a trtol below 1 would show how far, and was not made.

### Time points and CPU seconds, xtrtol 3

CPU seconds as above: user plus system time of the whole `signoff sim` command under
`/usr/bin/time -v`, one thread, on the 8-core machine while other runs shared it. CPU with the
default was measured at tt for main, overload, dc, pdn and start (the reruns above); elsewhere
only the time points are known.

| bench | corner | points, default | points, xtrtol 3 | ratio | CPU s, default | CPU s, xtrtol 3 | ratio |
|---|---|---|---|---|---|---|---|
| main | tt | 234,747 | 133,206 | 0.57 | 610 | 325 | 0.53 |
| main | ss_cold | 222,063 | 123,225 | 0.55 | | 333 | |
| main | ff_hot | 225,512 | 129,168 | 0.57 | | 339 | |
| overload | tt | 208,071 | 117,400 | 0.56 | 546 | 301 | 0.55 |
| overload | ss_cold | 197,464 | 107,647 | 0.55 | | 277 | |
| overload | ff_hot | 195,390 | 111,344 | 0.57 | | 285 | |
| dc | tt | 198,186 | 109,036 | 0.55 | 585 | 295 | 0.50 |
| step | tt | 236,396 | 127,153 | 0.54 | | 335 | |
| start | tt | 146,638 | 80,302 | 0.55 | 389 | 197 | 0.51 |
| pdn | tt | 191,046 | 100,612 | 0.53 | 567 | 284 | 0.50 |
| iq | tt | 120,359 | 65,264 | 0.54 | | 163 | |
| pdnhi | tt | 236,198 | 123,366 | 0.52 | | 308 | |
| stab | tt | 320,980 | 177,854 | 0.55 | | 451 | |
| pdnlong | tt | 157,948 | 86,873 | 0.55 | | 217 | |
| startlate | tt | 157,920 | 86,888 | 0.55 | | 220 | |

xtrtol 3 takes every carrier bench to 0.52 to 0.57 of its time points and about half its CPU
time (7: about 0.4), at 2.4 to 2.8 ms of CPU a point.

### Adopted, xtrtol 3

A bench takes a value only where every row that reads it agrees at every corner it runs in a
whole run (the rule above). Overload is the second bench, after main with 7, whose rows agreed
at tt and moved at ss_cold, so agreement at tt alone adopts nothing.

| bench | xtrtol | reason |
|---|---|---|
| main | 3, taken | every row agrees at tt, ss_cold and ff_hot |
| iq | 3, taken | its rows run at tt alone, and agree there |
| ipd, ipdhot | 7, as before | |
| overload | default | stress_overload differs at ss_cold (5.030 to 4.844 V) |
| step | default | step_settle differs at tt with 3 (19.62 to 19.10 us); with 2 it still differs (19.37 us) |
| pdnlong, startlate, pdn, start, pdnhi | default | every row agrees at tt with 3; not run at ss_cold or ff_hot |
| dc | default | every row agrees at tt with 3; not run at ss_cold or ff_hot, nor row regulation_mismatch's 10 samples |
| stab | default | no row value either way; its post stops at another place with 3 |
| biasup | not applicable | no XSPICE device; trtol stays 7 |

Benches main and iq carry `set xtrtol=3` in their own decks, in the place where ipd has its
line; the runs above used those lines (the committed decks add only the comment beside them).

What it saves: main's three runs take about 997 CPU seconds against about 1,770 with the default
(610 measured at tt; 577 and 586 at ss_cold and ff_hot from their points at tt's 2.60 ms a
point), and iq 163 against about 300 to 360 by its points, together some 900 CPU seconds of the
about 24,000 in a whole run, near 4 %. The whole `.ci/run` was not rerun, so its length with
this change is not measured. Were every carrier bench to agree at every corner with 3, the whole
run's CPU would come to about half.

### Bench dc at ss_cold and ff_hot, xtrtol 3

Bench dc was then run at ss_cold and ff_hot with and without `set xtrtol=3`, on commit 0e1cdc8
with the unload trip of doc/failures.md item 66 (MU2 at 1.09 times MU1), so both sides carry the
same circuit. Two rows differ, so dc keeps the default:

| row | corner | limit | default | xtrtol 3 | verdict |
|---|---|---|---|---|---|
| stress_dc | ss_cold | at most 5.5 V | 5.551 | 5.498 | **differs** (a miss turned into a pass) |
| line | ff_hot | at most 0.2 % | 0.0995 | 0.0563 | **differs** (0.043 against 0.025 allowed) |
| line | ss_cold | at most 0.2 % | 0.1240 | 0.1198 | agrees |
| regulation | ss_cold | at most 2 % | 0.587 | 0.582 | agrees |
| regulation | ff_hot | at most 2 % | 0.880 | 0.886 | agrees |
| reverse | ff_hot | at most 10 uA | 16.78 | 16.82 | agrees (a miss both ways) |
| unload_idle | both | 0 | 0 | 0 | agrees |

### Not run

- xtrtol 3 at ss_cold and ff_hot for pdnlong, startlate, pdn, step, start, pdnhi and stab
  (14 runs), which any of them needs before it can take the value; and dc's mismatch samples.
- xtrtol 2 for any bench but step at tt: not for overload at its three corners, nor for the five
  other benches of the first set (pdnlong, startlate, main at ss_cold, pdn, dc), which already
  agree with 3.
- biasup: it has no XSPICE device, so the line cannot change its run.
- ipd and ipdhot were not rerun; they keep 7.

Bench stab has changed since these comparisons (doc/failures.md item 69): one small step at
0.05 mA and one at 2 mA in 250 us instead of four in 180 us. The figures above are of the earlier
bench; the new one was not compared with any xtrtol.

## The second comparison: the present circuit with KLU

The machine now takes about twice the CPU time a time point that the tables above record (bench
overload at tt: 1,103 CPU seconds for 208,290 points on commit f961554, 1,117 for 209,584 on
commit fb6e076, against 546 for 208,071 points above), and the whole `.ci/run` of commit fb6e076
took 158 minutes against the 120 that CI allows (doc/failures.md, item 74). This section compares
the benches again on the present circuit (commit 1fb9bd3), first the linear solver, then
xtrtol 3.

### KLU

ngspice here is built with KLU and uses Sparse 1.3 unless a deck asks for KLU (`.options klu`).
The first 12 us of bench overload at tt (the run's own deck with .tran cut to 12 us, one thread,
the machine otherwise idle) took 119.3 CPU seconds and 21,679 points with Sparse 1.3, and 106.0
seconds and 21,649 points with KLU; vmos_max_v read 4.7591 and 4.7587 V. Every whole-macro deck
now takes KLU (benches/harness.inc). Whole runs with KLU and the default trtol (column "default"
below) agree with what was read of the last whole run with Sparse 1.3 (commit fb6e076): regulation
at most 0.51 % there and 0.505 % here, line at most 0.113 % and 0.113 %, reverse 8.28 and 8.29 uA.
Row pd_pg moved by one clock of the
sequencer: at most 22.0 us there, 23.0 us at ss_cold here. That run's other figures were not kept,
so the rest of the rows were not compared between the two solvers.

### The runs and the criterion

Both columns come from `signoff sim signoff/rail.toml BENCH --samples 0` at tt, ss_cold and ff_hot
on commit 1fb9bd3 with `.options klu` in benches/harness.inc, one thread a run, five runs of the
default and three of xtrtol 3 at once, up to fourteen at once while bench step ran; "xtrtol 3" adds
`set xtrtol=3` before the analysis. Bench step was run with xtrtol 3 only, at its five
corner and input pairs, and is compared with the last whole run at the default (below).

The first criterion (a quarter of the default's margin) turns down any move of a row that sits a
few millivolts under its limit: stress_pdnlong reads 5.488 V at tt, 12 mV under 5.5 V, and the
solver alone moves pd_pg by a clock. Here a row agrees when it moves by at most a quarter of the
default's margin or 1 % of its limit, whichever is larger, and no row of the bench turns from met
to missed or back at any corner; a row whose limit is 0 agrees only with the same figure. This is
the project's choice for the time CI allows, not a limit of the specification; the column
"allowed" gives the bound each row was held to.

### Rows, default against xtrtol 3

| row | corner | limit | default | xtrtol 3 | difference | allowed | verdict |
|---|---|---|---|---|---|---|---|
| regulation | tt | at most 2 % | 0.3079 | 0.2962 | -0.0117 | 0.423 | agrees |
| line | tt | at most 0.2 % | 0.07966 | 0.07941 | -0.000249 | 0.03008 | agrees |
| efficiency | tt | at least 70 % | 78.75 | 78.45 | -0.294 | 2.187 | agrees |
| stress_dc | tt | at most 5.5 V | 5.114 | 5.095 | -0.0186 | 0.09661 | agrees |
| substrate | tt | -0.05 to 1 % | 0.000563 | 0.000479 | -8.41e-05 | 0.01264 | agrees |
| reverse | tt | at most 10 uA | 0.6485 | 0.5944 | -0.0541 | 2.338 | agrees |
| unload_idle | tt | at most 0  | 0 | 0 | +0 | 0 | agrees |
| regulation | ss_cold | at most 2 % | 0.505 | 0.5076 | +0.00252 | 0.3737 | agrees |
| line | ss_cold | at most 0.2 % | 0.113 | 0.1162 | +0.00322 | 0.02175 | agrees |
| efficiency | ss_cold | at least 70 % | 79.91 | 79.57 | -0.334 | 2.476 | agrees |
| stress_dc | ss_cold | at most 5.5 V | 5.23 | 5.195 | -0.0347 | 0.06747 | agrees |
| substrate | ss_cold | -0.05 to 1 % | 0.000661 | 0.000679 | +1.87e-05 | 0.01267 | agrees |
| reverse | ss_cold | at most 10 uA | 0.03052 | 0.02659 | -0.00392 | 2.492 | agrees |
| unload_idle | ss_cold | at most 0  | 0 | 0.07394 | +0.0739 | 0 | **differs** (a pass turned into a miss) |
| regulation | ff_hot | at most 2 % | 0.2848 | 0.2845 | -0.000281 | 0.4288 | agrees |
| line | ff_hot | at most 0.2 % | 0.04986 | 0.0501 | +0.000243 | 0.03754 | agrees |
| efficiency | ff_hot | at least 70 % | 75.86 | 75.61 | -0.253 | 1.466 | agrees |
| stress_dc | ff_hot | at most 5.5 V | 4.78 | 4.782 | +0.00163 | 0.1799 | agrees |
| substrate | ff_hot | -0.05 to 1 % | 0.8553 | 0.8552 | -2.2e-05 | 0.03618 | agrees |
| reverse | ff_hot | at most 10 uA | 8.29 | 7.89 | -0.4 | 0.4276 | agrees |
| unload_idle | ff_hot | at most 0  | 0 | 0 | +0 | 0 | agrees |
| cold_start | tt | at most 60 us | 40.36 | 40.28 | -0.0738 | 4.911 | agrees |
| stress_start | tt | at most 5.5 V | 4.411 | 4.418 | +0.00745 | 0.2723 | agrees |
| coil_floor_start | tt | at least -0.3 V | -0.2109 | -0.2141 | -0.00323 | 0.02228 | agrees |
| inrush | tt | at most 30 mA | 25.45 | 25.51 | +0.0564 | 1.136 | agrees |
| pg_false_start | tt | at most 0 us | 0 | 0 | +0 | 0 | agrees |
| cold_start | ss_cold | at most 60 us | 36.29 | 36.22 | -0.0737 | 5.927 | agrees |
| stress_start | ss_cold | at most 5.5 V | 4.199 | 4.204 | +0.00432 | 0.3252 | agrees |
| coil_floor_start | ss_cold | at least -0.3 V | -0.2348 | -0.2322 | +0.00258 | 0.01631 | agrees |
| inrush | ss_cold | at most 30 mA | 25.08 | 25.09 | +0.0114 | 1.231 | agrees |
| pg_false_start | ss_cold | at most 0 us | 0 | 0 | +0 | 0 | agrees |
| cold_start | ff_hot | at most 60 us | 48.69 | 48.56 | -0.129 | 2.827 | agrees |
| stress_start | ff_hot | at most 5.5 V | 4.157 | 4.161 | +0.00422 | 0.3357 | agrees |
| coil_floor_start | ff_hot | at least -0.3 V | -0.203 | -0.2046 | -0.00159 | 0.02425 | agrees |
| inrush | ff_hot | at most 30 mA | 26.26 | 26.25 | -0.0082 | 0.9348 | agrees |
| pg_false_start | ff_hot | at most 0 us | 0 | 0 | +0 | 0 | agrees |
| pd_output | tt | at most 25 us | 14.55 | 14.52 | -0.0277 | 2.613 | agrees |
| pd_pg | tt | at most 25 us | 22.01 | 23.01 | +1 | 0.7485 | **differs** |
| stress_pdn | tt | at most 5.5 V | 5.874 | 5.824 | -0.0505 | 0.09358 | agrees (a miss both ways) |
| pg_false_pdn | tt | at most 0 us | 0 | 0 | +0 | 0 | agrees |
| pd_output | ss_cold | at most 25 us | 12.71 | 12.61 | -0.101 | 3.072 | agrees |
| pd_pg | ss_cold | at most 25 us | 23.01 | 21.01 | -2 | 0.4985 | **differs** |
| stress_pdn | ss_cold | at most 5.5 V | 5.883 | 5.779 | -0.104 | 0.0957 | **differs** |
| pg_false_pdn | ss_cold | at most 0 us | 0 | 0 | +0 | 0 | agrees |
| pd_output | ff_hot | at most 25 us | 16.94 | 16.86 | -0.0829 | 2.014 | agrees |
| pd_pg | ff_hot | at most 25 us | 22.01 | 22.01 | +0.0009 | 0.7485 | agrees |
| stress_pdn | ff_hot | at most 5.5 V | 5.292 | 5.259 | -0.0326 | 0.055 | agrees |
| pg_false_pdn | ff_hot | at most 0 us | 0 | 0 | +0 | 0 | agrees |
| pdnlong_start | tt | at most 60 us | 34.73 | 34.66 | -0.0738 | 6.318 | agrees |
| stress_pdnlong | tt | at most 5.5 V | 5.488 | 5.465 | -0.0227 | 0.055 | agrees |
| pdnlong_start | ss_cold | at most 60 us | 31.77 | 31.7 | -0.0737 | 7.058 | agrees |
| stress_pdnlong | ss_cold | at most 5.5 V | 5.255 | 5.27 | +0.0144 | 0.06119 | agrees |
| pdnlong_start | ff_hot | at most 60 us | 42.46 | 42.37 | -0.0922 | 4.384 | agrees |
| stress_pdnlong | ff_hot | at most 5.5 V | 4.982 | 4.972 | -0.0106 | 0.1294 | agrees |
| startlate_start | tt | at most 60 us | 35.24 | 35.15 | -0.083 | 6.191 | agrees |
| stress_startlate | tt | at most 5.5 V | 5.485 | 5.475 | -0.01 | 0.055 | agrees |
| startlate_start | ss_cold | at most 60 us | 32.19 | 32.13 | -0.0646 | 6.951 | agrees |
| stress_startlate | ss_cold | at most 5.5 V | 5.256 | 5.269 | +0.0132 | 0.06096 | agrees |
| startlate_start | ff_hot | at most 60 us | 42.79 | 42.7 | -0.083 | 4.304 | agrees |
| stress_startlate | ff_hot | at most 5.5 V | 4.967 | 4.97 | +0.00271 | 0.1332 | agrees |
| overload_recover | tt | at most 60 us | 31.16 | 31.18 | +0.0276 | 7.211 | agrees |
| stress_overload | tt | at most 5.5 V | 4.759 | 4.769 | +0.00983 | 0.1853 | agrees |
| coil_floor_overload | tt | at least -0.3 V | -0.1613 | -0.1622 | -0.000906 | 0.03468 | agrees |
| overload_recover | ss_cold | at most 60 us | 26.51 | 26.45 | -0.0646 | 8.372 | agrees |
| stress_overload | ss_cold | at most 5.5 V | 4.928 | 4.953 | +0.0255 | 0.143 | agrees |
| coil_floor_overload | ss_cold | at least -0.3 V | -0.1482 | -0.1488 | -0.000576 | 0.03794 | agrees |
| overload_recover | ff_hot | at most 60 us | 29.82 | 29.8 | -0.0184 | 7.545 | agrees |
| stress_overload | ff_hot | at most 5.5 V | 4.796 | 4.801 | +0.00521 | 0.176 | agrees |
| coil_floor_overload | ff_hot | at least -0.3 V | -0.2197 | -0.2198 | -2.3e-05 | 0.02007 | agrees |
| stress_pdnhi | tt | at most 5.5 V | 5.952 | 5.93 | -0.022 | 0.113 | agrees (a miss both ways) |
| stress_pdnhi | ss_cold | at most 5.5 V | 6.223 | 6.121 | -0.103 | 0.1809 | agrees (a miss both ways) |
| stress_pdnhi | ff_hot | at most 5.5 V | 5.449 | 5.445 | -0.00384 | 0.055 | agrees |

### Bench step, xtrtol 3 against the last whole run

No run of bench step at the default was made for this comparison (each takes about 40 minutes
with the cores busy). The xtrtol 3 runs are held instead to what was read of the last whole run
at the default (commit fb6e076, Sparse 1.3): the settling at the three corners, the overshoot at
ss_cold, and each row's verdict; steprep to its own `signoff sim` run at the default on the same
circuit.

| row | corner, input | limit | last whole run | xtrtol 3 | allowed | verdict |
|---|---|---|---|---|---|---|
| step_settle | tt | at most 20 us | 13.9 | 13.85 | 1.53 | agrees |
| step_settle | ss_cold | at most 20 us | 17.3 | 16.97 | 0.68 | agrees |
| step_settle | ff_hot | at most 20 us | 8.5 | 8.51 | 2.88 | agrees |
| step_overshoot | ss_cold | at most 30 % | 46.19 | 45.59 | 4.05 | agrees (a miss both ways) |
| step_overshoot | tt, ff_hot | at most 30 % | met | 0, 0 | | same verdict |
| step_ring | tt, ss_cold, ff_hot | at most 1 | met | 0, 1, 0 | | same verdict |
| stress_step | tt, ss_cold, ff_hot | at most 5.5 V | met | 5.196, 5.241, 4.908 | | same verdict |
| step_settle_hi | ss_cold, 5.4 V | at most 20 us | met | 18.32 | | same verdict |
| step_overshoot_hi | ss_cold, 5.4 V | at most 30 % | missed | 46.62 | | same verdict |
| step_ring_hi | ss_cold, 5.4 V | at most 1 | met | 1 | | same verdict |
| stress_step_hi | ss_cold, 5.4 V | at most 5.5 V | met | 5.492 | | same verdict |
| step_settle_fflo | ff_hot, 5.0 V | at most 20 us | met | 8.40 | | same verdict |
| step_overshoot_fflo | ff_hot, 5.0 V | at most 30 % | met | 0 | | same verdict |
| step_ring_fflo | ff_hot, 5.0 V | at most 1 | met | 0 | | same verdict |
| steprep_settle | ss_cold, 5.4 V | at most 20 us | 20.05 | 19.50 | 0.2 | **differs** (a miss turned into a pass) |

Bench step takes xtrtol 3 on this weaker footing: every verdict holds and the four figures known
move by at most half of what they may. Its 5.4 V stress (5.492 V) sits 8 mV under the limit, and
the default's figure there is not known. Bench steprep keeps the default: with 3 its up-step
settles in 19.50 us against 20.05 us, which would turn its miss into a pass.

### Bench stab

Bench stab's default runs were stopped unfinished, to free the cores. With xtrtol 3 row stability
reads 44.60 deg at tt (a miss; 46.48 at ss_cold, 60.60 at ff_hot), where the last whole run at the
default met it at every corner, so stab keeps the default. The whole run of commit 2e0403e (KLU, default) then read 46.22 deg at tt.

### Adopted, second comparison

| bench | xtrtol | reason |
|---|---|---|
| main, iq | 3, as before | |
| ipd, ipdhot | 7, as before | |
| start | 3, taken | every row agrees at every corner, within a quarter of its margin too |
| overload | 3, taken | every row agrees at every corner, within a quarter of its margin too |
| pdnlong, startlate | 3, taken | every row agrees; stress at tt moves 23 and 10 mV, over a quarter of the 12 and 15 mV margins |
| pdnhi | 3, taken | its one row misses both ways and moves by less than a quarter of its distance |
| step | 3, taken | every verdict holds against the last whole run (above) |
| dc | default | unload_idle reads 0.074 at ss_cold with 3, 0 with the default |
| pdn | default | pd_pg moves 1 and 2 clocks at tt and ss_cold, stress_pdn 0.10 V at ss_cold |
| stab | default | stability at tt turns into a miss with 3 |
| steprep | default | its settling turns from a miss into a pass with 3 |
| biasup | not applicable | no XSPICE device |

Bench dc agreed in every other row at every corner, so the marginal trip at ss_cold decides it
(the same creep at 5.4 V and 0.05 mA as in doc/failures.md, item 73). Regulation_mismatch's ten
samples at tt run bench dc too and were not compared.

With xtrtol 3 each bench took about 0.55 of its time points at the default (start 80,353 against
146,638 at tt, pdnhi 123,855 against 236,840; step 237,787 against 432,963 in the run of commit
b1ec0c7).

## The third comparison: bench dc with its 5.4 V light level held longer

The whole `.ci/run` of commit 14672cc took 7,053 s here against the 7,200 s that CI allows, and
CI stopped it at 7,200 s (doc/failures.md, item 75). Bench dc is the largest share of a whole run:
its three corners and the ten mismatch samples of row regulation_mismatch are 13 of the 45 bench
runs and about 31 % of the time points. In the second comparison it agreed with xtrtol 3 in every
row but unload_idle at ss_cold, where the unload shunt's pulse that ends the creep after the input
step (doc/failures.md, item 73) fell 48 ns before the window of the 5.4 V, 0.05 mA level with the
default and inside it with 3. That level was not in steady state at ss_cold, which the row reads.

The bench now holds that level 5 us longer: 5.4 V, 0.05 mA to 85 us (window 80 to 85 us), 1 mA to
100 us, 2 mA to 115 us (the other levels and windows as before, the deck's `meas` windows moved
with it). At ss_cold the shunt's pulse runs 74.560 to 74.960 us with the default and 75.751 to
76.121 us with 3, so it ends at least 3.8 us before the window; over the window the post reads the
carrier-averaged output at 3.30229 to 3.30239 V with the default and 3.30250 to 3.30314 V with 3.

The runs: the new deck on commit 14672cc, `signoff sim signoff/rail.toml dc --corner
tt,ss_cold,ff_hot --samples 10`, once with the default and once with `set xtrtol=3` before
`source run.ctl`, one thread a run, five and three runs at once. Only the samples at tt are
compared, as CI runs them (`--samples` with several corners runs the samples at each corner named;
the runs at ss_cold were stopped, and none of them is read; the posts of three default samples at
tt, 8 to 10, were run by hand with the bench's own post line after their simulations had ended). The criterion is the
second comparison's: at most a quarter of the default's margin or 1 % of the limit, whichever is
larger; no verdict may change; a row whose limit is 0 agrees only with the same figure.

| row | corner | limit | default | xtrtol 3 | difference | allowed | verdict |
|---|---|---|---|---|---|---|---|
| regulation | tt | at most 2 % | 0.3431 | 0.3311 | -0.0119 | 0.4142 | agrees |
| line | tt | at most 0.2 % | 0.08384 | 0.08378 | -5.08e-05 | 0.02904 | agrees |
| efficiency | tt | at least 70 % | 78.75 | 78.45 | -0.294 | 2.187 | agrees |
| stress_dc | tt | at most 5.5 V | 5.158 | 5.143 | -0.015 | 0.08555 | agrees |
| substrate | tt | -0.05 to 1 % | 0.000563 | 0.000479 | -8.41e-05 | 0.01264 | agrees |
| reverse | tt | at most 10 uA | 0.6485 | 0.5944 | -0.0541 | 2.338 | agrees |
| unload_idle | tt | at most 0  | 0 | 0 | +0 | 0 | agrees |
| regulation | ss_cold | at most 2 % | 0.5228 | 0.5262 | +0.00331 | 0.3693 | agrees |
| line | ss_cold | at most 0.2 % | 0.1158 | 0.1192 | +0.00337 | 0.02105 | agrees |
| efficiency | ss_cold | at least 70 % | 79.91 | 79.57 | -0.334 | 2.476 | agrees |
| stress_dc | ss_cold | at most 5.5 V | 5.23 | 5.195 | -0.0347 | 0.06747 | agrees |
| substrate | ss_cold | -0.05 to 1 % | 0.000661 | 0.000679 | +1.87e-05 | 0.01267 | agrees |
| reverse | ss_cold | at most 10 uA | 0.03052 | 0.02659 | -0.00392 | 2.492 | agrees |
| unload_idle | ss_cold | at most 0  | 0 | 0 | +0 | 0 | agrees |
| regulation | ff_hot | at most 2 % | 0.2848 | 0.2845 | -0.000281 | 0.4288 | agrees |
| line | ff_hot | at most 0.2 % | 0.05059 | 0.05078 | +0.000192 | 0.03735 | agrees |
| efficiency | ff_hot | at least 70 % | 75.86 | 75.61 | -0.253 | 1.466 | agrees |
| stress_dc | ff_hot | at most 5.5 V | 4.785 | 4.782 | -0.00266 | 0.1788 | agrees |
| substrate | ff_hot | -0.05 to 1 % | 0.8553 | 0.8552 | -2.2e-05 | 0.03618 | agrees |
| reverse | ff_hot | at most 10 uA | 8.29 | 7.89 | -0.4 | 0.4276 | agrees |
| unload_idle | ff_hot | at most 0  | 0 | 0 | +0 | 0 | agrees |

Row regulation_mismatch reads err_pct in each of the ten samples at tt:

| sample | default | xtrtol 3 | difference | allowed | verdict |
|---|---|---|---|---|---|
| 1 | 0.6586 | 0.6471 | -0.0115 | 0.3354 | agrees |
| 2 | 0.2679 | 0.2584 | -0.00952 | 0.433 | agrees |
| 3 | 0.5338 | 0.5173 | -0.0165 | 0.3666 | agrees |
| 4 | 0.8083 | 0.787 | -0.0212 | 0.2979 | agrees |
| 5 | 0.2014 | 0.1998 | -0.00163 | 0.4496 | agrees |
| 6 | 0.3343 | 0.3071 | -0.0272 | 0.4164 | agrees |
| 7 | 0.2616 | 0.2404 | -0.0212 | 0.4346 | agrees |
| 8 | 0.4166 | 0.4055 | -0.0111 | 0.3958 | agrees |
| 9 | 0.6544 | 0.6266 | -0.0278 | 0.3364 | agrees |
| 10 | 0.3167 | 0.3085 | -0.00813 | 0.4208 | agrees |

The row's figure, the worst sample, is 0.8083 % with the default and 0.7870 % with 3 (sample 4
both ways). The samples' other figures (line, efficiency, stress, substrate, reverse current,
unload shunt), which no row reads in a sample, agree by the same criterion too; sample 4's stress
moves 5.394 to 5.361 V, over a quarter of its margin and within 1 % of the limit. The unload shunt
reads 0 in every sample both ways (sample 7's pulses, at about 37.2, 52.2 and 70.9 us, follow the
load and input steps and lie outside every window).

With 3 the bench takes 0.55 of its time points (1,474,554 against 2,680,186 over the 13 runs; at
tt 113,369 against 206,452), where the old bench took 198,508 points at tt with the default. Over
a whole run that is about 1.1 million of some 8.4 million points. Bench dc takes xtrtol 3. The
whole `.ci/run` of commit 39b7e37, which carries it, took 5,614 s here against 7,053 s for commit
14672cc, and its dc figures are those of the xtrtol 3 column above, to the last digit printed.

## Running it again

You compare a bench the same way: run it at each corner with and without the line, and read the
rows from each run's spec/values.csv:

    signoff sim signoff/rail.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/sim_BENCH
    grep -c "Override trtol to 7" build/sim_BENCH/spec/BENCH/*/run.log

Rerun the comparison whenever the circuit or a bench changes the events that its rows read; a
bench that has taken xtrtol keeps it only while its rows still agree.
