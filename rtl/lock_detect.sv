// Lock detector for the closed loop. While run is high it counts fb edges over
// back-to-back windows of 64 reference cycles and tracks how long near has been
// steady. Lock asserts after two windows within one count of 128 with near held
// for 64 cycles, and drops with a lost pulse after two windows off by two or more
// or 16 cycles of near low.
module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [9:0] fb_count,
    input  logic       near_flag,
    output logic       lock,
    output logic       lost
);

    localparam logic [9:0] TARGET = 10'd128;
    localparam logic [6:0] NEAR_HOLD = 7'd64;
    localparam logic [4:0] NEAR_LOSS = 5'd16;

    logic started;
    logic [5:0] timer;
    logic [9:0] snapshot;
    logic [9:0] window_count;
    logic window_end, window_good;
    logic [1:0] good_windows, bad_windows;
    logic [6:0] near_high;
    logic [4:0] near_low;

    assign window_count = fb_count - snapshot;
    assign window_end = started && (timer == 6'd63);
    assign window_good = (window_count >= TARGET - 10'd1) && (window_count <= TARGET + 10'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
            timer <= '0;
            snapshot <= '0;
            good_windows <= '0;
            bad_windows <= '0;
            near_high <= '0;
            near_low <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else if (!run) begin
            started <= 1'b0;
            timer <= '0;
            good_windows <= '0;
            bad_windows <= '0;
            near_high <= '0;
            near_low <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else begin
            lost <= 1'b0;

            // windows
            timer <= timer + 1'b1;
            if (!started || window_end) begin
                snapshot <= fb_count;
            end
            if (!started) begin
                started <= 1'b1;
                timer <= '0;
            end
            if (window_end) begin
                if (window_good) begin
                    good_windows <= (good_windows == 2'd2) ? 2'd2 : good_windows + 1'b1;
                    bad_windows <= '0;
                end else begin
                    good_windows <= '0;
                    bad_windows <= (bad_windows == 2'd2) ? 2'd2 : bad_windows + 1'b1;
                end
            end

            // near runs
            if (near_flag) begin
                near_high <= (near_high == NEAR_HOLD) ? NEAR_HOLD : near_high + 1'b1;
                near_low <= '0;
            end else begin
                near_high <= '0;
                near_low <= (near_low == NEAR_LOSS) ? NEAR_LOSS : near_low + 1'b1;
            end

            // lock and loss
            if (!lock) begin
                lock <= (good_windows == 2'd2) && (near_high == NEAR_HOLD);
            end else if (bad_windows == 2'd2 || near_low == NEAR_LOSS) begin
                lock <= 1'b0;
                lost <= 1'b1;
            end
        end
    end

endmodule
