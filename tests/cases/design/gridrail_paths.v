// ------------------------------------------------------------------
// gridrail_paths.v : the five cells alone on two timed paths
// ------------------------------------------------------------------

// Every output drives an input on the same rail where KAPWR equals VPWR.
// low_in and low_tap come from the VIN domain, sleep and sleep_b from VPWR.
// No kit gate stands on a path, so a check of these paths sees gridrail's
// tables alone.

`default_nettype none

module gridrail_paths (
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

    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 shifter  (.A(low_in),   .X(shifted));
    sky130_fd_sc_hd__lpflow_isobufsrc_4        isolator (.A(shifted),  .SLEEP(sleep),     .X(isolated));
    sky130_fd_sc_hd__lpflow_inputiso1n_1       clamp    (.A(isolated), .SLEEP_B(sleep_b), .X(clamped));
    sky130_fd_sc_hd__lpflow_clkbufkapwr_1      keeper   (.A(clamped),  .X(kept));

    // ------------------------------------------------------------------
    // Tap shifter path
    // ------------------------------------------------------------------

    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 tap (.A(low_tap), .X(tapped));

endmodule

`default_nettype wire
