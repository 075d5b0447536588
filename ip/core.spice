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

* Well switch: ties VB to VOUT while the carrier is absent, so that the pass devices' drains are
* not forward-biased into the well and their gates (held at VB in power-down) sit at their
* sources. A carrier detector drives it. Two series PMOS with gates on the coil ends did this
* before; in power-down with the carrier off one coil end floated up to 2 V on leakage, the pair
* went half off, VB sagged 0.3 V under VOUT and 3 to 5 uA flowed from the output at 125 C
* (bench ipd, tt; 0.44 uA with this detector).
* Detector: natives from each coil end charge CD to the coil peak less a Vt (w 1, l 4, as the well
* rectifier: little reverse current when hot).
XMC1 AC1 AC1 CD GND sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 AC2 AC2 CD GND sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Leaker: a long NMOS (gate VOUT, a few tenths of a uA) empties CD within a few us once the carrier
* stops; 200 fF (MIM 10 x 10 um) holds CD within tens of mV over a carrier period.
XMCL CD VOUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCCD CD GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* The switch: on while CD sits more than |Vtp| under VOUT. With the carrier on, CD is at least
* the coil peak less a native Vt (about VOUT + 0.4 V - 0.7 V at 2 mA and 5.0 V, higher at lighter
* load), so Vsg stays under |Vtp| and it is off. w 2, l 1: VB's leakage (well to substrate and
* what hangs on VB) at 125 C drops a few mV across it.
XMS1 VB CD VOUT VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends core
