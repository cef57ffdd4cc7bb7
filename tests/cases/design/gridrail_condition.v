// ------------------------------------------------------------------
// gridrail_condition.v : a shifted input through a conditioned gate
// ------------------------------------------------------------------

// The gate of tests/cases/sta/gridrail_condition.lib holds its A to X
// delay under the condition hold == 1'b1, which OpenSTA copies into the
// SDF as written.

`default_nettype none

module gridrail_condition (
    input  wire low_in,
    input  wire enable,
    output wire gated
);

    wire shifted;

    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 shifter (.A(low_in),  .X(shifted));
    gridrail_hold_gate                         gate    (.A(shifted), .hold(enable), .X(gated));

endmodule

`default_nettype wire
