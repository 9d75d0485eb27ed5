// Resonance finder that kicks the sensor, times its free ring-down and sets the drive NCO to it.
`timescale 1ns/1ps

module finder #(
    parameter int M = 256,  // edges of each kind in the count window
    parameter int KICK = 4, // nominal periods of the kick burst
    parameter int WAIT = 8  // nominal periods for the amplifier to recover from the kick
) (
    input  logic clk_ref, rst_n, start, ring,
    output logic drive, drive_en, demclk, kick_p, kick_n, cmp_en, done, fail,
    output logic [23:0] word
);

    // CONSTANTS
    localparam int NOMINAL = 118699;  // 28.3 kHz from 4 MHz
    localparam int LOW = 112764;      // 26885 Hz
    localparam int HIGH = 124634;     // 29715 Hz
    localparam int HOLDOFF = 35;      // quarter of a nominal period, in reference cycles
    localparam int PERIOD = (2 ** 24 + NOMINAL - 1) / NOMINAL;

    // M edges of each kind take 1.05 M nominal periods for the slowest ring in range. The
    // quarter on top covers the wait for the first edge and a few edges lost to noise, and
    // bounds a failed find at 332 nominal periods (11.7 ms) with the product window.
    localparam int TIMEOUT = M + M / 4;
    localparam int LAST = KICK + WAIT + TIMEOUT;

    localparam int TW = $clog2(TIMEOUT * PERIOD + 1);     // time within the count
    localparam int DW = $clog2(M * TIMEOUT * PERIOD + 1); // bound on the period sum
    localparam int NW = $clog2(M * M + 1) + 24;
    localparam logic [NW-1:0] NUMERATOR = NW'(M * M) << 24; // twice M*M*2**23, for rounding

    if (M < 2 || M % 2 != 0) begin : check_m
        $error("finder: M must be a positive multiple of 2");
    end

    typedef enum logic [2:0] {IDLE, BURST, RECOVER, COUNT, DIVIDE, LOAD} state_t;

    state_t state, state_next;
    logic [2:0] start_sync;
    logic [2:0] ring_sync;
    logic [23:0] phase, phase_sum, phase_next;
    logic wrap;
    logic [$clog2(LAST + 1)-1:0] periods;
    logic [TW-1:0] elapsed;
    logic [$clog2(HOLDOFF + 1)-1:0] since;
    logic [$clog2(M + 1)-1:0] rises, falls, index;
    logic [DW-1:0] sum, remainder;
    logic [DW:0] partial;
    logic [24:0] quotient, rounded;
    logic [$clog2(NW)-1:0] bit_index;
    logic start_rise, ring_rise, ring_fall, accept, fits, overflow, finish;

    // SYNCHRONISERS AND EDGES
    // A start held high through the reset asks for a find when the reset ends.
    assign start_rise = start_sync[1] & ~start_sync[2];
    assign ring_rise = ring_sync[1] & ~ring_sync[2];
    assign ring_fall = ~ring_sync[1] & ring_sync[2];
    assign accept = (ring_rise | ring_fall) && since == HOLDOFF;
    assign index = ring_rise ? rises : falls;

    // NCO
    // A find runs the accumulator at the nominal word from zero, so that it times the kick, the
    // wait and the time-out in nominal periods.
    assign {wrap, phase_sum} = phase + (state == IDLE ? word : 24'(NOMINAL));
    assign phase_next = start_rise ? '0 : phase_sum;

    // DIVIDER
    assign partial = {remainder, NUMERATOR[bit_index]};
    assign fits = partial >= {1'b0, sum};
    assign rounded = 25'(({1'b0, quotient} + 26'd1) >> 1);

    // SEQUENCER
    always_comb begin
        state_next = state;
        case (state)
            BURST:   if (wrap && periods == KICK - 1) state_next = RECOVER;
            RECOVER: if (wrap && periods == KICK + WAIT - 1) state_next = COUNT;
            COUNT:
                if (rises == M && falls == M) state_next = DIVIDE;
                else if (wrap && periods == LAST - 1) state_next = IDLE;
            DIVIDE:  if (bit_index == 0) state_next = LOAD;
            LOAD:    state_next = IDLE;
            default: ;
        endcase
        if (start_rise) state_next = BURST;
    end

    assign finish = state != IDLE && state_next == IDLE;

    // OUTPUTS
    // Each is registered from the next state and phase, so none glitches when both change. The
    // drive and demclk are held low during a find.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            drive <= 1'b0;
            drive_en <= 1'b1;
            demclk <= 1'b0;
            kick_p <= 1'b0;
            kick_n <= 1'b0;
            cmp_en <= 1'b0;
        end else begin
            drive <= state_next == IDLE && phase_next[23];
            drive_en <= state_next == IDLE;
            demclk <= state_next == IDLE && phase_next[23];
            kick_p <= state_next == BURST && !phase_next[23];
            kick_n <= state_next == BURST && phase_next[23];
            cmp_en <= state_next == RECOVER || state_next == COUNT;
        end

    // PERIOD ESTIMATE AND RESULT
    // Rising and falling edges each add their time in the second half of the window and subtract
    // it in the first, so the sum is M*M/2 periods whatever the comparator's offset. The sum is
    // negative after the first half and is kept modulo 2**DW, which is exact because the result
    // is less than M times the window.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            start_sync <= '0;
            ring_sync <= '0;
            state <= IDLE;
            phase <= '0;
            periods <= '0;
            elapsed <= '0;
            since <= '0;
            rises <= '0;
            falls <= '0;
            sum <= '0;
            remainder <= '0;
            quotient <= '0;
            overflow <= 1'b0;
            bit_index <= '0;
            word <= 24'(NOMINAL);
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            start_sync <= {start_sync[1:0], start};
            ring_sync <= {ring_sync[1:0], ring};
            state <= state_next;
            phase <= phase_next;
            periods <= start_rise ? '0 : periods + wrap;

            if (start_rise) begin
                done <= 1'b0;
                fail <= 1'b0;
            end

            case (state)
                RECOVER: begin
                    elapsed <= '0;
                    since <= HOLDOFF;
                    rises <= '0;
                    falls <= '0;
                    sum <= '0;
                    remainder <= '0;
                    quotient <= '0;
                    overflow <= 1'b0;
                    bit_index <= NW - 1;
                end
                COUNT: begin
                    elapsed <= elapsed + 1'b1;
                    if (accept) since <= 1;
                    else if (since != HOLDOFF) since <= since + 1'b1;
                    if (accept && index < M) begin
                        sum <= index < M / 2 ? sum - elapsed : sum + elapsed;
                        if (ring_rise) rises <= rises + 1'b1;
                        else falls <= falls + 1'b1;
                    end
                end
                DIVIDE: begin
                    remainder <= fits ? DW'(partial - sum) : partial[DW-1:0];
                    quotient <= {quotient[23:0], fits};
                    overflow <= overflow | quotient[24];
                    bit_index <= bit_index - 1'b1;
                end
                default: ;
            endcase

            if (finish) begin
                if (state == LOAD && !overflow && rounded >= LOW && rounded <= HIGH) begin
                    word <= rounded[23:0];
                    done <= 1'b1;
                end else begin
                    fail <= 1'b1;
                end
            end
        end

endmodule
