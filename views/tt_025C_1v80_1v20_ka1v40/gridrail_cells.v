// ------------------------------------------------------------------
// gridrail_cells.v : Verilog models at tt_025C_1v80_1v20_ka1v40
// ------------------------------------------------------------------
// Generated from templates/verilog/cells.v.j2 and the results under
// results/tt_025C_1v80_1v20_ka1v40 of the build folder, gridrail's own ngspice
// runs, by the command
//   gridrail --build build views --corner tt_025C_1v80 --corner tt_025C_1v80_1v20 --corner tt_025C_1v80_1v20_ka1v40
//
// Corner tt_025C_1v80_1v20_ka1v40 is process tt at 25 C with these rails.
//
//   VPWR      1.80 V
//   VGND      0.00 V
//   VPB       1.80 V
//   VNB       0.00 V
//   LOWLVPWR  1.20 V
//   VPWRIN    1.20 V
//   KAPWR     1.40 V
//
// Each path delay is the arc's delay at its reference point, the fourth
// entry of the kit's index_1 and index_2, as min:typ:max.
//
//   cell                                               arc        edge  slew (ns)  load (pF)  delay (ns)
//   sky130_fd_sc_hd__lpflow_clkbufkapwr_1              A-X        rise  0.122474   0.0080911  0.239618
//   sky130_fd_sc_hd__lpflow_clkbufkapwr_1              A-X        fall  0.122474   0.0080911  0.1944029
//   sky130_fd_sc_hd__lpflow_inputiso1n_1               A-X        rise  0.122474   0.0092028  0.1453946
//   sky130_fd_sc_hd__lpflow_inputiso1n_1               A-X        fall  0.122474   0.0092028  0.2460062
//   sky130_fd_sc_hd__lpflow_inputiso1n_1               SLEEP_B-X  rise  0.122474   0.0092028  0.2037201
//   sky130_fd_sc_hd__lpflow_inputiso1n_1               SLEEP_B-X  fall  0.122474   0.0092028  0.2272298
//   sky130_fd_sc_hd__lpflow_isobufsrc_4                A-X        rise  0.122474   0.0112811  0.1513571
//   sky130_fd_sc_hd__lpflow_isobufsrc_4                A-X        fall  0.122474   0.0112811  0.1666125
//   sky130_fd_sc_hd__lpflow_isobufsrc_4                SLEEP-X    rise  0.122474   0.0112811  0.1298966
//   sky130_fd_sc_hd__lpflow_isobufsrc_4                SLEEP-X    fall  0.122474   0.0112811  0.0549581
//   sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1  A-X        rise  0.122474   0.0080057  0.2650972
//   sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1  A-X        fall  0.122474   0.0080057  0.3931024
//   sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4         A-X        rise  0.122474   0.016573   0.2553763
//   sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4         A-X        fall  0.122474   0.016573   0.4586824
//
// No cell is left out at this corner.
//
// No arc is left out at this corner.
//
// The kit's include guards of these cells are defined here, so that the
// kit's Verilog read after this file skips them.

`define SKY130_FD_SC_HD__LPFLOW_CLKBUFKAPWR_1_V
`define SKY130_FD_SC_HD__LPFLOW_INPUTISO1N_1_V
`define SKY130_FD_SC_HD__LPFLOW_ISOBUFSRC_4_V
`define SKY130_FD_SC_HD__LPFLOW_LSBUF_LH_HL_ISOWELL_TAP_1_V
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

    assign X = A;

specify
(A +=> X) = (0.239618:0.239618:0.239618,0.1944029:0.1944029:0.1944029);
endspecify
endmodule
`endcelldefine

`celldefine
module sky130_fd_sc_hd__lpflow_inputiso1n_1 (
    X      ,
    A      ,
    SLEEP_B
`ifdef USE_POWER_PINS
    ,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
`endif
);

    output X      ;
    input  A      ;
    input  SLEEP_B;
`ifdef USE_POWER_PINS
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;
`endif

    assign X = (A | ~SLEEP_B);

specify
(A +=> X) = (0.1453946:0.1453946:0.1453946,0.2460062:0.2460062:0.2460062);
(SLEEP_B -=> X) = (0.2037201:0.2037201:0.2037201,0.2272298:0.2272298:0.2272298);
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
module sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 (
    X     ,
    A
`ifdef USE_POWER_PINS
    ,
    VPWRIN,
    VPWR  ,
    VGND  ,
    VPB
`endif
);

    output X     ;
    input  A     ;
`ifdef USE_POWER_PINS
    input  VPWRIN;
    input  VPWR  ;
    input  VGND  ;
    input  VPB   ;
`endif

    assign X = A;

specify
(A +=> X) = (0.2650972:0.2650972:0.2650972,0.3931024:0.3931024:0.3931024);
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

    assign X = A;

specify
(A +=> X) = (0.2553763:0.2553763:0.2553763,0.4586824:0.4586824:0.4586824);
endspecify
endmodule
`endcelldefine

`default_nettype wire
