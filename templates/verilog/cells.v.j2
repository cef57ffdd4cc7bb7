{#- ------------------------------------------------------------------
    cells.v.j2 : Verilog models of one supply set
    ------------------------------------------------------------------ -#}
// ------------------------------------------------------------------
// gridrail_cells.v : Verilog models at {{ corner.name }}
// ------------------------------------------------------------------
// Generated from templates/verilog/cells.v.j2 and the results under
// results/{{ corner.name }} of the build folder, gridrail's own ngspice
// runs, by the command
//   {{ command }}
//
// Corner {{ corner.name }} is process {{ corner.process }} at {{ "%g" | format(corner.temperature) }} C with these rails.
//
{% for name, volts in rails %}//   {{ "%-8s" | format(name) }}  {{ "%.2f" | format(volts) }} V
{% endfor %}//
{% if extrapolation %}// {{ extrapolation }}
//
{% endif %}// Each path delay is the arc's delay at its reference point, the fourth
// entry of the kit's index_1 and index_2, as min:typ:max.
//
{% for row in points %}//   {{ row }}
{% endfor %}//
{% if left_out_cells %}// Cells left out at this corner, each a module that stops the simulation.
//
{% for row in left_out_cells %}//   {{ row }}
{% endfor %}{% else %}// No cell is left out at this corner.
{% endif %}//
{% if left_out_arcs %}// Arcs left out at this corner, absent from their specify blocks.
//
{% for row in left_out_arcs %}//   {{ row }}
{% endfor %}{% else %}// No arc is left out at this corner.
{% endif %}//
// The kit's include guards of these cells are defined here, so that the
// kit's Verilog read after this file skips them.

{% for module in modules %}`define {{ module.guard }}
{% endfor %}
`timescale 1ns / 1ps
`default_nettype none
{% for module in modules %}
`celldefine
module {{ module.name }} (
{% for port in module.signals %}    {{ port }}
{% endfor %}`ifdef USE_POWER_PINS
    ,
{% for port in module.powers %}    {{ port }}
{% endfor %}`endif
);

{% for direction, port in module.declarations %}    {{ direction }} {{ port }};
{% endfor %}`ifdef USE_POWER_PINS
{% for port in module.power_declarations %}    input  {{ port }};
{% endfor %}`endif

{% if module.stop %}    initial $fatal(1, "{{ module.stop }}");
{% else %}{% for output, expression in module.assigns %}    assign {{ output }} = {{ expression }};
{% endfor %}{% if module.paths %}
specify
{% for path in module.paths %}({{ path.related }} {{ path.polarity }}=> {{ path.output }}) = ({{ path.rise }},{{ path.fall }});
{% endfor %}endspecify
{% endif %}{% endif %}endmodule
`endcelldefine
{% endfor %}
`default_nettype wire
