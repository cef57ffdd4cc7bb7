{#- ------------------------------------------------------------------
    circuit.sp.j2 : shared body of every cell deck
    ------------------------------------------------------------------ -#}
* device models of kit section {{ corner.process }}
{% for line in models -%}
{{ line }}
{% endfor -%}
.include "{{ netlist }}"
.temp {{ corner.temperature }}

* rails, one source per pg_pin
{% for rail in rails -%}
V{{ rail.name }} {{ rail.name }} 0 {{ rail.source }}
{% endfor %}
* input edges, normalized driver waveform of the library
.param {% for knot in points[0].knots %}t{{ loop.index0 }}={{ "%.6e" | format(knot) }} {% endfor %}load={{ "%.7f" | format(points[0].load) }}
{% for pin in inputs -%}
.param {{ pin.name }}_v0={{ "%.4f" | format(pin.v0) }} {{ pin.name }}_v1={{ "%.4f" | format(pin.v1) }}
V{{ pin.name }} {{ pin.name }} 0 pwl(0 {{ '{' }}{{ pin.name }}_v0{{ '}' }}
{%- for knot in knots %} {{ '{' }}{{ start }}+t{{ loop.index0 }}{{ '}' }} {{ '{' }}{{ pin.name }}_v0+({{ pin.name }}_v1-{{ pin.name }}_v0)*{{ knot }}{{ '}' }}{% endfor %})
{% endfor %}
* load and cell
CLOAD {{ output }} 0 {{ '{' }}load*1p{{ '}' }}
XDUT {{ ports | join(" ") }} {{ cell }}
