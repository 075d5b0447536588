* adamant-rail bench loopgain: loop gain by voltage injection at FB
* The analog blocks joined as in ip/rail_analog.spice, without the sequencer: EN is taken high at
* 1 us (HOLD low, BIAS_EN and DIV_EN high) and the carrier is on from 0. A floating source between
* the divider tap (FBD, the returning signal) and the amplifier's input (FBA) adds a sum of tones
* from tinj on. The loop gain at each tone is -V(FBD)/V(FBA) (post: benches/post/loopgain.py),
* read over the last whole base period of the record, which holds whole carrier periods.
* `make loopgain` writes the corner's models, .temp and these parameters ahead of this file:
*   vin vdd     the corner's EMF peak and logic supply
*   load        load current, mA
*   amp         each tone's peak at FB, V (small: the unload shunt trips 3 to 4 mV over FB)
*   f1 .. f4    the tones, each a whole multiple of the base frequency of the record
*   tinj tstop  injection start and end of the run

* blocks
xcore  ac1 ac2 vout vg vb det vref_p 0 core
xerr   vsns vout vb vg det fba vref_p nb pb holdv holdvb ac1 ac2 0 erramp
xbias  vsns nb pb bias_en 0 bias
xpgc   vsns vdd18 pgl pgh vref_p nb pb win 0 pgcomp
xls    vdd18 vb hold holdv holdvb 0 lshift
xdiv   vsns fbd pgl pgh div_en 0 divider
xqac1  0 vb ac1  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=506.98
xqac2  0 vb ac2  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=506.98
xqout  0 vb vout sky130_fd_pr__pnp_05v5_W3p40L3p40 m=973.41
xqaw1  0 vb ac1  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=16.288
xqaw2  0 vb ac2  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=16.288
* estimated wire loads, as in rail_analog; the core is the schematic here, so its coil-end wiring
* keeps the estimate that the extraction replaces in the whole-macro benches
cw_vg   vg   0 0.25p
cw_vb   vb   0 0.20p
cw_det  det  0 0.03p
cw_fb   fba  0 0.02p
cw_pgl  pgl  0 0.02p
cw_pgh  pgh  0 0.02p
cw_nb   nb   0 0.05p
cw_pb   pb   0 0.05p
cw_ac1  ac1  0 0.30p
cw_ac2  ac2  0 0.30p
cw_hv   holdv  0 0.02p
cw_hvb  holdvb 0 0.02p
cw_win  win  0 0.02p

* injection
binj fba fbd v = time > tinj ? amp * (sin(2*pi*f1*(time-tinj)) + sin(2*pi*f2*(time-tinj) + 1.3)
+ + sin(2*pi*f3*(time-tinj) + 2.6) + sin(2*pi*f4*(time-tinj) + 3.9)) : 0

* source, output, load, logic levels
xsrc  ac1 ac2 env 0 coil
venv  env 0 pwl(0 0 1.25u {vin})
xcap  vout 0 outcap
vsns  vout vsns 0
bload vout 0 i = {load} * 1e-3 * tanh(max(v(vout), 0) / 0.2)
vref  vref 0 1.2
rref  vref vref_p 1k
vdd18 vdd18 0 {vdd}
ven   bias_en 0 pwl(0 0 1u 0 1.005u {vdd})
vdiv  div_en 0 pwl(0 0 1u 0 1.005u {vdd})
vhold hold 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
.ic v(vout)=3.3
.tran 2n {tstop}

.control
set num_threads=1
save v(fba) v(fbd) v(vout) v(vg) v(xerr.sg)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(fba) v(fbd) v(vout) v(vg) v(xerr.sg)
let sim_us = time[length(time) - 1] * 1e6
echo "sim_us = $&sim_us"
.endc
