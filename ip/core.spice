* core: the power path of adamant-rail.
* Cross-coupled clamp pair with its native pre-clamp, one 5 V PMOS per coil end that rectifies and
* regulates (gate VG, n-well on VB), the overdrive detector MPD, the well rectifier (natives and an
* active switch per coil end), the carrier-absent well switch and the field limiter.
* Pass devices: fingers of 10 um, L 0.5 um. Junction areas of every MOS except the pass devices
* follow the kit's schematic convention for fingered devices (0.29 um of diffusion per side of a
* finger): ad = int((nf+1)/2)*wf*0.29, as = int((nf+2)/2)*wf*0.29, pd = 2*int((nf+1)/2)*(wf+0.29),
* ps = 2*int((nf+2)/2)*(wf+0.29), wf = w/nf.
* MP1 and MP2 carry as = ad = ps = pd = 0: their p+/n-well junctions are modelled outside this
* cell by scaled pnp_05v5 devices. The geometry they replace, per pass device (nf = 48, wf = 10 um,
* same convention):
*   coil-end side (source, 25 strips): area 72.5 um2, perimeter 514.5 um
*   VOUT side (drain, 24 strips):      area 69.6 um2, perimeter 493.92 um
* The active well switches MA1 and MA2 carry as = ps = 0 on their coil-end side for the same
* reason (one strip of 8 um: area 2.32 um2, perimeter 16.58 um each).
* Ports: AC1 AC2 coil ends; VOUT pass drains; VG shared gate; VB n-well rail; DET detector drain;
* VREF 1.2 V reference (gates only).
.subckt core AC1 AC2 VOUT VG VB DET VREF GND

* Clamp pair: each end is pulled to GND while the other is high.
* 40 x 10 um, L 0.5: 30 mA of inrush at 2.0 V of gate drive gives 0.27 V (operating point at
* tt: 3 mA in 100 um at Vgs 2.0 V drops 0.107 V), under the 0.3 V allowed.
XMN1 AC1 AC2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XMN2 AC2 AC1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* Native pre-clamp
* In the first carrier cycles neither 5 V clamp has gate drive (Vt 0.91 V at ss, -40 C) and the
* floating EMF splits across both ends. Natives need almost none. w 10, l 2: the low end stays
* above -0.2 V; 0.62 uA each at ff, 125 C with 3.3 V across and the gate at 0.
XMQ1 AC1 AC2 GND GND sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQ2 AC2 AC1 GND GND sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Pass devices: 48 x 10 um, L 0.5. At ss, -40 C a 10 um finger carries 81 uA at Vsd 0.4 V with
* VG at the floor (VOUT - |Vtp| + 0.1 V, |Vtp| 1.10 V) and the well 0.35 V under the coil end,
* 47 uA with the well at the coil end (operating points); 40 fingers carry 3.2 mA, 48 leave 20 %.
XMP1 VOUT VG AC1 VB sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 nf=48 ad=0 as=0 pd=0 ps=0
XMP2 VOUT VG AC2 VB sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 nf=48 ad=0 as=0 pd=0 ps=0

