{# ------------------------------------------------------------------
   sdf_testbench.v.j2 : check-sdf testbench of one design
   ------------------------------------------------------------------ -#}
{% from "measure.v.j2" import timed_change -%}
// ------------------------------------------------------------------
// sdf_testbench.v : check-sdf of {{ top }} at {{ corner }} in Icarus
// ------------------------------------------------------------------
// Rendered by gridrail check-sdf from templates/verilog/sdf_testbench.v.j2
// for the design in {{ design }},
// the models in {{ view }}
// and the delays in {{ sdf }}.
`timescale 1ns / 1ps
`default_nettype none

module {{ bench }};

    // Each path settles for {{ timeout }} ns and waits as long at most for its
    // end, {{ per_delay }} times the longest arrival of OpenSTA.
    real {{ start }};

    // ------------------------------------------------------------------
    // Design
    // ------------------------------------------------------------------

{% for port in inputs %}    reg  {{ port }};
{% endfor %}{% for port in outputs %}    wire {{ port }};
{% endfor %}
    {{ top }} {{ instance }} (
{% for port in ports %}        .{{ port.ljust(width) }} ({{ port }}){% if not loop.last %},{% endif %}
{% endfor %}    );

    // ------------------------------------------------------------------
    // Paths
    // ------------------------------------------------------------------

    initial begin
        $sdf_annotate("{{ sdf_string }}", {{ instance }});
{% for path in paths %}
        // {{ path.label }}
{% for port, level in path.levels %}        {{ port.ljust(width) }} = 1'b{{ level }};
{% endfor %}        #{{ timeout }};
        {{ start }} = $realtime;
        {{ path.start }} = 1'b{{ path.after }};
        {{ timed_change(path.block, path.end, record ~ " " ~ path.key, start, timeout) }}
{% endfor %}
        $finish;
    end

endmodule

`default_nettype wire
