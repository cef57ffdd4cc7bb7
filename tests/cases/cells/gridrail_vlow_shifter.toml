# ------------------------------------------------------------------
# gridrail_vlow_shifter : test shifter whose low rail pin is VLOW
# ------------------------------------------------------------------

# The pins of lsbuf_lh_isowell_4 with the pg_pin of voltage LOWLVPWR
# named VLOW, so that a pin's name and its voltage differ.
name          = "gridrail_vlow_shifter"
ports         = ["A", "VGND", "VLOW", "VNB", "VPB", "VPWR", "X"]
verilog_ports = ["X", "A", "VLOW", "VPWR", "VGND", "VPB", "VNB"]
footprint     = "gridrail_vlow_shifter"

[attributes]
is_level_shifter     = true
level_shifter_type   = "LH"
input_voltage_range  = [1.20, 2.10]
output_voltage_range = [1.20, 2.10]

[rails]
VPWR     = [1.20, 2.10]
LOWLVPWR = [1.20, 2.10]

[law]
floor = 1.20

[[pg_pin]]
name    = "VLOW"
pg_type = "primary_power"
voltage = "LOWLVPWR"

[[pg_pin]]
name             = "VGND"
pg_type          = "primary_ground"
voltage          = "VGND"
related_bias_pin = "VNB"

[[pg_pin]]
name    = "VNB"
pg_type = "pwell"
voltage = "VNB"

[[pg_pin]]
name    = "VPB"
pg_type = "nwell"
voltage = "VPB"

[[pg_pin]]
name             = "VPWR"
pg_type          = "primary_power"
voltage          = "VPWR"
related_bias_pin = "VPB"
main_rail        = true

[[pin]]
name               = "A"
direction          = "input"
related_power_pin  = "VLOW"
related_ground_pin = "VGND"
attributes         = { level_shifter_data_pin = true, input_signal_level = "LOWLVPWR" }

[[pin]]
name                = "X"
direction           = "output"
function            = "(A)"
power_down_function = "(!VLOW+!VPWR+VGND)"
related_power_pin   = "VPWR"
related_ground_pin  = "VGND"

[[arc]]
from  = "A"
to    = "X"
sense = "positive_unate"
