# Design failures

Each failure met while building the macro, with its cause and its fix. Figures are schematic
(ngspice 45, kit models, estimated junction areas), from the run named.

## bias

1. **A 1 uA core settled too slowly.** After the start-up kick the core settled with a time
   constant of about 0.2 us against 20 unit gates on each line: 1.45 us from a VSNS ramp.
   Fix: each core branch two units wide (2 uA): 1.12 us (bench biasup, tt).
2. **A stacked weak pull-up over-stressed itself.** Four PMOS of W 0.42, L 20 in series, gated by
   BIAS_EN, had their inner nodes kicked to -2.8 V and +4.3 V by the 5 ns edges: 6.1 V across a
   device. Fix: a PMOS diode over a single PMOS; the cell's largest stress is now 3.8 V.

## lshift

3. **The latch drew current with VDD18 at 0.** Node B floated at 0.59 V, coupled up by the VB
   ramp, and the output inverter drew 107 nA from VB. Fix: cross-coupled NMOS keepers: 41 pA.
4. **A minimum-length input inverter leaked** 0.22 uA from VDD18 at ff, 125 C. Fix: L 0.5 um:
   15 pA.
5. **HB went negative when VDD18 and HOLD fell together** (-0.16 V, putting 5.16 V across MNB at
   VB 5.0 V). Fix: 50 fF (MIM) on HB: 5.02 V.
6. **Open: the latch reaches 5.52 V for a few ns with VB at 5.5 V** (node A dips 17 mV below
   ground on the HOLD edges). It stays within 5.5 V for VB up to about 5.45 V; the whole-macro
   benches print the figure (vmos_max_v).

## pgcomp

7. **WIN rose at VSNS = 1.27 V at ss, -40 C** during a 0 to 3.3 V ramp: with the second stage
   built as "low = edge met", its PMOS had no headroom while the NB sinks were alive. Fix: the
   polarity reversed, so that "met" needs a high output, which a starved front end cannot make.
8. **Response was 1.3 us** at 1 % overdrive (1 uA tail, 12 mV hysteresis, a large second-stage
   gate). Fix: 2 uA tail, a clamp diode, a small second-stage gate, 42 nA of hysteresis current:
   0.75 us at worst (ss).
9. **The AND's node N1 was kicked to 2.04-2.17 V at ff** (VDD18 1.98 V), with an 80 mV blip on the
   bias line: open switches let the current source's output charge to VSNS and dump into the
   diode when they closed. Fix: a dump diode, and a cascode whose gate is VDD18.
10. **pgcomp could raise WIN with only PB alive.** Fix: the AND's current comes from a local PMOS
    fed from NB, so PB is not used.

11. **A hysteresis leg's middle node was kicked to 8.4 V when the bias woke** (bench step, tt,
    the first whole-macro runs; vmos_max_v 8.6 V): the switch sat on the comparator's side, so
    the node floated between two off devices while NB was 0, and the long NB copy's gate charge
    lifted it when NB rose. Fix: the NB copy on the comparator's side, the switch to GND; the
    thresholds moved by under 0.5 mV (the earlier pgcomp decks, rerun).

## core and erramp (the power loop)

12. **The well switch at W 1, L 2 conducted at every carrier edge**: 1.3 uA of VB load, about
    18 uA of substrate current. Fix: W 0.42, L 10.
13. **The well switch's middle node was pumped to -6.5 V with VOUT low** (9.2 V across MS1; in
    the first whole-macro run, 10.8 V between VB and that node). Fix: a keeper diode (MS3) on it.
14. **VG rippled 0.8 V p-p at 13.56 MHz** through the pass devices' gate-to-well coupling; its dips
    tripped the detector and the loop lost its pull-down. Fix: 20 pF on VB, 4 pF from VG to VB,
    0.2 pF averaging on DET.
15. **VG lagged VB while the carrier rose, and the inrush reached 40 mA** with VG's capacitor to
    GND. Fix: that capacitor moved to VB (inrush 23 mA at tt, 5.2 V).
16. **A cold start locked at 2.6 V**: the anti-windup diode pulled VG 1 V under the floor and the
    pass devices conducted backwards (also seen in the first whole-macro run of bench main, which
    stayed at 2.6 V). Fix: a native floor clamp from VB driven by DET.
17. **The DET reference as two stacked devices** let its floating middle node charge to 8 V.
    Fix: a single device.
18. **The pull-up of the sink's cut switch came from the signal mirror**, so it vanished whenever
    the amplifier pulled down and the sink stayed cut for 20 us after a hold. Fix: a fixed 0.1 uA.
19. **A boost current injected at the integrator's output made VG jump 1.9 V**, and the start-up
    ended in a relaxation cycle. Fix: the boost charges the compensation capacitor directly.
20. **RZ of 9.4 Mohm** put a pole near 100 kHz through its substrate capacitance and the loop
    rang. Fix: 4.7 Mohm with twice the input pair's gm.
21. **The start-up replica, always connected, drew microamps from VB.** Fix: switched in only
    during start-up.
22. **The unload trip was soft** (0.25 V per mV at FB). Fix: two gain stages after the comparator.
23. **Loop gain below the plan**: the pass stage's transconductance at 1 mA measured 2.9 mS (the
    plan's arithmetic gave about 7 mS), a 44 kHz crossover. Fix: twice the input pair's gm.
24. **The native follower has no headroom in regulation**, as the design review predicted (R2):
    it is kept, and the PMOS pull-up from VB carries the top of VG's range. Bench dc's
    follower_share (the follower's mean current into VG over that of every pull-up, each level's
    whole carrier periods; `signoff sim` of commit 0971433's deck, extracted core, post of commit
    c132140): at most 1.0e-9 at tt (MPU 3.9 uA), 1.6e-12 at ss_cold (MPU 2.6 uA) and 1.0e-7 at
    ff_hot (MPU 4.6 to 6.5 uA) at every level but ff_hot 5.0 V 2 mA, where it is 0.61 of only
    27 nA: there the pull-up is cut (item 62).
25. **Power-down current 3 uA at 125 C, limit 2 uA** (bench ipd, tt): with the carrier off one
    coil end floated up to 2 V on leakage, so the series well switch (gates on the coil ends) went
    half off, VB sagged 0.3 V under VOUT, the VOUT-side parasitic PNP carried 3.7 uA and the pass
    devices leaked 1.2 uA with their gates at VB. Fix: the well switch driven by a carrier
    detector (natives charging a node from the coil ends, a leaker, 200 fF): 0.44 uA (a copy of the
    ipd run with the new core).
26. **Open: the parasitic PNPs scaled by m carry m times the unit's junction capacitance** too:
    about 5 pF emitter-base and 7 pF collector-base per coil end, some 40 times the junction they
    replace. It adds VB ripple and about 3 mA of reactive coil current at light load. The kit has
    no PNP whose saturation current and capacitance scale apart.

## Simulation and measurement

27. **ngspice drops `save` lines of a sourced script** unless that script also runs the analysis:
    the first stress scripts saved nothing, and the bias bench's stress figure lost its nodes.
    Fix: benches/post/stress.py writes run.ctl with the saves and the `run` (tests/test_stress.py).
28. **Saving every node cost 1.8 GB in bench main** (the divider string alone has 480 nodes).
    Fix: the benches save the MOS terminal nodes and the nodes they read, and nothing else.
29. **Any XSPICE bridge more than doubles the time points** of the whole-macro benches: 34,000
    against 14,600 in the first 20 us of bench main at tt. It is not d_cosim itself: with the
    sequencer's outputs from equal sources and no bridge the run took 14,600 points, and a single
    adc_bridge on a constant node brought back 34,000. Not mended: the sequencer runs in Icarus
    through d_cosim, as the plan requires; the benches are kept short instead.
64. **Tried, kept for two benches only: `set xtrtol=7` in every bench** (trtol back to 7 against
    the 1 that the XSPICE devices impose; every bench at tt, commit 3513877 with the line in
    benches/prerun.inc, against the CI run of commit 3c31d37). Every carrier bench took about 0.4
    of its time points and of its CPU time, but the stress figure (vmos_max_v) moved past a
    quarter of its margin in 8 of 13 benches, both ways and up to 1.2 V: 5.31 to 6.51 V in
    pdnlong and 5.31 to 6.24 V in startlate (pass to miss, across the error amplifier's source
    nodes and VB), 5.97 to 5.65 V in pdn. Row line moved 0.182 to 0.123 %, step_settle 19.6 to
    18.6 us, step_overshoot 167 to 130 %. Main and overload agreed at tt, but at ss_cold
    stress_main went 4.93 to 5.52 V (pass to miss, SA against VB) and stress_overload 5.03 to
    5.16 V (commit 5b184b2). Likely cause: the larger steps leave single fast events
    under-resolved. Fix: the line only in ipd and ipdhot, whose rows agree at every corner (few
    points saved); doc/ci_time.md has the rows and times.
