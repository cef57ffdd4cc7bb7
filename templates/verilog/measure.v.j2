{#- ------------------------------------------------------------------
    measure.v.j2 : one timed output change of a testbench
    ------------------------------------------------------------------ -#}
{#- The change of `watched` after `started`, printed after `tag` as its new
    level and the delay, or a never-changed line after `timeout` ns. #}
{% macro timed_change(block, watched, tag, started, timeout) -%}
begin : {{ block }}
            fork
                begin
                    @({{ watched }});
                    if ({{ watched }} === 1'b1)
                        $display("{{ tag }} rise %.3f", $realtime - {{ started }});
                    else if ({{ watched }} === 1'b0)
                        $display("{{ tag }} fall %.3f", $realtime - {{ started }});
                    else
                        $display("{{ tag }} %b %.3f", {{ watched }}, $realtime - {{ started }});
                    disable {{ block }};
                end
                begin
                    #{{ timeout }};
                    $display("{{ tag }} never changed within {{ timeout }} ns");
                    disable {{ block }};
                end
            join
        end
{%- endmacro %}
