{#- ------------------------------------------------------------------
    sdf.tcl.j2 : SDF of a design at one supply set
    ------------------------------------------------------------------ -#}
# ------------------------------------------------------------------
# sdf.tcl : SDF of {{ top }} at {{ corner }}
# ------------------------------------------------------------------
# Rendered by gridrail views from templates/sta/sdf.tcl.j2.

{% include "setup.tcl.j2" %}
# ------------------------------------------------------------------
# SDF
# ------------------------------------------------------------------

gridrail_instances

# Icarus reads the typical field and ignores an SDF whose typical field
# is empty; six digits keep a path within the round trip's 0.1%.
write_sdf -include_typ -digits 6 {{ sdf }}
gridrail_record done
