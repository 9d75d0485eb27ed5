// Outputs of the resonance finder in and after reset, and the drive frequency it then runs at.
`timescale 1ns/1ps

module finder_reset;

    localparam real FREF = 4.0e6;
    localparam real FNOM = 28.3e3;
    localparam real TOLERANCE = 0.5;  // Hz
    localparam int NOMINAL = 9263039;
    localparam int PERIODS = 2000;    // drive periods counted, 70.7 ms

    logic clk_ref = 1'b0, rst_n, start = 1'b0, ring = 1'b0;
    logic drive, drive_en, demclk, kick_p, kick_n, cmp_en, done, fail;
    logic [23:0] period;

    finder dut (.*);

    always #125 clk_ref = ~clk_ref;

    // CHECKS
    int unknown_outputs = 0, failures = 0, samples = 0;

    // Every output bit that is X or Z counts, and a known output must hold its value in reset, or
    // after the first reference edge that follows the release.
    task automatic sample(input string when, input bit released);
        logic [31:0] outputs;
        int unknown = 0;
        outputs = {drive, drive_en, demclk, kick_p, kick_n, cmp_en, done, fail, period};
        for (int i = 0; i < 32; i++)
            if ($isunknown(outputs[i])) unknown++;
        unknown_outputs += unknown;
        samples++;
        if (unknown != 0) $display("%0d unknown output bits %s", unknown, when);
        if (period !== 24'(NOMINAL) || drive_en !== released || demclk !== drive
                || (!released && drive !== 1'b0) || {kick_p, kick_n, cmp_en, done, fail} !== 5'b00000) begin
            $display("outputs not in their after-reset state %s", when);
            failures++;
        end
    endtask

    realtime first_edge, last_edge;
    real drive_hz;
    int edges = 0;
    logic drive_last;

    initial begin
        #1 rst_n = 1'b0;
        #2 sample("as the reset is asserted", 1'b0);
        repeat (3) @(negedge clk_ref);
        sample("3 cycles into the reset", 1'b0);
        #60 rst_n = 1'b1;
        #1 sample("just after the release", 1'b0);
        @(negedge clk_ref);
        sample("1 cycle after the release", 1'b1);
        @(negedge clk_ref);
        sample("2 cycles after the release", 1'b1);
        repeat (8) @(negedge clk_ref);
        sample("10 cycles after the release", 1'b1);
        repeat (990) @(negedge clk_ref);
        sample("1000 cycles after the release", 1'b1);

        // DRIVE FREQUENCY
        // Drive moves only on reference edges, so the interval over PERIODS periods is within one
        // reference cycle of the true one, 0.1 Hz at 28.3 kHz.
        drive_last = drive;
        for (int cycle = 0; cycle < (PERIODS + 2) * 142 && edges <= PERIODS; cycle++) begin
            @(negedge clk_ref);
            if (drive && !drive_last) begin
                if (edges == 0) first_edge = $realtime;
                last_edge = $realtime;
                edges++;
            end
            drive_last = drive;
        end
        sample("at the end of the count", 1'b1);
        drive_hz = edges > 1 ? (edges - 1) * 1.0e9 / (last_edge - first_edge) : 0.0;
        if (edges != PERIODS + 1 || drive_hz < FNOM - TOLERANCE || drive_hz > FNOM + TOLERANCE) begin
            $display("drive counted %0d rising edges", edges);
            failures++;
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("drive_hz = %.3f", drive_hz);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
