// adamant-rail wake-up sequencer (1.8 V domain, sky130_fd_sc_hd).
//
// HOLD, BIAS_EN and DIV_EN follow EN with no state: EN low holds the shared gate at the well,
// and turns the bias and the divider off. EN low is also the sequencer's reset.
//
// PG: WIN (the window comparator's output, asynchronous to CLK) is synchronised by two flops.
// PG rises on the 16th consecutive in-window sample and falls on the 2nd consecutive miss.
// Both counters clear while EN is low, so PG is low from the first instant of power-down.
`timescale 1ns / 1ps
`default_nettype none

module sequencer #(
    parameter int unsigned HITS_TO_RISE  = 16,
    parameter int unsigned MISSES_TO_FALL = 2
) (
    input  wire logic clk,      // 1 MHz bench clock
    input  wire logic en,       // enable; low = power-down and reset (asynchronous)
    input  wire logic win,      // 1 = VSNS inside the power-good window
    output logic      hold,     // 1 = hold the shared gate at the well
    output logic      bias_en,  // 1 = amplifier bias on
    output logic      div_en,   // 1 = divider on
    output logic      pg        // power-good
);
    localparam int unsigned HW = $clog2(HITS_TO_RISE + 1);
    localparam int unsigned MW = $clog2(MISSES_TO_FALL + 1);

    logic          win_meta, win_sync;
    logic [HW-1:0] hits;
    logic [MW-1:0] misses;

    assign hold    = ~en;
    assign bias_en = en;
    assign div_en  = en;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            win_meta <= 1'b0;
            win_sync <= 1'b0;
            hits     <= '0;
            misses   <= '0;
            pg       <= 1'b0;
        end else begin
            win_meta <= win;
            win_sync <= win_meta;
            if (win_sync) begin
                misses <= '0;
                if (hits < HW'(HITS_TO_RISE)) hits <= hits + 1'b1;
                if (hits == HW'(HITS_TO_RISE - 1)) pg <= 1'b1;
            end else begin
                hits <= '0;
                if (misses < MW'(MISSES_TO_FALL)) misses <= misses + 1'b1;
                if (misses == MW'(MISSES_TO_FALL - 1)) pg <= 1'b0;
            end
        end
    end
endmodule

`default_nettype wire