65. **Tried, kept for two benches only: `set xtrtol=3` in the carrier benches, 2 in bench step**
    (commit e3e68ea with the line in each bench's own deck, against the CI run of commit 3c31d37).
    With 3 every carrier bench took 0.52 to 0.57 of its time points and about half its CPU time, and
    35 of the 36 rows read at tt agreed (stress within 0.07 V, the worst pair AC1 to AC2 as with the
    default; pdnlong 5.310 to 5.305 V, where 7 gave 6.51 V). Row step_settle moved 19.62 to 19.10 us
    (a quarter of its 0.38 us margin is 0.095 us), and 19.37 us with 2; overload agreed at tt and
    ff_hot but stress_overload went 5.030 to 4.844 V at ss_cold, the coil ends' peak in the first
    carrier cycles. Cause: the same as item 64, smaller; step_settle shortens at every trtol tried
    (1, 2, 3, 7). Fix: 3 in main (agrees at tt, ss_cold and ff_hot) and iq (tt only); the other
    benches keep the default until their rows are run at ss_cold and ff_hot (doc/ci_time.md).
74. **CI ran past its 120 minutes** (the whole `.ci/run` of commit fb6e076: 158 minutes and 1,000
    CPU-minutes on 8 cores; CI stopped the run of commit 1fb9bd3 at 120 minutes). Bench overload
    took 1,103 and 1,117 CPU seconds at tt for 208,290 and 209,584 time points on commits f961554
    and fb6e076 (`signoff sim`, one run alone), against 546 seconds for 208,071 points when
    doc/ci_time.md was first written: the machine now takes about twice the CPU time a point, and
    the circuit change did not add to it. In that run overload and pdnhi hit their 20-minute
    time-outs at every corner, and the three longest runs (steprep, and step at ss_cold and 5.4 V
    and at ff_hot and 5.0 V) started last: signoff was seen to start the runs in the order of the
    rows that first need them. Fix: KLU instead of Sparse 1.3 in every whole-macro deck (about 0.89
    of the CPU time), `set xtrtol=3` in the benches whose rows agree with the default at every
    corner (doc/ci_time.md, section "The second comparison"), the longest runs' rows first in
    signoff/rail.toml, time-outs of about twice each run's time with all cores busy, and `make test`
    running pytest and the two configurations side by side.
75. **CI ran past its 7,200 s again** (CI stopped the whole `.ci/run` of commit 14672cc at 7,200 s;
    the same run here took 7,053 s, and CI's passing run of commit d6ad283 7,039 s: about 2 % to spare).
    The slowdown of item 74 is the machine's: commit 3513877's own deck of bench overload at tt
    (Sparse 1.3, default trtol), which took 546 CPU seconds when doc/ci_time.md was first written,
    had used 1,165 CPU seconds unfinished when it was stopped, and the present deck with the
    default trtol took 1,127 seconds for 209,564 points (`signoff sim`, two runs on the machine).
    Bench dc, 13 of the 45 bench runs with the ten mismatch samples and about 31 % of the time
    points, kept the default trtol only because row unload_idle read 0.074 at ss_cold with
    xtrtol 3: the unload shunt's pulse that ends the creep after the input step (item 73) fell
    into the window of the 5.4 V, 0.05 mA level, where with the default it ended 48 ns before it.
    That level was not in steady state at ss_cold. Fix: bench dc holds that level 5 us longer
    (window 80 to 85 us, 115 us in all; the pulse ends at 74.96 us with the default and 76.12 us
    with xtrtol 3) and takes xtrtol 3, with which every row agrees at tt, ss_cold and ff_hot and
    in the ten samples, at 0.55 of the points (doc/ci_time.md, section "The third comparison").
    The whole `.ci/run` of commit 39b7e37 then took 5,614 s here (nothing else on the machine),
    with the same figures in every row but bench dc's, whose figures are those of the comparison.

## Open after the first run at every corner

The whole run of commit e50cfd9 (`bash .ci/run` on a clean clone, schematic) misses these rows;
each stands in signoff/pending with its figure. Items 30 to 34 are the second cut of the
error amplifier and items 35 to 37 the coil-end devices of the core (schematic runs named in
each).

30. **The loop had 13 degrees of margin at 2 mA** (first cut, `make loopgain` at tt: crossover
    96.9 kHz, 13.1 degrees). The gate driver's follower MPF carried 0.18 uA, because MPU's
    standing current was the difference of two signal currents, and RZ (4.7 Mohm) with its own
    substrate capacitance and XL's node capacitance cost about 26 degrees. Fix: MPU fed by a bias
    mirror of its own (4 uA, so MPF sits near 100 uS), MPF w 6, RZ halved to 2.35 Mohm (proportional
    gain near 30) and CC 17 pF (zero near 4 kHz). Second cut, tt, 2 mA: crossover 67 kHz, 73
    degrees (read from the run with the sag comparator of item 33 present and its boost
    disconnected; its main pair is the same). 0.05 mA and the other corners: see doc/loopgain.md.
31. **The integrator wound down while DET cut the sink, and the cold start relayed** (first cut,
    bench start, tt: 69.7 us). Fix: while DET alone cuts the sink (a copy of the cut, CUTD), a
    diode-connected copy of MPF from VG holds XL at VG - Vsg and takes the amplifier's pull-down
    current, so XL and then ZC track VG. The first try of this (second cut, tt) crawled from 2.5
    to 2.9 V over 60 us (t_us 80 us, the record's end): MPU's fixed 4 uA now held VG above the
    floor clamp whenever the sink was cut. Fix: MPK turns MPU off while DET cuts the sink. Bench
    start, tt: 44.1 us to the last entry into 1 %, inrush 24.2 mA, vmos_max_v 4.27 V.
32. **The start-up current hung on VB's offset under the coil peak** (design review R18). Fix: the
    start-up sink (MSU, gate SUG) feeds a 1 um replica finger on each coil end through a switch
    that is on only in start-up, so the pass devices carry about 480 times the sink's current.
    DC scratch deck (tt; one coil end held at 2.5 to 4.5 V, VB forced 0, 0.25 and 0.5 V under it,
    pass drain at 1.5 V): at a coil end of 3.5 V the pass current is 16.8, 14.6 and 12.3 mA for
    offsets of 0, 0.25 and 0.5 V; the old replica on VB gave 0.5, 4.9 and 12.8 mA. What remains
    is the sink's own dependence on VB (its gate sits at VB): 5.6 mA at 2.5 V to 32 mA at 4.5 V,
    offset 0. In bench start the coil end settles near 3.5 V and the inrush is 24.2 mA (tt).
33. **A sag boost made the loop relax** (second cut, a try, not kept). A full 0.05 to 2 mA step
    needs VG to fall about 1.35 V, and through the PI network alone that costs an error integral
    of CC x 1.35 V / gm at FB, about 5 V us at the output with CC 17 pF, so the step cannot settle
    to 0.2 % in 20 us linearly. A mirror image of the unload comparator (trip at -0.3 %) that
    pulled 4 uA from ZC, disabled while DET cut the sink, was tried with the unload boost raised
    to 4 uA: `make loopgain` at tt, 2 mA, showed the two boosts firing in turn (FB swinging 1.183
    to 1.217 V, the shunt's gate at VSNS in every 15 us) and bench start at tt 70.4 us. Removed;
    the unload boost stays at 4 uA into ZC (0.24 V/us), hung on the shunt's gate so that it ends
    as the shunt releases.
34. **Open: a full load step settles slowly** (second cut, bench step, tt, read from wave.txt):
    0.05 to 2 mA sags to 3.19 V (-3.4 %) about 10 us after the step and is still at -1.3 % after
    40 us; 2 to 0.05 mA overshoots to +0.5 % and the output then wanders between -0.2 and +0.3 %
    (the shunt and its boost against the slow integrator). The post script printed settle_us
    31.0, overshoot_pct 145, overshoots 2; it is known to mis-read step records. The first cut
    gave 22.5 us at best (limit 20 us). Next: a faster integrator only for large errors that
    cannot relax against the unload boost (one comparator with two thresholds and hysteresis),
    or a smaller VG travel between 0.05 and 2 mA.
35. **The coil floor reached -0.386 V at ss_cold** (limit -0.3 V): in the first carrier cycles
    neither 5 V clamp has gate drive (Vt 0.91 V at ss, -40 C) and the floating EMF splits across
    both ends. Fix: a cross-coupled native pre-clamp pair (MQ1, MQ2, w 10, l 2) beside MN1 and
    MN2. Its figures at every corner are those of the whole run in signoff/pending.
36. **5.72 to 5.85 V across a MOS at ss_cold** in benches pdn, pdnlong and startlate (5.51 V at
    tt, bench pdn): the unloaded coil in power-down, with second and third harmonics from the
    chip's nonlinear capacitance.
    - Attempt 1: a limiter loop on VB (VB divided by 3/13 against VREF, in a scratch deck of the
      core alone with VG tied to VB). VB is no peak detector in power-down: the active well
      switches, gated by the other coil end, conduct from VB into a coil end while it rises
      through the lower part of a sinusoidal swing, and VB settled 0.65 V (tt) to 1 V (ss_cold)
      under the coil peak. The knee across the coil ends would have been near 6 V. Its gate stage
      (a PMOS against a 0.1 uA sink) also released LG at 0.1 V/us, so the limiter stayed on long
      after a transient. Not kept.
    - Attempt 2 (kept): each coil end divided by 3/13 (MIM capacitors for the carrier, res_high_po
      of the same ratio for DC), the higher of the two compared with VREF by an NMOS pair whose
      output mirror is an eighth of its diode, so the gate LG rises while a peak passes the knee
      and falls slowly otherwise; an inverter on VB drives LG, and a 100/0.5 NMOS per coil end
      carries the current. Everything is enabled by CD and draws nothing with the carrier absent.
      Bench pdn at ss_cold: 4.88 V (was 5.85 V); bench pdnhi (5.4 V, 100 us of power-down) at
      ss_cold: 5.18 V over the run, 5.17 V over the settled last 25 us of power-down, 5.16 V in
      the first 2 us after EN. The knee was read at ss_cold only (the higher coil end peaks at
      5.17 V at 5.4 V); tt and ff_hot are not run yet, and the capacitor ratio includes no
      correction for the input devices' gate capacitance (about 2 % of the lower capacitor).
37. **Substrate current 2.17 % of the load at ff_hot** (limit 1 %): VB was fed through the pass
    devices' own p+/n-well junctions. Fix: an active well switch per coil end (MA1, MA2, w 4,
    l 0.5), gated by the other coil end, in series with ME1/ME2, which CDB opens while the carrier
    is absent. CDB is CD inverted in the well with MS1's own bias (pull-up from VOUT, gate CD) at
    twice MS1's width against a pull-down held to about 0.15 uA by a VREF-biased device, so the
    active switches are off whenever MS1 carries more than about 0.1 uA. A first inverter pulled
    up from VB tripped about 0.5 V before MS1, and both switches could conduct at once. The
    switches' coil-side junctions are modelled as the pass devices' are (XQAW1, XQAW2, m 8.307,
    in tests/test_pnp.py) and counted in isub_ua and qsub_nc. Bench dc at ff_hot is not run yet.
    The unload shunt on 15 % of a steady level at ss_cold (limit 0) is the amplifier's and open.
38. **Line regulation 0.90 % at ff_hot** (limit 0.2 %) and one mismatch sample at 2.41 % (limit
    2 %): read while the first cut's loop still rang (item 30); not rerun with the second cut.

## Drawn core

39. **The simulated copy of the extraction could not take the limiter.** It knew each device by
    a signature of its own and wanted one extracted instance for each MIM and four nodes on each
    instance. The divider's res_high_po units have three nodes and come out of Magic as the
    fixed-width cell (sky130_fd_pr__res_high_po_0p35, no w) with their inner nets named by
    position; ten alike MIM units share a signature, and so do the tail units MLT1 and MLT2.
    Fix: layout/zero_pass_junctions.py walks each string from its ends and gives every unit and
    inner net the schematic's name; alike devices take the extracted ones in turn
    (tests/test_zero_pass.py).
40. **It would have kept MA1's and MA2's coil-end junctions.** Only MP1 and MP2 were zeroed, but
    rail_analog's XQAW1 and XQAW2 carry the well switches' coil-side junctions (as = ps = 0 in
    ip/core.spice); drawn, the extraction gives them their 1.16 um2 and 8.58 um back, which would
    have counted them twice. Fix: the replaced junctions are listed by device and side, and the
    junctions of the fingers are summed side by side in the schematic's terminal order.
41. **The divider's ratio was 1.4 % lower in the extracted core** (mended: item 59). A scratch ngspice deck of
    the core alone (tt, 27 C; each coil end 0 to 5 V at 13.56 MHz in antiphase, VB and VG 5 V,
    VOUT 3.3 V, VREF 1.2 V) reads X over the coil end, peak to peak, 0.2241 at both ends on the
    schematic against 0.2208 (X1) and 0.2210 (X2) on build/extracted/core_sim.spice. The knee,
    1.2 V over this ratio, would rise by the same fraction, about 75 mV at 5.2 V (not run). Cause:
    about 30 fF more from X1 and X2 to GND, from the CT units' bottom plates and the CB units' top
    plates to the substrate and from the X buses and lines. Magic also puts 6.2 fF between the
    plates of each 8 x 8 unit beside the model's 134 fF, but on the CT and CB units alike, so the
    ratio keeps it. The routes are already short; the ratio would be trimmed in ip/core.spice
    against the extracted core.

## Corners

42. **An .ic on vout alone failed every bench that starts charged** (dc, iq, step, stab, overload,
    pdnhi at every corner in the whole run of commit b304826): once the VOUT pin's current was
    sensed through a 0 V source (vpin) beside VSNS's, the operating point with .ic on vout failed
    (gmin and source stepping), ngspice's transient fallback left VOUT at 2 mV, and the first step
    failed at the sequencer's input bridge. Fix: the .ic names vout, vout_p and vsns_p together
    (benches/harness.inc says so).
43. **At ff_hot the cold start stopped at 1.39 V** (bench main, 5.4 V, 1 mA: 57.99 % in the whole
    run of commit b304826). The amplifier's bias appears at VSNS 1.3 V at ff, 125 C; SUG, a ratio of
    MSW's current to the NB sink's, then rested at 2.15 V with VB at 3.69 V: the start-up sink was
    half on and fought MPU's 4 uA, while SUG still cut the amplifier's sink. The two balanced at
    exactly the load's 1 mA. Fix: SUG buffered to full swing (SUGX) for the sink, the cut and the
    integrator clear. Bench main at ff_hot then reached regulation in the first burst (3.16 %, the
    loop's slow tail); bench start at ff_hot 3.30 V at 48 us.
44. **The active well switches conducted backwards** (bench dc, tt). Gated by the other coil end,
    a switch stayed on through most of its own end's half-cycle, while its end was below VB:
    40.5 uA back from VB into the end against 41.9 uA forward (a 12 us run of the dc deck, 2 to
    12 us), and VB sat 0.66 V under the coil peak, fed through the pass devices' junctions. Fix:
    each switch's gate sits one threshold under VB (VGW, a diode-connected PMOS MX on a
    VREF-biased sink), so it conducts only while its end is over VB and carries back its width
    ratio (2) times MX's 0.1 to 1 uA. Bench dc at tt: charge into the substrate over the run
    (qsub_nc) 2.15 nC before, 0.125 nC after; VB's peak 3.94 V before, 4.81 V after (coil peak
    5.35 V). After the fix the substrate row reads -0.013 % at tt and 0.081 % at ff_hot (time
    means, item 45). VB now sits higher, so VG travels further between the hold and regulation:
    the output sagged to 2.75 V for 30 us after EN at 2 mA in the same run (the loop's slow
    integrator, item 34).
45. **The substrate current was a mean of the samples, not of time.** The simulator crowds its
    steps at the carrier's edges, where the PNPs' junction capacitance carries milliamps, so the
    plain mean read 202 uA at tt where the charge over the run gave about 20 uA. Fix: a
    time-weighted mean (tests/test_post.py has a record with crowded steps).
46. **Open: the field limiter does not limit at tt** (bench pdn, 5.2 V, power-down: the coil ends
    reached 6.40 V, VB 5.74 V). The comparator, with a tail of about 0.3 uA, is far slower than
    the carrier: it sees each peak above VREF as a short burst of charge, and with its output
    mirror meant to be 1/8 of the diode (item 55: it is 0.26 to 0.59) OA settled at 4.42 V against
    VB's 5.49 V, never under the output stage's threshold (about VB - 1.3 V), so LG stayed at
    0.05 V. Tried, not kept: the mirror at 1/38 (MLO w 0.42, l 8). In the same pdn run at tt the
    coil then peaked at 5.51 V, and the core-alone knee read 5.88 V at ss_cold; but at ff_hot the
    limiter carried 63 to 133 uA with the coil peak at 4.12 V (row knee, extracted), and in bench
    dc at ff_hot the coil was held to 3.9 V at 5.0 V: efficiency 17.0 %, the output at 3.08 V at
    2 mA (CI run of commit 792effa). Next: a peak-held input compared in DC with a matched level
    shift on VREF, so that the knee does not hang on a mirror ratio or on the carrier's shape.
47. **Open: the cold-start inrush is 34.4 mA at tt** (bench start, extracted core; limit 30 mA;
    24.2 mA before the well switches of item 44 and the full-swing start-up level of item 43).
    The start-up sink at l 10 instead of l 8 took it down from 36.1 mA only; the coil floor in the
    same run is -0.313 V (limit -0.3 V) and cold start 61.7 us (limit 60 us).

## The loop's slow tail (third cut of the error amplifier)

Scratch decks here are the analog blocks joined as in benches/loopgain.sp, without the sequencer
(EN at 1 us, the load stepped by a source), schematic, plain ngspice.

48. **The amplifier could drive XL with 0.4 uA at most** (second cut). Its 1 uA fold sinks sat
    under a 1.6 uA pair, so a cascode cut off as soon as one side of the pair took more than
    1 uA. After every large change the integrator slewed: in a scratch deck (tt, 5.0 V, 0.05 mA)
    ZC fell 15 mV/us after EN and the output stayed 2.4 % low for 40 us; bench step at tt read
    3.249 V at 60 us, before its first step. Fix: fold sinks of 3 uA under a 4 uA pair, 1 uA left
    in each cascode, 2 uA either way.
49. **Tried, not kept: CC 8.5 pF and 1.6 uA fold sinks with the second cut's pair** (scratch deck,
    tt, 5.0 V). The wake-up still took 36 us at 0.05 mA (ZC fell 27 mV/us while the output was
    2 % low), and a 0.05 to 2 mA step fell to 3.218 V and needed 40 us back. With a proportional
    gain near 30 a full step needs 70 to 90 mV of error to move VG, and halving the integrator's
    time constant only halved a 40 us tail.
50. **Every load change left a tail of tens of us** (second cut): RZ 2.35 Mohm and CC 17 pF put
    the PI zero near 4 kHz (40 us), with a proportional gain near 30. Bench step at tt: 0.05 to
    2 mA fell to 3.141 V and was at 3.253 V 40 us later; settle_us 32.5, overshoot_pct 103.5,
    overshoots 1. Fix: the main pair's gm two and a half times larger (2 uA a side, RZ kept, since
    RZ's own lag grows as its square) and CC 4.2 pF (zero near 16 kHz, 10 us). Bench step at tt:
    settle_us 20.2 (0.05 to 2 mA; the step down 9.2), overshoot_pct 83.6, overshoots 1 (item 53).
    Tried later, not kept (scratch copies of ip/erramp.spice, `signoff sim` of commit 7a0e686,
    extracted core): CC of 39 x 39 um (about 3.0 pF, zero near 22 kHz) and of 32.5 x 32.5 um
    (about 2.1 pF, zero near 32 kHz). Bench step at ss_cold: settle 25.8 and 16.9 us (22.4 us
    with 4.2 pF), overshoot 76 and 120 % (125 %), later lobes 2 and 1 (2); with 2.1 pF at tt
    23.5 us (19.6 us) and at ff_hot 17.0 us (14.5 us). Bench pdn at ss_cold: pd_output 28.5 and
    29.6 us (27.9 us). With 2.1 pF bench dc at ss_cold lost regulation: 2.42 % (limit 2 %;
    0.68 % with 4.2 pF) and line 2.36 % (limit 0.2 %), and bench stab at tt found a mode of
    60 us, longer than its windows. A higher zero alone does not shorten the tail at every
    corner and costs the light-load loop its margin.
51. **Every wake-up tripped the unload shunt.** In power-down the divider's taps float up to VSNS;
    after EN, FB came down from 3.3 V in about 0.5 us, the comparator tripped and stayed tripped
    for 2 us, the shunt took 70 mV off the output and its boost wound ZC 0.4 V up (scratch deck,
    tt, 5.0 V, 0.05 mA). Fix: HOLD charges a 0.2 pF node (BLK) to VB, 0.1 uA from NB discharges it
    in about 6 us after EN, and meanwhile MSG holds the shunt's gate low. In the same deck the
    output then stays within 0.07 % through the wake-up.
52. **Tried, not kept: a 2 uA unload boost with CC 4.2 pF** (the same rate on ZC as the second
    cut's 4 uA on 17 pF). After a 2 to 0.05 mA step one shunt pulse lifted ZC 0.64 V of the 1.2 V
    it needed, the loop crept the rest, and the shunt fired again 20 us later (scratch deck, tt,
    5.0 V). The boost stays at 4 uA.
53. **The unload comparator released 3 us late** (bench step at tt, 2 to 0.05 mA, after item
    50's first fix): with 0.1 uA in each of its sections it needed a few mV of overdrive to move,
    so it tripped at 3.320 V and released only after the shunt had taken the output 22 mV under
    its final value (overshoot_pct 145). Fix: 0.4 uA sections (a fifth of the main sections'
    W/L, the same area). Bench step at tt: the output now falls 12 mV under its final value after
    the pulse (overshoot_pct 83.6); open.
68. **After a power-down the output came back 27.8 us after EN at ss_cold** (row pd_output,
    bench pdn, limit 25 us; 27.1 us tt, 16.6 us ff_hot; whole run of commit 3749c4e, extracted
    core). A copy of that run's ss_cold deck also wrote VG, VB, XL, ZC, XH, FB, DET, CUTN, CUTD, BLK
    and SG, and the currents of the pass devices, MSHT, MBZ1, MPF, MNF, MND and MTD (plain ngspice,
    one thread, the same cells; levels are 1 us means, times are read from the record itself):
    - VG does not come down from VB at the integrator's rate. It falls from 4.55 V to the floor
      clamp (1.75 V) within 1 us of EN, and ZC stays at 1.80 V through the power-down.
    - The output, at 2.79 V after the power-down, recharges at the floor clamp's current: both pass
      devices carry 7.2 mA at 76 us and 2.9 mA at 89 us. It first reaches 3.267 V at 87.1 us.
      Through the recharge DET sits at 2.3 to 2.8 V, so the sink is cut and MPU is off, and the
      tracking takes ZC down to 1.22 V.
    - Past 3.3 V (88.7 us) VG can rise only through the native follower, and the output overshoots
      to 3.341 V (91.2 us, not averaged).
    - The output passes the unload trip near 89 us, but the blanking holds the shunt off until BLK
      falls under 1 V at 91.0 us, 16 us after EN (the netlist gives about 6 us at tt). SG is then
      high from 91.2 to 93.1 us: the shunt carries 2.6 to 3.6 mA and the boost lifts ZC to
      2.39 V.
    - DET, left at 2.8 V, falls under 1 V only at 100.3 us on MDR's 0.1 uA, and CUTN rises at
      101.3 us. Until then VG rests near 2.85 V and the pass devices carry 0.6 to 0.8 mA against
      the 1 mA load, so the output sags to 3.251 V. It is back within 1 % at 102.7 us.
    So the recharge at the floor takes 12 us of the 27.8 us. The rest is the unload shunt and its
    boost firing on the wake-up's own overshoot, then DET's slow release of the cut. Holding the
    integrator through the power-down, or pulling VG or ZC down after EN, would act on a ZC that
    is already held and a VG that is already at the floor; neither was tried.
    Tried, none kept (scratch copies of ip/erramp.spice on commit eabff87, `signoff sim
    signoff/rail.toml BENCH --corner C --samples 0`, extracted core, the other blocks schematic;
    figures of that whole run in brackets):
    - DET cleared while the shunt's gate SG is high (MDS, w 1 l 1). Bench pdn: pd_output 23.4 us at
      ss_cold, 24.3 us at tt, but 27.2 us at ff_hot (16.6 us). The shunt still fires on the
      overshoot, and with the cut released MPU lifts VG further: at ff_hot the output sagged to
      3.266 V.
    - BLK's discharge waits while DET cuts the sink: a switch MBG (w 1 l 1, gate CUTD) in series
      with MBL. With MBG over MBL the node between the two floated and was kicked to 9.95 V as NB
      rose: stress_pdn read 10.16 V at ss_cold. A scratch deck of the three devices, driven by the
      diagnosis' CUTD, NB, VB and HOLDV, gave 0.19 V with MBG under MBL. With MBG under MBL, bench
      pdn: pd_output 19.9 us at ss_cold (stress_pdn 5.919 V, as before) and 24.7 us at ff_hot.
      Without the shunt the overshoot (3.343 V at ss_cold, 3.333 V at ff_hot) falls only as fast as
      the load discharges the output, while the cut keeps MPU off.
    - The same switch, plus DET cleared while the unload comparator's UC is high (MDU, w 1 l 1;
      UC is taken ahead of the blanking), so that the cut releases once the output passes the
      trip. Bench pdn: pd_output 17.9 us at ss_cold (27.8), 19.0 us at tt (27.1) and 16.6 us at
      ff_hot (16.6). pd_pg read 22.0, 22.0 and 20.0 us (21.0, 22.0, 20.0), and stress_pdn 5.917,
      5.969 and 5.345 V (5.920, 5.969, 5.348). Bench step at tt: settling 19.6 us (19.6),
      overshoot 85.8 % (86.9), later lobes 1 (1), stress 5.323 V (5.324). Bench dc at tt:
      regulation 0.674 % (0.660), line 0.168 % (0.169), efficiency 81.14 % (81.14), stress
      5.347 V (5.338), reverse 2.75 uA (2.74), unload_idle 0 (0). Bench start at ss_cold: coil
      floor -0.310 V (-0.325), inrush 33.2 mA (34.4), stress 4.741 V (4.929), but cold start
      44.9 us (37.6; limit 60 us). With the shunt blanked, the cold start's own overshoot reached
      3.348 V at 42 us and came back within 1 % at 44.9 us. Not kept: cold start moved by more
      than a quarter of its distance to the limit. pd_pg at ss_cold also came one PG clock later,
      just over a quarter of its distance. The previous try read pd_pg 21.0 us with MBG over MBL
      and 22.0 us with it under, with entry times (to 2.97 V) 0.3 ns apart, and within 3 ns of the
      whole run's. So that step is likely where WIN's rise falls against the 1 MHz clock.
    - The unload boost held off while DET cuts the sink (MBK, w 1 l 1, gate CUTD, under MBO), with
      the blanking as before. Bench pdn at ss_cold: pd_output 16.6 us (27.8), pd_pg 21.0 us
      (21.0), stress_pdn 5.918 V (5.920). The shunt pulse takes the output from about 3.339 to
      3.279 V. With ZC no longer wound up, the output stays within 1 %. It rises to 3.322 V by
      100.5 us while the cut holds, and a second pulse comes once DET falls. Not run: tt, ff_hot,
      step, start and dc. In bench dc at ff_hot the cut holds through the whole 2 mA level (item
      62), so there the boost would start only once DET falls after a 2 to 0.05 mA step: step at
      ff_hot needs a run too.
    Not run for any of these: pdnlong, startlate, stab, mismatch samples.
    Kept later: the last of these (MBK), with VG's capacitor split (item 62), on commit 579ab31
    (`signoff sim`, extracted core): bench pdn pd_output 16.6 us at ss_cold and 12.4 us at tt
    (stress_pdn 5.89 and 5.87 V, still missed, item 58); bench step at ff_hot settle 15.0 us,
    overshoot 0, later lobes 0. The other corners and benches are in the whole run.

69. **The light-load phase margin hung on the window** (row stability, bench stab). With 20 us
    windows after steps at 0.05, 0.3, 1 and 2 mA the post found no value at any corner (whole run
    of commit 3749c4e): at 0.05 mA the mode is 60 to 130 us long, and each step began while the
    ramp before it still settled. A scratch copy of the bench with one 0.05 to 0.07 mA step at
    30 us and a 280 us record (`signoff sim` of commit eabff87 at ss_cold, extracted core), fitted
    over windows of 120 to 250 us after the step, read 38.0 to 51.4 deg (44.4 deg over 250 us,
    limit 45), the period 80 to 123 us: the record held no single mode. With two steps, at 0.05 mA
    (window 90 and 120 us) and 2 mA, the same commit read 41.5 and 47.6 deg at tt and none and
    54.2 deg at ff_hot (the mode longer than 90 us). Tried on the 280 us bench at ss_cold:
    - CC 6.3 pF (56 x 56 um) for 4.2 pF: 32.8 to 53.2 deg over the same windows (48.6 deg over
      250 us), period 89 to 127 us: still no single mode. Not kept (a larger CC slows the 2 mA
      step's tail, item 50).
    - A 60 uA bleeder from VOUT (MBLD, 60 NB units, on only while the bias runs): 49.4 to 51.5 deg
      over every window, period 101 to 103 us, one clean mode. Kept.
    Fix: the bleeder, and bench stab with a small step at each load of the row, 0.05 mA at 30 us
    (window 120 us) and 2 mA at 195 us (55 us), 250 us in all (180 us before). With the bleeder,
    VG's split capacitor (item 62) and the boost hold of item 68 (`signoff sim` of the combined
    netlist on commit bbda248, extracted core): 48.5 deg at tt, 50.2 deg at ss_cold, 66.1 deg at
    ff_hot, each within 3 deg over windows of 100 to 120 us; bench iq at tt 87.8 uA (limit
    120 uA); bench dc at ff_hot efficiency 76.1 % (limit 70 %), reverse 8.85 uA, substrate
    0.83 %; bench step at ss_cold settle 19.8 us, overshoot 145 % (still missed), later lobes 1;
    bench start at ss_cold cold start 38.7 us, coil floor -0.235 V, inrush 25.0 mA.

70. **Bench step hid the slow tail at ss_cold** (rows step_settle, step_ring). It held each load
    40 us and took the final value from the window's last 8 us, where after the way back the
    output was still on a lobe of the light-load loop's mode of about 100 us, some mV off its
    settled level (the 260 us records below, read at 40 us after each step). The band was centred on a
    level that was still moving, and the bench ran ss_cold at 5.0 V only. Fix (bench and post,
    not the circuit): each load is held until the output has settled (70 us at 2 mA,
    130 us at 0.05 mA, 260 us in all), the final value is the mean of the last 8 us before the
    next step, and a final value that differs from the 8 us before it by more than a tenth of
    the band makes the settling a lower bound of the window. Own rows run bench step at 5.4 V
    at ss_cold. `signoff sim` of the unchanged circuit with that bench (extracted core):
    settle 18.2 us tt, 40.8 us ss_cold (the 0.05 to 2 mA step 22.7 us), 11.8 us ff_hot; at
    ss_cold and 5.4 V the output still moves at the end of the 130 us window (up-step 24.3 us);
    overshoot 53.5 and 52.0 % at ss_cold, later lobes 2 at both inputs; stress 5.57 V at 5.4 V
    (limit 5.5 V, across AC1 to AC2; 5.44 V at 5.0 V). The time points grow from 235,438 to
    434,580 at tt.
    Bench dc holds each level 15 us and has the same tail. A scratch copy holding each level
    45 us (270 us, `signoff sim` at ss_cold, same circuit) read regulation 0.212 % (0.482 % in the
    bench), line 0.124 % (0.138 %), line_mv_per_v 11.3 (44.4), efficiency 79.9 %, unload_idle 0.
    The bench's figures are the larger ones, so it keeps its 15 us levels, which its 13 runs in CI
    (three corners and ten mismatch samples) can afford.

71. **The load steps settle too slowly at ss_cold** (row step_settle: 22.7 us after 0.05 to 2 mA
    and 40.8 us after the way back, item 70). After the up-step ZC has to fall 0.84 V, and the
    proportional path holds the output low by ZC's remaining error over its gain while the
    integrator takes it there, at RZ CC. After the down-step the unload boost lifts ZC 0.6 V of
    the 0.95 V it needs, and the light-load loop, with its crossover near its PI zero, carries
    the rest in a lobe of about 100 us that reaches 9 mV over the final value. Tried (scratch
    copies of ip/erramp.spice on commit 51a12f5, `signoff sim signoff/rail.toml BENCH --corner C
    --samples 0`, extracted core; "up" and "down" are the settling of the two steps):
    - A load comparator on two more sections of the pair, mirrored the other way at 1.09 (trip
      about 0.25 % low), with 1 uA from ZC to GND while it trips, held off while DET cuts the
      sink. Bench step at ss_cold: up 9.4 us (overshoot 16 %, one lobe), down 39.7 us; at 5.4 V
      up 7.1 us, the down-step still moving at the window's end. The boost also acts in the
      wake-up at 0.05 mA. Not kept: the down-step is unchanged.
    - The same with the unload boost at 6 uA (six MBZ units). Bench step at ss_cold: up 10.1 us,
      down 9.5 us (overshoot 54 %, one lobe). In the wake-up before the first step the load
      boost took the output from 3.285 V up to 3.311 V, near the unload trip. Not run at the other
      corners or in the other benches; not kept, since the load boost acts in every wake-up and
      start, where the benches pdn, start and main have no margin to spare for a new overshoot.
    - The pair at 2.5 uA a side (a fifth more tail, XMT6 and XMT7), fold sinks of 4 uA (w 8) and
      CC of 41 x 41 um (about 3.4 pF): the proportional gain and the PI zero each about a
      quarter higher. Bench step at ss_cold: up 17.2 us, down 4.3 us (overshoot 49 %, one lobe).
    - The same with the unload boost at 6 uA. Bench step: up 14.0, 17.1, 18.4 and 8.8 us, down
      2.4, 8.7, 8.4 and 18.1 us (tt, ss_cold, ss_cold at 5.4 V, ff_hot); overshoot 0, 49.7, 51.5
      and 80.7 % (0 % at ff_hot before); stability 46.8, 49.9 and 62.6 deg (48.5, 50.2, 66.1);
      bench pdn at ss_cold pd_output 16.5 us, pd_pg 20.0 us. At ff_hot the output at 0.05 mA
      stands at 3.309 V (3.303 V before), FB 3.8 mV over VREF: the fold sinks' extra 1 uA flows
      through the cascodes and the mirror, 1.5 uA standing instead of 1 uA, and the amplifier's
      balance now moves with XL's level. The 6 uA boost takes ZC to 3.65 V at ff_hot, 0.75 V over
      its final value. Not kept.
    - The pair at 2.5 uA a side with fold sinks of 3.5 uA (w 7), so that the cascodes and the
      mirror keep 1 uA standing, and CC 3.4 pF; the unload boost at 4 uA. Bench step at ff_hot:
      up 8.5 us, down 3.7 us, no lobe, the output at 0.05 mA at 3.3024 V; at ss_cold and 5.4 V up
      18.3 us, but down 30.8 us (two later lobes): the light-load lobe again. Not kept.
    Fix: the same with the unload boost at 5 uA (MBZ5). Bench step: up 13.9, 17.0, 18.3 and
    8.5 us, down 2.4, 5.8, 5.9 and 3.7 us (tt, ss_cold, ss_cold at 5.4 V, ff_hot), so settle_us
    17.0 us against 20 us at 5.0 V and 18.3 us at 5.4 V; later lobes at most 1; overshoot 46.0 %
    at ss_cold and 48.2 % at 5.4 V, still missed (0 at tt and ff_hot); stress 5.44 V at ss_cold,
    5.60 V at 5.4 V (5.57 V before). Bench stab at tt 46.3 deg (48.5 before; limit 45). Bench dc
    at ff_hot: regulation 0.278 %, line 0.070 %, efficiency 75.96 % (76.07 % in the last whole
    run), substrate 0.843 %, reverse 8.78 uA, unload_idle 0. The other benches and corners are in
    the whole run.

## Load steps at the ends of the range

72. **At ff_hot and 5.0 V the overdrive cut made the up-step overshoot and ring** (row
    step_overshoot_fflo: 66.7 %, limit 30 %; bench step at ff_hot and 5.0 V, `signoff sim` of the
    circuit of commit f961554, extracted core). At that corner the pass devices need nearly all
    the gate drive that MPD allows for 2 mA: in steady state DET sits at 0.2 to 0.6 V, just under
    the cut's trip. A scratch copy of the bench that writes the inner nodes (100 us, same circuit)
    shows the sequence. After the step VG dips to 2.75 V, DET passes 0.6 V at 63 us, and the cut
    takes away both the sink and the pull-up, so VG stands at 2.72 V, the bottom of its dip,
    while the amplifier already asks for more. The native follower lifts it only once XH is about
    0.35 V over VG, at 66 us. The output rises 6.4 mV over its final value (inside the band), DET
    falls back through its 0.1 uA, and at 72.5 us the cut releases with XL 0.4 V too high: VG
    jumps from 2.88 to 3.07 V and the output falls 13.4 mV under its final value. The
    cut's two modes map XL to VG through different devices (the follower, about 0.5 V over XL;
    MPF against the pull-up, about 1.0 V), so every release steps VG.
    Tried (scratch copies of ip/erramp.spice, the 100 us copy of bench step, ff_hot, 5.0 V):
    - With the load boost of item 73 and the cut kept: a relaxation cycle of about 12 us, the cut
      tripping at each dip, 6 later lobes. Not kept.
    - The cut removed (the sink and the pull-up stay on) and a native follower from DET onto XL
      added, CDET 0.2 pF: settling 8.3 us, no later lobe. DET peaks at 0.89 V and the new
      follower does not conduct; the loop itself brings VG back from 2.77 V. The same with CDET
      0.5 pF reads the same, so the 0.2 pF is kept.
    Fix: the second. The native follower MXF from VB, gate DET, source XL, is the overdrive
    limit: when VG is driven under the floor, DET rises to a threshold over XL and lifts it, so
    MPF sinks less and the amplifier keeps its own control of VG. The floor clamp MND stays behind
    it. The cut's switches from DET, the pull-up hold, the integrator tracking and the boost hold
    (MDT, MDQ, MCQ, MPK, MTS, MTD, MBK) had no other use and are removed; the sink is still cut by
    HOLDV and the start-up state. Runs of the first cut of this change (`signoff sim`, extracted
    core; the CI run of commit b1ec0c7 in parentheses): bench start at ss_cold 36.2 us, coil floor
    -0.234 V, inrush 25.1 mA; at ff_hot 48.6 us (46.8 us), 26.3 mA; bench pdn at ss_cold
    pd_output 13.1 us (16.5 us), pd_pg 22.0 us (21.0 us), stress_pdn 5.885 V (5.887 V); at tt
    14.5 us, 23.0 us (22.0 us), 5.873 V; bench dc at ff_hot regulation 0.280 %, line 0.049 %,
    efficiency 75.9 %, substrate 0.855 %, reverse 8.32 uA; bench steprep at ss_cold and 5.4 V as
    before (up-steps 18.5 and 20.05 us, the down-step's overshoot 47.1 %, stress 5.474 V against
    5.598 V). The other benches are in the whole run.

73. **Open: an up-step 60 us after the way back settles in 20.05 us at ss_cold and 5.4 V** (row
    steprep_settle, limit 20 us; bench steprep, `signoff sim`, extracted core, the circuit of
    commit f961554 and that of item 72 alike). After the 2 to 0.05 mA step the light-load loop
    carries ZC on a swing of about 100 us, near its top 60 us later. After a 0.05 to 2 mA step ZC
    has to fall about 1 V, at about 9 us a volt driven by the proportional path's error current,
    so the settling grows with the level ZC starts from: 18.5 us from the level at 60 us, 20.05 us
    from the top of the swing.
    Tried, with a load comparator on two more sections of the input pair (the unload comparator
    turned round, trip about 0.3 % low) that sinks 1 uA from ZC while it trips, blanked after EN
    as the shunt is (scratch copies of ip/erramp.spice):
    - With the overdrive cut of item 72 kept: bench steprep 6.08 us, stress 5.48 V; but at ff_hot
      and 5.0 V the cut and the boost together ran a relaxation cycle (item 72).
    - With the overdrive limit of item 72: bench steprep 6.08 us (up-step at 60 us 5.61 us),
      stress 5.327 V, the down-step's overshoot 46.6 % (47.1 %); the 100 us copy of bench step at
      ff_hot and 5.0 V 5.87 us, no lobe. But bench dc at ff_hot read line 0.208 % (limit 0.2 %): the
      boost wound ZC down while VG stood at the overdrive limit after the wake-up at 2 mA, and
      the output overshot 10 mV.
    - The same with the boost's comparator held off by DET (an NMOS from LG to GND, gate DET):
      bench dc at ff_hot line 0.047 %, regulation 0.248 %, reverse 8.34 uA; at tt line 0.045 %;
      bench main at ss_cold 0.029 %. But bench dc at ss_cold read unload_idle 0.057 (limit 0):
      the unload shunt was on for a share of one steady level. Its wave record shows one shunt
      pulse, 74.9 to 75.3 us, at 5.4 V and 0.05 mA, where the output creeps up after the input
      step at 65 us and reaches 3.312 V. Why the boost makes that creep larger was not traced.
      Not kept.
    Traced later (`signoff sim` of bench dc at ss_cold on commit d6ad283, whose circuit is that of
    fb6e076, and on scratch copies of ip/erramp.spice; a copy of the deck that also writes ZC, XL
    and DET). The shunt pulse is not the boost's doing: it ends the creep after the input step, and
    the unchanged circuit has it too. Once the EMF stands at 5.4 V (66.25 us) at 0.05 mA, ZC must
    climb from 2.07 V to about 2.6 V, but with the output 4 to 12 mV over 3.3 V the integrator
    climbs at only about 0.03 V/us (2.25 V by 74 us). The output, averaged over a carrier period,
    rises from 3.303 V to 3.312 V by 74 us, where the unload comparator trips; the boost's 5 uA then
    lifts ZC to 2.59 V within the pulse, and the output stands at 3.302 V from 75 us. Shunt on, by
    circuit:
    - unchanged: 74.602 to 74.952 us, 48 ns before the level's window (75 to 80 us), so row
      unload_idle reads 0 by that margin (0.074 with `set xtrtol=3`, doc/ci_time.md);
    - with the third variant above, the same netlist run again: 74.954 to 75.283 us;
    - the same with the load comparator's mirror at w 2.4 (1.2 times MU3, a trip estimated at
      about 0.5 % low, not swept): 75.010 to 75.334 us;
    - the bleeder at 80 uA (MBLD w 160) for a faster light-load loop, without the load comparator:
      76.453 to 76.751 us, unload_idle 0.072, regulation 0.504 %, line 0.112 %; with it,
      unload_idle 0.065.
    The third variant's other figures, run again on the same commit: bench steprep 6.07 us,
    overshoot 0 %; bench step at ss_cold 6.08 us and 45.3 % at 5.0 V, 6.25 us and 47.2 % at 5.4 V
    (16.97 us, 45.6 %, 18.32 us and 46.6 % unchanged, CI run of commit 2e0403e), stress_step_hi
    5.36 V; bench stab at tt 46.58 deg (46.22 deg). So the load boost failed on a row that the
    unchanged circuit meets only by where its pulse falls in time. Both faults share one cause, the
    integrator's slow travel for an error under the comparators' trips (about 0.03 V/us with the
    output 0.13 to 0.37 % high); a faster integrator costs phase margin, and at tt the margin is
    46.2 deg against 45 deg.
    Not mended after these four attempts: the row stays in signoff/pending with its figure, and the
    creep after bench dc's input step is open work there (unload-idle-line). Next, not run: CC
    returned to VB instead of GND, so that the integrator's level moves with the well through a line
    step and part of a load step; it closes a path from VG through the coil and VB back to ZC that
    needs its own stability runs at every corner.

