/* ------------------------------------------------------------------
   three_cells.lib : kit-like library for the cell removal of check-map
   ------------------------------------------------------------------ */
library ("three_cells") {
    delay_model : "table_lookup";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.256;
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_4") {
        /* a brace in a comment } and one in a string must not end the group */
        area : 13.7632;
        cell_footprint : "isobufsrc{4}";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
        }
    }
}
