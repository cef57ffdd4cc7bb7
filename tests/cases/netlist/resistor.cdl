* ------------------------------------------------------------------
* resistor.cdl : a CDL subcircuit holding a non-MOS element
* ------------------------------------------------------------------

.SUBCKT resistor_cell A X VGND VNB
MI1 X A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
RR1 A X 1000
.ENDS resistor_cell
