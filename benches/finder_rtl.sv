// Whole finds of the resonance finder around a behavioural sensor, front end and comparator.
`timescale 1ns/1ps

module finder_rtl;

    // BENCH CONSTANTS
    localparam real FREF = 4.0e6;
    localparam real FNOM = 28.3e3;
    localparam real PI = 3.14159265358979;
    localparam real Q = 1000.0;
    localparam real STEP = 100.0;         // model step, ns, at most DELAY
    localparam real KICK_FF = 15.0;       // ring of C1 - C2 per kick period at resonance
    localparam real WEAK_FF = 1.5;        // a sensor that barely rings
    localparam real GAIN = 2.6e-3;        // front end, V/fF
    localparam real NOISE = 0.3e-3;       // V rms at each step
    localparam real DELAY = 100.0;        // comparator delay at a steep crossing, ns
    localparam real DELAY_SLOPE = 1.0e-3; // V, divided by the slope at the crossing
    localparam real DELAY_MAX = 100.0;    // largest slope term, ns
    localparam real RECOVERY = 3.0;       // nominal periods of saturation after the kick
    localparam real TOLERANCE = 1.0;      // Hz
    localparam real PHASE_TOLERANCE = 5.0; // degrees
    localparam real CHOP_LEAD = 12.5;     // degrees, ring at the crossbar input once it chops
    localparam int KICK = 4;
    localparam int NOMINAL = 9263039;
    localparam int BOUND = 60000;         // reference cycles for any find to end
    localparam int IDLE_PERIODS = 200;    // drive periods of normal operation with the gate watched

    logic clk_ref = 1'b0, rst_n = 1'b0, start = 1'b0, ring = 1'b0;
    logic drive, drive_en, demclk, kick_p, kick_n, cmp_en, done, fail;
    logic [23:0] period;

    finder dut (.*);

    always #125 clk_ref = ~clk_ref;

    // SENSOR, FRONT END AND COMPARATOR
    // The resonator is stepped by its exact transition matrix with the kick held over each step,
    // and each crossing is placed by interpolation within its step, so the step adds no error of
    // its own. x is C1 - C2 in fF.
    real f0, offset, push, x, velocity, moved, rest, vin, vin_last, slope, delay;
    real a11, a12, a21, a22, omega_squared;
    realtime last_kick = -1.0e9;
    real velocity_last;
    realtime peak_time = 0.0, trough_time = 0.0;
    int peaks = 0, troughs = 0;
    int seed = 7411;
    logic decision = 1'b0, next;

    task automatic sensor(input real frequency, input real offset_volts, input real response);
        real omega, sigma, damped, decay, c, s, h;
        f0 = frequency;
        offset = offset_volts;
        omega = 2.0 * PI * frequency;
        omega_squared = omega * omega;
        sigma = omega / (2.0 * Q);
        damped = omega * $sqrt(1.0 - 1.0 / (4.0 * Q * Q));
        h = STEP * 1.0e-9;
        decay = $exp(-sigma * h);
        c = $cos(damped * h);
        s = $sin(damped * h);
        a11 = decay * (c + sigma / damped * s);
        a12 = decay * s / damped;
        a21 = -decay * omega_squared / damped * s;
        a22 = decay * (c - sigma / damped * s);
        // a square wave of +-push grows the ring by 4*push/omega**2 a period at resonance
        push = response * omega_squared / 4.0;
        x = 0.0;
        velocity = 0.0;
    endtask

    always #(STEP) begin
        rest = push * ((kick_p ? 1.0 : 0.0) - (kick_n ? 1.0 : 0.0)) / omega_squared;
        moved = x - rest;
        velocity_last = velocity;
        x = rest + a11 * moved + a12 * velocity;
        velocity = a21 * moved + a22 * velocity;
        if (kick_p || kick_n) last_kick = $realtime;

        // extrema of the ring, placed where the velocity crosses zero within the step
        if (velocity_last > 0.0 && velocity <= 0.0) begin
            peak_time = $realtime - STEP + STEP * velocity_last / (velocity_last - velocity);
            peaks++;
        end
        if (velocity_last < 0.0 && velocity >= 0.0) begin
            trough_time = $realtime - STEP + STEP * velocity_last / (velocity_last - velocity);
            troughs++;
        end

        vin_last = vin;
        vin = GAIN * x + offset + NOISE * $dist_normal(seed, 0, 1000) / 1000.0;
        // off while disabled, garbage while the amplifier recovers from the kick
        if (!cmp_en) next = 1'b0;
        else if ($realtime - last_kick < RECOVERY * 1.0e9 / FNOM) next = $random(seed) & 1;
        else next = vin > 0.0;

        // the delay grows as the ring decays and the crossing flattens
        if (next != decision) begin
            slope = GAIN * (velocity < 0.0 ? -velocity : velocity) * 1.0e-9;
            delay = DELAY + (DELAY_SLOPE > DELAY_MAX * slope ? DELAY_MAX : DELAY_SLOPE / slope);
            if ((vin > 0.0) == next && (vin_last > 0.0) != next)
                delay = delay - STEP * vin / (vin - vin_last);
            decision = next;
            ring <= #(delay) next;
        end
    end

    // MONITORS
    bit in_find = 1'b0;
    int held_errors = 0, overlap_errors = 0, kick_pulses = 0;

    always @(negedge clk_ref)
        if (in_find && !(done || fail) && (drive_en !== 1'b0 || demclk !== 1'b0)) held_errors++;

    always @(kick_p, kick_n)
        if (kick_p && kick_n) overlap_errors++;

    always @(posedge kick_p) kick_pulses++;

    realtime demclk_rise_time;
    int demclk_rises = 0;

    always @(posedge demclk) begin
        demclk_rise_time = $realtime;
        demclk_rises++;
    end

    // Every flip-flop outside the drive generator and the synchronisers sits behind this gate.
    int gated_edges = 0, edges_before;

    always @(posedge dut.find_clk) gated_edges++;

    // FINDS
    int finds = 0, failures = 0;
    int held_before, overlap_before, kicks_before;
    logic [23:0] period_before;

    task automatic request;
        #37;
        start = 1'b1;
        #1000;
        start = 1'b0;
    endtask

    task automatic begin_find;
        held_before = held_errors;
        overlap_before = overlap_errors;
        kicks_before = kick_pulses;
        period_before = period;
        request();
        repeat (3) @(negedge clk_ref);
        in_find = 1'b1;
    endtask

    // Phase of the first rising edge of demclk after done against the nearest peak of the ring,
    // positive when demclk is late. Zero puts the ring in quadrature with demclk. The comparator
    // here reads the ring with no phase, but in the readout the ring at the crossbar input leads
    // the comparator's input by CHOP_LEAD once the crossbar chops, so that is where the peak is
    // taken.
    task automatic phase_at_done(output real degrees, output bit seen);
        int rises_before = demclk_rises, peaks_before;
        realtime rise, earlier, nearest;
        for (int cycle = 0; cycle < 400 && demclk_rises == rises_before; cycle++)
            @(negedge clk_ref);
        seen = demclk_rises != rises_before;
        rise = demclk_rise_time;
        earlier = peak_time;
        peaks_before = peaks;
        for (int cycle = 0; cycle < 400 && peaks == peaks_before; cycle++)
            @(negedge clk_ref);
        seen = seen && peaks != peaks_before;
        nearest = rise - earlier < peak_time - rise ? earlier : peak_time;
        degrees = (rise - nearest) * 1.0e-9 * f0 * 360.0 + CHOP_LEAD;
    endtask

    task automatic end_find(input bit succeed);
        real error, degrees;
        bit ended = 1'b0, good, seen = 1'b1, in_phase = 1'b1;
        finds++;
        for (int cycle = 0; cycle < BOUND && !ended; cycle++) begin
            @(negedge clk_ref);
            ended = done || fail;
        end
        in_find = 1'b0;
        error = FREF * 65536.0 / period - f0;
        if (succeed) begin
            $display("find_%02d_error_hz = %.3f", finds, error);
            good = done === 1'b1 && fail === 1'b0 && (error < 0.0 ? -error : error) <= TOLERANCE;
            if (ended && done === 1'b1) begin
                phase_at_done(degrees, seen);
                $display("find_%02d_phase_deg = %.2f", finds, degrees);
                in_phase = seen && (degrees < 0.0 ? -degrees : degrees) <= PHASE_TOLERANCE;
                if (!in_phase) $display("find %0d: demclk %.2f degrees off the ring's peak", finds, degrees);
            end
        end else begin
            good = fail === 1'b1 && done === 1'b0 && period === period_before;
        end
        if (!ended) $display("find %0d: no outcome within %0d reference cycles", finds, BOUND);
        if (held_errors != held_before) $display("find %0d: drive_en or demclk moved", finds);
        if (overlap_errors != overlap_before) $display("find %0d: kick_p and kick_n both high", finds);
        if (kick_pulses - kicks_before != KICK)
            $display("find %0d: %0d kick periods", finds, kick_pulses - kicks_before);
        if (!good)
            $display("find %0d missed: done %b, fail %b, period %0d, before %0d, f0 %.2f Hz",
                     finds, done, fail, period, period_before, f0);
        if (!ended || !good || !in_phase || held_errors != held_before
                || overlap_errors != overlap_before || kick_pulses - kicks_before != KICK)
            failures++;
    endtask

    task automatic find(input real frequency, input real offset_volts, input real response,
                        input bit succeed);
        sensor(frequency, offset_volts, response);
        begin_find();
        end_find(succeed);
        #200000;
    endtask

    task automatic restart_at(input real frequency, input real offset_volts, input bit antiphase);
        int extrema;
        sensor(frequency, offset_volts, KICK_FF);
        begin_find();
        #2.0e6;
        extrema = antiphase ? peaks : troughs;
        while ((antiphase ? peaks : troughs) == extrema) @(negedge clk_ref);
        if (done || fail) begin
            $display("restart %s: outcome before the second start", antiphase ? "at antiphase" : "in phase");
            failures++;
        end
        request();
        end_find(1'b1);
        #200000;
    endtask

    // Outputs while the reset is held, every one low, and after it, with drive_en high.
    task automatic check_reset_state(input string when, input bit released);
        if ($isunknown({drive, drive_en, demclk, kick_p, kick_n, cmp_en, done, fail, period})
                || period !== 24'(NOMINAL) || drive_en !== released || demclk !== drive
                || (!released && drive !== 1'b0) || {kick_p, kick_n, cmp_en} !== 3'b000
                || {done, fail} !== 2'b00) begin
            $display("reset during a find: wrong outputs %s", when);
            failures++;
        end
    endtask

    initial begin
        sensor(FNOM, 0.0, 0.0);
        repeat (5) @(negedge clk_ref);
        rst_n = 1'b1;
        #100000;

        // RESONANCES ACROSS THE RANGE, OFFSETS OF BOTH SIGNS
        find(FNOM, 0.0, KICK_FF, 1'b1);
        find(FNOM * 0.9505, 30.0e-3, KICK_FF, 1'b1);
        find(FNOM * 1.0495, -30.0e-3, KICK_FF, 1'b1);
        find(FNOM * 0.9505, -30.0e-3, KICK_FF, 1'b1);
        find(FNOM * 1.0495, 30.0e-3, KICK_FF, 1'b1);
        find(FNOM * 0.97, 15.0e-3, KICK_FF, 1'b1);
        find(FNOM * 1.02, -20.0e-3, KICK_FF, 1'b1);

        // FAILED FINDS
        // Each follows a good find that moved the period, so keeping it differs from a reset.
        // The sensor that does not ring leaves the comparator to the noise, then to an offset.
        find(FNOM * 1.07, 10.0e-3, KICK_FF, 1'b0);
        find(FNOM * 0.99, 25.0e-3, KICK_FF, 1'b1);
        find(FNOM * 1.03, 0.0, 0.0, 1'b0);
        find(FNOM * 1.01, -10.0e-3, KICK_FF, 1'b1);
        find(FNOM * 0.98, 10.0e-3, 0.0, 1'b0);
        find(FNOM * 0.98, -25.0e-3, KICK_FF, 1'b1);
        find(FNOM * 1.035, 20.0e-3, KICK_FF, 1'b1);
        find(FNOM * 0.93, -10.0e-3, KICK_FF, 1'b0);

        // MORE RESONANCES
        find(FNOM * 0.96, 0.0, KICK_FF, 1'b1);
        find(FNOM * 1.04, 5.0e-3, KICK_FF, 1'b1);
        find(FNOM + 0.4, 30.0e-3, KICK_FF, 1'b1);
        find(FNOM * 0.995, -30.0e-3, KICK_FF, 1'b1);

        // START DURING THE BURST
        // The burst runs on at its own phase, so the find still counts KICK kick periods.
        sensor(FNOM * 1.025, 10.0e-3, KICK_FF);
        begin_find();
        #70000;
        if (!kick_p && !kick_n) begin
            $display("start during the burst: burst over before the second start");
            failures++;
        end
        request();
        end_find(1'b1);
        #200000;

        // RESTART AFTER THE BURST
        // A second burst started at a peak of the ring would cancel it and one started at a trough
        // would double it. Neither happens, because a restart repeats only the wait and the count.
        restart_at(FNOM * 0.985, 20.0e-3, 1'b1);
        restart_at(FNOM * 1.015, -20.0e-3, 1'b0);

        // RESET DURING A FIND
        // As for the restart, the new kick adds to the ring left by the interrupted find.
        sensor(FNOM * 0.975, -10.0e-3, KICK_FF);
        begin_find();
        #6.0e6;
        in_find = 1'b0;
        #43 rst_n = 1'b0;
        repeat (3) @(negedge clk_ref);
        check_reset_state("in reset", 1'b0);
        rst_n = 1'b1;
        @(negedge clk_ref);
        check_reset_state("after release", 1'b1);
        repeat (100) @(negedge clk_ref);
        check_reset_state("100 cycles after release", 1'b1);
        begin_find();
        end_find(1'b1);
        #200000;

        find(FNOM * 1.015, -15.0e-3, KICK_FF, 1'b1);

        // WEAK RING
        // A tenth of the usual ring ends near 7 mV, where the noise can toggle the comparator
        // more than once at a crossing, so the count rests on the hold-off.
        find(FNOM * 0.985, 0.0, WEAK_FF, 1'b1);

        // NORMAL OPERATION
        // No flip-flop outside the drive generator and the synchronisers may see a clock edge.
        edges_before = gated_edges;
        #(IDLE_PERIODS * 1.0e9 / FNOM);
        gated_edges = gated_edges - edges_before;
        $display("gated_edges_idle = %0d", gated_edges);
        if (gated_edges != 0) begin
            $display("the sequencer's clock ran in normal operation");
            failures++;
        end

        $display("finds = %0d", finds);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
