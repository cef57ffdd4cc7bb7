/* ------------------------------------------------------------------
   gridrail_lines.lib : the test lines at their 100 ps delay
   ------------------------------------------------------------------ */

library ("gridrail__tt_025C_1v80") {
    delay_model             : "table_lookup";
    time_unit               : "1ns";
    voltage_unit            : "1V";
    current_unit            : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process             : 1.0;
    nom_temperature         : 25.0;
    nom_voltage             : 1.8;
    input_threshold_pct_rise  : 50.0;
    input_threshold_pct_fall  : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;

    cell ("gridrail_delay_line") {
        pin ("A") {
            direction   : "input";
            capacitance : 0.005;
        }
        pin ("X") {
            direction : "output";
            function  : "(A)";
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                cell_rise (scalar)       { values ("0.100"); }
                cell_fall (scalar)       { values ("0.100"); }
                rise_transition (scalar) { values ("0.100"); }
                fall_transition (scalar) { values ("0.100"); }
            }
        }
    }

    cell ("gridrail_inverting_line") {
        pin ("A") {
            direction   : "input";
            capacitance : 0.005;
        }
        pin ("X") {
            direction : "output";
            function  : "(!A)";
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                cell_rise (scalar)       { values ("0.100"); }
                cell_fall (scalar)       { values ("0.100"); }
                rise_transition (scalar) { values ("0.100"); }
                fall_transition (scalar) { values ("0.100"); }
            }
        }
    }
}
