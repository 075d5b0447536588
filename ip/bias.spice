* bias: constant-gm (beta-multiplier) current reference with start-up, on VSNS.
*
* Ports: VSNS NB PB BIAS_EN GND
*   NB  gate line of the NMOS unit (nfet_g5v0d10v5 w=2 l=4, source GND): 1 uA at tt.
*   PB  gate line of the PMOS unit (pfet_g5v0d10v5 w=4 l=4, source and body VSNS): 1 uA at tt.
*   BIAS_EN  1.8 V logic, high = on. Low: NB pulled to GND, PB to VSNS, no current but leakage.
*
* Core: MN1A/B (diode, two NMOS units) and MN2A..H (eight units, K = 4, sources on RS) under
* MP3A/B (diode, two PMOS units) and MP4A/B. Loop gain K at low current, so the only equilibria
* are the working point and the all-off state; the start-up removes the second. RS sets 1 uA per
* unit at tt, 27 C, VSNS 3.3 V. Each branch is two units wide (2 uA): twice the gm of a 1 uA core
* against the same 20-gate line loads, which halves the slow settling after start-up.
*
* Enable: BIAS_EN drives NMOS gates only. Its complement XOFF (VSNS domain) comes from a ratioed
* inverter: MNX against a weak pull-up, a PMOS diode over a PMOS whose gate sits at BIAS_EN. With
* BIAS_EN high that pull-up is held under threshold (0.1 nA at tt, VSNS 3.5 V; 9 nA at ff, 125 C
* with BIAS_EN at 1.62 V); with BIAS_EN low MNX is off and it carries leakage only. A keeper then
* holds XOFF at VSNS. YON (= not XOFF) is a plain CMOS inverter, full swing.
*
* Start-up: node G is high in the all-off state and low once NB is up. G is precharged to VSNS
* while off (MPG) and is lifted with VSNS by CG during a supply ramp with BIAS_EN high. G high
* turns on MS, which pulls PB down through MSE (on with BIAS_EN) until NB rises, MN7 discharges G
* and MS turns off. Once started, nothing pulls G up: the start-up path carries no current.
*
* Junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29) per finger (single finger throughout).

.subckt bias VSNS NB PB BIAS_EN GND

* ---- core -------------------------------------------------------------------------------------
* Two NMOS units as diode (2 uA): NB is their gate, so each consumer unit copies 1 uA.
XMN1A NB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1B NB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 4: eight units on RS, separate instances so each draws its own mismatch.
XMN2A PB NB RS GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B PB NB RS GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C PB NB RS GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D PB NB RS GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2E PB NB RS GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2F PB NB RS GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2G PB NB RS GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2H PB NB RS GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Two PMOS units as diode (2 uA): PB is their gate, so each consumer unit copies 1 uA.
XMP3A PB PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3B PB PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Two PMOS units mirroring MP3 into MN1: the 1:1 branch ratio.
XMP4A NB PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4B NB PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RS = 4 x 22.8 um of 0.69 um high-po, about 45 kohm with heads: 1 uA per unit at tt, 27 C,
* VSNS 3.3 V (set by simulation, biasup). Four equal segments, one per serpentine leg.
XR1 RS  RA  GND sky130_fd_pr__res_high_po w=0.69 l=22.8
XR2 RA  RB  GND sky130_fd_pr__res_high_po w=0.69 l=22.8
XR3 RB  RC  GND sky130_fd_pr__res_high_po w=0.69 l=22.8
XR4 RC  GND GND sky130_fd_pr__res_high_po w=0.69 l=22.8

* ---- enable -----------------------------------------------------------------------------------
* Pull-down of XOFF from BIAS_EN: short, so it overpowers the pull-up and keeper at VDD18 1.62 V.
XMNX  XOFF BIAS_EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Weak pull-up of XOFF: MPXD (diode) over MPX (gate at BIAS_EN). With BIAS_EN high, MPX sees
* Vsg = VSNS - 1.8 V - Vsg(MPXD), under threshold up to VSNS 3.5 V, so the pair carries under
* 1 nA at tt; a single W=0.42 L=20 PMOS in its place would carry about 120 nA at VSNS 3.3 V.
XMPXD XD   XD      VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPX  XOFF BIAS_EN XD   VSNS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Keeper: lifts XOFF the last diode drop to VSNS while off (YON low), so MPY sees Vsg = 0.
* Long, so MNX overpowers it when BIAS_EN rises; it lets go as YON rises.
XMPK  XOFF YON VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* YON = not XOFF, full-swing CMOS on VSNS: no static current. Minimum-area switches.
XMPY  YON XOFF VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY  YON XOFF GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Off switches: NB to GND and PB to VSNS while BIAS_EN is low. L=1 keeps their leakage into the
* lines small while on; W=1 empties the 20-gate lines in well under 1 us.
XMNOFF NB XOFF GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOFF PB YON  VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start-up ---------------------------------------------------------------------------------
* Precharge of G to VSNS while off (YON low).
XMPG  G YON VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CG lifts G with VSNS on a supply ramp with BIAS_EN already high: 5 x 5 um MIM, about 50 fF,
* several times G's other capacitance; small, so MN7 empties G quickly once NB is up.
XCG   VSNS G sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Discharge of G once NB is up: W/L 16 times the unit's, tens of uA at the working NB, far above
* CG's 0.17 uA on a 1 us ramp to 3.3 V.
XMN7  G NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Kick: pulls PB down while G is high; L=4 limits it to some tens of uA.
XMS   PB G SE GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Series switch: the kick path is open while BIAS_EN is low (G is precharged then).
XMSE  SE BIAS_EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
