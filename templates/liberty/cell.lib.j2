{# ------------------------------------------------------------------
   cell.lib.j2 : one cell group of a corner library
   ------------------------------------------------------------------ #}
    cell ("{{ cell.name }}") {
        area : {{ cell.area | number }};
        cell_footprint : "{{ cell.footprint }}";
{% for line in cell.attributes %}        {{ line }};
{% endfor %}        driver_waveform_rise : "{{ waveform.name }}";
        driver_waveform_fall : "{{ waveform.name }}";
{% for pg_pin in cell.pg_pins %}        pg_pin ("{{ pg_pin.name }}") {
            pg_type : "{{ pg_pin.pg_type }}";
            voltage_name : "{{ pg_pin.voltage }}";
{% if pg_pin.related_bias_pin %}            related_bias_pin : "{{ pg_pin.related_bias_pin }}";
{% endif %}{% if pg_pin.main_rail %}            std_cell_main_rail : true;
{% endif %}{% if pg_pin.pg_type in ("nwell", "pwell") %}            physical_connection : "device_layer";
{% endif %}        }
{% endfor %}{% for pin in cell.inputs %}        pin ("{{ pin.name }}") {
            direction : "input";
            related_power_pin : "{{ pin.related_power_pin }}";
            related_ground_pin : "{{ pin.related_ground_pin }}";
            capacitance : {{ pin.capacitance | number }};
            rise_capacitance : {{ pin.rise_capacitance | number }};
            fall_capacitance : {{ pin.fall_capacitance | number }};
            max_transition : {{ pin.max_transition | number }};
{% for name, value in pin.attributes %}            {{ name }} : {{ value }};
{% endfor %}        }
{% endfor %}{% for pin in cell.outputs %}        pin ("{{ pin.name }}") {
            direction : "output";
            function : "{{ pin.function }}";
            power_down_function : "{{ pin.power_down_function }}";
            related_power_pin : "{{ pin.related_power_pin }}";
            related_ground_pin : "{{ pin.related_ground_pin }}";
            max_capacitance : {{ pin.max_capacitance | number }};
{% for timing in pin.timings %}            timing () {
                related_pin : "{{ timing.related_pin }}";
                timing_sense : "{{ timing.timing_sense }}";
                timing_type : "combinational";
{% for table in timing.tables %}                {{ table.name }} ("{{ table | template }}") {
                    index_1 ("{{ table.index_1 | numbers }}");
                    index_2 ("{{ table.index_2 | numbers }}");
                    values ({% for row in table.rows %}"{{ row | numbers }}"{% if not loop.last %}, \
                            {% endif %}{% endfor %});
                }
{% endfor %}            }
{% endfor %}        }
{% endfor %}    }
