// ------------------------------------------------------------------
// gridrail_clamped.v : the path design without isobufsrc_4
// ------------------------------------------------------------------

// isobufsrc_4's SLEEP to X fall table holds a negative delay at the last
// slew index, so a port on SLEEP at that slew gets one in the SDF. Without
// that cell every delay stays positive at both ends of the slew and load
// indexes, where gridrail views must still write the SDF.

`default_nettype none

module gridrail_clamped (
    input  wire low_in,
    input  wire low_tap,
    input  wire sleep_b,
    output wire kept,
    output wire tapped
);

    wire shifted;
    wire clamped;

    // ------------------------------------------------------------------
    // Main path, VIN to VPWR to KAPWR
    // ------------------------------------------------------------------

    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 shifter (.A(low_in),  .X(shifted));
    sky130_fd_sc_hd__lpflow_inputiso1n_1       clamp   (.A(shifted), .SLEEP_B(sleep_b), .X(clamped));
    sky130_fd_sc_hd__lpflow_clkbufkapwr_1      keeper  (.A(clamped), .X(kept));

    // ------------------------------------------------------------------
    // Tap shifter path
    // ------------------------------------------------------------------

    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 tap (.A(low_tap), .X(tapped));

endmodule

`default_nettype wire
