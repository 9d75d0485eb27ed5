// Finder logic of the transistor bench, run once on a silent ring and once on the recorded one.
`timescale 1ns/1ps

module finder_passes #(
    parameter int M = 64
) ();

    logic clk_ref = 1'b0, rst_n = 1'b0, start = 1'b0, ring = 1'b0;
    logic drive, drive_en, demclk, kick_p, kick_n, cmp_en, done, fail;
    logic [23:0] period;

    finder #(.M(M)) finder (.*);

    always #125 clk_ref = ~clk_ref;

    // OPTIONS
    int release_ns, start_ns, end_ns;
    string schedule_path, edges_path, result_path;
    int schedule, edges, result;

    initial begin
        if (!$value$plusargs("release_ns=%d", release_ns) || !$value$plusargs("start_ns=%d", start_ns)
                || !$value$plusargs("end_ns=%d", end_ns) || !$value$plusargs("schedule=%s", schedule_path)
                || !$value$plusargs("result=%s", result_path)) begin
            $display("error: finder_passes needs +release_ns, +start_ns, +end_ns, +schedule and +result");
            $finish;
        end
        if (!(release_ns > 0 && start_ns > release_ns && end_ns > start_ns)) begin
            $display("error: finder_passes needs 0 < release_ns < start_ns < end_ns");
            $finish;
        end
        schedule = $fopen(schedule_path, "w");
        result = $fopen(result_path, "w");
        if (schedule == 0 || result == 0) begin
            $display("error: cannot write %s or %s", schedule_path, result_path);
            $finish;
        end
    end

    // RESET AND START
    // The start pulse is 1 us long, as the logic's synchroniser sees it.
    initial begin
        #1;
        #(release_ns - 1) rst_n = 1'b1;
        #(start_ns - release_ns) start = 1'b1;
        #1000 start = 1'b0;
    end

    // RECORDED RING
    // Each line is an edge time in ns and the level after it. Without a file the ring stays low.
    real edge_ns;
    int level, fields;

    initial begin
        #2;
        if ($value$plusargs("edges=%s", edges_path)) begin
            edges = $fopen(edges_path, "r");
            if (edges == 0) begin
                $display("error: cannot read %s", edges_path);
                $finish;
            end
            while (!$feof(edges)) begin
                fields = $fscanf(edges, "%f %d\n", edge_ns, level);
                if (fields != 2) begin
                    $display("error: %s holds a line that is not an edge", edges_path);
                    $finish;
                end
                if (edge_ns < $realtime) begin
                    $display("error: %s is not in time order at %.3f ns", edges_path, edge_ns);
                    $finish;
                end
                #(edge_ns - $realtime) ring = level[0];
            end
        end
    end

    // SCHEDULE
    // Every change of the outputs that the readout sees, with done and fail.
    always @(drive, drive_en, demclk, kick_p, kick_n, cmp_en, done, fail)
        if (schedule != 0)
            $fdisplay(schedule, "%0.3f %b %b %b %b %b %b %b %b", $realtime, drive, drive_en, demclk, kick_p,
                      kick_n, cmp_en, done, fail);

    // RESULT
    initial begin
        #(end_ns);
        $fdisplay(result, "done = %0d", done);
        $fdisplay(result, "fail = %0d", fail);
        $fdisplay(result, "period = %0d", period);
        $fclose(schedule);
        $fclose(result);
        $finish;
    end

endmodule
