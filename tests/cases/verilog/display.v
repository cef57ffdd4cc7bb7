// ------------------------------------------------------------------
// display.v : one line on standard output, then the end
// ------------------------------------------------------------------

module gridrail_display;

    initial begin
        $display("gridrail-display one line");
        $finish;
    end

endmodule
