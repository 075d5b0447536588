# Design review: the project's table

One row per finding of the plan's design review (R1 to R11) and of the second review of the plan
(cases S1 to S3, each of which held for the plan). Each row names the bench, row or test that
covers it and its latest figure. All figures are schematic (the core is not drawn yet) and come
from one run: `bash .ci/run` on a clean clone of commit e50cfd9 (2026-12-22), at the corners tt,
ss_cold and ff_hot.

| id | finding (short) | covered by | latest figure (schematic) |
|---|---|---|---|
| R1 | the coil's envelope pole left out of the loop budget | bench stab (small steps at 0.05, 0.3, 1 and 2 mA, every corner); row stability | pm_deg 0.04 deg (worst of the four steps, every corner: the 2 mA step rings without decay); 57.8 deg for the 0.05 mA step at tt; row missed, pending |
| R2 | a native follower cannot lift the shared gate to where it regulates | bench dc prints vg_margin_v (0.05 mA, 5.4 V: VB - 0.1 V less the gate held); the class-AB driver's PMOS pull-up carries the top of the range | vg_margin_v 0.17 V at tt; the follower's share of the pull-up is not printed yet |
| R3 | one detector finger cannot both clamp the floor and let the gate slew | MPD trips a 0.1 uA reference and cuts the sink; bench dc prints irev_ua (mean reverse current, row reverse, budget 10 uA), every bench prints irev_pk_ma | irev_ua 0 uA at tt (row reverse met at every corner); irev_pk_ma at start 0 mA (no reverse conduction seen) |
| R4 | power-good cannot rise 22 us after EN with a -5 % window | window 2.97 to 3.465 V in pgcomp; bench pdn prints entry_us beside pg_us and vout_us | tt: entry_us 4.26, vout_us 19.0, pg_us 21.0 (rows pd_output, pd_pg met at tt and ff_hot; ss_cold 30 us, pending) |
| R5 | the unload trip lies inside its own offset spread | the unload branch shares the error amplifier's input pair (designed offset +0.3 %); bench dc prints ovs_duty (row unload_idle, 0 allowed); `make step-mismatch` | ovs_duty 0 at tt; 0.15 at ss_cold (row unload_idle missed there, pending); step-mismatch not run yet |
| R6 | clamping the gate to the well with the coil carrying current over-volts VB | the shunt from VOUT for unloads; HOLD raises VG through a weak PMOS (about 6 us); benches step and pdn print vb_max_v, vac1_max, vac2_max and qsub_nc; rows stress_step, stress_pdn | tt: qsub_nc 3.4 (step), 2.5 (pdn); stress_step met at every corner (5.28 V at worst); stress_pdn 5.85 V at ss_cold (pending) |
| R7 | waking with the output low can leave the gate stuck at the well | start-up sink powered from VB; benches pdnlong and startlate, rows pdnlong_start, startlate_start (60 us) and stress rows | pdnlong 69.0 us and startlate 69.1 us at tt (52.6 and 52.8 us at the other corners): missed, pending; no stuck state seen |
| R8 | cold-start inrush drives the low coil end below ground | start-up VG level from VB; rows inrush (30 mA), coil_floor_start, coil_floor_main, coil_floor_overload (-0.3 V); bench overload | inrush 28.7 mA at worst (ff_hot, row met); coil floor -0.313 V at tt, -0.386 V at ss_cold (rows coil_floor_start and coil_floor_main pending); overload -0.24 V at worst (met) |
| R9 | natives conduct at Vgs = 0 when hot; the well's load is paid 20 times in the substrate | natives w 1, l 4; bench ipd at 125 C (row ipd); dc prints isub_ua and inat_rev_na | ipd 0.38 uA at worst (ff_hot, 125 C; row met); inat_rev_na 0 at tt; isub_ua 17.7 at tt |
| R10 | a PNP beside the MOS junction would hide the substrate current | MP1, MP2 with as = ad = ps = pd = 0 and scaled PNPs in rail_analog; tests/test_pnp.py (saturation currents equal, m honoured); eff_pct includes the collectors' current | test passes; isub_pct 0.89 % at tt, 2.17 % at ff_hot (row substrate pending); efficiency 80.5 % at tt, 78.4 % at worst (row met) |
| R11 | CI time over budget | staircase stimuli from .ic, saves of MOS nodes only; runtable printed by `make test` | 44 minutes for the whole signoff run on 8 cores, over the 30 aimed at; 3 to 10 CPU-minutes a whole-macro run; the README quotes the run table |
| S1 | power-good can rise on a dead rail | pgcomp forces WIN low from the VDD18 side while VSNS or NB is dead (its AND current comes from NB); rows pg_false_main, pg_false_start, pg_false_pdn (0 allowed) | 0 us in main, start and pdn at every corner (rows met); overload shows 2.9 us while PG waits out its 2 misses after VOUT is pulled down (no row: the sequencer drops PG after 2 misses by design) |
| S2 | the loop limits cannot settle a full load step in 20 us | bench step, rows step_settle, step_overshoot, step_ring | settle_us 33.6 us at tt, 22.5 us at best, 40 us at ss_cold (a lower bound): missed, pending |
| S3 | the extracted core would count the pass junctions twice | not built yet: the core is not drawn; pending row core-extracted-junctions holds the rule; row substrate (dc.isub_pct at most 1 %) added now | isub_pct 0.89 % at tt, 2.17 % at ff_hot |

Second review, in brief:
- S1: with EN high, VDD18 and CLK running and the field absent, a comparator whose bias is dead
  could let an inverting output stage drive WIN high, and PG would rise on a dead rail. pgcomp now
  takes the current of its output AND from NB, and its output stage on VDD18 defaults low; its
  own runs at the three corners show WIN at 0.6 uV with VSNS at 0 V, low with the bias off, and
  rising only at 2.98 V on a VSNS ramp.
- S2: at the loop limits of the plan (crossover at most 200 kHz at 2 mA, the PI zero a third of
  the 0.05 mA crossover) a full load step cannot settle in 20 us. Still open: the measured settling
  is 22.5 to 40 us; the loop also shows a limit cycle near a 10 us period (pending rows).
- S3: once the core is extracted, MP1 and MP2 would come back with their drawn junctions beside
  the PNPs, hiding the substrate current. Not built yet (no layout); the rule stands in
  signoff/pending, and the row substrate bounds the PNPs' collector current now.

