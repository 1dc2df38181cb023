// APB registers of pll_ctrl: control, overrides, gain constant, status and interrupts.
// Writes take effect in the access phase with no wait states, and reads are decoded
// from paddr. Writing NDIV, or CONTROL with recal set, restarts the sequence, and
// IRQ_STATUS bits are set by events and cleared by writing one.
module apb_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic [3:0]  step,
    input  logic [3:0]  band,
    input  logic [3:0]  lock_tap,
    input  logic [4:0]  icp,
    input  logic [9:0]  count_low,
    input  logic [9:0]  count_mid,
    input  logic [9:0]  count_high,
    input  logic        lost_event,
    input  logic        fail_event,
    output logic        restart,
    output logic [1:0]  ndiv,
    output logic        band_override_en,
    output logic [3:0]  band_override,
    output logic        icp_override_en,
    output logic [4:0]  icp_override,
    output logic [15:0] gain_k,
    output logic        irq
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] NDIV = 4'h1;
    localparam logic [3:0] OVERRIDE = 4'h2;
    localparam logic [3:0] GAIN = 4'h3;
    localparam logic [3:0] STATUS = 4'h4;
    localparam logic [3:0] CODES = 4'h5;
    localparam logic [3:0] IRQ_STATUS = 4'h6;
    localparam logic [3:0] IRQ_MASK = 4'h7;
    localparam logic [3:0] COUNT_LOW = 4'h8;
    localparam logic [3:0] COUNT_HIGH = 4'h9;
    localparam logic [3:0] COUNT_MID = 4'hA;

    logic write;
    logic [1:0] irq_status;
    logic [1:0] irq_mask;

    assign pready = 1'b1;
    assign write = psel && penable && pwrite;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart <= 1'b0;
            ndiv <= 2'd2;
            band_override_en <= 1'b0;
            band_override <= 4'd8;
            icp_override_en <= 1'b0;
            icp_override <= 5'd16;
            gain_k <= 16'd1200;
            irq_status <= '0;
            irq_mask <= '0;
            irq <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (write) begin
                case (paddr)
                    CONTROL: begin
                        restart <= pwdata[0];
                        band_override_en <= pwdata[1];
                        icp_override_en <= pwdata[2];
                    end
                    NDIV: begin
                        ndiv <= pwdata[1:0];
                        restart <= 1'b1;
                    end
                    OVERRIDE: begin
                        band_override <= pwdata[3:0];
                        icp_override <= pwdata[12:8];
                    end
                    GAIN: begin
                        gain_k <= pwdata;
                    end
                    IRQ_MASK: begin
                        irq_mask <= pwdata[1:0];
                    end
                    default: begin
                    end
                endcase
            end

            // An event in the same cycle as a clearing write wins.
            irq_status <= (irq_status & ~((write && paddr == IRQ_STATUS) ? pwdata[1:0] : 2'b00))
                        | {fail_event, lost_event};
            irq <= |(irq_status & ~irq_mask);
        end
    end

    // reads
    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (paddr)
                CONTROL:    prdata = {13'd0, icp_override_en, band_override_en, 1'b0};
                NDIV:       prdata = {14'd0, ndiv};
                OVERRIDE:   prdata = {3'd0, icp_override, 4'd0, band_override};
                GAIN:       prdata = gain_k;
                STATUS:     prdata = {8'd0, step, 2'd0, cal_fail, lock};
                CODES:      prdata = {3'd0, icp, lock_tap, band};
                IRQ_STATUS: prdata = {14'd0, irq_status};
                IRQ_MASK:   prdata = {14'd0, irq_mask};
                COUNT_LOW:  prdata = {6'd0, count_low};
                COUNT_HIGH: prdata = {6'd0, count_high};
                COUNT_MID:  prdata = {6'd0, count_mid};
                default:    prdata = '0;
            endcase
        end
    end

endmodule
