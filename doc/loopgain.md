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
<!-- end of loopgain table -->
