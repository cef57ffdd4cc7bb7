* ------------------------------------------------------------------
* twice.spice : one subcircuit defined two times
* ------------------------------------------------------------------

.subckt double_cell A X VGND VPWR
X0 X A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt double_cell A X VGND VPWR
X0 X A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
