* gridrail_inverting_line: 5 fF on the input, an ideal inverter
* between VPWR and VGND, and a lossless line of 100 ps ended in its
* own impedance, so X is the complement of A delayed by 100 ps.
.subckt gridrail_inverting_line A VGND VPWR X
CIN A VGND 5f
EINV M VGND VPWR A 1
TLINE M VGND X VGND Z0=50 TD=100p
RTERM X VGND 50
.ends
