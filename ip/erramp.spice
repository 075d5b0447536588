* erramp: error amplifier and gate driver of adamant-rail.
* PMOS-input folded cascode (input stage on VSNS, output branch on VB) with PI compensation at
* its output node XL; an unload comparator on sections of the same input pair that drives a
* shunt from VOUT; a class-AB gate driver from VB; the overdrive cut and floor clamp from DET;
* the start-up sink; the hold pull-up.
* Bias lines: NB drives NMOS mirrors of the unit w 2 / l 4 (1 uA), PB drives PMOS mirrors of the
* unit w 4 / l 4 on VSNS (1 uA). Junction areas follow the kit's schematic convention
* (0.29 um of diffusion per side of a finger, single fingers here).
* Figures in the comments are schematic transients at tt, 27 C, 5.2 V unless they say otherwise.
* Ports: VSNS VOUT VB VG DET FB VREF NB PB HOLDV HOLDVB GND
.subckt erramp VSNS VOUT VB VG DET FB VREF NB PB HOLDV HOLDVB GND

*** input stage (VSNS) ***
* tail: 1.8 uA from PB (a unit and a 0.8 unit): 1.6 uA to the main sections, 0.2 uA to the
* unload sections
XMT1 TAIL PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* main sections of the input pair, 0.8 uA each in subthreshold: gm about 22 uS, which with RZ
* sets the proportional gain; well on TAIL (no body effect)
XM1A F1 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2A F2 VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unload sections of the same pair: an eighth of the main sections' W/L, 0.1 uA each
XM1B U1 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2B UC VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* fold sinks: 1 uA each (units), leaving 0.2 uA in each cascode
XMF1 F1 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2 F2 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode bias: 0.2 uA from PB into a weak diode (1.06 V), leaving 0.23 V across the fold sinks
XMCB VCN PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN VCN VCN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS cascodes: carry the fold currents up into the VB domain
XMC1 OL VCN F1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 XL VCN F2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** output branch (VB) ***
* mirror load: 0.2 uA per side, l 4 for output resistance (DC gain 66 dB from FB to VG)
XML1 OL OL VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 XH OL VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level diode XH -> XL at about a seventh of MPF's current density: XH sits a little under VG,
* so with XH at the top (VB) MPF is already off and MPU can take VG to VB
XMBP XL XL XH XH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PI compensation at XL. RZ 4.7 Mohm (5 x 950 um of w 0.35) with gm 22 uS: gm x RZ about 100,
* crossover 61 kHz at 1 mA measured with half of this gain. CC 2.4 pF puts the zero at 14 kHz,
* near 2/3 of the 0.05 mA crossover. RZ stays short: at 9.4 Mohm its own substrate capacitance
* (about 0.3 pF) put a pole near 100 kHz, at the crossover, and the loop rang.
XRZ1 XL Z1 GND sky130_fd_pr__res_high_po w=0.35 l=950
XRZ2 Z1 Z2 GND sky130_fd_pr__res_high_po w=0.35 l=950
XRZ3 Z2 Z3 GND sky130_fd_pr__res_high_po w=0.35 l=950
XRZ4 Z3 Z4 GND sky130_fd_pr__res_high_po w=0.35 l=950
XRZ5 Z4 ZC GND sky130_fd_pr__res_high_po w=0.35 l=950
XCC ZC GND sky130_fd_pr__cap_mim_m3_1 w=34 l=34

