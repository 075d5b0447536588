// The sequencer as ngspice's d_cosim sees it: one input vector and one output vector
// (d_cosim lists node vectors most significant bit first, as a Verilog concatenation does).
//   i = {clk, en, win}
//   o = {hold, bias_en, div_en, pg}
`timescale 1ns / 1ps
`default_nettype none

module sequencer_cosim (
    input  wire logic [2:0] i,
    output wire logic [3:0] o
);
    sequencer u_seq (
        .clk    (i[2]),
        .en     (i[1]),
        .win    (i[0]),
        .hold   (o[3]),
        .bias_en(o[2]),
        .div_en (o[1]),
        .pg     (o[0])
    );
endmodule

`default_nettype wire
