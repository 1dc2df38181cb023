// Control logic of the PLL in the refclk domain. The sequencer calibrates the
// ring's band, the preset tap and the pump code from fb edge counts, with the bias
// in its fast mode until the last count, then presets the loop filter and closes the
// loop. The lock detector judges fb counts and the PFD's near flag, and software
// reaches the codes, overrides and status through the APB registers.
module pll_ctrl #(
    parameter int PUMP_BASE = 8,
    parameter int START_CYCLES = 100
) (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        fbclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic [3:0]  band,
    output logic [4:0]  icp,
    output logic [1:0]  ndiv,
    output logic        preset_en,
    output logic [3:0]  preset_tap,
    output logic        div_hold,
    output logic        enable,
    output logic        bias_fast,
    // The port keeps the PFD's name, which Verilator flags as a C++ word.
    /* verilator lint_off SYMRSVDWORD */
    input  logic        near,
    /* verilator lint_on SYMRSVDWORD */
    output logic        lock,
    output logic        cal_fail,
    output logic        irq
);

    logic ref_rst_n;
    logic near_sync;
    logic [9:0] fb_count;
    logic restart;
    logic band_override_en, icp_override_en;
    logic [3:0] band_override;
    logic [4:0] icp_override;
    logic [15:0] gain_k;
    logic track, lost, fail_event;
    logic [3:0] step, lock_tap;
    logic [9:0] count_low, count_mid, count_high;

    reset_sync ref_reset (
        .clk(refclk),
        .rst_n(rst_n),
        .rst_n_sync(ref_rst_n)
    );

    sync_bit near_sync_flops (
        .clk(refclk),
        .rst_n(ref_rst_n),
        .in(near),
        .out(near_sync)
    );

    fb_counter #(.WIDTH(10)) counter (
        .fbclk(fbclk),
        .refclk(refclk),
        .rst_n(rst_n),
        .ref_rst_n(ref_rst_n),
        .count(fb_count)
    );

    apb_regs registers (
        .clk(refclk),
        .rst_n(ref_rst_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .lock(lock),
        .cal_fail(cal_fail),
        .step(step),
        .band(band),
        .lock_tap(lock_tap),
        .icp(icp),
        .count_low(count_low),
        .count_mid(count_mid),
        .count_high(count_high),
        .lost_event(lost),
        .fail_event(fail_event),
        .restart(restart),
        .ndiv(ndiv),
        .band_override_en(band_override_en),
        .band_override(band_override),
        .icp_override_en(icp_override_en),
        .icp_override(icp_override),
        .gain_k(gain_k),
        .irq(irq)
    );

    sequencer #(.PUMP_BASE(PUMP_BASE), .START_CYCLES(START_CYCLES)) control (
        .clk(refclk),
        .rst_n(ref_rst_n),
        .restart(restart),
        .band_override_en(band_override_en),
        .band_override(band_override),
        .icp_override_en(icp_override_en),
        .icp_override(icp_override),
        .gain_k(gain_k),
        .fb_count(fb_count),
        .lock(lock),
        .lost(lost),
        .enable(enable),
        .bias_fast(bias_fast),
        .band(band),
        .icp(icp),
        .preset_en(preset_en),
        .preset_tap(preset_tap),
        .div_hold(div_hold),
        .track(track),
        .cal_fail(cal_fail),
        .fail_event(fail_event),
        .step(step),
        .lock_tap(lock_tap),
        .count_low(count_low),
        .count_mid(count_mid),
        .count_high(count_high)
    );

    lock_detect detector (
        .clk(refclk),
        .rst_n(ref_rst_n),
        .run(track),
        .fb_count(fb_count),
        .near_flag(near_sync),
        .lock(lock),
        .lost(lost)
    );

endmodule
