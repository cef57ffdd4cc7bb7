// ------------------------------------------------------------------
// gridrail_cells.v : Verilog models at tt_025C_1v80_1v20
// ------------------------------------------------------------------
// Stand-in view of the check-specify tests, in the format of
// view_format.v, with the delays of gridrail__tt_025C_1v80_1v20.lib
// in this folder at the kit's reference points.
//
// Corner tt_025C_1v80_1v20 is process tt at 25 C with these rails.
//
//   VPWR      1.80 V
//   VGND      0.00 V
//   VPB       1.80 V
//   VNB       0.00 V
//   LOWLVPWR  1.20 V
//   VPWRIN    1.20 V
//   KAPWR     1.80 V
//
// Each path delay is the arc's delay at its reference point, the fourth
// entry of the kit's index_1 and index_2, as min:typ:max.
//
//   cell                                   arc      edge  slew (ns)  load (pF)  delay (ns)
//   sky130_fd_sc_hd__lpflow_clkbufkapwr_1  A-X      rise  0.122474   0.0080911  0.1358605
//   sky130_fd_sc_hd__lpflow_clkbufkapwr_1  A-X      fall  0.122474   0.0080911  0.1310492
//   sky130_fd_sc_hd__lpflow_isobufsrc_4    A-X      rise  0.122474   0.0112811  0.1513571
//   sky130_fd_sc_hd__lpflow_isobufsrc_4    A-X      fall  0.122474   0.0112811  0.1666125
//   sky130_fd_sc_hd__lpflow_isobufsrc_4    SLEEP-X  rise  0.122474   0.0112811  0.1298966
//   sky130_fd_sc_hd__lpflow_isobufsrc_4    SLEEP-X  fall  0.122474   0.0112811  0.0549581
//
// Cells left out at this corner, each a module that stops the simulation.
//
//   sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4  left out in this stand-in
//
// The kit's include guards of these cells are defined here, so that the
// kit's Verilog read after this file skips them.

`define SKY130_FD_SC_HD__LPFLOW_CLKBUFKAPWR_1_V
`define SKY130_FD_SC_HD__LPFLOW_ISOBUFSRC_4_V
`define SKY130_FD_SC_HD__LPFLOW_LSBUF_LH_ISOWELL_4_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_fd_sc_hd__lpflow_clkbufkapwr_1 (
    X    ,
    A
`ifdef USE_POWER_PINS
    ,
    KAPWR,
    VPWR ,
    VGND ,
    VPB  ,
    VNB
`endif
);

    output X    ;
    input  A    ;
`ifdef USE_POWER_PINS
    input  KAPWR;
    input  VPWR ;
    input  VGND ;
    input  VPB  ;
    input  VNB  ;
`endif

    assign X = (A);

specify
(A +=> X) = (0.1358605:0.1358605:0.1358605,0.1310492:0.1310492:0.1310492);
endspecify
endmodule
`endcelldefine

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
(A +=> X) = (0.1513571:0.1513571:0.1513571,0.1666125:0.1666125:0.1666125);
(SLEEP -=> X) = (0.1298966:0.1298966:0.1298966,0.0549581:0.0549581:0.0549581);
endspecify
endmodule
`endcelldefine

`celldefine
module sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 (
    X       ,
    A
`ifdef USE_POWER_PINS
    ,
    LOWLVPWR,
    VPWR    ,
    VGND    ,
    VPB     ,
    VNB
`endif
);

    output X       ;
    input  A       ;
`ifdef USE_POWER_PINS
    input  LOWLVPWR;
    input  VPWR    ;
    input  VGND    ;
    input  VPB     ;
    input  VNB     ;
`endif

    initial $fatal(1, "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 is left out at corner tt_025C_1v80_1v20: left out in this stand-in");

endmodule
`endcelldefine

`default_nettype wire