*** gate driver (VB) ***
* PMOS follower: pulls VG down to XL + Vsg, class AB; well on VG
XMPF PD XL VG VG sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sink cut: opened by DET (overdrive), HOLDV or the start-up state
XMCUT PD CUTN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS pull-up from VB, 2.5 x the mirror load: 0.5 uA standing (0 to 1 uA with the signal).
* It takes VG to the top of its range (VB - 0.03 V) and sets MPF's current, about 14 uS, so the
* VG pole (about 5 pF) is estimated near 450 kHz
XMPU VG OL VB VB sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* VG rides on VB: 4 pF from VG to VB makes VG follow the well as the carrier comes up, before
* any bias exists. To GND instead, VG lagged VB by 1.7 V in the first 1.5 us of a cold start
* and the inrush reached 40 mA. The pass devices' gate-body capacitance does the same already.
XCVG VG VB sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* well filter: 20 pF from VB to GND. The coil ends drag VB through the pass devices' junctions
* at each edge (0.45 V p-p at 13.56 MHz without it); VG follows VB, and its dips toward VOUT
* make a pass device conduct backwards while its coil end is low. With it 0.3 V p-p.
XCVB VB GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* native follower from VB: pulls VG up when VG lags XH by its Vgs (about 0.6 V with body
* effect); in regulation XH sits near VG and it is off (no headroom under VB)
XMNF VB XH VG GND sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* anti-windup: weak diode VG -> XL (1/143 of MPF's W/L, a few nA in regulation) keeps XL within
* about 2 V of VG while the sink is cut
XMXD XL XL VG VG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** overdrive cut and floor clamp ***
* floor clamp: a native follower from VB driven by DET. When MPD trips, DET rises toward VOUT and
* this device lifts VG to the level where MPD's mean current meets the reference, whatever the
* amplifier asks. Without it the windup diode pulled VG 1 V under the floor in a cold start and
* the output locked at 2.6 V with the pass devices conducting backwards.
XMND VB DET VG GND sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DET reference: 0.1 uA from NB (a tenth of the unit's W/L). A two-device stack left its middle
* node floating while NB was absent and it charged to 8 V in a cold start.
XMDR DET NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DET averaging: 0.2 pF makes DET follow MPD's mean current against the reference, not the
* ripple coupled through MPD's gate-drain capacitance
XCDET DET GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* CUTN: pulled up by a fixed 0.1 uA (NB into a PMOS mirror on VB), pulled down by DET, HOLDV or
* start-up. Taken from the signal mirror (OL) it vanished whenever the amplifier pulled down,
* and after a hold the sink stayed cut for 20 us.
XMCR CB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCD CB CB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP CUTN CB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDT CUTN DET GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD CUTN HOLDV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSC CUTN SUG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** start-up (VB) ***
* SUG high while VSNS is more than |Vtp| under VB and NB is absent; HOLDV overrides. l 10 keeps
* MSW to nA when VB sits 1 V over VSNS in regulation
XMSW SUG VSNS VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN SUG NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSH SUG HOLDV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SUGB: SUG inverted in the VB domain (no static current)
XMIP SUGB SUG VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN SUGB SUG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up sink on VG against a replica finger of the pass devices, diode-connected from VB
* through the switch MRS (on only in start-up, so it loads VB never in regulation):
* VG = VB - Vsg(replica at a few uA), about VB - 1.0 V; the pass devices then carry 18 to 21 mA
* of coil current while the output charges
XMSU VG SUG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRS RS SUGB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREP VG VG RS VB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* start-up clears the integrator node (XL, and XH through MBP) so the followers stay off
XMXS XL SUG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** hold ***
* weak pull-up (about 1 uA at Vsg 3.6 V): VG reaches VB about 6 us after HOLDV rises, 1 mA load
XMHOLD VG HOLDVB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** unload comparator and shunt (VSNS) ***
* U1 takes the FB section's current; UC compares the VREF section's current with 1.06 x it. The
* current balance sits at nVt ln 1.06 (2 mV at FB) and the gain stages add about 1.5 mV: the
* shunt trips between +3 and +4 mV at FB, +0.3 % of the output (open-loop DC sweep)
XMU1 U1 U1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2 UC U1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.12 l=16 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
* two inverting gain stages on VSNS: UD falls, then SG rises to VSNS when tripped (1 uA standing
* in MUL2 while SG is low)
XMUI UD UC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUL1 UD PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUJ SG UD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUL2 SG PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* integrator boost: while the shunt conducts, 1 uA from VB charges the integrating capacitor
* (ZC) directly, 0.4 V/us, instead of the rate the +0.3 % error alone gives (2 -> 0.05 mA then
* settles to 0.2 % in 13 us). Injected at XL it stepped VG by RZ x I at once and the start-up
* ended in a relaxation cycle.
XMBO BO NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS BD SG BO GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBD BD BD VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBZ ZC BD VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt from VOUT: 3.1 mA with its gate at VSNS (3.3 V)
XMSHT VOUT SG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends erramp
