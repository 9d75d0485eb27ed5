// Switching activity of the finder netlist in normal operation or during a find, dumped for power.
`timescale 1ns/1ps

module finder_idle;

    localparam real FNOM = 28.3e3;
    localparam real RING_HZ = 28.3e3;    // square wave on ring while a find counts
    localparam int PERIODS = 6;          // drive periods dumped
    localparam int BOUND = 400000;       // reference cycles to any awaited event

    logic clk_ref = 1'b0, rst_n = 1'b0, start = 1'b0, ring = 1'b0;
    logic drive, drive_en, demclk, kick_p, kick_n, cmp_en, done, fail;
    logic [23:0] period;

    finder dut (.*);

    always #125 clk_ref = ~clk_ref;

    // RING
    bit ringing = 1'b0;

    always begin
        wait (ringing);
        #(0.5e9 / RING_HZ) ring = ~ring;
    end

    // MONITORS
    int gated_edges = 0, drive_edges = 0, failures = 0;

    always @(posedge dut.find_clk) gated_edges++;
    always @(posedge drive) drive_edges++;

    task automatic missed(input string what);
        $display("no %s within %0d reference cycles", what, BOUND);
        failures++;
    endtask

    string mode, vcd;
    realtime dump_start;
    int edges_before, drive_before;
    bit counting;

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "idle";
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "finder_idle.vcd";
        if (mode != "idle" && mode != "find") begin
            $display("unknown mode %s", mode);
            $finish;
        end

        // RESET
        $dumpfile(vcd);
        repeat (5) @(negedge clk_ref);
        #60 rst_n = 1'b1;
        for (int cycle = 0; cycle < BOUND && drive !== 1'b1; cycle++) @(negedge clk_ref);
        if (drive !== 1'b1) missed("first drive edge");

        // FIND UNDER WAY
        // The ring starts with the comparator's enable, and the dump 10 nominal periods later, two
        // periods into the count.
        if (mode == "find") begin
            #37 start = 1'b1;
            #1000 start = 1'b0;
            for (int cycle = 0; cycle < BOUND && cmp_en !== 1'b1; cycle++) @(negedge clk_ref);
            if (cmp_en !== 1'b1) missed("comparator enable");
            ringing = 1'b1;
            #(10 * 1.0e9 / FNOM);
        end else begin
            @(posedge drive) #1;
        end

        // DUMP
        dump_start = $realtime;
        edges_before = gated_edges;
        drive_before = drive_edges;
        $dumpvars(2, dut);
        #(PERIODS * 1.0e9 / FNOM);
        $dumpoff;
        counting = cmp_en === 1'b1 && kick_p === 1'b0 && kick_n === 1'b0 && !done && !fail;

        // CHECKS
        $display("dump_start_us = %.3f", dump_start / 1000.0);
        $display("dump_us = %.3f", ($realtime - dump_start) / 1000.0);
        $display("drive_edges = %0d", drive_edges - drive_before);
        $display("gated_edges = %0d", gated_edges - edges_before);
        if (mode == "idle" && drive_edges - drive_before < 5) begin
            $display("drive stopped during the dump");
            failures++;
        end
        if (mode == "idle" && (gated_edges != edges_before || drive_en !== 1'b1)) begin
            $display("the logic left normal operation during the dump");
            failures++;
        end
        if (mode == "find" && (!counting || gated_edges == edges_before)) begin
            $display("the logic was not counting during the dump");
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
