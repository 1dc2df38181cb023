// Counts both edges of fbclk and presents the running total in the refclk domain.
// Each edge has its own Gray counter in the fbclk domain, so a refclk sample taken
// while one of them moves reads either the old or the new value. Two flops bring
// each Gray word across; it is then turned back to binary and the two are added.
// The total wraps, so a window count is the difference of two samples modulo 2^WIDTH.
module fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fbclk,
    input  logic             refclk,
    input  logic             rst_n,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] count
);

    logic fb_rst_n;
    logic [WIDTH-1:0] rise_binary, fall_binary;
    logic [WIDTH-1:0] rise_gray, fall_gray;
    logic [WIDTH-1:0] rise_next, fall_next;
    logic [WIDTH-1:0] rise_meta, rise_sync, fall_meta, fall_sync;
    logic [WIDTH-1:0] rise_total, fall_total;

    reset_sync fb_reset (
        .clk(fbclk),
        .rst_n(rst_n),
        .rst_n_sync(fb_rst_n)
    );

    // fbclk domain
    assign rise_next = rise_binary + 1'b1;
    assign fall_next = fall_binary + 1'b1;

    always_ff @(posedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            rise_binary <= '0;
            rise_gray <= '0;
        end else begin
            rise_binary <= rise_next;
            rise_gray <= rise_next ^ (rise_next >> 1);
        end
    end

    // The falling-edge counter leaves reset half an fbclk period after fb_rst_n rises.
    always_ff @(negedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fall_binary <= '0;
            fall_gray <= '0;
        end else begin
            fall_binary <= fall_next;
            fall_gray <= fall_next ^ (fall_next >> 1);
        end
    end

    // refclk domain
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            rise_meta <= '0;
            rise_sync <= '0;
            fall_meta <= '0;
            fall_sync <= '0;
            count <= '0;
        end else begin
            rise_meta <= rise_gray;
            rise_sync <= rise_meta;
            fall_meta <= fall_gray;
            fall_sync <= fall_meta;
            count <= rise_total + fall_total;
        end
    end

    // Gray to binary
    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : gray_to_binary
        assign rise_total[bit_index] = ^rise_sync[WIDTH-1:bit_index];
        assign fall_total[bit_index] = ^fall_sync[WIDTH-1:bit_index];
    end

endmodule
