* lshift: level shifter from the 1.8 V logic (HOLD, on VDD18) to the VB domain.
*
* Ports: VDD18 VB HOLD HOLDV HOLDVB GND
*   HOLDV  = VB when HOLD is high, else 0.  HOLDVB = its complement.
*
* An inverter on VDD18 (1.8 V devices, logic domain only) gives HOLD's complement HB. HOLD and HB
* drive the two 5 V NMOS pull-downs of a latch on VB (nodes A and B: cross-coupled 5 V PMOS pair
* plus small cross-coupled NMOS keepers); a 5 V inverter on VB buffers each side into the load
* (2 pF at most). HOLD high pulls A low, so HOLDV = not A = VB and HOLDVB = not B = 0. Every
* path from VB is blocked in either state: no static current but leakage.
*
* With VDD18 at 0, HOLD and HB are both low, both pull-downs are off and the pair keeps its state.
* From a VB rise with VDD18 at 0 it comes up with A high (HOLDV = 0): CA lifts A with VB and CB
* holds B at GND, and MPA and MNKB are the wider of their pairs.
*
* Stress: the 1.8 V devices see VDD18 only; the 5 V NMOS gates see at most VDD18; every other pair
* of terminals sees VB plus a few tens of mV of switching kick at most (lshift_tb, schematic:
* 5.04 V at VB 5.0 V; 5.52 V at VB 5.5 V, where A dips below GND for a few ns).
* Junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29) (single finger throughout).

.subckt lshift VDD18 VB HOLD HOLDV HOLDVB GND

* ---- input inverter on VDD18 ------------------------------------------------------------------
* HB = not HOLD. Drives one 5 V NMOS gate (a few fF) within a few ns; L = 0.5 um cuts the
* leakage from VDD18 at ff, 125 C (about 0.22 uA with minimum length) and softens HB's edges.
XMIP  HB HOLD VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN  HB HOLD GND   GND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CH steadies HB when VDD18 and HOLD fall together (logic power-off): both inverter devices are
* then off and HB floats; without CH it was kicked to -0.16 V while MNB's drain sat at VB (5 V),
* 5.16 V across MNB. 5 x 5 um MIM, about 50 fF, ten times HB's own capacitance.
XCH   HB GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- latch on VB ---------------------------------------------------------------------------------
* Pull-downs: gate drive is only VDD18 - Vt (about 0.6 V at ss, -40 C, VDD18 1.62 V) against a
* PMOS with Vsg = VB (up to 5.5 V): wide and short, so each overpowers its PMOS many times over.
XMNA  A HOLD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB  B HB   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cross-coupled PMOS: narrow and long, weak against the pull-downs; strong enough to lift a node
* of some tens of fF in tens of ns at VB 2.5 V. MPA wider than MPB: A wins the race at power-up.
XMPA  A B VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB  B A VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NMOS keepers complete the latch: each holds the low node at GND while the other is high, so the
* low side is driven (not left floating) when VDD18 is 0 and both pull-downs are off; without them
* B floated up to about 0.6 V with VB at 5 V and the output inverter drew about 0.1 uA. They never
* fight a pull-down: each is off while its own node is being pulled low. MNKB wider than MNKA, for
* the power-up preference.
XMNKA A B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNKB B A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Power-up bias: CA couples A up with VB, CB holds B down (5 x 5 um MIM, about 50 fF each,
* comparable with each node's own capacitance).
XCA   VB A sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCB   B GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- output inverters on VB --------------------------------------------------------------------
* Into 2 pF: about 0.1 mA at VB 2.5 V (ss, -40 C) gives some tens of ns per edge; P twice N.
XMOP1 HOLDV  A VB  VB  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON1 HOLDV  A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP2 HOLDVB B VB  VB  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON2 HOLDVB B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lshift