76. **Two cases lost with the overdrive limit of item 72** (rows stress_startlight, new, and
    step_overshoot_fflo; `signoff sim` of benches startlight and step on commit a923f9b, whose
    circuit is that of fb6e076, extracted core; copies of the decks that also wrote VG, VB, XL, ZC,
    DET, SG, LG, H, R, OA and the coil ends). No bench made a cold start at 5.4 V with a light
    load, and bench step counted an overshoot only outside the 0.2 % band. Bench startlight now
    makes that start at every corner, and bench step counts every swing past the final value after
    the first deviation.
    - Cold start at 5.4 V and 0.05 mA, tt: 5.61 V across the clamp pair (5.20 V ss_cold, 4.97 V
      ff_hot). The output passes 3.3 V at about 27.7 us while the coil still charges it at the
      overdrive limit (DET 1.7 V), and peaks at 3.340 V at 29 us. The unload shunt is on from
      about 28 to 31 us, and with the integrator's own full swing its boost takes ZC from 0.70 V
      to 4.15 V. VG rises to 4.57 V (VB 4.77 V), both pass devices stop, and the coil's peak
      climbs from 4.1 V to 5.61 V at 34 us. H passes R at about 31.5 us, but OA, lifted with VB
      from 3.6 to 4.8 V, is still only 1.0 V under VB at 40 us, so LG never leaves its carrier
      ripple: the late limiter of item 58. The output then sits at 3.283 V while ZC comes down at
      about 0.06 V/us. At ss_cold the same sequence takes ZC to 3.25 V and VG to 4.0 V (VB 4.5 V).
    - The 2 to 0.05 mA step at ff_hot and 5.0 V: 31.7 %. The first deviation is +14.8 mV. The
      integrator, at its full swing while the error is large, and the boost take ZC from 1.92 V to
      2.98 V against a final 2.54 V, so the output comes back through its final value and reaches
      4.7 mV under it near 150 us before the integrator takes the excess back over some 20 us.
    Fix: the unload boost is held off while DET stands a threshold high (MBK in series with the
    boost's sink, gate BEN; BEN pulled up by a fixed 0.1 uA from the CUTN mirror and down by MBT,
    gate DET), as the circuit of commit f961554 held it through its cut. In the cold start at tt
    DET falls under MBT's threshold near 30.5 us, and ZC still reaches 3.34 V, but VG rises only to
    4.07 V (VB 4.39 V): 5.17 V at tt, 5.24 V ss_cold, 4.92 V ff_hot, start 29.9, 28.4 and 33.5 us.
    Bench step at ff_hot and 5.0 V: 28.5 %, settling 8.38 us (8.40 us). There BEN stays high
    through the step, and a boost pulse that leaves ZC 0.05 V lower (2.94 V at its peak) is the only
    difference the traces show, so the row is met by a small margin.
    The fix's other runs (`signoff sim` of commit a923f9b with the fix, extracted core; the whole
    run of commit 39b7e37 in brackets where it has the corner): bench step at ss_cold settling 17.05
    us (16.97) and 18.37 us at 5.4 V (18.32), overshoot 45.7 % and 46.3 % with swings inside the
    band counted, stress 5.27 V and 5.49 V (5.49); bench steprep 20.07 us (20.01), overshoot 0.04 %;
    bench pdn pd_output 13.1 us at ss_cold and 14.6 us at tt, pd_pg 23.0 and 20.0 us (23.0),
    stress_pdn 5.885 and 5.873 V (5.883); bench pdnhi at ss_cold 6.174 V (6.121); bench start at
    ss_cold 36.3 us (36.2), coil floor -0.230 V, inrush 25.1 mA, at ff_hot 48.6 us (48.6), 26.2 mA;
    bench overload at tt 23.4 us (31.2; not traced); bench pdnlong at tt 34.6 us, 5.458 V (5.465);
    bench startlate at tt 35.1 us, 5.495 V (5.475), at ff_hot 42.7 us (42.7); bench dc at ss_cold
    regulation 0.519 % (0.526), line 0.115 % (0.119), at ff_hot efficiency 75.6 % (75.6), reverse
    7.90 uA (7.89), unload_idle 0. Bench startlate's peak lies at EN, before the unload shunt has
    fired: with the default trtol in place of xtrtol 3 it reads 5.4849 V with the fix and 5.4846 V
    without, so the 20 mV moved under xtrtol 3 is where the coarser steps sample the carrier's peak.
    Tried, not kept (the fix above plus a smaller boost, same runs): four boost units (4 uA) read
    20.5 % at ff_hot and 5.0 V, but at ss_cold and 5.4 V the 2 to 0.05 mA step settled in 28.6 us
    with two later lobes; three units read 12.1 %, with that step settling in 30.7 us at 5.0 V and
    32.4 us at 5.4 V at ss_cold. The way back at ss_cold needs the full boost.
    The whole run of commit e734e0b (the fix; 4,192 s here) reads the same as these runs in each
    of the 60 figures that both have. In benches ipd and ipdhot the largest voltage across a MOS is
    now VB to BEN (3.49 V at tt and 125 C, against 3.33 V before the fix): in power-down NB is absent
    and DET is held low, so BEN floats.