* Overdrive detector: one finger of the pass devices, biased as a pass device whose coil end sits
* low (source VOUT, well VB). With a 0.1 uA reference on DET the reverse current of a pass
* device is held near 48 x 0.1 uA = 4.8 uA (budget 10 uA).
XMPD DET VG VOUT VB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Well rectifier
* Natives from each coil end to VB carry the well before the carrier detector wakes. w 1, l 4: 35 nA
* of reverse current each at ff, 125 C, Vgs 0, Vds 4.5 V; 70 nA in total (limit 0.2 uA).
XMW1 AC1 AC1 VB GND sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2 AC2 AC2 VB GND sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Carrier detector
* Natives from each coil end charge CD to the coil peak less a Vt (w 1, l 4, as the well rectifier:
* little reverse current when hot).
XMC1 AC1 AC1 CD GND sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 AC2 AC2 CD GND sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Leaker: a long NMOS (gate VOUT, a few tenths of a uA) empties CD within a few us once the carrier
* stops; 200 fF (MIM 10 x 10 um) holds CD within tens of mV over a carrier period.
XMCL CD VOUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCCD CD GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Carrier-absent well switch
* Ties VB to VOUT while CD sits more than |Vtp| under VOUT, so that the pass devices' drains are
* not forward-biased into the well and their gates (held at VB in power-down) sit at their
* sources. With the carrier on, CD is the coil peak less a native Vt, but VB, not VOUT, is then
* MS1's source: with VB 1.25 V over CD it carries about 5 uA from VB into VOUT (the core alone at
* tt, 5.4 V through 1 kohm a side; open, doc/failures.md). w 2, l 1: VB's leakage at 125 C drops a
* few mV.
XMS1 VB CD VOUT VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Carrier-present enable CDB
* CD inverted in the well. The pull-up is MS1's own bias (source VOUT, gate CD) at twice its width,
* and the pull-down is held to about 0.15 uA by a VREF-biased device, so CDB is high, and the
* active switches off, whenever MS1 carries more than about 0.1 uA. Pulled up from VB instead, the
* inverter tripped 0.5 V before MS1 and both switches could conduct at once.
XMIP CDB CD VOUT VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN CDB CD NI GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIR NI VREF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Active well switches
* Each coil end feeds VB through a PMOS whose gate sits one threshold under VB (VGW, set by the
* diode MX at the VREF-biased sink's 0.1 to 1 uA): it turns on as its end rises a few tens of mV
* over VB and, while its end is below VB, carries back no more than its width ratio (2) times MX's
* current. ME1 and ME2 open them while the carrier is absent. MA w 8, l 0.5: about 100 uA at
* 0.2 V over VB, so VB sits within about 0.2 V of the peak at its 10 to 20 uA load.
XMX VGW VGW VB VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXR VGW VREF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1 WA1 VGW AC1 VB sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=0 pd=16.58 ps=0
XME1 VB CDB WA1 VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 WA2 VGW AC2 VB sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=0 pd=16.58 ps=0
XME2 VB CDB WA2 VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Field limiter
* A peak detector on each divided coil end, compared in DC with VREF through a matched replica.
* The dividers take 0.2417 of each end (capacitors for the carrier, resistors of the same ratio
* for DC; about 0.238 with the followers' gates on X1 and X2). The native followers MF1 and MF2
* charge H to the higher divided peak less their gate-source drop, and MSH empties it between
* peaks; MFR gives R = VREF less the same kind of drop at MSR's equal current, so that H = R at a
* divided peak near VREF whatever the natives' threshold. The 1:1 comparator raises LG through
* the driver once H stands over R, and ML1/ML2 take current off both ends. Nothing hangs on a
* mirror ratio: what is left is the followers' extra drop while they recharge H in a short burst
* near each peak, n kT/q ln(B W_R / (2 W_F)) with B = sqrt(2 pi A / (n kT/q)) for a sine top of
* divided amplitude A (about 14 at 27 C) and less for a flatter top. The width ratio W_F/W_R of 1.5
* leaves part of that PTAT term to cancel the top's flattening when hot (ff_hot, where the pass
* devices conduct at the peaks with VG on VB); the divider centres the knee. Knee (row knee of
* signoff/core.toml, extracted): 5.277 V tt, 5.259 V ss_cold, 5.266 V ff_hot; on the schematic
* with 8.25 um top units, run by hand: 5.264, 5.229 and 5.229 V, and at a coil peak of 4.5 V the
* limiter NMOS carry 0.024, 0.023 and 0.127 uA (LG at 0: their own leakage). Open: the loop's
* speed (about 2 us from the knee to the NMOS's threshold: the coil overshoots on entry to
* power-down, doc/failures.md item 58) and mismatch (the natives' pair and followers) (items 57
* to 60). Everything here is enabled by CD: nothing draws from VB with the carrier absent.
* dividers per end: resistors 10 units of 400 um over 3 of 425 um (about 5.4 Mohm; ratio 0.2417);
* MIM 3 units of 8.38 x 8.38 um over 10 of 8 x 8 um. The capacitors' ratio is 2.5 % over the
* resistors' on the schematic, so that with the drawn wiring of X1 and X2 to GND (about 100 fF
* each, extracted) both ratios are about 0.2417; at 8.25 um the extracted knee read 5.325 to
* 5.344 V (item 59)
XRT1_1 AC1 D1_1 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT1_2 D1_1 D1_2 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT1_3 D1_2 D1_3 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT1_4 D1_3 D1_4 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT1_5 D1_4 D1_5 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT1_6 D1_5 D1_6 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT1_7 D1_6 D1_7 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT1_8 D1_7 D1_8 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT1_9 D1_8 D1_9 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT1_10 D1_9 X1 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRB1_1 X1 E1_1 GND sky130_fd_pr__res_high_po w=0.35 l=425
XRB1_2 E1_1 E1_2 GND sky130_fd_pr__res_high_po w=0.35 l=425
XRB1_3 E1_2 RE GND sky130_fd_pr__res_high_po w=0.35 l=425
XCT1_1 AC1 X1 sky130_fd_pr__cap_mim_m3_1 w=8.38 l=8.38
XCT1_2 AC1 X1 sky130_fd_pr__cap_mim_m3_1 w=8.38 l=8.38
XCT1_3 AC1 X1 sky130_fd_pr__cap_mim_m3_1 w=8.38 l=8.38
XCB1_1 X1 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB1_2 X1 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB1_3 X1 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB1_4 X1 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB1_5 X1 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB1_6 X1 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB1_7 X1 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB1_8 X1 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB1_9 X1 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB1_10 X1 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRT2_1 AC2 D2_1 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT2_2 D2_1 D2_2 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT2_3 D2_2 D2_3 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT2_4 D2_3 D2_4 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT2_5 D2_4 D2_5 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT2_6 D2_5 D2_6 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT2_7 D2_6 D2_7 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT2_8 D2_7 D2_8 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT2_9 D2_8 D2_9 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT2_10 D2_9 X2 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRB2_1 X2 E2_1 GND sky130_fd_pr__res_high_po w=0.35 l=425
XRB2_2 E2_1 E2_2 GND sky130_fd_pr__res_high_po w=0.35 l=425
XRB2_3 E2_2 RE GND sky130_fd_pr__res_high_po w=0.35 l=425
XCT2_1 AC2 X2 sky130_fd_pr__cap_mim_m3_1 w=8.38 l=8.38
XCT2_2 AC2 X2 sky130_fd_pr__cap_mim_m3_1 w=8.38 l=8.38
XCT2_3 AC2 X2 sky130_fd_pr__cap_mim_m3_1 w=8.38 l=8.38
XCB2_1 X2 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB2_2 X2 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB2_3 X2 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB2_4 X2 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB2_5 X2 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB2_6 X2 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB2_7 X2 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB2_8 X2 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB2_9 X2 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB2_10 X2 GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMRE RE CD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* peak hold
* MF1, MF2: natives (no threshold to lose: H sits 0.25 to 0.4 V under the peak, room for MSH), in
* the w 1, l 4 bin of the replica; three fingers each against MFR's two, a width ratio of 1.5
* (7 put the ff_hot knee 134 mV under ss_cold's, 1 and 2 left 59 and 50 mV of spread, 1.5 37 mV)
XMF1 VB X1 H GND sky130_fd_pr__nfet_05v0_nvt w=3 l=4 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMF2 VB X2 H GND sky130_fd_pr__nfet_05v0_nvt w=3 l=4 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
* CH, about 0.5 pF (256 um2): MSH's 0.1 to 0.22 uA droops H 7 to 16 mV over half a carrier period
XCH H GND sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* MSH: one VREF-biased unit, the same as MSR, MLT1 and MLT2, so that H and R see equal currents.
* Each sink's enable (MSHE, MSRE, MLTE, gate CD) sits on top, between the node and its sink: with
* the enable under a shared source node, the long sinks' channels formed when CD rose and drew
* their charge from the floating nodes above, and TL reached 7.15 V, R 2.78 V (bench dc, ff_hot,
* the first 20 ns; doc/failures.md item 60). w 1, l 1: a channel of 1 um2 to form, a drop of a few
* mV at 0.4 uA
XMSHE H CD HM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH HM VREF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica: VREF through two fingers of the followers' bin at MSH's current, in DC
XMFR VB VREF R GND sky130_fd_pr__nfet_05v0_nvt w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMSRE R CD RM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR RM VREF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* comparator: H against R in DC; OA falls while H stands over R
* MLA, MLB: natives, since H and R sit near 0.7 to 0.95 V, too low for a 5 V pair over a tail;
* l 8 for output resistance (l 4 left 2.5 to 8.6 mV of systematic offset, about 35 mV of knee)
XMLA OA H TL GND sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLB OB R TL GND sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MLM, MLO: a 1:1 mirror of one size, l 4 for output resistance
XMLM OB OB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLO OA OB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: two VREF-biased units, 0.2 to 0.4 uA over the corners, under MLTE, which opens the tail
* while the carrier is absent
XMLTE TL CD TM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLT1 TM VREF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLT2 TM VREF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate driver: an inverter on VB, so LG is released as fast as it is raised; the long NMOS holds
* the crossing current to a few uA while the limiter regulates. CDB grounds LG with the carrier
* absent.
XMLP LG OA VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLS LG OA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK LG CDB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller capacitor, about 1 pF
XCLC LG OA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* limiter NMOS: about 10 mA at 2 V of gate drive takes the harmonics' peaks off the coil ends
XML1 AC1 LG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XML2 AC2 LG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

.ends core
