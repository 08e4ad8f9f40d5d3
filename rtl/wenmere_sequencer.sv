// Calibration sequencer
module wenmere_sequencer #(
    parameter int START_CYCLES = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic        relock_enable,
    input  logic [1:0]  nsel_in,
    input  logic [9:0]  target_below_in,
    input  logic [9:0]  target_above_in,
    input  logic        band_override_enable_in,
    input  logic [3:0]  band_override_in,
    input  logic        gain_override_enable_in,
    input  logic [3:0]  gain_override_in,
    output logic        count_request,
    input  logic        count_acknowledge,
    input  logic [12:0] count_value,
    output logic        lock_run,
    input  logic        lock,
    input  logic        loss,
    output logic [1:0]  nsel,
    output logic [3:0]  band,
    output logic [3:0]  gain,
    output logic        cal,
    output logic [1:0]  calsel,
    output logic        settle,
    output logic        busy,
    output logic        done,
    output logic        failed,
    output logic [2:0]  reason,
    output logic        lock_timeout,
    output logic        lock_above,
    output logic [12:0] search_count,
    output logic [12:0] low_count,
    output logic [12:0] high_count
);
    // States
    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] START   = 4'd1;
    localparam logic [3:0] SETTLE  = 4'd2;
    localparam logic [3:0] COUNT   = 4'd3;
    localparam logic [3:0] DRAIN   = 4'd4;
    localparam logic [3:0] DECIDE  = 4'd5;
    localparam logic [3:0] PICK    = 4'd6;
    localparam logic [3:0] COMPUTE = 4'd7;
    localparam logic [3:0] CHECK   = 4'd8;
    localparam logic [3:0] CLOSE   = 4'd9;
    localparam logic [3:0] TRACK   = 4'd10;
    localparam logic [3:0] FAILED  = 4'd11;

    // Measurements
    localparam logic [2:0] SEARCH    = 3'd0;
    localparam logic [2:0] LOW_MID   = 3'd1;
    localparam logic [2:0] HIGH_MID  = 3'd2;
    localparam logic [2:0] LOW_TRIM  = 3'd3;
    localparam logic [2:0] HIGH_TRIM = 3'd4;

    // Presets
    localparam logic [1:0] VLO    = 2'b00;
    localparam logic [1:0] VPIVOT = 2'b01;
    localparam logic [1:0] VHI    = 2'b10;

    // Failure reasons
    localparam logic [2:0] TOO_FAST  = 3'd1;
    localparam logic [2:0] TOO_SLOW  = 3'd2;
    localparam logic [2:0] SATURATED = 3'd3;
    localparam logic [2:0] NO_CLOCK  = 3'd4;
    localparam logic [2:0] NO_LOCK   = 3'd5;

    // Cycle counts
    // The loop settled within 16 cycles of the close in every case of the logic bench, so the
    // close step gives it twice that. The lock time-out, counted from the close, is twice the time
    // to a good lock (the close step and one window), so two windows may fail before a lock.
    localparam int SETTLE_CYCLES = 8;
    localparam int SEARCH_WINDOW = 32;
    localparam int TRIM_WINDOW   = 128;
    localparam int DRAIN_LIMIT   = 16;
    localparam int CLOSE_CYCLES  = 32;
    localparam int LOCK_TIMEOUT  = 128;
    localparam int TIMER_BITS    = $clog2(START_CYCLES) > 8 ? $clog2(START_CYCLES) : 8;

    typedef logic [TIMER_BITS-1:0] timer_t;

    logic [3:0]  state;
    logic [2:0]  measure;
    timer_t      timer;
    logic [2:0]  step;
    logic [2:0]  probe;
    logic        dead;
    logic [12:0] count;
    logic        slow_valid;
    logic [3:0]  slow_band;
    logic [12:0] slow_count;
    logic        fast_valid;
    logic [3:0]  fast_band;
    logic [12:0] fast_count;
    logic [9:0]  target_below;
    logic [9:0]  target_above;
    logic [9:0]  target;
    logic        band_override_enable;
    logic [3:0]  band_override;
    logic        gain_override_enable;
    logic [3:0]  gain_override;
    logic        waiting;
    logic [12:0] span_mid;
    logic [17:0] accumulator;
    logic [4:0]  code;

    logic [12:0] search_goal;
    logic [12:0] trim_goal;
    logic        slow;
    logic [13:0] span;
    logic [13:0] margin;
    logic [13:0] span_error;
    logic [19:0] step_error;
    logic [14:0] span_change;
    logic [14:0] step_size;
    logic [3:0]  code_distance;
    logic        off_by_half;
    timer_t      window_last;
    logic        relock;
    logic        pick_above;
    logic        pick_near;
    logic [9:0]  target_mean;

    // Goals for this N: 16N edges in 32 cycles, 64N edges in 128 cycles
    always_comb begin
        case (nsel)
            2'b00:   search_goal = 13'd192;
            2'b10:   search_goal = 13'd320;
            default: search_goal = 13'd256;
        endcase
    end

    assign trim_goal   = {search_goal[10:0], 2'b00};

    assign slow         = count < search_goal;
    assign lock_timeout = state == TRACK && waiting && !lock && timer == timer_t'(LOCK_TIMEOUT - CLOSE_CYCLES);
    assign relock       = state == TRACK && (loss || lock_timeout) && relock_enable;
    assign busy         = state != IDLE && state != TRACK && state != FAILED;
    assign done         = state == TRACK;
    assign failed       = state == FAILED;

    // A slow band locks above vpivot, a fast one below
    always_comb begin
        if (band_override_enable || !slow_valid || !fast_valid)
            pick_above = slow_valid;
        else
            pick_above = !(fast_count - search_goal < search_goal - slow_count);
    end

    // A band within one edge of the goal at vpivot locks next to vpivot, where its count cannot tell
    // the side. It takes the mean of the two targets, which is at most half their difference off,
    // where the wrong side's target would be all of it off.
    assign pick_near   = pick_above ? search_goal - slow_count <= 13'd1 : fast_count - search_goal <= 13'd1;
    assign target_mean = 10'(({1'b0, target_below} + {1'b0, target_above}) >> 1);

    assign window_last = (measure == SEARCH) ? timer_t'(SEARCH_WINDOW - 1) : timer_t'(TRIM_WINDOW - 1);

    // Trim check figures
    assign span       = {1'b0, high_count} - {1'b0, low_count};
    assign margin     = {4'b0000, span[13:4]};
    assign span_error = span[13] ? 14'd0 :
                        (span >= {4'b0000, target}) ? span - {4'b0000, target} : {4'b0000, target} - span;
    assign step_error = {6'b0, span_error} * {15'b0, 5'd8 + {1'b0, gain}} * 20'd2;

    // Judge half a code step from the two spans measured, where the codes differ, else from the law
    assign span_change   = {1'b0, span} - {2'b00, span_mid};
    assign step_size     = span_change[14] ? 15'd0 - span_change : span_change;
    assign code_distance = (gain >= 4'd8) ? gain - 4'd8 : 4'd8 - gain;
    assign off_by_half   = (code_distance != 4'd0) ?
                           {5'b0, span_error, 1'b0} * {16'b0, code_distance} > {5'b0, step_size} :
                           step_error > {6'b0, span};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            measure       <= SEARCH;
            timer         <= '0;
            step          <= 3'd4;
            probe         <= '0;
            dead          <= 1'b0;
            count         <= '0;
            slow_valid    <= 1'b0;
            slow_band     <= '0;
            slow_count    <= '0;
            fast_valid    <= 1'b0;
            fast_band     <= '0;
            fast_count    <= '0;
            target_below  <= '0;
            target_above  <= '0;
            target        <= '0;
            band_override_enable <= 1'b0;
            band_override        <= '0;
            gain_override_enable <= 1'b0;
            gain_override        <= '0;
            waiting       <= 1'b0;
            span_mid      <= '0;
            accumulator   <= '0;
            code          <= '0;
            count_request <= 1'b0;
            lock_run      <= 1'b0;
            nsel          <= 2'b01;
            band          <= 4'd8;
            gain          <= 4'd8;
            cal           <= 1'b1;
            calsel        <= VPIVOT;
            settle        <= 1'b0;
            reason        <= '0;
            lock_above    <= 1'b0;
            search_count  <= '0;
            low_count     <= '0;
            high_count    <= '0;
        end else if (!enable) begin
            state         <= IDLE;
            count_request <= 1'b0;
            lock_run      <= 1'b0;
            cal           <= 1'b1;
            calsel        <= VPIVOT;
            settle        <= 1'b0;
            waiting       <= 1'b0;
        end else if (start || relock) begin
            // Latch N, its targets and the overrides, then wait for the bias and ring
            state         <= START;
            timer         <= '0;
            nsel          <= nsel_in;
            target_below  <= target_below_in;
            target_above  <= target_above_in;
            band_override_enable <= band_override_enable_in;
            band_override        <= band_override_in;
            gain_override_enable <= gain_override_enable_in;
            gain_override        <= gain_override_in;
            count_request <= 1'b0;
            lock_run      <= 1'b0;
            waiting       <= 1'b0;
            cal           <= 1'b1;
            calsel        <= VPIVOT;
            settle        <= 1'b1;
            band          <= 4'd8;
            gain          <= 4'd8;
            reason        <= '0;
        end else begin
            case (state)
                IDLE: ;

                START: begin
                    timer <= timer + 1'b1;
                    if (timer == timer_t'(START_CYCLES - 1)) begin
                        timer      <= '0;
                        settle     <= 1'b0;
                        measure    <= SEARCH;
                        step       <= 3'd4;
                        slow_valid <= 1'b0;
                        fast_valid <= 1'b0;
                        band       <= band_override_enable ? band_override : 4'd8;
                        probe      <= band_override_enable ? 3'd3 : 3'd0;
                        state      <= SETTLE;
                    end
                end

                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == timer_t'(SETTLE_CYCLES - 1)) begin
                        timer         <= '0;
                        count_request <= 1'b1;
                        state         <= COUNT;
                    end
                end

                // Hold the request for exactly the window
                COUNT: begin
                    timer <= timer + 1'b1;
                    if (timer == window_last) begin
                        timer         <= '0;
                        count_request <= 1'b0;
                        dead          <= !count_acknowledge;
                        state         <= DRAIN;
                    end
                end

                // Read the count once the div4 side has stopped
                DRAIN: begin
                    timer <= timer + 1'b1;
                    if (!count_acknowledge) begin
                        timer <= '0;
                        count <= count_value;
                        state <= dead ? FAILED : DECIDE;
                        if (dead)
                            reason <= NO_CLOCK;
                    end else if (timer == timer_t'(DRAIN_LIMIT - 1)) begin
                        reason <= NO_CLOCK;
                        state  <= FAILED;
                    end
                end

                DECIDE: begin
                    state <= SETTLE;
                    case (measure)
                        SEARCH: begin
                            search_count <= count;
                            if (slow) begin
                                slow_valid <= 1'b1;
                                slow_band  <= band;
                                slow_count <= count;
                            end else begin
                                fast_valid <= 1'b1;
                                fast_band  <= band;
                                fast_count <= count;
                            end
                            if (band_override_enable || probe >= 3'd3) begin
                                // Band 0 is never probed by the binary steps, so probe it once more
                                if (!band_override_enable && probe == 3'd3 && !slow && !slow_valid && band == 4'd1) begin
                                    band  <= 4'd0;
                                    probe <= 3'd4;
                                end else begin
                                    state <= PICK;
                                end
                            end else begin
                                band  <= slow ? band + 4'(step) : band - 4'(step);
                                step  <= step >> 1;
                                probe <= probe + 1'b1;
                            end
                        end

                        LOW_MID: begin
                            low_count <= count;
                            measure   <= HIGH_MID;
                            calsel    <= VHI;
                        end

                        HIGH_MID: begin
                            high_count <= count;
                            if (count <= low_count) begin
                                reason <= SATURATED;
                                state  <= FAILED;
                            end else begin
                                span_mid    <= count - low_count;
                                accumulator <= {5'b00000, count - low_count} * 18'd17;
                                code        <= 5'd8;
                                state       <= COMPUTE;
                            end
                        end

                        LOW_TRIM: begin
                            low_count <= count;
                            measure   <= HIGH_TRIM;
                            calsel    <= VHI;
                        end

                        default: begin
                            high_count <= count;
                            state      <= CHECK;
                        end
                    endcase
                end

                // Keep the band nearest the goal, and the target for its side of vpivot
                PICK: begin
                    band       <= band_override_enable ? band : pick_above ? slow_band : fast_band;
                    lock_above <= pick_above;
                    target     <= pick_near ? target_mean : pick_above ? target_above : target_below;
                    gain       <= gain_override_enable ? gain_override : 4'd8;
                    measure    <= gain_override_enable ? LOW_TRIM : LOW_MID;
                    calsel     <= VLO;
                    state      <= SETTLE;
                end

                // Find the code k - 8 with k = round(16 T / span at code 8), from the bank's law f ~ 8 + code
                COMPUTE: begin
                    if ({3'b000, target, 5'b00000} < accumulator || code == 5'd23) begin
                        gain    <= 4'(code - 5'd8);
                        measure <= LOW_TRIM;
                        calsel  <= VLO;
                        state   <= SETTLE;
                    end else begin
                        code        <= code + 1'b1;
                        accumulator <= accumulator + {4'b0, span_mid, 1'b0};
                    end
                end

                // Check the reach, then step the code by one if it is more than half a step off
                CHECK: begin
                    state <= CLOSE;
                    if (span[13] || span == 14'd0) begin
                        reason <= SATURATED;
                        state  <= FAILED;
                    end else if ({1'b0, trim_goal} + margin > {1'b0, high_count}) begin
                        reason <= TOO_SLOW;
                        state  <= FAILED;
                    end else if ({1'b0, trim_goal} < {1'b0, low_count} + margin) begin
                        reason <= TOO_FAST;
                        state  <= FAILED;
                    end else if (!gain_override_enable && off_by_half) begin
                        if (span < {4'b0000, target}) begin
                            if (gain == 4'd15) begin
                                reason <= SATURATED;
                                state  <= FAILED;
                            end else begin
                                gain <= gain + 1'b1;
                            end
                        end else begin
                            if (gain == 4'd0) begin
                                reason <= SATURATED;
                                state  <= FAILED;
                            end else begin
                                gain <= gain - 1'b1;
                            end
                        end
                    end
                end

                // Release vc and let the loop settle before the lock detector starts
                CLOSE: begin
                    cal    <= 1'b0;
                    calsel <= VPIVOT;
                    timer  <= timer + 1'b1;
                    if (timer == timer_t'(CLOSE_CYCLES - 1)) begin
                        timer    <= '0;
                        lock_run <= 1'b1;
                        waiting  <= 1'b1;
                        state    <= TRACK;
                    end
                end

                // Give up on a loop that has not locked within the time-out
                TRACK: begin
                    if (lock)
                        waiting <= 1'b0;
                    else if (waiting)
                        timer <= timer + 1'b1;
                    if (lock_timeout) begin
                        lock_run <= 1'b0;
                        waiting  <= 1'b0;
                        reason   <= NO_LOCK;
                        state    <= FAILED;
                    end
                end

                // Hold the loop open at vpivot until the next start
                FAILED: begin
                    count_request <= 1'b0;
                    cal           <= 1'b1;
                    calsel        <= VPIVOT;
                end

                default: state <= IDLE;
            endcase
        end
    end
endmodule