## The core alone

54. **A ramp of a few us a step read the limiter's knee 0.2 to 0.45 V high** (first cut of
    benches/core_knee.sp, tt, schematic): staircases of 60 mV per 1.5, 3 and 6 us read 6.53,
    6.38 and 6.27 V, falling ones of 30 mV per 1.5 and 3 us 6.00 and 6.03 V, where the settled
    knee is 6.08 V. Cause: the limiter's loop integrates a current of tenths of a uA into the
    1 pF Miller capacitor CLC; held at an EMF of 6.9 V from the operating point, its current went
    from 7.7 uA to 13.8 uA over 60 us. Fix: the deck steps the EMF towards 10 uA of limiter
    current, from above the knee, and reads the settled peak (tests/test_core_knee.py).
55. **Open: the field limiter's knee lies at 5.83 to 6.28 V, not 5.2 to 5.3 V** (row knee of
    signoff/core.toml, benches/core_knee.sp, commit 101c562: schematic 6.08 V tt, 6.18 V
    ss_cold, 5.83 V ff_hot; extracted 6.18, 6.28 and 5.99 V, the divider's lower ratio of item
    41). The comparator's output mirror, MLO (w 0.5) under MLM (w 4), both l 2, is meant to carry
    an eighth of the diode's current, so that OA falls while a peak passes VREF for more than
    about a ninth of the cycle. The kit's narrow PMOS carries far more: DC operating points of the
    pair alone (tt, 27 C, VB 5 V, OA 4 V) give 0.018 uA out for 0.03 uA in (0.59), 0.096 uA for
    0.25 uA (0.38) and 0.26 uA for 1 uA (0.26). OA is then held up until the peaks stand far over
    VREF x 13 / 3. A 1/38 mirror was tried and not kept (item 46). The comparator was replaced by
    a peak-held input against a replica (item 57).
