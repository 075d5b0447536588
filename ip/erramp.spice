* erramp: error amplifier and gate driver of adamant-rail.
* PMOS-input folded cascode (input stage on VSNS, output branch on VB) with PI compensation at
* its output node XL; an unload comparator on sections of the same input pair that drives a
* shunt from VOUT; a gate driver from VB with its own bias mirror; the overdrive limit on XL and
* the floor clamp from DET; the start-up sink against replicas of the pass devices on the
* coil ends (AC1, AC2); the hold pull-up.
* Bias lines: NB drives NMOS mirrors of the unit w 2 / l 4 (1 uA), PB drives PMOS mirrors of the
* unit w 4 / l 4 on VSNS (1 uA). Junction areas follow the kit's schematic convention
* (0.29 um of diffusion per side of a finger, single fingers here).
* Figures in the comments are schematic transients at tt, 27 C, 5.2 V unless they say otherwise.
* Ports: VSNS VOUT VB VG DET FB VREF NB PB HOLDV HOLDVB AC1 AC2 GND
.subckt erramp VSNS VOUT VB VG DET FB VREF NB PB HOLDV HOLDVB AC1 AC2 GND

*** input stage (VSNS) ***
* tail: 6 uA from PB (five units, a 0.8 and a 0.2 unit): 5 uA to the main sections, 1 uA to
* the unload sections
XMT1 TAIL PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 TAIL PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 TAIL PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT7 TAIL PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* main sections of the input pair, 2.5 uA each in subthreshold: a quarter more gm than at 2 uA,
* with CC a quarter smaller, so the integrator's remaining error after a full load step is held
* by more proportional gain and taken back sooner (doc/failures.md item 71); well on TAIL (no body
* effect)
XM1A F1 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2A F2 VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* unload sections of the same pair: a fifth of the main sections' W/L, 0.5 uA each. At 0.1 uA
* the comparator needed 3 us to trip or release at the output's slew after a 2 to 0.05 mA step,
* and the late release took the output 22 mV under its final value; w 16 l 4 keeps the area
* (offset) of the earlier w 8 l 8
XM1B U1 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2B UC VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* fold sinks: 3.5 uA each, leaving 1 uA in each cascode. The output can then swing 2 uA either
* way before a cascode cuts off; at 1 uA each (0.2 uA left) it stopped at 0.4 uA, and the
* integrator slewed at 15 mV/us after every large step. At 4 uA (1.5 uA left) the mirror's balance
* moved with XL's level and the output stood 6 mV higher at 0.05 mA at ff_hot
XMF1 F1 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMF2 F2 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
* cascode bias: 0.2 uA from PB into a weak diode (1.06 V), leaving 0.23 V across the fold sinks
XMCB VCN PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN VCN VCN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS cascodes: carry the fold currents up into the VB domain; w 6 holds the first cut's
* current density at the 3 uA peak
XMC1 OL VCN F1 GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMC2 XL VCN F2 GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

*** output branch (VB) ***
* mirror load: 1 uA per side standing, 3 uA at full swing; l 4 for output resistance
XML1 OL OL VB VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 XH OL VB VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level diode XH -> XL at a small share of MPF's current density: XH sits a little under VG,
* so with XH at the top (VB) MPF is already off and MPU can take VG to VB
XMBP XL XL XH XH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PI compensation at XL. RZ 2.35 Mohm (5 x 475 um of w 0.35); the proportional gain is raised
* through the pair's gm, not RZ: RZ's own substrate capacitance and the node's lag grow as its
* square (at 4.7 Mohm they cost 26 degrees at 105 kHz). CC 3.4 pF puts the zero near 20 kHz
* (tau 8 us): with 17 pF (4 kHz, tau 40 us) every load change left a tail of tens of us.
XRZ1 XL Z1 GND sky130_fd_pr__res_high_po w=0.35 l=475
XRZ2 Z1 Z2 GND sky130_fd_pr__res_high_po w=0.35 l=475
XRZ3 Z2 Z3 GND sky130_fd_pr__res_high_po w=0.35 l=475
XRZ4 Z3 Z4 GND sky130_fd_pr__res_high_po w=0.35 l=475
XRZ5 Z4 ZC GND sky130_fd_pr__res_high_po w=0.35 l=475
XCC ZC GND sky130_fd_pr__cap_mim_m3_1 w=41 l=41

