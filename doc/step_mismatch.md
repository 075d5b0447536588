# Load steps over mismatch

`make step-mismatch` runs bench step (0.05 to 2 mA at 60 us and back at 100 us, 5.2 V, 27 C) at
tt over 10 fixed-seed mismatch samples, through signoff/mismatch/rail.toml, which repeats the three
step rows with `samples = 10` and gates nothing. It is not part of CI. The figures below are from
`make step-mismatch JOBS=3` on commit c004ba7, with the core simulated from its extraction and
every other block from its schematic. The nominal run (no mismatch) is the first line.

| run | 0.05 to 2 mA: settle (us) | overshoot (%) | later lobes | 2 to 0.05 mA: settle (us) | overshoot (%) | later lobes |
|---|---|---|---|---|---|---|
| nominal | 19.6 | 0 | 0 | 13.2 | 167 | 1 |
| sample 1 | 20.8 | 0 | 0 | 4.98 | 0 | 0 |
| sample 2 | 19.3 | 0 | 0 | 7.97 | 106 | 1 |
| sample 3 | 18.7 | 0 | 0 | 4.72 | 0 | 0 |
| sample 4 | 20.8 | 0 | 0 | 9.74 | 0 | 0 |
| sample 5 | 19.8 | 0 | 0 | 3.83 | 0 | 0 |
| sample 6 | 40 (window end) | 49.4 | 7 | 39.2 | 104 | 6 |
| sample 7 | 19.9 | 0 | 0 | 4.28 | 63.2 | 1 |
| sample 8 | 19.7 | 0 | 0 | 4.42 | 0 | 0 |
| sample 9 | 20.4 | 0 | 0 | 7.8 | 90.7 | 1 |
| sample 10 | 19.3 | 0 | 0 | 15.7 | 0 | 0 |

Against the specification's limits (settling at most 20 us, overshoot at most 30 %, at most one
overshoot), the rows read:

| row | worst sample | samples outside the limit |
|---|---|---|
| step_settle | 40 us (sample 6) | 4 of 10 (samples 1, 4, 6, 9) |
| step_overshoot | 105.8 % (sample 2) | 4 of 10 (samples 2, 6, 7, 9) |
| step_ring | 7 (sample 6) | 1 of 10 (sample 6) |

The step up settles in 18.7 to 20.8 us in every sample but one, so the PI tail that sets it at
the nominal corner (doc/failures.md item 50) sets it over mismatch too, within 1.2 us. The step
down depends on the unload shunt: in four samples it takes the output under its final value (as
in the nominal run, 167 %), and in the others the step down settles in 3.8 to 15.7 us with no
overshoot. Sample 6 rings through the whole record, before the first step as well: the
output swings about 3.294 to 3.308 V with a period near 8 us at both loads, so that sample cycles
in steady state. Its highest level, +0.24 % over 3.3 V, is within the unload comparator's designed
offset of about +0.3 %, which is the failing case the design review gives for the unload trip
(R5): the trip lies inside its own offset spread. The comparator's own nodes were not written in
that run, so the cycling is not yet traced to it. These misses stand in signoff/pending.
