* ------------------------------------------------------------------
* unterminated.spice : a subcircuit that lacks its .ends
* ------------------------------------------------------------------

.subckt open_cell A X VGND VPWR
X0 X A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
