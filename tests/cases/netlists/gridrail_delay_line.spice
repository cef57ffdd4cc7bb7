* gridrail_delay_line: 5 fF on the input, an ideal buffer, and a
* lossless line of 100 ps ended in its own impedance, so X is A
* delayed by exactly 100 ps.
.subckt gridrail_delay_line A VGND VPWR X
CIN A VGND 5f
EBUF M VGND A VGND 1
TLINE M VGND X VGND Z0=50 TD=100p
RTERM X VGND 50
.ends
