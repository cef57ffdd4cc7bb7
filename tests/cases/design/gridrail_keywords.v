// ------------------------------------------------------------------
// gridrail_keywords.v : instances named after SDF keywords
// ------------------------------------------------------------------

// The path design with hold, setup and width as instance names. OpenSTA
// writes them bare, and Icarus's SDF reader takes each for its keyword, so
// gridrail views gives them the SDF escape. holder merely holds one.

`default_nettype none

module gridrail_keywords (
    input  wire low_in,
    input  wire low_tap,
    input  wire sleep,
    input  wire sleep_b,
    output wire kept,
    output wire tapped
);

    wire shifted;
    wire isolated;
    wire clamped;

    // ------------------------------------------------------------------
    // Main path, VIN to VPWR to KAPWR
    // ------------------------------------------------------------------

    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 hold   (.A(low_in),   .X(shifted));
    sky130_fd_sc_hd__lpflow_isobufsrc_4        setup  (.A(shifted),  .SLEEP(sleep),     .X(isolated));
    sky130_fd_sc_hd__lpflow_inputiso1n_1       width  (.A(isolated), .SLEEP_B(sleep_b), .X(clamped));
    sky130_fd_sc_hd__lpflow_clkbufkapwr_1      keeper (.A(clamped),  .X(kept));

    // ------------------------------------------------------------------
    // Tap shifter path
    // ------------------------------------------------------------------

    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 holder (.A(low_tap), .X(tapped));

endmodule

`default_nettype wire