56. **Open: MS1 conducts from VB into VOUT while the carrier is on.** A scratch deck of the core
    alone (tt, schematic; VOUT 3.3 V, VREF 1.2 V, VG on VB, VB fed only by the core into 20 pF,
    an EMF of 5.4 V through 1 kohm a side; 30 us, the last 10 us read): coil peak 5.14 V, CD
    3.27 V on average (3.02 to 3.52 V), VB 4.52 V. MS1's source is then VB, 1.25 V over its
    gate on average, and it carries 4.7 uA into VOUT, so VB rests 0.6 V under the coil peak
    (MA1 carries 3.2 uA forward and 0.6 uA back). Its comment takes VOUT for its source.
57. **A peak detector with a replica follower: the knee hung on the top's shape, not on a ratio**
    (benches/core_knee.sp run by hand on the schematic: a copy with the corner's .lib section and
    .temp, tt 27 C, ss -40 C, ff 125 C). Native followers from X1 and X2 charge a hold node H
    (0.5 pF, one VREF-biased sink); VREF goes through a replica native at an equal sink current to
    R; a 1:1 comparator takes H against R and drives LG through the old driver. Knees as ss_cold,
    tt, ff_hot:
    - followers 7 fingers each against a 1-finger replica (the weak-inversion estimate of the
      recharge burst, B = sqrt(2 pi A / (n kT/q)) near 14 for a sine top), pair l 4, mirror l 2:
      5.262, 5.239, 5.126 V. The pair's systematic offset was 8.6 mV at ss_cold and 2.5 mV at
      ff_hot; pair l 8 and mirror l 4: 5.255, 5.233, 5.121 V (kept).
    - Cause of the 134 mV spread: at the knee, H's follower drop was 36 mV smaller than the
      replica's at ff_hot, 10 mV at tt, 2.3 mV at ss_cold. With an ideal half-sine on X the same
      pair of followers gave 1.1, 2.2 and -3.2 mV (scratch deck), so the burst estimate holds and
      the bench's waveform does not: at ff_hot, with VG on VB and VB 0.64 V under the peak (item
      56), the pass devices conduct at every peak (97 uA into VOUT at the knee, 2.1 uA at
      ss_cold) and flatten the top, so the followers recharge H over a wider angle.
    - Width ratios of followers to replica (same w 1, l 4 bin) of 1, 2 and 3: 5.566, 5.625,
      5.606 V; 5.425, 5.453, 5.403 V; 5.360, 5.371, 5.300 V. A smaller ratio leaves more of the
      PTAT term n kT/q ln(...) to offset the hot flattening; tt stays about 35 mV over the other
      two at every ratio. Ratio 1.5 (3 fingers against 2): 5.470, 5.500, 5.463 V, 37 mV of spread
      (kept).
    - Centred by the divider: top MIM units 8.23 um and bottom resistor units 423 um gave
      5.247, 5.282, 5.247 V; 8.25 um and 425 um give 5.229, 5.264, 5.229 V (kept).
    With the knee so placed, at an EMF giving a 4.5 V coil peak the limiter NMOS carry 0.024,
    0.023 and 0.127 uA on average with LG at 0 (their own leakage; 30 us runs, the last 5 us).
    Open: the extracted core (the drawing still has the old comparator, and its divider read
    1.4 % low, item 41); the knee in the whole macro, whose tank shapes the top otherwise; the
    natives' mismatch; the wake-up speed that R22 asks of the loop.
