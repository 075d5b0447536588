* pgcomp: power-good window comparator
*
* WIN (VDD18 logic) is high when PGL > VREF and PGH < VREF, i.e. VSNS inside 2.97 to 3.465 V.
*
* Two continuous-time comparators on VSNS, biased from NB alone (NMOS unit w=2 l=4, 1 uA);
* PB is a port of the interface but is not used here:
*   stage 1: NMOS input pair (inputs at 1.2 V), PMOS mirror load, tail from NB;
*   stage 2: PMOS common source against an NB sink; its output B is pulled high, to VSNS,
*            only when that edge is met. A met edge therefore needs a working PMOS with real
*            VSNS headroom; a starved front end (low VSNS) leaves B at the sink's 0 V.
* The two B outputs steer a 1 uA current (a local PMOS mirror fed from NB) through two NMOS switches in series (the AND),
* which need B well above 1 V to conduct; otherwise a small dump diode takes it. The part that
* reaches diode D is the only thing that crosses into the VDD18 domain: a 5 V NMOS mirror,
* through a cascode whose gate is VDD18, sinks about 2.4 uA from node N1 against a weak
* always-on VDD18 pull-up. Without it (VSNS at 0, bias off or still waking, either edge missed,
* VSNS too low for the comparators to work) N1 sits at VDD18 and WIN is driven low from the
* VDD18 side.
* Hysteresis: when an edge is met, a 42 nA NB copy is switched onto that comparator's stage-1
* output to hold it low: about 2.6 mV at the input, 6.4 mV (low edge) and 7.4 mV (high edge)
* at VSNS (schematic, tt, slow ramp).
* Current from VSNS about 6.5 uA at 3.3 V (two 2 uA tails, the 1 uA AND current and its 0.5 uA
* bias, and two 0.5 uA stage-2 sinks while their edges are met); about 0.54 uA from VDD18
* while WIN is high.
*
.subckt pgcomp VSNS VDD18 PGL PGH VREF NB PB WIN GND

* ---- low edge: met when PGL > VREF (PGL on the output side: PGL high pulls AL down) ----
* input pair w=20 l=4: 80 um2 each, sigma(Vt) 8.2 mV um/sqrt(80) = 0.92 mV, pair 1.3 mV;
* moderate inversion at 1 uA for gm, and Vgs low enough to leave the tail its headroom
XM1L GL VREF SL GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2L AL PGL SL GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail: two NB units, 2 uA (1 uA a side at balance sets the slew of AL and so the delay)
XMTL1 SL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL2 SL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load mirror w=2 l=8: strong inversion (low gm), so its Vt mismatch reaches the input
* divided by gm_load/gm_pair
XML1L GL GL VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2L AL GL VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp: a diode from GL holds AL within about one Vt under GL, so AL swings about 1 V, not
* 1.6 V, to the stage-2 trip; off (Vgs <= 0) near balance
XCLL GL GL AL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 2: PMOS w=1 l=2 (twice the load's W/L: at AL = GL it gives 2 uA against a 0.5 uA
* sink, so it trips with AL a little above GL, near the middle of AL's swing; 2 um2 of gate
* keeps AL's capacitance low) and an NB copy w=2 l=8, about 0.5 uA (BL low by default)
XMCL BL AL VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL BL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hysteresis: an NB copy of W/L 1/24 of the unit (42 nA at tt) from AL, then the switch (on when
* BL high) to GND. The copy sits on AL's side so that its channel ties HSL to AL once NB is up:
* with the switch on AL's side, HSL floated between two off devices while the bias slept, and
* the long copy's gate charge kicked it to 8.4 V when NB rose (bench step, tt)
XMHCL AL NB HSL GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHSL HSL BL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- high edge: met when PGH < VREF (VREF on the output side: PGH low lets AH fall) ----
* sizes as the low edge, for the same reasons
XM1H GH PGH SH GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2H AH VREF SH GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTH1 SH NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH2 SH NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML1H GH GH VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2H AH GH VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLH GH GH AH GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCH BH AH VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH BH NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHCH AH NB HSH GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHSH HSH BH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- AND as a current: PMOS source - switch(BL) - switch(BH) - diode D ----
* local PMOS bias from NB (PB itself is not used): an NB copy w=2 l=8 (about 0.5 uA) into a
* PMOS diode w=4 l=8 (the PB unit's current density), so the AND current exists only while NB
* is alive, the line every comparator stage runs from; PB alone can never raise WIN
XMNB PBL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB PBL PBL VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PB unit size w=4 l=4 on the local diode: about 1 uA
XMI3 P1 PBL VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* P1 dump diode w=0.42 l=3.4 (W/L a quarter of the D diode; a small gate, so little charge
* moves): MI3's current always has a path, so P1 never charges to VSNS while a switch is open
* (closing would then dump that charge into D, and MI3 leaving saturation would kick its
* gate line). With the switches closed it takes 0.22 uA and D 0.81 uA (tt); open, it
* takes it all with P1 a few tenths of a volt above D's on level
XMCP P1 P1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS switches w=2 l=0.5: sources near 1 V (D), so each needs B above about 2 V to pass
* the 1 uA; at B = VSNS (2.97 V or more) they drop a few mV
XMSWL P2 BL P1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSWH D BH P2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode and mirror, NB unit size: D stays near 1 V at most, so the mirror's drain can sit
* in the VDD18 domain; three mirror units sink about 2.4 uA from N1, over 4 times the pull-up
* at tt and about 3 times at ff 125 C
XMND D D GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNM1 NX D GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNM2 NX D GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNM3 NX D GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode, gate at VDD18: D's fast edges couple through the mirror's Cgd into NX, not into
* N1, which they would otherwise lift above VDD18 at each WIN rise; NX stays under VDD18 - Vt
XMNC N1 VDD18 NX GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- VDD18 domain ----
* always-on pull-up of N1, gate at GND: w=0.42 l=20 gives 0.54 uA at tt 1.8 V
* (0.31 uA ss -40 C 1.62 V, 0.83 uA ff 125 C 1.98 V); it holds WIN low whenever the
* AND current is absent
XMK N1 GND VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* three inverters to WIN (N1 high gives WIN low); the first is long to limit the
* crowbar current while N1 moves slowly, the last drives the sequencer input
XI1P N2 N1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N N2 N1 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P N3 N2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N N3 N2 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P WIN N3 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N WIN N3 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pgcomp
