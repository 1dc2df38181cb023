// Calibration and lock sequencer. After reset, a restart or a loss of lock it
// enables the ring, finds the band by a successive-approximation search on fb
// counts at the mid tap, keeps the nearer of the two bands around the target and
// counts that band at taps 7, 0 and 15 with bias_fast still high. It fails unless
// the tap 0 and tap 15 counts bracket the target, and otherwise presets the filter,
// with the divider held, to the tap where a quadratic through the three counts
// meets the target and sets the pump code from the count difference. It then
// releases the divider on one reference edge and waits for the lock detector until
// lock or time-out.
module sequencer #(
    parameter int PUMP_BASE = 8,
    parameter int START_CYCLES = 100
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        band_override_en,
    input  logic [3:0]  band_override,
    input  logic        icp_override_en,
    input  logic [4:0]  icp_override,
    input  logic [15:0] gain_k,
    input  logic [9:0]  fb_count,
    input  logic        lock,
    input  logic        lost,
    output logic        enable,
    output logic        bias_fast,
    output logic [3:0]  band,
    output logic [4:0]  icp,
    output logic        preset_en,
    output logic [3:0]  preset_tap,
    output logic        div_hold,
    output logic        track,
    output logic        cal_fail,
    output logic        fail_event,
    output logic [3:0]  step,
    output logic [3:0]  lock_tap,
    output logic [9:0]  count_low,
    output logic [9:0]  count_mid,
    output logic [9:0]  count_high
);

    typedef enum logic [3:0] {
        START      = 4'd0,
        SEARCH     = 4'd1,
        NEAREST    = 4'd2,
        CHOOSE     = 4'd3,
        GAIN_MID   = 4'd4,
        GAIN_LOW   = 4'd5,
        GAIN_HIGH  = 4'd6,
        PREDICT    = 4'd7,
        DIVIDE_ICP = 4'd8,
        PRESET     = 4'd9,
        TRACK      = 4'd10,
        FAIL       = 4'd11
    } state_t;

    localparam logic [9:0] SETTLE_CYCLES = 10'd16;
    localparam logic [9:0] TRACK_TIMEOUT = 10'd800;
    localparam logic [9:0] MID_TARGET = 10'd128;
    localparam logic [9:0] GAIN_TARGET = 10'd256;
    localparam logic [3:0] MID_TAP = 4'd7;
    localparam int SCALED_TARGET = 840 * GAIN_TARGET;

    state_t state, state_next;
    logic [9:0] timer;
    logic counting;
    logic [9:0] snapshot;
    logic measuring;
    logic [9:0] window;
    logic [9:0] target;
    logic [9:0] window_count;
    logic measure_done;
    logic too_fast;

    logic [1:0] search_step;
    logic [3:0] band_accepted;
    logic [3:0] band_trial;
    logic measure_lower;
    logic upper_valid;
    logic [9:0] count_lower, count_upper;
    logic [9:0] distance_lower, distance_upper;
    logic choose_upper;
    logic [3:0] band_chosen;
    logic bracketed;

    logic signed [23:0] low_value, mid_value, high_value;
    logic signed [23:0] excess_start, slope_start, curvature;
    logic signed [23:0] excess, slope;
    logic [23:0] miss, best_miss;
    logic [3:0] scan_tap, best_tap;
    logic nearer, scan_done;

    logic [10:0] difference;
    logic [16:0] dividend;
    logic [16:0] quotient;
    logic divide_start, divide_done;
    logic [4:0] icp_chosen;
    logic [4:0] icp_calibrated;
    logic [3:0] tap_next;

    // count window and target
    assign window = (state == SEARCH) ? (search_step[1] ? 10'd64 : 10'd32)
                  : (state == GAIN_MID || state == GAIN_LOW || state == GAIN_HIGH) ? 10'd128
                  : 10'd64;

    assign measuring = (state == SEARCH) || (state == NEAREST)
                    || (state == GAIN_MID) || (state == GAIN_LOW) || (state == GAIN_HIGH);
    assign target = {window[8:0], 1'b0};
    assign window_count = fb_count - snapshot;
    assign too_fast = window_count > target;
    assign measure_done = measuring && counting && (timer == window - 10'd1);

    // nearer of the two bands, ties to the upper one, whose lock point lies below mid-rail
    assign distance_lower = (count_lower > MID_TARGET) ? count_lower - MID_TARGET : MID_TARGET - count_lower;
    assign distance_upper = (count_upper > MID_TARGET) ? count_upper - MID_TARGET : MID_TARGET - count_upper;
    assign choose_upper = upper_valid && (distance_upper <= distance_lower);
    assign band_chosen = choose_upper ? band_accepted + 4'd1 : band_accepted;

    // The band must reach the target between tap 0 and tap 15, whatever the search found.
    assign bracketed = (count_low <= GAIN_TARGET) && (window_count >= GAIN_TARGET) && (window_count > count_low);

    // Preset tap: the quadratic through the three counts, times 840 so that the
    // Lagrange weights are whole, is stepped by differences over taps 0 to 15.
    assign low_value = 24'(count_low);
    assign mid_value = 24'(count_mid);
    assign high_value = 24'(count_high);
    assign excess_start = 24'sd840 * low_value - 24'(SCALED_TARGET);
    assign slope_start = 24'sd210 * mid_value - 24'sd168 * low_value - 24'sd42 * high_value;
    assign curvature = 24'sd16 * low_value - 24'sd30 * mid_value + 24'sd14 * high_value;
    assign miss = excess[23] ? 24'(-excess) : 24'(excess);
    assign nearer = miss < best_miss;
    assign scan_done = (state == PREDICT) && (timer == 10'd16);

    // pump code
    assign difference = {1'b0, count_high} - {1'b0, count_low};
    assign dividend = {1'b0, gain_k} + {7'b0, difference[10:1]};
    assign divide_start = (state == DIVIDE_ICP) && timer == 10'd0;

    // The loop gain goes as (PUMP_BASE + icp) times the count difference.
    assign icp_chosen = (quotient < 17'(PUMP_BASE)) ? 5'd0
                      : (quotient > 17'(PUMP_BASE + 31)) ? 5'd31
                      : 5'(quotient - 17'(PUMP_BASE));

    divider #(.WIDTH(17)) gain_divider (
        .clk(clk),
        .rst_n(rst_n),
        .start(divide_start),
        .dividend(dividend),
        .divisor({7'b0, difference[9:0]}),
        .quotient(quotient),
        .done(divide_done)
    );

    // next step
    always_comb begin
        state_next = state;
        case (state)
            START: begin
                if (timer == 10'(START_CYCLES - 1)) begin
                    if (band_override_en) begin
                        state_next = GAIN_MID;
                    end else begin
                        state_next = SEARCH;
                    end
                end
            end
            SEARCH: begin
                if (measure_done && search_step == 2'd3) begin
                    if (!too_fast && band_trial == 4'd15) begin
                        state_next = CHOOSE;
                    end else begin
                        state_next = NEAREST;
                    end
                end
            end
            NEAREST: begin
                if (measure_done) begin
                    state_next = CHOOSE;
                end
            end
            CHOOSE: begin
                state_next = GAIN_MID;
            end
            GAIN_MID: begin
                if (measure_done) begin
                    state_next = GAIN_LOW;
                end
            end
            GAIN_LOW: begin
                if (measure_done) begin
                    state_next = GAIN_HIGH;
                end
            end
            GAIN_HIGH: begin
                if (measure_done) begin
                    if (bracketed) begin
                        state_next = PREDICT;
                    end else begin
                        state_next = FAIL;
                    end
                end
            end
            PREDICT: begin
                if (scan_done) begin
                    state_next = DIVIDE_ICP;
                end
            end
            DIVIDE_ICP: begin
                if (divide_done) begin
                    state_next = PRESET;
                end
            end
            PRESET: begin
                if (timer == SETTLE_CYCLES - 10'd1) begin
                    state_next = TRACK;
                end
            end
            TRACK: begin
                if (lost) begin
                    state_next = START;
                end else if (!lock && timer == TRACK_TIMEOUT - 10'd1) begin
                    state_next = FAIL;
                end
            end
            FAIL: begin
            end
            default: begin
                state_next = FAIL;
            end
        endcase
        if (restart) begin
            state_next = START;
        end
    end

    // sequence state, counts and codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            timer <= '0;
            counting <= 1'b0;
            snapshot <= '0;
            search_step <= '0;
            band_accepted <= '0;
            band_trial <= 4'd8;
            measure_lower <= 1'b0;
            upper_valid <= 1'b0;
            count_lower <= '0;
            count_upper <= '0;
            count_low <= '0;
            count_mid <= '0;
            count_high <= '0;
            excess <= '0;
            slope <= '0;
            best_miss <= '0;
            scan_tap <= '0;
            best_tap <= '0;
            lock_tap <= MID_TAP;
            icp_calibrated <= 5'd16;
        end else begin
            state <= state_next;

            // Every count first waits SETTLE_CYCLES, then takes its snapshot. A restart
            // clears the timer too, since in START it leaves the state as it is.
            if (state_next != state || measure_done || restart) begin
                timer <= '0;
                counting <= 1'b0;
            end else if (measuring && !counting && timer == SETTLE_CYCLES - 10'd1) begin
                timer <= '0;
                counting <= 1'b1;
                snapshot <= fb_count;
            end else begin
                timer <= timer + 10'd1;
            end

            case (state)
                START: begin
                    search_step <= '0;
                    band_accepted <= '0;
                    band_trial <= 4'd8;
                    upper_valid <= 1'b0;
                end

                SEARCH: begin
                    if (measure_done) begin
                        if (search_step != 2'd3) begin
                            band_accepted <= too_fast ? band_accepted : band_trial;
                            band_trial <= (too_fast ? band_accepted : band_trial) | (4'd4 >> search_step);
                            search_step <= search_step + 2'd1;
                        end else if (too_fast) begin
                            count_upper <= window_count;
                            upper_valid <= 1'b1;
                            measure_lower <= 1'b1;
                            band_trial <= band_accepted;
                        end else begin
                            count_lower <= window_count;
                            measure_lower <= 1'b0;
                            band_accepted <= band_trial;
                            if (band_trial != 4'd15) begin
                                upper_valid <= 1'b1;
                                band_trial <= band_trial + 4'd1;
                            end
                        end
                    end
                end

                NEAREST: begin
                    if (measure_done) begin
                        if (measure_lower) begin
                            count_lower <= window_count;
                        end else begin
                            count_upper <= window_count;
                        end
                    end
                end

                CHOOSE: begin
                    band_trial <= band_chosen;
                end

                GAIN_MID: begin
                    if (measure_done) begin
                        count_mid <= window_count;
                    end
                end

                GAIN_LOW: begin
                    if (measure_done) begin
                        count_low <= window_count;
                    end
                end

                GAIN_HIGH: begin
                    if (measure_done) begin
                        count_high <= window_count;
                    end
                end

                PREDICT: begin
                    if (timer == 10'd0) begin
                        excess <= excess_start;
                        slope <= slope_start;
                        best_miss <= '1;
                        scan_tap <= '0;
                    end else begin
                        if (nearer) begin
                            best_miss <= miss;
                            best_tap <= scan_tap;
                        end
                        excess <= excess + slope;
                        slope <= slope + curvature;
                        scan_tap <= scan_tap + 4'd1;
                    end
                    if (scan_done) begin
                        lock_tap <= nearer ? scan_tap : best_tap;
                    end
                end

                DIVIDE_ICP: begin
                    if (divide_done) begin
                        icp_calibrated <= icp_chosen;
                    end
                end

                default: begin
                end
            endcase
        end
    end

    // registered controls
    always_comb begin
        case (state)
            GAIN_LOW:                       tap_next = 4'd0;
            GAIN_HIGH, PREDICT, DIVIDE_ICP: tap_next = 4'd15;
            PRESET, TRACK:                  tap_next = lock_tap;
            default:                        tap_next = MID_TAP;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            bias_fast <= 1'b1;
            band <= 4'd8;
            icp <= 5'd16;
            preset_en <= 1'b1;
            preset_tap <= MID_TAP;
            div_hold <= 1'b1;
            track <= 1'b0;
            cal_fail <= 1'b0;
            fail_event <= 1'b0;
            step <= START;
        end else begin
            enable <= 1'b1;
            bias_fast <= (state != PREDICT) && (state != DIVIDE_ICP) && (state != PRESET)
                      && (state != TRACK) && (state != FAIL);
            band <= band_override_en ? band_override : band_trial;
            icp <= icp_override_en ? icp_override : icp_calibrated;
            preset_en <= (state != TRACK);
            preset_tap <= tap_next;
            div_hold <= (state == PRESET);
            track <= (state == TRACK);
            cal_fail <= (state == FAIL);
            fail_event <= (state == FAIL) && !cal_fail;
            step <= state;
        end
    end

endmodule
