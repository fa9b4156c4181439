library (nokit_units) {
    time_unit : "1ps";
    capacitive_load_unit (1, ff);
    lu_table_template (load_slew) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    lu_table_template (related_data) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("10, 500");
        index_2 ("10, 500");
    }
    lu_table_template (pulse) {
        variable_1 : related_pin_transition;
        index_1 ("1, 2");
    }
    cell (units_ff) {
        pin (CK) {
            direction : input;
            timing () {
                related_pin : "CK";
                timing_type : min_pulse_width;
                rise_constraint (pulse) {
                    index_1 ("10, 500");
                    values ("100, 300");
                }
            }
        }
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CK";
                timing_type : setup_rising;
                rise_constraint (related_data) {
                    values ("40, 60", \
                            "20, 30");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : setup_rising;
                when : "!SE";
                rise_constraint (related_data) {
                    values ("41, 61", \
                            "21, 31");
                }
            }
        }
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CK";
                timing_type : rising_edge;
                cell_rise (load_slew) {
                    index_1 ("2, 20");
                    index_2 ("10, 100, 1000");
                    values ("110, 120, 130", \
                            "210, 220, 230");
                }
                cell_fall (slew_load) {
                    values ("1, 2");
                }
            }
        }
    }
}
