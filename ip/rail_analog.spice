* rail_analog: every analog block of adamant_rail, joined.
* Ports: AC1 AC2 coil ends; VOUT pass-device drains (100 nF outside); VSNS Kelvin sense of the
* output (everything else that draws from the output draws here); VREF 1.2 V (erramp, pgcomp and
* the core's field limiter, gates only); VDD18 logic
* supply; HOLD, BIAS_EN, DIV_EN from the sequencer (1.8 V); WIN to the sequencer (1.8 V).
* The leaf cells (core, erramp, bias, pgcomp, lshift, divider) are in ip/, one a file; benches
* include them beside this file.

.subckt rail_analog AC1 AC2 VOUT VSNS VREF VDD18 HOLD BIAS_EN DIV_EN WIN GND
xcore  AC1 AC2 VOUT VG VB DET VREF GND core
xerr   VSNS VOUT VB VG DET FB VREF NB PB HOLDV HOLDVB AC1 AC2 GND erramp
xbias  VSNS NB PB BIAS_EN GND bias
xpgc   VSNS VDD18 PGL PGH VREF NB PB WIN GND pgcomp
xls    VDD18 VB HOLD HOLDV HOLDVB GND lshift
xdiv   VSNS FB PGL PGH DIV_EN GND divider

* Parasitic vertical PNPs: the p+/n-well junctions of the pass devices and of the active well
* switches' coil-end sides (emitter p+, base the n-well on VB, collector the p substrate). MP1 and
* MP2 carry ad = as = pd = ps = 0 in core, MA1 and MA2 as = ps = 0; these carry
* their junctions, each scaled by m so that its emitter saturation current equals
* jss x area + jsws x perimeter of the junctions it replaces.
*   card values at tt (ngspice showmod): pfet_g5v0d10v5 jss 2.1483e-5 A/m2, jsws 4.02e-12 A/m;
*   pnp_05v5_W3p40L3p40 is 7.15175e-18 A.
*   one pass device (nf 48, fingers of 10 um, kit convention of 0.29 um of diffusion a side):
*   coil side 25 strips: 72.5 um2, 514.5 um -> 3.6258e-15 A -> m = 506.98
*   VOUT side 24 strips: 69.6 um2, 493.92 um -> 3.4808e-15 A; both devices 6.9616e-15 A -> m = 973.41
*   active well switch MA1, MA2 (one strip of 8 um), coil side: 2.32 um2, 16.58 um
*   -> 1.1649e-16 A -> m = 16.288
* tests/test_pnp.py checks these figures against the core's netlist and the cards.
XQAC1  GND VB AC1  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=506.98
XQAC2  GND VB AC2  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=506.98
XQOUT  GND VB VOUT sky130_fd_pr__pnp_05v5_W3p40L3p40 m=973.41
XQAW1  GND VB AC1  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=16.288
XQAW2  GND VB AC2  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=16.288

* Estimated wire loads: plain C on the routes between blocks, from the planned floorplan (routes
* of 50 to 300 um on met2/met3, about 0.1 fF/um). The core's own wiring (the coil straps among
* it) comes from its extraction (signoff/rail.toml), so the coil-strap estimates are gone.
cw_vg   VG   GND 0.25p  $ estimate: VG from erramp across to the pass-device gates, ~300 um
cw_vb   VB   GND 0.20p  $ estimate: VB to erramp, lshift, well rings
cw_det  DET  GND 0.03p  $ estimate: detector drain to erramp
cw_fb   FB   GND 0.02p  $ estimate: divider tap to the amplifier input
cw_pgl  PGL  GND 0.02p  $ estimate
cw_pgh  PGH  GND 0.02p  $ estimate
cw_nb   NB   GND 0.05p  $ estimate: bias line to erramp and pgcomp
cw_pb   PB   GND 0.05p  $ estimate
cw_hv   HOLDV  GND 0.02p  $ estimate
cw_hvb  HOLDVB GND 0.02p  $ estimate
cw_win  WIN  GND 0.02p  $ estimate
.ends rail_analog
