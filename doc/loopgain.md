# Loop gain

`make loopgain` measures the regulation loop's gain by voltage injection at FB, at 0.05 and 2 mA,
at tt, ss_cold and ff_hot (`LG_CORNERS` and `LG_LOADS` pick fewer). Each run is a plain ngspice
deck, `benches/loopgain.sp`, with the analog blocks joined as in `ip/rail_analog.spice` and EN held
high instead of the sequencer. A floating source between the divider tap and the amplifier's
input adds four tones of 0.7 mV each. `benches/post/loopgain.py` fits each tone on both sides of
the source over the last whole period of the base frequency, which holds whole carrier periods, and
takes T = -V(divider side) / V(amplifier side). Crossover is interpolated between the two tones
around |T| = 1, and the phase margin is 180 degrees plus the phase of T there.

| load | tones | base period (window) | run length |
|---|---|---|---|
| 0.05 mA | 5, 10, 20, 40 kHz | 400 us | 420 us |
| 2 mA | 40, 80, 160, 320 kHz | 100 us | 170 us |

The figures are schematic (kit models, estimated wire loads). You read the phase margin with about
+-4 degrees of interpolation error between tones. The target is 45 degrees at every corner and both
loads, and the aim is 60.

## Results

<!-- loopgain table -->
| corner | load (mA) | crossover (kHz) | phase margin (deg) | |T| and phase at the tones |
|---|---|---|---|---|
| tt | 0.05 | 13.1 | 43.2 | 5 kHz: 2.02, -253 deg; 10 kHz: 1.4, -152 deg; 20 kHz: 0.587, -112 deg; 40 kHz: 0.344, -89 deg |
| tt | 2 | 172.6 | 59.2 | 40 kHz: 4.74, -114 deg; 80 kHz: 2.36, -113 deg; 160 kHz: 1.09, -118 deg; 320 kHz: 0.496, -145 deg |
| ss_cold | 0.05 | 18.2 | 47.4 | 5 kHz: 2.19, -219 deg; 10 kHz: 1.32, -168 deg; 20 kHz: 0.957, -127 deg; 40 kHz: 0.648, -73 deg |
| ss_cold | 2 | 151.6 | 57.9 | 40 kHz: 4.23, -117 deg; 80 kHz: 2.06, -114 deg; 160 kHz: 0.94, -123 deg; 320 kHz: 0.417, -155 deg |
| ff_hot | 0.05 | 22.9 | 52.1 | 5 kHz: 1.81, -143 deg; 10 kHz: 5.37, -188 deg; 20 kHz: 1.1, -139 deg; 40 kHz: 0.688, -82 deg |
| ff_hot | 2 | 204.0 | 59.6 | 40 kHz: 5.48, -117 deg; 80 kHz: 2.77, -112 deg; 160 kHz: 1.31, -113 deg; 320 kHz: 0.607, -134 deg |
<!-- end of loopgain table -->

The table is `make -j3 loopgain` on a clone of commit 4d29fe4 (the first field limiter; the
regulation loop's blocks as now) with the tones of commit 0b1953c, schematic, 2026-12-22. At 2 mA
the loop crosses over at 150 to 200 kHz with 58 to 60 degrees. The 0.05 mA rows are not to be
trusted: |T| is not monotonic over the tones (ff_hot: 1.81 at 5 kHz, 5.37 at 10 kHz; tt: a phase
of -253 degrees at 5 kHz), so something other than the small-signal loop (the unload comparator
near its trip, or the loop's slow tail still settling in the 400 us record) moves the output at
those tones; an earlier run with tones of 2.5 to 20 kHz read 8.5 kHz and 38.5 degrees at tt. These
runs predate the 60 uA bleeder on VOUT (doc/failures.md item 69) and were not repeated with it.
At light load the phase margin is read instead from bench stab, which fits the mode after a small
step at 0.05 mA over a 120 us window (the mode is 60 to 100 us long) and at 2 mA; its figures are
in the README's results table.
