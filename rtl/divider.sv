// Restoring divider, one quotient bit a clock, done pulses after WIDTH clocks
module divider #(
    parameter int WIDTH = 17
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [WIDTH-1:0] divisor,
    output logic [WIDTH-1:0] quotient,
    output logic             done
);

    localparam int COUNT_BITS = $clog2(WIDTH + 1);

    logic [WIDTH-1:0] remainder;
    logic [COUNT_BITS-1:0] remaining;
    logic [WIDTH:0] shifted;
    logic [WIDTH:0] difference;

    // The remainder stays below the divisor, so bit WIDTH of the difference is the borrow.
    assign shifted = {remainder, quotient[WIDTH-1]};
    assign difference = shifted - {1'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient <= '0;
            remaining <= '0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= '0;
                quotient <= dividend;
                remaining <= COUNT_BITS'(WIDTH);
            end else if (remaining != '0) begin
                if (difference[WIDTH]) begin
                    remainder <= shifted[WIDTH-1:0];
                    quotient <= {quotient[WIDTH-2:0], 1'b0};
                end else begin
                    remainder <= difference[WIDTH-1:0];
                    quotient <= {quotient[WIDTH-2:0], 1'b1};
                end
                remaining <= remaining - 1'b1;
                done <= (remaining == COUNT_BITS'(1));
            end
        end
    end

endmodule
