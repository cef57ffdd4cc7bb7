* ------------------------------------------------------------------
* continued.spice : subcircuits with continuation lines
* ------------------------------------------------------------------

.subckt rail_split A VGND VNB
+ VPB VPWR X
X0 lower_rail A X VNB
+ sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u l=150000u
X2 lower_rail  VGND
+ lower_rail VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt second A X VGND VPWR
X0 X A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
