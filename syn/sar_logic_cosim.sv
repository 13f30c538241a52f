// Icarus top of sar_logic for ngspice d_cosim.

`timescale 1ns / 1ps

module sar_logic_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       sample,
    output logic       track,
    output logic       strobe,
    output logic [7:0] dac,
    output logic [7:0] data,
    output logic       ready
);

    // d_cosim sets every input to 0 before time zero, so a reset held low from the start never makes an edge.
    // The 1 ns delay starts rst_n unknown and gives the asynchronous reset its falling edge.
    wire rst_n_late;
    assign #1 rst_n_late = rst_n;

    sar_logic logic_core (
        .clk    (clk),
        .rst_n  (rst_n_late),
        .comp   (comp),
        .sample (sample),
        .track  (track),
        .strobe (strobe),
        .dac    (dac),
        .data   (data),
        .ready  (ready)
    );

endmodule