58. **Open: the limiter comes in about 2 us late on entry to power-down** (bench pdn at tt,
    `signoff sim` with the core simulated as schematic, commit 84aeb7b; 6.48 V with the first
    comparator in the CI run of commit 4d29fe4, extracted). vmos_max_v 5.84 V across AC1 to AC2
    (limit 5.5 V), 5.32 V in the first 2 us after EN; vac min -0.152 V; pg_us 21.0 us. A copy of
    the deck that also wrote the coil ends, VB, VG, LG, H, R and OA showed the cause: once EN falls
    (25 us) the hold pull-up raises VG by about 0.3 V/us, the pass devices let go and the coil
    peak climbs from 4.1 V to 5.5 V by 30 us. H passes R near 29.5 us, but OA must then fall about
    1.9 V under VB at the comparator's 0.3 uA into the 1 pF Miller capacitor before LG reaches
    the limiter NMOS's threshold: LG rose only from 32 us, the peak reached 5.84 V at 33 us and
    came back under 5.5 V at 40 us. From then on the limiter holds the unloaded coil at 5.32 to
    5.33 V, steady to the end of the power-down (LG 0.79 V), so the steady knee is right and the
    loop's speed is what is missing. Tried, not kept (same deck, tt): CLC at 11 x 11 um (about
    0.25 pF): 5.74 V, the peak at 32 us, LG up 0.5 us sooner; four tail units instead of two with
    CLC at 16 x 16 um: the coil 5.76 V, but the tail node TL reached 7.05 V over GND (the run's
    worst stress). Either change also moves the limiter loop's crossover up by about four times,
    which no run has checked against the tank's envelope pole. Next: LG held near the limiter
    NMOS's threshold while the carrier is on (a standing bias in place of the driver's hard
    pull-down) or a slew boost in the comparator, so that the loop answers within the tank's
    0.5 us; or a slower hold ramp. Not run: pdn at ss_cold and ff_hot with the new comparator.
    Tried later, not kept (bench pdn at tt, `signoff sim` of commit 3513877 with the core
    extracted and a scratch copy of ip/erramp.spice): the hold pull-up MHOLD as 5 and as 10
    units of w 0.42, l 20 in series, a fifth and a tenth of its current. The coil then climbs at
    about 0.04 V/us instead of 0.3 V/us, but still peaks at 5.79 V and 5.69 V (the knee passed
    near 48 us, the peak at 60 us, back to 5.39 V only by 74 us): the limiter's loop takes about
    10 us to answer, so a slower rise overshoots almost as far. The stacks' inner nodes also
    float while the hold is off (vmos_max_v 28 V in both runs).
    Tried later, not kept (`signoff sim --schematic` of commit eabff87 with scratch copies of
    ip/core.spice, and copies of the decks that also wrote LG, OA, H, R, VB and ML1's and ML2's
    currents; core schematic throughout). The unchanged core in the same runs: pdn at tt 5.828 V
    (H passes R at 29.8 us; OA, which sat on VB, is 1.1 V under it only at 32.5 us, when LG
    lifts, and LG reaches 0.53 V at 36.5 us; the peak at 33 us; settled at 5.266 V with the
    limiter at 55 uA on average and LG at 0.66 V); pdnhi at ss_cold 6.611 V, settled 5.217 V
    (figures from the run's log: the copy's extra write named a node of another variant, so
    signoff took no value); knee (row knee, core alone) 5.168 V at ff_hot. Bench dc at ss_cold
    read 6.007 V, all of it in the deck's first 2.5 us: the deck starts in power-down with the
    output charged and the carrier at 5.0 V, the coil climbs from 4.6 V to 6.0 V while VB goes
    from 3.7 V to 5.1 V, H passes R at 1.4 us and stands 141 mV over it at 2.5 us, but LG has
    reached only 0.32 V when EN rises and loads the coil (5.16 V at most after 5 us). So
    stress_dc is this item's late answer too.
    - A slew boost on OA: a flag N2 (MBC, a PMOS of w 5, l 4 on OB, carries 1.25 times MLB's
      current against one VREF-biased unit MBR under a CD enable MBRE), which falls once H stands
      n kT/q ln 1.5 over R (about 15 mV at 27 C), and MBP (PMOS, w 0.42, l 8, gate N2) from OA
      to GND. Bench pdn at tt: 5.631 V (N2 falls over 30.25 to 31.25 us, peak at 31.5 us). But
      the kick leaves OA low: LG overshoots to 0.9 to 1.0 V, the limiter draws 1.7 mA on
      average, the coil falls to 4.5 V and VB with it (4.76 to 3.97 V); the coil climbs back
      with VB at about 0.3 V/us, the loop winds up again meanwhile and the boost fires again: a
      relaxation cycle of about 7 us (coil 4.58 to 5.55 V) to the end of the power-down.
    - The same with 2 pF from OA to VB (item 63): 5.672 V, the same cycle (4.54 to 5.54 V, about
      8 us), pd_pg 22.0 us (20.0 us before).
    - The flag driving a PMOS (w 1, l 1) from VB into LG against MLS, with 1 pF from OA to VB and
      CLC at 16 x 16 um: 7.362 V. LG went to 2 to 3 V, the limiter drew 10 to 25 mA on average
      (55 mA peak), the coil ends went to -0.42 V and the differential peak rose to 7.1 V, with R
      and CD dragged by the coil (48 nC into the substrate over the run).
    - No wind-up: a PMOS diode MOD (w 8, l 1) from VB to a node VS that carries the mirror
      MLM, MLO, so OA rests at VS, where MLP (a quarter of MOD's W/L) carries a quarter of the
      tail and LG stays within a few mV of GND, instead of on VB; four tail units (MLT3, MLT4
      added); CLC at 12 x 12 um (about 0.29 pF); 17 x 17 um (0.58 pF) from OA to VB (item 63).
      Bench pdn at tt: 5.570 V (H passes R at 30.2 us, LG climbs at about 0.23 V/us from 0.08 V
      to 0.65 V by 32.75 us, peak at 32 us), then no ringing: 5.262 V by 36 us (limiter 55 uA,
      LG 0.65 V), 4 mV under the unchanged core; pd_pg 20.0 us and pd_output 27.0 us as before.
      Bench pdnhi at ss_cold: 6.349 V, but the loop no longer settles: a cycle of about 6 us
      through the whole power-down (coil peaks 4.9 to 6.2 V, vmos_pd_v 6.121 V against 5.217 V).
      Bench dc at ss_cold: 5.983 V (the same first 2.5 us; LG 0.41 V at EN); regulation 0.621 %,
      line 0.122 %, efficiency 81.78 %, reverse 0.220 uA, as before. Knee (row knee, core
      alone): 5.191 V tt, 5.142 V ff_hot (26 mV under the unchanged core's 5.168 V). In pdn at
      tt, settled, OA stands 0.94 V over OB (1.97 V), against 0.41 V under it before, and the
      first stage's finite gain turns that into offset, most when hot.
    Not run: bench start with the first (the second and third: item 63); the knee, pdnhi and dc
    with the first three; the knee at ss_cold with any; bench main; any extracted run. What the
    runs show: a kick that outruns the loop goes on integrating while the tank and VB answer
    (about 0.5 us), and any dip drains VB, which the coil must then recharge, so a boost much
    stronger than the tail makes a relaxation oscillator. The last variant changed three things
    at once (no wind-up, four units with a smaller CLC, the capacitor to VB), so these runs do
    not say which moved the peak; its faster loop, stable at tt and 5.2 V, cycles at ss_cold
    and 5.4 V, and what it leaves at tt is the LG ramp through the Miller capacitor, about
    2 us. Next: the wind-up out alone, at the present tail and CLC, and a smaller LG travel
    (LG held near the limiter NMOS's threshold, set by a replica of them) in place of loop gain.
59. **The extracted knee was 5.325 to 5.344 V** (row knee of `signoff run signoff/core.toml` on
    the drawing of commit 994ab4f, the peak detector of item 57: 5.325 V ss_cold, 5.344 V tt,
    5.333 V ff_hot; schematic 5.229, 5.264, 5.229 V), 80 to 104 mV (1.5 to 2.0 %) over the
    schematic. Cause: the divider's ratio as drawn (item 41). In the simulated copy X1 carries
    101 fF to GND, 23 fF to AC1 and 4.7 fF to X2 beside the model's 427 fF (CT) and 1,341 fF
    (CB); X2 the same within 2 fF. At 13.56 MHz, with X2 in antiphase, that is a ratio of about
    0.236 against 0.2416, some 2 % low (from the capacitances; no ratio deck run). On the way:
    the first drawing ran the X1 and X2 risers 0.8 um apart over 45 um, 7.3 fF between two nodes
    that swing in antiphase, and read 5.330, 5.349 and 5.339 V; 3.1 um apart (kept) they leave
    4.7 fF and the knee 5 to 6 mV lower. Fix: the top MIM units at 8.34 um (2.1 % more top
    capacitance; the resistors, whose ratio the extraction keeps, unchanged), the coil-end buses
    moved 0.05 um apart for the larger units' met4 strips. Extracted knee, same row:
    5.290 V tt, 5.270 V ss_cold, 5.282 V ff_hot (limit 5.2 to 5.3 V: met). X's routes, lengthened
    by the 425 um strips' taps at the west edge, are not shortened.
60. **A floating tail node reached 7.15 V when the carrier came** (bench dc at ff_hot, `signoff
    sim` with the core simulated as schematic, commit 84aeb7b: vmos_max_v 7.15 V between TL and
    GND, 4.95 V with the first comparator). The run starts with the carrier at full amplitude;
    a copy of the deck cut to 300 ns and writing the comparator's nodes showed it: with CD low,
    the shared source node TE of the four VREF-biased sinks (MLT1, MLT2, MSH, MSR, each w 0.42,
    l 20) sat at 0.64 V under the enable MLTE, and their drains TL and R floated. When CD rose
    (18 ns) MLTE pulled TE to GND and the long channels formed, drawing their electrons from the
    floating drains: TL went from 1.26 V to 7.13 V and R from 1.27 V to 2.78 V, then fell back
    through the sinks within 50 ns. The natives' small sources leave TL a few fF, against some
    40 fF of gate under each long sink. Fix: each sink's enable on top of it (MLTE between TL and
    the tail, new MSHE and MSRE between H, R and their sinks), so that the long channels stay
    formed over a node held at GND. The same short deck with the fix: TL at most 1.42 V, R at
    most 1.35 V. With the extracted core of the old arrangement (CI run of commit 0b1953c) bench
    dc at ff_hot read 4.94 V, across AC1 to AC2: the drawn wiring on TL took the kick under the
    coil's own stress there, which nothing guarantees at another corner or start.
61. **The extracted knee at tt was 5.302 V, 2.2 mV over 5.3 V, with each of the comparator's
    sinks under its own enable** (row knee of `signoff run -j 2 signoff/core.toml` on the drawing
    of commit 3e4a725: 5.302 V tt, 5.283 V ss_cold, 5.290 V ff_hot; with MLT1, MLT2, MSH and MSR
    under one enable on a shared node TE: 5.290, 5.270 and 5.282 V). DRC, LVS (97 devices) and
    pex pass. Cause: the circuit, not the drawing. The tt deck of that run with ip/core.spice in
    place of the extraction (plain ngspice, one thread) reads 5.229 V, and 5.211 V with the
    netlist before the enables moved: 17 mV up on the schematic, 12 mV extracted; the drawing's
    own share (extracted over schematic) is 73 mV, against 79 mV before. Which of the three
    enables moves the knee (MSHE and MSRE in series with H's and R's sinks, or MLTE on the tail)
    was not run apart. Fix: the divider's top MIM units at 8.38 um instead of 8.34 (about 0.7 %
    more of the coil end on X). Same row, extracted: 5.277 V tt, 5.259 V ss_cold, 5.266 V ff_hot
    (met); DRC, LVS and pex pass.
62. **At ff_hot, 5.0 V and 2 mA the overdrive cut held through the whole level** (bench dc,
    `signoff sim` of commit 0971433's deck at ff_hot, extracted core; and a copy of the deck that
    also writes DET, CUTD, DBP and XH, same run otherwise). DET sits at 1.76 to 1.96 V from 5 to
    35 us, so CUTD is low, MPK holds DBP at VB and the driver PMOS carries 0.9 pA; VG (2.57 to
    2.92 V) rests on the follower (17 nA, XH 0.29 V over VG) and the start-up replicas (10 nA),
    while the output regulates (3.2975 to 3.2990 V). In that level each pass device carries
    16.8 uA back into its coil end while the end is below VOUT: the worst of row reverse at ff_hot
    (limit 10 uA); the other levels read 1.13 uA (5.0 V, 1 mA) or less.
    A likely share of it: MPD sees VOUT to DET (about 1.5 V) while a pass device that conducts
    backwards sees VOUT to its low coil end (about 3.3 V), so with the drain-induced lowering of
    the threshold at L 0.5 the pass devices carry more than 48 times MPD's 0.1 uA.
    Tried, not kept (scratch copy of ip/erramp.spice, `signoff sim` of commit 8528352, extracted
    core): DET held low by an NMOS diode (w 1, l 4) and its current mirrored twice up to a new
    node DX, which took DET's place at the floor clamp, the cuts, the hold clear, the reference
    and the averaging capacitor. Bench dc at ff_hot: reverse 11.5 uA (limit 10 uA), but line
    0.97 % (limit 0.2 %; 0.10 % before) and regulation 1.05 %; bench start at ss_cold: cold start
    55.9 us (37.6 us before), coil floor and inrush unchanged. The floor now sits higher, so the
    pass devices have less overdrive at every corner. Not mended.
    Tried later, not kept (scratch copies of ip/erramp.spice on commit eabff87, `signoff sim
    --samples 0`, extracted core; the CI run of commit 3749c4e in parentheses). Its wave record
    of bench dc at ff_hot (5.0 V, 2 mA, 30 to 35 us) shows where the reverse current comes from.
    VG swings 2.57 to 2.92 V each half period: highest (2.90 V) while a coil end sits on its flat
    top (4.0 V), lowest (2.58 V) where the ends cross, both under 1.5 V, and VB dips from 3.65 to
    3.39 V; VG follows VB through CVG and the pass devices' gate-well capacitance. There each pass
    device carries 130 to 155 uA backwards: the 7 % of the period in which its end passes 0.5 to
    2.5 V carries 39 % of the reverse charge, the half period near 0 V nearly all the rest; at
    VG's top with its end at 0 V a pass device carries 0.37 uA. The floor clamp carries nothing
    in that level (DET stays under VG). DET and MPD's current were not written.
    - DET reference halved (MDR w 0.5 l 20, 0.05 uA; at l 40 the kit's models have no bin and the
      run stopped at the model lookup). Bench dc at ff_hot: reverse 18.2 uA, line 0.236 %
      (0.099 %; limit 0.2 %), regulation 0.795 % (0.880 %). The floor clamp now carries 0.12 uA
      and the output sits at 3.291 V at 5.0 V, 2 mA (3.298 V). Likely cause: with DET lifted to
      where the clamp conducts, MPD sees only a few tenths of a volt and carries less for the
      same gate.
    - CVG from VG to VOUT instead of VB (the same 4 pF). Bench dc at ff_hot: VG swings 2.77 to
      2.91 V, reverse 2.20 uA, regulation 0.492 %, line 0.092 %, efficiency 79.91 % (79.90 %);
      but unload_idle 0.071 (0): one shunt pulse at 75 us, at 5.4 V and 0.05 mA, where the output
      creeps up after the input step (to 3.316 V; 3.315 V before) while VG, no longer riding on
      VB's peaks, has further to climb. Substrate 0.843 % (0.190 %). At ss_cold: regulation
      0.606 % (0.587 %), line 0.116 % (0.124 %), stress_dc 5.08 V (5.55 V), reverse 0.003 uA,
      which signoff reports as not measured (too small for uA by its unit check). At tt:
      regulation 0.663 % (0.660 %), line 0.158 % (0.169 %), reverse 0.109 uA (2.74 uA). Bench
      start at ss_cold: cold start 36.1 us (37.6 us), coil floor -0.199 V (-0.325 V), but inrush
      38.7 mA (34.4 mA), at 1.86 us while the carrier rises before EN (3.48 us before): VG no
      longer follows VB up, and the hold's 1 uA is all that lifts it (item 15).
    - CVG split: 2 pF (31 x 31 um) to VB and 2 pF to VOUT. Bench dc at ff_hot: VG swings 2.68 to
      2.91 V, reverse 6.31 uA, regulation 0.412 %, line 0.065 %, line_stretch 30.7 mV/V
      (61.1 mV/V), efficiency 79.73 %, unload_idle 0 (the same creep tops at 3.314 V), substrate
      0.864 %. At ss_cold: regulation 0.595 %, line 0.119 %, stress_dc 5.13 V, reverse 0.024 uA
      (0.229 uA). At tt: regulation 0.660 %, line 0.156 %, reverse 0.50 uA. Bench start at
      ss_cold: cold start 38.6 us, coil floor -0.234 V and inrush 25.1 mA (both met, both missed
      before; the cause was not read). Bench step at tt: settle 20.08 us (19.62 us; limit 20 us),
      overshoot 91.5 % (86.9 %), later lobes 1 (1). Bench pdn at tt: pd_output 26.3 us (27.1 us),
      stress_pdn 5.87 V (5.97 V).
    The split is kept (ip/erramp.spice, CVG and CVO): it meets reverse at every corner run and,
    in the same runs, stress_dc, the coil floor and the inrush, which it did not aim at. Its cost:
    the substrate row at ff_hot moves from 0.19 % to 0.86 % (limit 1 %), and the settling at tt
    crosses 20 us (step_settle was already missed at ss_cold). The substrate share follows
    from releasing the cut: at 5.0 V and 2 mA the driver's pull-up MPU draws its 6.5 uA from VB
    again (none in the CI run, where MPK held it off), and the parasitic PNPs then carry 17 uA
    (3.8 uA), as they do in the CI run itself at the levels where MPU is on (5.4 V, 2 mA:
    22.2 uA). So the row's 0.19 % at ff_hot rests on the same cut that makes the reverse current.

66. **The unload shunt fired in steady state at ss_cold** (row unload_idle 0.10 in the CI run of
    commit 3c31d37: the shunt on for a tenth of one steady level of bench dc; limit 0). The trip's
    designed offset (UC against 1.06 times U1's current, nVt ln 1.06) shrinks with temperature to
    about 1.6 mV at FB at -40 C (the level at which it fired was not read). Fix: MU2 at w 2.18
    (1.09 times MU1). `signoff sim` of commit 0e1cdc8 with the change, extracted core: bench dc at
    ss_cold unload_idle 0, regulation 0.587 % (0.684 % before), line 0.124 % (0.118 %); at ff_hot
    unload_idle 0, regulation 0.880 % (0.934 %), line 0.099 % (0.104 %), reverse 16.8 uA
    (unchanged). Bench step: overshoot 86.9 % at tt (167 %), 85.3 % at ss_cold (125 %) and 0 at
    ff_hot (73.6 %), settling unchanged (19.6, 22.4 and 14.5 us), later lobes 1 at tt and 2 at
    ss_cold as before, 0 at ff_hot (1). Benches main and start at tt read the same to three digits.
    Not run: the mismatch samples and the other benches; the trip was not swept again.

## Crossings

63. **Open: the field limiter is on through the cold start's power-down interval** (bench start
    at the crossings slow_cold_high and slow_rc_low, doc/crossings.md, runs of commit cf660be,
    extracted core: coil floor -0.324 and -0.309 V, limit -0.3 V; inrush 34.5 and 33.1 mA, limit
    30 mA; the same figures as ss_cold in signoff/pending). A copy of the slow_cold_high deck that
    also writes LG and the limiter, clamp and pass currents (plain ngspice, first 6 us) shows LG at
    1.9 to 2.4 V while EN is low, with the coil's differential peak (about 5.2 V) under the
    settled knee. The limiter NMOS carry 20.8 mA peak and take 43.5 mW of the coil's 46.9 mW, and
    the clamp on the low end returns that current at -0.32 V (the floor is under -0.3 V only from
    1.70 to 2.73 us, not in the first carrier cycles, where it stays above -0.19 V). After EN the
    limiter still carries about 10 mA at the inrush peak (34.5 mA at 3.52 us, the pass device
    about 24 mA), and LG falls to 1.2 V only by 6 us. Likely cause: the limiter's comparator
    settles in tens of microseconds, and while VB rises from 0 its output stage drives LG up with
    VB (OA not written). Not mended yet.
    OA written (bench start at ss_cold, `signoff sim` of commit 3513877, extracted core, a copy
    of the deck that also writes LG, OA, H, R, CD and the currents of ML1, MN2 and MA1): OA sits
    at 0.9 V with VB at 2.1 V (0.75 us) and at 2.3 V with VB at 3.9 V (2 us), while H (0.70 V)
    stays under R (0.80 V). The mirror's 0.2 to 0.4 uA cannot raise OA and the 1 pF Miller
    capacitor as fast as VB rises (about 2 V/us), so the driver's inverter sees OA in its
    transition region and drives LG up with VB; LG then follows OA down only as slowly. The same
    run: ML1 20.8 mA and MN2 19.2 mA at 2.25 us, MA1 0.07 mA.
    Tried, not kept (scratch copies of ip/core.spice, `signoff sim --schematic`, commit
    3513877):
    - A symmetric stage: diode loads MLM and MLO on VB, four-times copies MLP (into LG) and MLQ,
      and an NMOS mirror MNQ, MNO that takes MLQ's copy out of LG, so LG takes four times the
      pair's current difference and no node lags VB; CLC as 1 pF from LG to GND. Bench start at
      ss_cold: inrush 25.8 mA, coil floor -0.187 V, cold start 36.3 us (all met). But the knee
      (row knee, core alone) read 5.230 V at tt, 5.173 V at ff_hot and under 5.2 V at ss_cold
      (the first segment, 5.204 V, already carried 22 uA), and bench pdn at tt read 5.685 V with
      a limit cycle of about 7 us: the coil swings 4.6 to 5.7 V and VB and VG (held at VB) with
      it.
    - The same stage with a diode (w 0.42, l 20) in place of LG's capacitor, a proportional
      limiter: knee 5.223 V at tt, 5.105 V at ff_hot.
    The symmetric stage has no systematic offset. The present comparator's offset (its inverter
    trips about 1.9 V under VB, reached through the first stage's finite gain) grows when hot
    and holds the ff_hot knee up, so a new stage needs a temperature term of its own and a new
    centring of the divider, and its loop a second look at the slow VB and VG it now meets.
    Knee of the proportional variant over the corners (row knee, core alone, schematic, same
    runs): 5.223 V tt, 5.122 V ss_cold, 5.105 V ff_hot. With one finger in each peak follower
    instead of three (W_F/W_R 0.5 against 1.5): 5.480, 5.391 and 5.385 V. Both extreme corners
    sit about 0.1 V under tt whichever the ratio, so the followers' ratio, the knob that set the
    spread of the present comparator, leaves 95 mV of spread here against the 100 mV window.
    Tried later (`signoff sim --schematic` of commit eabff87, scratch copies of ip/core.spice
    and a copy of the deck that also wrote LG, OA, H, R, VB and the limiter's currents; bench
    start at ss_cold, core schematic). The unchanged core: coil floor -0.327 V, inrush 34.6 mA,
    cold start 37.4 us, vmos 4.995 V. OA lags VB by 1.1 to 1.6 V from 0.5 us, LG stands at 1.3
    to 2.2 V and the limiter carries 18.9 mA on average (24.8 mA peak) at 2.25 us with H 74 mV
    under R. Once VB stops rising LG falls at only about 0.25 V/us, the tail's current into
    CLC with the driver in its active region, and is under 1 V only at 6.5 us; OA stays 1.4 to
    1.5 V under VB all that time. A capacitor from OA to VB of about twice CLC lets OA ride VB:
    - 2 pF (31 x 31 um) beside CLC's 1 pF, with the slew boost of item 58: coil floor -0.188 V,
      inrush 25.9 mA, cold start 36.3 us, vmos 4.78 V (all met). LG reaches 1.1 V at 0.5 to
      0.75 us (1.35 mA in the limiter), while VB is under about 2.2 V and the mirror cannot
      conduct yet, then stays under 0.1 V with OA 1.2 V under VB.
    - 1 pF beside CLC at 16 x 16 um, with the LG kick of item 58: -0.210 V, 26.4 mA, 35.9 us,
      5.313 V (met). The kick's flag sits low until the mirror conducts, so LG reaches 1.45 V at
      0.9 us (6.3 mA in the limiter).
    - 0.58 pF beside CLC at 12 x 12 um, with the diode under the mirror and four tail units of
      item 58: -0.188 V, 25.8 mA, 36.3 us, 4.638 V (met); LG at most 0.72 V (at 0.5 us, 2 uA in
      the limiter), then OA rests 1.16 V under VB with LG under 0.05 V.
    Without the false start the coil reached 4.64 to 5.31 V before EN (2.5 us), with H still
    under R, so the limiter was not needed there. Not kept: none of the three met bench pdn at tt (item
    58), and the third cycles in bench pdnhi at ss_cold and lowers the ff_hot knee by 26 mV. A
    capacitor from OA to VB also takes away what opened OA against VB on entry to power-down
    (OA held by CLC while VB rises), so the wind-up has to go with it. Not run: bench main and
    the crossings with any of them.
