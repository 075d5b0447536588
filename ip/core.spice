* core: the power path of adamant-rail.
* Cross-coupled clamp pair, one 5 V PMOS per coil end that rectifies and regulates (gate VG,
* n-well on VB), the overdrive detector MPD, the native well rectifier and the well switch.
* Pass devices: fingers of 10 um, L 0.5 um. Junction areas of every MOS except the pass devices
* follow the kit's schematic convention for fingered devices (0.29 um of diffusion per side of a
* finger): ad = int((nf+1)/2)*wf*0.29, as = int((nf+2)/2)*wf*0.29, pd = 2*int((nf+1)/2)*(wf+0.29),
* ps = 2*int((nf+2)/2)*(wf+0.29), wf = w/nf.
* MP1 and MP2 carry as = ad = ps = pd = 0: their p+/n-well junctions are modelled outside this
* cell by scaled pnp_05v5 devices. The geometry they replace, per pass device (nf = 48, wf = 10 um,
* same convention):
*   coil-end side (source, 25 strips): area 72.5 um2, perimeter 514.5 um
*   VOUT side (drain, 24 strips):      area 69.6 um2, perimeter 493.92 um
* Ports: AC1 AC2 coil ends; VOUT pass drains; VG shared gate; VB n-well rail; DET detector drain.
.subckt core AC1 AC2 VOUT VG VB DET GND

* Clamp pair: each end is pulled to GND while the other is high.
* 40 x 10 um, L 0.5: 30 mA of inrush at 2.0 V of gate drive gives 0.27 V (operating point at
* tt: 3 mA in 100 um at Vgs 2.0 V drops 0.107 V), under the 0.3 V allowed.
XMN1 AC1 AC2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XMN2 AC2 AC1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* Pass devices: 48 x 10 um, L 0.5. At ss, -40 C a 10 um finger carries 81 uA at Vsd 0.4 V with
* VG at the floor (VOUT - |Vtp| + 0.1 V, |Vtp| 1.10 V) and the well 0.35 V under the coil end,
* 47 uA with the well at the coil end (operating points); 40 fingers carry 3.2 mA, 48 leave 20 %.
XMP1 VOUT VG AC1 VB sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 nf=48 ad=0 as=0 pd=0 ps=0
XMP2 VOUT VG AC2 VB sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 nf=48 ad=0 as=0 pd=0 ps=0

* Overdrive detector: one finger of the pass devices, biased as a pass device whose coil end sits
* low (source VOUT, well VB). With a 0.1 uA reference on DET the reverse current of a pass
* device is held near 48 x 0.1 uA = 4.8 uA (budget 10 uA).
XMPD DET VG VOUT VB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Well rectifier: diode-connected natives from each coil end to VB. w 1, l 4: 35 nA of reverse
* current each at ff, 125 C, Vgs 0, Vds 4.5 V (operating point); 70 nA in total (limit 0.2 uA).
XMW1 AC1 AC1 VB GND sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2 AC2 AC2 VB GND sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Well switch: ties VB to VOUT while both coil ends sit low (carrier absent). Two in series, so
* one of them is off whenever a coil end is high. w 0.42, l 10: at the carrier's edges both gates
* pass through mid levels and the pair conducts from VB to VOUT; at w 1, l 2 that was 1.3 uA of
* VB load (schematic transient, tt, 5.2 V, 0.05 mA), each uA of it paid about 15 times in the
* substrate. Fully on (gates at 0 V, VOUT 3.3 V) it still carries a few uA.
XMS1 WS AC1 VOUT VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 VB AC2 WS VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keeper for the switch's middle node: while VOUT is low both switches can be off at once and
* the gates' swing pumps WS down (to -6.5 V, 9.2 V across MS1, in a cold-start transient at tt
* without it); the diode holds WS within |Vtp| of VB.
XMS3 WS WS VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends core
