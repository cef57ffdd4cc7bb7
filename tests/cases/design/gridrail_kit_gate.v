// ------------------------------------------------------------------
// gridrail_kit_gate.v : a shifted input gated by one kit nand2
// ------------------------------------------------------------------

// The nand2 is no cell of gridrail's, so its instance needs a library of
// its own on the views command line.

`default_nettype none

module gridrail_kit_gate (
    input  wire low_in,
    input  wire enable,
    input  wire sleep,
    output wire kept
);

    wire shifted;
    wire gated;

    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 shifter  (.A(low_in),  .X(shifted));
    sky130_fd_sc_hd__nand2_1                   gate     (.A(shifted), .B(enable), .Y(gated));
    sky130_fd_sc_hd__lpflow_isobufsrc_4        isolator (.A(gated),   .SLEEP(sleep), .X(kept));

endmodule

`default_nettype wire
