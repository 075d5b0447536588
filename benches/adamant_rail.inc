* adamant_rail: the whole macro as the benches see it.
* rail_analog (ip/rail_analog.spice, every analog block as transistors) plus the wake-up sequencer
* (rtl/sequencer.sv, built to build/sequencer.vvp) running in Icarus through d_cosim, with one
* input vector {CLK EN WIN} and one output vector {HOLD BIAS_EN DIV_EN PG}.
* The logic's pins are real: each input is the gate of a kit 1.8 V inverter pair on VDD18, and each
* output is driven by one; only the bridges between those inverters and Icarus are XSPICE.
* A deck that includes this file defines the d_cosim model `seqsim` itself:
*   .model seqsim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

.subckt adamant_rail AC1 AC2 VOUT VSNS VREF VDD18 CLK EN PG GND
xana AC1 AC2 VOUT VSNS VREF VDD18 HOLD BIAS_EN DIV_EN WIN GND rail_analog

* input pins: two inverters each, like a standard-cell input buffer
xiclk  CLK clk_b clk_i VDD18 GND logic_buf
xien   EN  en_b  en_i  VDD18 GND logic_buf
xiwin  WIN win_b win_i VDD18 GND logic_buf
aadc [clk_i en_i win_i] [dclk den dwin] seq_in
adut [dclk den dwin] [dhold dbias ddiv dpg] seqsim
adac [dhold dbias ddiv dpg] [hold_i bias_i div_i pg_i] seq_out
* output pins
xohold hold_i hold_b HOLD    VDD18 GND logic_buf
xobias bias_i bias_b BIAS_EN VDD18 GND logic_buf
xodiv  div_i  div_b  DIV_EN  VDD18 GND logic_buf
xopg   pg_i   pg_b   PG      VDD18 GND logic_buf
.model seq_in  adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
.ends adamant_rail

* Two inverters on VDD18 in the kit's 1.8 V devices, sized as a standard cell's x1 stage
* (nfet 0.65/0.15, pfet 1.0/0.15 um): real input load, real output drive and edges.
.subckt logic_buf A AB Y VDD GND
xn1 AB A GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 AB A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 Y AB GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 Y AB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_buf
