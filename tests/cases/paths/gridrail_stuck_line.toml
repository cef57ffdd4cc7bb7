# ------------------------------------------------------------------
# gridrail_stuck_line : test cell, 5 fF input and X held low
# ------------------------------------------------------------------

name          = "gridrail_stuck_line"
ports         = ["A", "VGND", "VPWR", "X"]
verilog_ports = ["X", "A", "VPWR", "VGND"]
footprint     = "gridrail_stuck_line"

[rails]
VPWR = [1.20, 2.10]

[law]
floor = 1.20

[[pg_pin]]
name    = "VGND"
pg_type = "primary_ground"
voltage = "VGND"

[[pg_pin]]
name          = "VPWR"
pg_type   = "primary_power"
voltage   = "VPWR"
main_rail = true

[[pin]]
name               = "A"
direction          = "input"
related_power_pin  = "VPWR"
related_ground_pin = "VGND"

[[pin]]
name                = "X"
direction           = "output"
function            = "(A)"
power_down_function = "(!VPWR+VGND)"
related_power_pin   = "VPWR"
related_ground_pin  = "VGND"

[[arc]]
from  = "A"
to    = "X"
sense = "positive_unate"
