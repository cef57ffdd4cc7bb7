{#- ------------------------------------------------------------------
    paths.tcl.j2 : every port-to-port path, then the same with SDF
    ------------------------------------------------------------------ -#}
# ------------------------------------------------------------------
# paths.tcl : paths of {{ top }} at {{ corner }}
# ------------------------------------------------------------------
# Rendered by gridrail {{ verb }} from templates/sta/paths.tcl.j2.

{% include "setup.tcl.j2" %}
# ------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------

gridrail_ports
gridrail_instances
gridrail_paths plain
{% if sdf %}
read_sdf {{ sdf }}
gridrail_paths annotated
{% endif %}
gridrail_record done
