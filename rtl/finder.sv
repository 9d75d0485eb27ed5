// Resonance finder that kicks the sensor, times its free ring-down and sets the drive period to it.
`timescale 1ns/1ps

module finder #(
    parameter int M = 256,  // edges of each kind in the count window, a power of two
    parameter int KICK = 4, // nominal periods of the kick burst
    parameter int WAIT = 8  // nominal periods for the amplifier to recover from the kick
) (
    input  logic clk_ref, rst_n, start, ring,
    output logic drive, drive_en, demclk, kick_p, kick_n, cmp_en, done, fail,
    output logic [23:0] period  // reference cycles, 8 integer and 16 fractional bits
);

    // CONSTANTS
    localparam logic [23:0] NOMINAL = 24'd9263039;  // 28.3 kHz from 4 MHz
    localparam logic [23:0] SHORTEST = 24'd8821942; // 29715 Hz
    localparam logic [23:0] LONGEST = 24'd9750567;  // 26885 Hz
    localparam int HOLDOFF = 35;                    // quarter of a nominal period
    localparam int ADVANCE = 11;                    // half cycles, see PEAK
    localparam logic [6:0] FIRST = NOMINAL[23:17] - 1'b1; // first half period's count

    // M edges of each kind take 1.05 M nominal periods for the slowest ring in range. The
    // quarter on top covers the wait for the first edge and a few edges lost to noise.
    localparam longint TIMEOUT = (longint'(M + M / 4) * NOMINAL + 32768) / 65536;

    localparam int LOG_M = $clog2(M);
    localparam int TW = $clog2(TIMEOUT + 1);       // time within the count
    localparam int DW = $clog2(M * TIMEOUT + 1);   // bound on the period sum
    localparam int HW = $clog2(2 * (KICK + WAIT) + 1);
    localparam int LW = 18;                        // lead, 10 signed integer and 8 fractional bits

    if (M < 2 || (M & (M - 1)) != 0) begin : check_m
        $error("finder: M must be a power of two");
    end

    typedef enum logic [2:0] {IDLE, BURST, SETTLE, COUNT, CHECK, ALIGN} state_t;

    state_t state, state_next;
    logic [2:0] start_sync;
    logic [2:0] ring_sync;
    logic [6:0] count, count_next;
    logic [16:0] fraction, fraction_sum;
    logic [23:0] half;
    logic level, carry, tick, borrow, busy, restart, load, find_clk, tick_clk, count_clk;
    logic [HW-1:0] halves, halves_next;
    logic [TW-1:0] elapsed;
    logic [7:0] since;  // cycles since the last accepted edge, saturating
    logic [9:0] age;    // half cycles since the last peak's time stamp
    logic [$clog2(M + 1)-1:0] rises, falls, index;
    logic [DW-1:0] sum;
    logic [DW+17:0] estimate;
    logic [LW-1:0] lead;
    logic [10:0] lead_start;
    logic start_rise, ring_rise, ring_fall, accept, last_rise, paired, parity, in_range;
    logic succeed, miss;

    // SYNCHRONISERS AND EDGES
    // A start held high through the reset asks for a find when the reset ends.
    assign start_rise = start_sync[1] & ~start_sync[2];
    assign ring_rise = ring_sync[1] & ~ring_sync[2];
    assign ring_fall = ~ring_sync[1] & ring_sync[2];
    assign accept = (ring_rise | ring_fall) && since >= HOLDOFF;
    assign index = ring_rise ? rises : falls;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) start_sync <= '0;
        else start_sync <= {start_sync[1:0], start};

    // CLOCK GATES
    // The sequencer's clock runs from the start edge to the end of a find, and for the one edge
    // after reset that raises drive_en. The fraction's and the level's clock runs once each half
    // period. The counter's upper bits step once in four cycles, on a borrow from the low ones.
    sg13g2_lgcp_1 find_gate (.GCLK(find_clk), .CLK(clk_ref), .GATE(start_rise | busy | ~drive_en));
    sg13g2_lgcp_1 tick_gate (.GCLK(tick_clk), .CLK(clk_ref), .GATE(tick | restart | load));
    sg13g2_lgcp_1 count_gate (.GCLK(count_clk), .CLK(clk_ref), .GATE(borrow | restart | load));

    // DRIVE GENERATOR
    // Half periods of the integer part or one cycle more, the carry of the fraction choosing, so
    // the mean is the period exactly. A find runs it at the nominal period to time the kick and
    // the wait.
    assign busy = state != IDLE;
    assign half = busy ? NOMINAL : period;
    assign {carry, fraction_sum} = {1'b0, fraction} + {1'b0, half[16:0]};
    assign tick = count == 0;
    assign borrow = count[1:0] == 0;
    assign restart = start_rise && state != BURST;

    assign count_next = restart ? FIRST
                      : load ? lead[14:8] - 2'd2
                      : tick ? half[23:17] + carry - 1'b1
                      : count - 1'b1;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) count[1:0] <= FIRST[1:0];
        else count[1:0] <= count_next[1:0];

    // The upper bits change only on a borrow from the low ones or a new count.
    always_ff @(posedge count_clk or negedge rst_n)
        if (!rst_n) count[6:2] <= FIRST[6:2];
        else count[6:2] <= count_next[6:2];

    // A find clears the level at its start, which is a restart, and holds it through every tick.
    always_ff @(posedge tick_clk or negedge rst_n)
        if (!rst_n) begin
            fraction <= '0;
            level <= 1'b0;
        end else begin
            if (restart) fraction <= '0;
            else if (load) fraction <= {lead[7:0], 9'b0};
            else fraction <= fraction_sum;

            if (state_next != IDLE) level <= 1'b0;
            else if (load) level <= parity;
            else level <= ~level;
        end

    assign drive = level;
    assign demclk = level;

    // PERIOD FROM THE SUM
    // The sum is the period times M*M/2 in reference cycles, so a shift gives the period with its
    // 16 fractional bits, rounded.
    assign estimate = ({1'b0, sum, 17'b0} + ((DW + 18)'(1) << (2 * LOG_M - 1))) >> (2 * LOG_M);
    assign in_range = estimate >= SHORTEST && estimate <= LONGEST;

    // PEAK
    // The lead is the time from the present cycle to the ring's peak, plus half a cycle so that
    // the toggle edge is rounded. A ring edge's time stamp lies 1.5 cycles after the edge on
    // average (half a cycle to the next reference edge, one more in the synchroniser), so the
    // peak lies 1.5 cycles before the midpoint of its two stamps. A toggle at a peak raises
    // demclk, which leaves the ring in quadrature with it.
    // The toggle is advanced by 5.5 cycles more. Once the crossbar chops, the low-pass behind it
    // stops loading the band limit at the carrier, so the ring at the crossbar input moves about
    // 12.5 degrees earlier than the comparator saw it during the count. The comparator's own
    // delay (100 to 300 ns) adds the rest.
    assign lead_start = -11'(age) - 11'd4 - 11'(ADVANCE);

    // SEQUENCER
    always_comb begin
        state_next = state;
        halves_next = halves;
        if (tick && (state == BURST || state == SETTLE)) halves_next = halves + 1'b1;
        case (state)
            BURST:  if (tick && halves == 2 * KICK - 1) state_next = SETTLE;
            SETTLE: if (tick && halves == 2 * (KICK + WAIT) - 1) state_next = COUNT;
            COUNT:
                if (rises == M && falls == M) state_next = CHECK;
                else if (elapsed == TW'(TIMEOUT - 1)) state_next = IDLE;
            CHECK:
                if (in_range && paired) state_next = ALIGN;
                else state_next = IDLE;
            ALIGN:  if (load) state_next = IDLE;
            default: ;
        endcase
        if (start_rise) begin
            if (state == IDLE || state == BURST) state_next = BURST;
            else state_next = SETTLE;
            if (state == IDLE) halves_next = '0;
            else if (state != BURST) halves_next = HW'(2 * KICK);
        end
    end

    assign load = state == ALIGN && $signed(lead) >= $signed(LW'(2) << 8);
    assign succeed = state_next == IDLE && (state == ALIGN || state == CHECK && in_range);
    assign miss = state_next == IDLE && (state == COUNT || state == CHECK && !in_range);

    // OUTPUTS
    // Each is registered from the next state, so none glitches when the state changes.
    always_ff @(posedge find_clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            halves <= '0;
            drive_en <= 1'b0;
            kick_p <= 1'b0;
            kick_n <= 1'b0;
            cmp_en <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            period <= NOMINAL;
        end else begin
            state <= state_next;
            halves <= halves_next;
            drive_en <= state_next == IDLE;
            kick_p <= state_next == BURST && !halves_next[0];
            kick_n <= state_next == BURST && halves_next[0];
            cmp_en <= state_next == SETTLE || state_next == COUNT;
            if (start_rise) begin
                done <= 1'b0;
                fail <= 1'b0;
            end
            if (succeed) done <= 1'b1;
            if (miss) fail <= 1'b1;
            if (state == CHECK && in_range && !start_rise) period <= estimate[23:0];
        end

    // PERIOD ESTIMATE AND PEAK
    // Rising and falling edges each add their time in the second half of the window and subtract
    // it in the first, so the sum is M*M/2 periods whatever the comparator's offset. The sum is
    // negative after the first half and is kept modulo 2**DW, which is exact because the result
    // is less than M times the window. The last rising edge and the falling edge after it give
    // the ring's peak, which an offset does not move.
    always_ff @(posedge find_clk or negedge rst_n)
        if (!rst_n) begin
            ring_sync <= '0;
            elapsed <= '0;
            since <= '0;
            rises <= '0;
            falls <= '0;
            sum <= '0;
            age <= '0;
            last_rise <= 1'b0;
            paired <= 1'b0;
            lead <= '0;
            parity <= 1'b0;
        end else begin
            ring_sync <= {ring_sync[1:0], ring};

            case (state)
                SETTLE: begin
                    elapsed <= '0;
                    since <= '1;
                    rises <= '0;
                    falls <= '0;
                    sum <= '0;
                    last_rise <= 1'b0;
                    paired <= 1'b0;
                end
                COUNT: begin
                    elapsed <= elapsed + 1'b1;
                    if (accept) since <= 1;
                    else if (since != '1) since <= since + 1'b1;

                    // A falling edge that follows a rising one stamps the peak between them.
                    if (accept) last_rise <= ring_rise;
                    if (accept && ring_fall && last_rise && since != '1) begin
                        age <= since + 2'd2;
                        paired <= 1'b1;
                    end else if (age[9]) begin
                        paired <= 1'b0;
                    end else begin
                        age <= age + 2'd2;
                    end

                    if (accept && index < M) begin
                        sum <= index < M / 2 ? sum - elapsed : sum + elapsed;
                        if (ring_rise) rises <= rises + 1'b1;
                        else falls <= falls + 1'b1;
                    end
                end
                CHECK: begin
                    lead <= {lead_start, 7'b0};
                    parity <= 1'b0;
                end
                ALIGN:
                    // Step a half period at a time until the toggle lies at least two edges ahead.
                    if (!load) begin
                        lead <= lead - (LW'(1) << 8) + LW'(period[23:9]);
                        parity <= ~parity;
                    end
                default: ;
            endcase
        end

endmodule
