{# ------------------------------------------------------------------
   testbench.v.j2 : check-specify testbench of one corner
   ------------------------------------------------------------------ -#}
{% from "measure.v.j2" import timed_change -%}
// ------------------------------------------------------------------
// testbench.v : check-specify of {{ corner }} in Icarus
// ------------------------------------------------------------------
// Rendered by gridrail check-specify from templates/verilog/testbench.v.j2
// for the models in {{ view }}.
`timescale 1ns / 1ps
`default_nettype none

module {{ top }};

    // Each step settles for {{ timeout }} ns and waits as long at most for the
    // output, {{ per_delay }} times the longest delay of the view and the Liberty.
    real start;

    // ------------------------------------------------------------------
    // Instances
    // ------------------------------------------------------------------
{% for instance in instances %}
    // {{ instance.cell }}
{% for net in instance.inputs %}    reg  {{ net }};
{% endfor %}{% for net in instance.outputs %}    wire {{ net }};
{% endfor %}
    {{ instance.cell }} {{ instance.name }} (
{% for port, net in instance.ports %}        .{{ port.ljust(instance.width) }} ({{ net }}){% if not loop.last %},{% endif %}
{% endfor %}    );
{% endfor %}
    // ------------------------------------------------------------------
    // Arcs
    // ------------------------------------------------------------------

    initial begin
        // inputs low
{% for instance in instances %}{% for net in instance.inputs %}        {{ net.ljust(width) }} = 1'b0;
{% endfor %}{% endfor %}{% for step in steps %}
        // {{ step.cell }} {{ step.arc }}, input {{ step.edge }}
{% for net, level in step.levels %}        {{ net.ljust(width) }} = 1'b{{ level }};
{% endfor %}        #{{ timeout }};
        start = $realtime;
        {{ step.related }} = 1'b{{ step.after }};
        {{ timed_change(step.block, step.output, "gridrail-specify " ~ step.cell ~ " " ~ step.arc ~ " " ~ step.edge, "start", timeout) }}
{% endfor %}
        $finish;
    end

endmodule

`default_nettype wire
