{# ------------------------------------------------------------------
   map.ys.j2 : Yosys script of check-map, one corner
   ------------------------------------------------------------------ -#}
# check-map of {{ corner }}, rendered by gridrail check-map from templates/checkmap/map.ys.j2

# Yosys 0.69 caches the libraries merged for abc in the temp folder,
# outside build/, and a merge that fails adds a Yosys warning of its own.
# With the cache off abc reads the Liberty text on every run.
libcache -scl -disable

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------

read_liberty -lib {{ library }}
read_verilog {{ design }}
hierarchy -check -top {{ top }}

# ------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------

# synth runs no abc of its own, so every ABC RESULTS line is this mapping's.
synth -top {{ top }} -noabc
abc -liberty {{ kit }} -liberty {{ library }}{% for cell in dont_use %} -dont_use {{ cell }}{% endfor %}

# ------------------------------------------------------------------
# Area
# ------------------------------------------------------------------

stat -liberty {{ kit }} -liberty {{ library }}

# The table above rounds an area to a few digits, so each written cell is
# counted again alone, where the JSON gives its area to six decimals.
{% for cell in cells %}tee -q -o {{ areas }}/{{ cell }}.json stat -json -liberty {{ kit }} -liberty {{ library }} t:{{ cell }}
{% endfor %}