// ------------------------------------------------------------------
// syntax_error.v : a buffer whose assignment lacks an operand
// ------------------------------------------------------------------

module gridrail_syntax_error (
    input  wire A,
    output wire X
);

    assign X = (A & );

endmodule
