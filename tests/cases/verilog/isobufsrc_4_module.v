`celldefine
module sky130_fd_sc_hd__lpflow_isobufsrc_4 (
    X    ,
    SLEEP,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR ,
    VGND ,
    VPB  ,
    VNB
`endif
);

    output X    ;
    input  SLEEP;
    input  A    ;
`ifdef USE_POWER_PINS
    input  VPWR ;
    input  VGND ;
    input  VPB  ;
    input  VNB  ;
`endif

    assign X = (A & ~SLEEP);

specify
(A +=> X) = (2.3352855:2.3352855:2.3352855,2.4352855:2.4352855:2.4352855);
(SLEEP -=> X) = (2.6352855:2.6352855:2.6352855,2.7352855:2.7352855:2.7352855);
endspecify
endmodule
`endcelldefine
