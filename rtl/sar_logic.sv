// Conversion control of the lastbit SAR ADC.

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,    // 1 when the top plate is below vcm
    output logic       sample,
    output logic       track,
    output logic       strobe,
    output logic [7:0] dac,     // 1 = vref, 0 = vss
    output logic [7:0] data,
    output logic       ready
);

    logic       clock;          // clk after its buffer
    logic [1:0] reset_sync;
    logic       reset_n;        // rst_n released on the clock
    logic [9:0] state;          // one-hot, bit k is cycle k
    logic [7:0] sar;
    logic       strobe_clock;
    logic       deciding;

    // CLOCK BUFFER
    // A kit buffer gives every flop one sharp edge, as a clock tree would, because the pin may see edges of tens of ns.
    sky130_fd_sc_hd__clkbuf_2 clock_buffer (
        .A (clk),
        .X (clock)
    );

    // RESET SYNCHRONISER
    // rst_n asserts at once but is released through two flops, so every register and the strobe gate leave reset
    // on the same edge. Released straight into the ring, a release inside the recovery window could free state 0
    // and not state 9.
    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // STATE RING
    // Reset lands in cycle 9, so the first edge after the release enters cycle 0 with track armed.
    // Cycle 0 starts only when cycles 0 to 8 are all idle, so a lost or doubled bit clears within one conversion.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            state <= 10'b10_0000_0000;
        else
            state <= {state[8:0], ~|state[8:0]};

    // SUCCESSIVE APPROXIMATION
    // In cycle k (1 to 8) bit 8-k is on trial. The edge that leaves the cycle keeps or clears it and sets the next trial.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            sar <= '0;
        else if (state[9])
            sar <= '0;
        else if (state[0])
            sar <= 8'b1000_0000;
        else
            for (int k = 1; k <= 8; k++)
                if (state[k]) begin
                    sar[8 - k] <= comp;
                    if (k < 8)
                        sar[7 - k] <= 1'b1;
                end

    // OUTPUT REGISTER
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            data  <= '0;
            ready <= 1'b0;
        end else begin
            if (state[8])
                data <= {sar[7:1], comp};
            ready <= state[8];
        end

    assign sample = state[0];
    assign dac    = sar;

    // CLOCK GATES
    // track and strobe must come from latch-based gates, because an AND with clk glitches where the state changes.
    // The strobe latch is held open through reset, since it would otherwise stay unknown until the first high phase.
    assign deciding     = |state[8:1];
    assign strobe_clock = ~clock & reset_n;

    sky130_fd_sc_hd__dlclkp_1 track_gate (
        .CLK  (clock),
        .GATE (state[9]),
        .GCLK (track)
    );

    sky130_fd_sc_hd__dlclkp_1 strobe_gate (
        .CLK  (strobe_clock),
        .GATE (deciding),
        .GCLK (strobe)
    );

endmodule
