* Every bench's harness around adamant_rail (included by each deck after its models and cells).
* The deck itself sets: the envelope node env (the EMF's differential peak, volts), the EN source
* `ven en 0 ...`, the load setting iset (mA, a node), .tran and .control.
* coil:   EMF of peak v(env) at 13.56 MHz, 2 x (4.7 uH, 20 ohm, 29.4 pF), floating (source.inc)
* output: 100 nF with 0.1 ohm ESR; VSNS and the VOUT pin tied to VOUT at the capacitor through
*         vsns and vpin (their currents are the VSNS and the VOUT pin currents)
*         A deck that starts the output charged gives the .ic to vout, vout_p and vsns_p together:
*         an .ic on vout alone, across the two 0 V sources, failed dc's operating point at tt.
* load:   v(iset) mA drawn from VOUT, with the edges of the iset node; below 0.4 V it eases to 0
*         (tanh(VOUT/0.2 V)) so that a cold start from 0 V does not drive the output negative
* logic:  VDD18 = {vdd}; CLK 1 MHz and EN through 50 ohm with 5 ns edges; PG loaded by a gate
* VREF:   1.2 V through 1 kohm
xsrc  ac1 ac2 env 0 coil
xdut  ac1 ac2 vout_p vsns_p vref_p vdd18 clk_p en_p pg 0 adamant_rail
xcap  vout 0 outcap
vsns  vout vsns_p 0
vpin  vout vout_p 0
bload vout 0 i = v(iset) * 1e-3 * tanh(max(v(vout), 0) / 0.2)
vref  vref 0 1.2
rref  vref vref_p 1k
vdd18 vdd18 0 {vdd}
vclk  clk 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk  clk clk_p 50
ren   en en_p 50
xpgl  pg pg_b pg_y vdd18 0 logic_buf
* solver: KLU, ngspice's sparse LU for circuits; the same run in about 0.89 of Sparse 1.3's CPU
*         time (doc/ci_time.md, section "KLU")
.options klu
