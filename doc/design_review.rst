Design review
=============

The plan was reviewed twice before and after the first whole-macro runs, by reviewers who had no
part in it and worked concrete failing cases through it. Each finding below has its failing case,
its severity, the fix taken into the design (or the reason for none), and the test, row or run
that covers it. The figures of each row are in the README's results table and in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The series tank adds an envelope pole that the loop budget left out; at a 1 MHz crossover the margin falls to about 30 degrees at 2 mA.
     - major
     - Crossover at most 200 kHz at 2 mA; the envelope pole counted in the phase budget.
     - Bench stab (the mode fitted after a small step at 0.05 mA and at 2 mA), row stability; ``make loopgain``.
   * - R2
     - A native follower cannot lift the shared gate to where the pass devices block at light load.
     - major
     - Class-AB driver: the follower pulls up where it has headroom, a PMOS from VB takes the top of the range.
     - Bench dc prints vg_margin_v and, at each level, follower_share_<input>_<load>: the native follower's share of VG's pull-up current (tests/test_pullup.py, tests/test_post.py).
   * - R3
     - One detector finger cannot both clamp the floor and let the gate slew: 0.15 to 0.6 mA backwards or a slow gate.
     - major
     - MPD trips a 0.1 uA reference and, through a follower onto the amplifier's output, cuts back the sink instead of carrying it (item 72).
     - Row reverse (dc.irev_ua, direction from the terminals, tests/test_sign.py, tests/test_post.py).
   * - R4
     - Power-good cannot rise 22 us after EN with a -5 % window.
     - major
     - Window 2.97 to 3.465 V; entry budgeted at 5 us.
     - Bench pdn: rows pd_output, pd_pg; entry_us printed.
   * - R5
     - The unload trip lies inside its own offset spread.
     - major
     - The unload branch shares the error amplifier's input pair (designed offset +0.3 %).
     - Row unload_idle (dc.ovs_duty); ``make step-mismatch`` (doc/step_mismatch.md: one of 10 samples cycles in steady state, open).
   * - R6
     - Clamping the gate to the well with the coil carrying current over-volts VB.
     - major
     - A shunt from VOUT takes unloads; HOLD raises VG over 2 us or more.
     - Rows stress_step, stress_pdn; benches print vb_max_v and qsub_nc.
   * - R7
     - Waking with the output low can leave the gate stuck at the well.
     - critical
     - Start-up sink powered from VB; HOLD and BIAS_EN follow EN without state.
     - Project benches pdnlong and startlate, rows pdnlong_start, startlate_start and their stress rows.
   * - R8
     - Cold-start inrush drives the low coil end below ground.
     - critical
     - Inrush at most 30 mA from a start-up gate level; clamp sized for 0.3 V; collector ring in layout.
     - Rows inrush, coil_floor_start, coil_floor_main, coil_floor_overload; bench overload.
   * - R9
     - Natives conduct at Vgs 0 when hot, and the well's load is paid about 20 times in the substrate.
     - major
     - Natives sized from their reverse current at ff, 125 C; VB's load budgeted.
     - Row ipd (125 C), project row ipd_hot (one coil end preset to 3.3 V); dc prints inat_rev_na.
   * - R10
     - A PNP beside the MOS junction would carry 1/35 of the substrate current.
     - major
     - The pass devices' p+/n-well junctions live in scaled kit PNPs; those MOS sides carry no area.
     - tests/test_pnp.py; row substrate (dc.isub_pct); efficiency counts the collectors.
   * - R11
     - CI time over budget.
     - minor
     - Staircase stimuli from .ic; only needed nodes saved.
     - The run table that ``make test`` prints (README).
   * - R12
     - The unloaded coil over-volts the clamp pair in power-down (5.85 V at ss_cold).
     - critical
     - Field limiter from each coil end to GND with a knee set from VREF, acting in every mode.
     - Rows stress_pdn, stress_pdnlong, stress_startlate; project bench pdnhi (5.4 V), row stress_pdnhi.
   * - R13
     - The low coil end falls below -0.3 V in the first carrier cycles at ss_cold.
     - major
     - Cross-coupled native pre-clamp pair beside MN1 and MN2.
     - Rows coil_floor_start, coil_floor_main at every corner; row ipd counts the pre-clamp's leakage.
   * - R14
     - The well is fed through the pass devices' junctions, so 2 % of the load goes to the substrate.
     - major
     - Active PMOS well switch per coil end.
     - Row substrate at every corner.
   * - R15
     - The gate driver is starved, and the loop at 2 mA has 11 to 16 degrees of margin.
     - critical
     - Driver current from its own bias mirror; RZ halved, CC raised.
     - Row stability; ``make loopgain`` (doc/loopgain.md).
   * - R16
     - The integrator winds down while the detector cuts the sink, and the unload boost over-corrects.
     - critical
     - The detector's limit holds the amplifier's output, and through RZ the integrator, at the floor (item 72); the boost ends with the shunt and is held off while DET stands high (item 76).
     - Rows cold_start, pdnlong_start, startlate_start, pd_output, pd_pg, unload_idle and the step rows.
   * - R17
     - Several figures were read wrongly (reverse current, step lobes, stab, regulation and line windows, iq, missing events).
     - critical
     - Directions from terminal voltages; lobes from the load edge; a fitted mode for stab; settled extremes; every current drawn from the output; a missing event fails.
     - tests/test_post.py (known answers through main(), both orders, pre-step offset, no step), tests/test_sign.py.
   * - R18
     - Once the well switch works, the start-up sink loses the overdrive it relied on.
     - major
     - Start-up current as a ratio to replica fingers on the coil ends.
     - Benches start, pdnlong, startlate; a scratch check with VB's offset forced to 0 and 0.5 V (doc/failures.md).
   * - R19
     - A well switch gated by VOUT cannot conduct, and one gated by the other coil end latches with the carrier-absent switch.
     - major
     - Each switch gated by the other coil end in series with a device enabled only while the carrier is present.
     - Project row ipd_hot (125 C, one coil end preset to 3.3 V); row substrate.
   * - R20
     - A VG pole at three times crossover does not give 45 degrees at 2 mA.
     - major
     - Phase budgeted at 2 mA; crossover lowered toward 60 to 70 kHz.
     - ``make loopgain``; row stability.
   * - R21
     - Bench stab's figure depended on its window, not on the margin.
     - major
     - Each small step fitted with a real exponential and a damped sinusoid; the window sized from the mode's period.
     - tests/test_post.py (synthetic records of known damping, with and without a slow tail, both orders, failing inputs).
   * - R22
     - A clip released at EN lets the harmonics back before anything loads the coil.
     - major
     - The limiter acts in every mode.
     - Stress in the first 2 us after EN (vmos_en_v) in pdn, pdnlong, startlate; rows stress_pdn, stress_pdnhi.
   * - S1
     - Power-good could rise on a dead rail.
     - critical
     - pgcomp's output AND takes its current from NB; its VDD18 stage defaults low.
     - Rows pg_false_main, pg_false_start, pg_false_pdn.
   * - S2
     - At the plan's loop limits a full load step cannot settle in 20 us.
     - major
     - The third cut of the error amplifier: a 2.5 times larger input pair with the PI zero near 16 kHz, fold sinks that let the integrator swing 2 uA either way, the unload comparator's sections at 0.4 uA and its trip at 1.09 (doc/failures.md items 48 to 53, 66). Bench step, holding each load until the output has settled, then found 40.8 us at ss_cold (item 70). The fourth cut: the pair at 2.5 uA a side, CC 3.4 pF and the unload boost at 5 uA (item 71). Settling and later lobes met at every corner and at 5.4 V at ss_cold; overshoot after the 2 to 0.05 mA step still missed at ss_cold (signoff/pending).
     - Rows step_settle, step_overshoot, step_ring and their 5.4 V rows at ss_cold; ``make step-mismatch``.
   * - S4
     - At ff_hot and 5.0 V the overdrive cut froze VG at its dip and stepped it on release.
     - major
     - The detector lifts XL through a native follower instead of cutting the sink and pull-up (doc/failures.md item 72).
     - Rows step_overshoot_fflo, step_ring_fflo, step_settle_fflo.
   * - S5
     - An up-step from the top of the light-load swing settles slower.
     - major
     - Open after four attempts. A load boost on ZC settles it in 6.1 us but put bench dc's shunt pulse after the input step at ss_cold into the level's old window; not rerun with the longer level (items 73, 75).
     - Rows steprep_settle, steprep_overshoot, steprep_ring.
   * - S6
     - A cold start at 5.4 V and 0.05 mA ends with the unload boost lifting VG to the well, and the coil reaches 5.6 V.
     - major
     - The boost is held off while DET stands high (doc/failures.md item 76).
     - Rows stress_startlight, startlight_start, step_overshoot_fflo.
   * - S3
     - The extracted core would count the pass junctions twice.
     - major
     - The simulated copy of the extraction carries zero area on MP1 and MP2, checked in the build (layout/zero_pass_junctions.py).
     - ``make extracted``, run by CI's build: it fails if a replaced junction keeps any area; every whole-macro bench simulates that copy (signoff/rail.toml, key extracted).
