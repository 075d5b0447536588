* erramp: error amplifier and gate driver of adamant-rail.
* PMOS-input folded cascode (input stage on VSNS, output branch on VB) with PI compensation at
* its output node XL, an unload comparator sharing the input pair that drives a shunt from VOUT,
* a class-AB gate driver from VB, the overdrive cut from DET, the start-up sink and the hold
* pull-up.
* Bias lines: NB drives NMOS mirrors of the unit w 2 / l 4 (1 uA), PB drives PMOS mirrors of the
* unit w 4 / l 4 on VSNS (1 uA). Junction areas follow the kit's schematic convention
* (0.29 um of diffusion per side of a finger).
* Ports: VSNS VOUT VB VG DET FB VREF NB PB HOLDV HOLDVB GND
.subckt erramp VSNS VOUT VB VG DET FB VREF NB PB HOLDV HOLDVB GND

*** input stage (VSNS) ***
* tail: 0.6 uA from PB (0.4 uA main sections, 0.2 uA unload sections)
XMT TAIL PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* main sections of the input pair, 0.2 uA each, deep subthreshold; well on TAIL (no body effect)
XM1A F1 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2A F2 VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unload sections of the same pair, 0.1 uA each
XM1B U1 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2B UC VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fold sinks: 0.4 uA each from NB, leaving 0.2 uA in each cascode
XMF1 F1 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2 F2 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode bias: 0.2 uA from PB into a weak diode, about 0.25 V of Vds for the fold sinks
XMCB VCN PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN VCN VCN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS cascodes: carry the fold currents up into the VB domain
XMC1 OL VCN F1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 XL VCN F2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** output branch (VB) ***
* mirror load: 0.2 uA per side, l 4 for output resistance (DC gain over 60 dB)
XML1 OL OL VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 XH OL VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level diode XH -> XL at a quarter of MPF's current density: XH sits about 0.06 V under VG, so
* with XH at the top (VB) the follower is already off and VG can reach VB
XMBP XL XL XH XH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PI compensation at XL: zero near 2/3 of the 0.05 mA crossover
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
* PMOS pull-up from VB, 1.5 x the mirror load (0.3 uA standing, 0 to 0.6 uA with the signal):
* holds VG up to VB and sets the follower's current (VG pole)
XMPU VG OL VB VB sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* native follower from VB: pulls VG up when VG lags XH by its Vgs (about 0.6 V with body effect)
XMNF VB XH VG GND sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* anti-windup: weak diode VG -> XL (1/143 of MPF) holds XL near VG - Vsg when the sink is cut
XMXD XL XL VG VG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** overdrive cut ***
* DET reference: 0.1 uA from NB (two l 20 devices in series)
XMDR1 DET NB DR GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDR2 DR NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CUTN: pulled up by 0.1 uA from the mirror, pulled down by DET, HOLDV or start-up
XMCP CUTN OL VB VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDT CUTN DET GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD CUTN HOLDV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSC CUTN SUG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** start-up (VB) ***
* SUG high while VSNS is more than |Vtp| under VB and NB is absent; HOLDV overrides
XMSW SUG VSNS VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN SUG NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSH SUG HOLDV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SUGB: SUG inverted in the VB domain (no static current)
XMIP SUGB SUG VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN SUGB SUG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up sink on VG against a replica finger of the pass devices, diode-connected from VB
* through the switch MRS (on only in start-up): VG = VB - Vsg(replica at the sink current)
XMSU VG SUG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRS RS SUGB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREP VG VG RS VB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* start-up clears the integrator node (XL, and XH through MBP) so the followers stay off
XMXS XL SUG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** hold ***
* weak pull-up: raises VG to VB over 2 us or more
XMHOLD VG HOLDVB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** unload comparator and shunt ***
* U1 diode takes the FB section's current; UC compares the VREF section's current with 1.06 x
* it: the current balance sits at nVt ln 1.06 (2 mV at FB) and the output stages add about
* 1.5 mV, so the shunt trips near +3.6 mV at FB, +0.3 % of the output
XMU1 U1 U1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2 UC U1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.12 l=16 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
* two inverting gain stages on VSNS: UD falls, then SG rises to VSNS when tripped
XMUI UD UC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUL1 UD PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUJ SG UD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUL2 SG PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* shunt from VOUT: about 3 mA with its gate at VSNS (1 mA at w 5, tt, ea_dc.cir)
XMSHT VOUT SG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends erramp
