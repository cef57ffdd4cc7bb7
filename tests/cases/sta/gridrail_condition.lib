/* ------------------------------------------------------------------
   gridrail_condition.lib : a gate whose delay condition names hold
   ------------------------------------------------------------------ */
library ("gridrail_condition") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;

    /* OpenSTA writes the sdf_cond text as the COND of the A to X path. */
    cell ("gridrail_hold_gate") {
        area : 5;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("hold") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A&hold)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "hold";
                sdf_cond : "hold == 1'b1";
                cell_rise (scalar) { values ("0.1"); }
                cell_fall (scalar) { values ("0.1"); }
                rise_transition (scalar) { values ("0.05"); }
                fall_transition (scalar) { values ("0.05"); }
            }
            timing () {
                related_pin : "hold";
                timing_sense : "positive_unate";
                cell_rise (scalar) { values ("0.1"); }
                cell_fall (scalar) { values ("0.1"); }
                rise_transition (scalar) { values ("0.05"); }
                fall_transition (scalar) { values ("0.05"); }
            }
        }
    }
}