*** gate driver (VB) ***
* PMOS follower: pulls VG down to XL + Vsg, class AB; well on VG. w 6: still in weak inversion
* at the 4 uA standing current, about 100 uS against some 6 pF on VG
XMPF PD XL VG VG sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* sink cut: opened by HOLDV or the start-up state
XMCUT PD CUTN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* driver bias: an NMOS unit from NB into a PMOS diode on VB
XMDN DBP NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDD DBP DBP VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up from VB: 4 uA standing from the driver bias, whatever the amplifier's currents. It
* sets MPF's current and takes VG to the top of its range (VB - 0.03 V)
XMPU1 VG DBP VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU2 VG DBP VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU3 VG DBP VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU4 VG DBP VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VG's capacitor, split: 2 pF to VB makes VG follow the well as the carrier comes up, before any
* bias exists (the pass devices' gate-body capacitance does the same); 2 pF to VOUT holds VG
* against VB's dips where the coil ends cross, which made the pass devices conduct backwards
* (doc/failures.md item 62)
XCVG VG VB sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCVO VG VOUT sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* well filter: 20 pF from VB to GND. The coil ends drag VB through the pass devices' junctions
* at each edge (0.45 V p-p at 13.56 MHz without it); VG follows VB, and its dips toward VOUT
* make a pass device conduct backwards while its coil end is low.
XCVB VB GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* native follower from VB: pulls VG up when VG lags XH by its Vgs (about 0.6 V with body
* effect); in regulation XH sits near VG and it is off (no headroom under VB)
XMNF VB XH VG GND sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*** overdrive limit and floor clamp ***
* overdrive limit: a native follower from VB that lifts XL once DET stands a threshold over it,
* so MPF sinks less and the pull-up holds VG at the level where MPD's mean current meets
* the reference. The amplifier keeps its own control of VG throughout, and XL holds the
* integrator through RZ. It replaced a switch that cut the sink and the pull-up at once: VG then
* stood still at the bottom of its dip, and at ff_hot and 5.0 V a 0.05 to 2 mA step overshot and
* rang as the cut released (doc/failures.md item 72)
XMXF VB DET XL GND sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* floor clamp: a native follower from VB driven by DET. Should the limit on XL not hold VG, DET
* rises on to a threshold over VG and this device lifts VG itself. Without a clamp the windup
* diode of an earlier cut pulled VG 1 V under the floor in a cold start and the output locked at
* 2.6 V with the pass devices conducting backwards.
XMND VB DET VG GND sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DET reference: 0.1 uA from NB (a tenth of the unit's W/L). A two-device stack left its middle
* node floating while NB was absent and it charged to 8 V in a cold start.
XMDR DET NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DET cleared while the gate is held at the well: with NB absent nothing else discharges it, and
* from the 2.5 V it kept through a hold, MDR's 0.1 uA took 8 us after EN to release the sink
* (bench dc, tt), while the output sagged
XMDH DET HOLDV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DET averaging: 0.2 pF makes DET follow MPD's mean current against the reference, not the
* ripple coupled through MPD's gate-drain capacitance
XCDET DET GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* CUTN: pulled up by a fixed 0.1 uA (NB into a PMOS mirror on VB), pulled down by HOLDV or
* start-up. Taken from the signal mirror (OL) it vanished whenever the amplifier pulled down,
* and after a hold the sink stayed cut for 20 us.
XMCR CB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCD CB CB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP CUTN CB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD CUTN HOLDV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSC CUTN SUGX GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** start-up (VB) ***
* SUG high while VSNS is more than |Vtp| under VB and NB is absent; HOLDV overrides. l 10 keeps
* MSW to nA when VB sits 1 V over VSNS in regulation
XMSW SUG VSNS VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN SUG NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSH SUG HOLDV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SUGB: SUG inverted in the VB domain (no static current)
XMIP SUGB SUG VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN SUGB SUG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SUGX: SUGB inverted again, a full-swing start-up level for the sink, the cut and the integrator
* clear. SUG itself is a ratio of MSW's current to the NB sink's and can rest between the rails;
* taken directly, it left the start-up sink half on with the amplifier's sink cut
XMIX SUGX SUGB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNX SUGX SUGB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up sink on VG against replicas of the pass devices: one finger of 1 um for each pass
* device (480 um), diode-connected from its coil end to VG through a switch (MSA, MSB: on only in
* start-up, and only while that end is high). The sink's current through the replica whose end
* is high sets VG at that end's Vsg, so the pass devices carry 480 times it, whatever VB's offset
* under the coil peak. l 10: with its gate at the full VB that the well switches now hold near the
* peak, the inrush was 36.1 mA at l 8 and is 34.4 mA at l 10 (bench start, tt, extracted core;
* limit 30 mA): the sink is not what sets most of it (open, doc/failures.md)
XMSU VG SUGX GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA SA SUGB AC1 VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRA VG VG SA VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB SB SUGB AC2 VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB VG VG SB VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up clears the integrator node (XL, and XH through MBP) so the followers stay off
XMXS XL SUGX GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** hold ***
* weak pull-up (about 1 uA at Vsg 3.6 V): VG reaches VB about 6 us after HOLDV rises, 1 mA load
XMHOLD VG HOLDVB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** unload comparator and shunt (VSNS) ***
* U1 takes the FB section's current; UC compares the VREF section's current with 1.09 x it. The
* current balance sits at nVt ln 1.09 (3 mV at FB at 27 C, 2.2 mV at -40 C) and the gain stages
* add about 1.5 mV. With 1.06 the open-loop DC sweep put the trip at +3 to +4 mV at FB (+0.3 %),
* and at ss_cold the shunt fired in steady state; 1.09 adds about 1 mV (not swept again)
XMU1 U1 U1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2 UC U1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.18 l=16 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
* two inverting gain stages on VSNS: UD falls, then SG rises to VSNS when tripped (1 uA standing
* in MUL2 while SG is low)
XMUI UD UC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUL1 UD PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUJ SG UD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUL2 SG PB VSNS VSNS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unload boost: while the shunt conducts, 5 uA from VB charges the integrating capacitor (ZC)
* directly. It hangs on the shunt's own gate, so it ends as the shunt releases. A shunt pulse
* lasts about 1.3 us after a 2 to 0.05 mA step and ZC must rise about 1 V; at 2 uA the shunt
* fired twice, 20 us apart (scratch deck, tt, 5.0 V). At 4 uA the light-load loop carried the
* rest at ss_cold and 5.4 V in a lobe that took 31 us; at 6 uA ZC overshot 0.75 V at ff_hot.
* Injected at XL it stepped VG by RZ x I at once and the start-up ended in a relaxation cycle.
XMBO BO NB BOS GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* boost held off while DET stands a threshold high (the pass devices at the overdrive limit). At
* the end of a cold start at 5.4 V and 0.05 mA the shunt fired while the coil still charged the
* output at the limit, ZC went from 0.7 to 4.15 V, VG to 0.2 V under the well, and with both pass
* devices off the coil ends climbed to 5.6 V (bench startlight, tt). BEN has the fixed 0.1 uA
* pull-up of CUTN.
XMBK BOS BEN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBQ BEN CB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBT BEN DET GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBS BD SG BO GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBD BD BD VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBZ1 ZC BD VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBZ2 ZC BD VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBZ3 ZC BD VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBZ4 ZC BD VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBZ5 ZC BD VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wake-up blanking: HOLD charges BLK to VB, and 0.1 uA from NB discharges its 0.2 pF in about
* 6 us after EN; meanwhile MSG holds the shunt's gate low. In power-down the divider's taps float
* to VSNS, so FB comes down from 3.3 V after EN: the comparator tripped, stayed tripped 2 us, and
* the shunt and its boost took 70 mV off the output and wound ZC 0.4 V up.
XMBC BLK HOLDVB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBL BLK NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBL BLK GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMSG SG BLK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleeder from VOUT: 60 NB units (60 uA) while the bias runs, none in power-down. A minimum load
* for the light-load loop: at 0.05 mA alone its step response was no single mode (38 to 51 deg
* fitted over windows of 120 to 250 us at ss_cold); with it one mode of about 100 us (49 to 52 deg)
XMBLD VOUT NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=120 l=4 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48
* shunt from VOUT: 3.1 mA with its gate at VSNS (3.3 V)
XMSHT VOUT SG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends erramp
