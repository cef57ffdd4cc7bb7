// ------------------------------------------------------------------
// gridrail_lines.v : the two test lines on one timed path
// ------------------------------------------------------------------

// Each line delays its input by 100 ps, so line_in reaches line_out,
// inverted, 200 ps after it switches.

`default_nettype none

module gridrail_lines (
    input  wire line_in,
    output wire line_out
);

    wire middle;

    gridrail_delay_line     first  (.A(line_in), .X(middle));
    gridrail_inverting_line second (.A(middle),  .X(line_out));

endmodule

`default_nettype wire
