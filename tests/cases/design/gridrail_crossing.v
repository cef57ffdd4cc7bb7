// ------------------------------------------------------------------
// gridrail_crossing.v : a sleeping block with its power-intent cells
// ------------------------------------------------------------------

`default_nettype none

module gridrail_crossing (
    input  wire [1:0] low_a,
    input  wire [1:0] low_b,
    input  wire       sleep,
    input  wire       sleep_b,
    input  wire       wake,
    output wire [2:0] sum,
    output wire       greater,
    output wire       wake_kept
);

    wire [1:0] a;
    wire [1:0] b;
    wire [2:0] sum_awake;
    wire       greater_awake;

    // ------------------------------------------------------------------
    // Input crossings into VPWR
    // ------------------------------------------------------------------

    // low_a comes from the LOWLVPWR domain
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 shift_a0 (.A(low_a[0]), .X(a[0]));
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 shift_a1 (.A(low_a[1]), .X(a[1]));

    // low_b comes from the VPWRIN domain
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 shift_b0 (.A(low_b[0]), .X(b[0]));
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 shift_b1 (.A(low_b[1]), .X(b[1]));

    // ------------------------------------------------------------------
    // Block that may sleep
    // ------------------------------------------------------------------

    assign sum_awake     = a + b;
    assign greater_awake = a > b;

    // ------------------------------------------------------------------
    // Output isolation
    // ------------------------------------------------------------------

    // sum clamps low while sleep is high
    sky130_fd_sc_hd__lpflow_isobufsrc_4 clamp_sum0 (.A(sum_awake[0]), .SLEEP(sleep), .X(sum[0]));
    sky130_fd_sc_hd__lpflow_isobufsrc_4 clamp_sum1 (.A(sum_awake[1]), .SLEEP(sleep), .X(sum[1]));
    sky130_fd_sc_hd__lpflow_isobufsrc_4 clamp_sum2 (.A(sum_awake[2]), .SLEEP(sleep), .X(sum[2]));

    // greater clamps high while sleep_b is low
    sky130_fd_sc_hd__lpflow_inputiso1n_1 clamp_greater (.A(greater_awake), .SLEEP_B(sleep_b),
                                                        .X(greater));

    // ------------------------------------------------------------------
    // Always-on wake path
    // ------------------------------------------------------------------

    sky130_fd_sc_hd__lpflow_clkbufkapwr_1 keep_wake (.A(wake), .X(wake_kept));

endmodule

`default_nettype wire
