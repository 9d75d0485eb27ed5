// Finder logic for the transistor bench, with its 4 MHz reference generated inside Icarus.
`timescale 1ns/1ps

module finder_cosim #(
    parameter int M = 64
) (
    input  logic rst_n, start, ring,
    output logic drive, drive_en, demclk, kick_p, kick_n, cmp_en, done, fail,
    output logic [23:0] word
);

    logic clk_ref = 1'b0;

    always #125 clk_ref = ~clk_ref;

    finder #(.M(M)) finder (.*);

endmodule
