* gridrail_stuck_line: 5 fF on the input and X held at VGND through
* 50 ohms, so X never follows A although the description says it does.
.subckt gridrail_stuck_line A VGND VPWR X
CIN A VGND 5f
RHOLD X VGND 50
.ends
