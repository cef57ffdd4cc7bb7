{#- ------------------------------------------------------------------
    header.txt.j2 : companion header of an SDF
    ------------------------------------------------------------------ -#}
# ------------------------------------------------------------------
# {{ stem }}.header : supply set and libraries of its SDF
# ------------------------------------------------------------------
# Generated from templates/sta/header.txt.j2 by the command
#   {{ command }}
# OpenSTA's write_sdf wrote the SDF of the same name from the libraries
# below, with -include_typ -digits 6. gridrail drops the SDF's DATE line,
# the time of the run, so that a rebuild is the same file.

# ------------------------------------------------------------------
# Design and constraints
# ------------------------------------------------------------------

{% for name, value in settings %}{{ name.ljust(width) }}  {{ value }}
{% endfor %}{% if extrapolation %}
# {{ extrapolation }}
{% endif %}
# ------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------

# SDF's VOLTAGE field holds one voltage, VPWR. These are the supply set.

{% for name, volts in rails %}{{ name.ljust(8) }}  {{ "%.2f" | format(volts) }} V
{% endfor %}
# ------------------------------------------------------------------
# Libraries and the instances they time
# ------------------------------------------------------------------

# gridrail's library times its own cells at this supply set. gridrail does
# not judge whether the voltage of a library named with --liberty matches
# the rails of the instances it times.

{% for library, instances in libraries %}library    {{ library }}
instances  {{ instances | join(" ") }}

{% endfor -%}
{% if left_out %}# Cells left out at this corner, which no instance may use.

{% for row in left_out %}{{ row }}
{% endfor %}{% else %}# No cell is left out at this corner.
{% endif %}{% if escaped %}
# ------------------------------------------------------------------
# Escaped names
# ------------------------------------------------------------------

# Icarus or OpenSTA reads each name below, written bare, as a keyword or a
# number. The SDF gives it with the SDF escape, \hold for hold, which both
# read as the name.

{% for row in escaped %}{{ row }}
{% endfor %}{% endif %}