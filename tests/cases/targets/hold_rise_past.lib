/* Hand-written: inside.lib with hold D rise at 1 ps.
   Entries off the quoted ones are 9 ns, which misses every target. */
library ("targets_hold_rise_past") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_1_7_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("ux_dff_tg_1") {
        pin ("D") {
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.0019;
            fall_capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("9, 9, 9", \
                            "9, 0.1, 9", \
                            "9, 9, 9");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("9, 9, 9", \
                            "9, 0.1213, 9", \
                            "9, 9, 9");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("9, 9, 9", \
                            "9, 0.001, 9", \
                            "9, 9, 9");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("9, 9, 9", \
                            "9, 0, 9", \
                            "9, 9, 9");
                }
            }
        }

        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620583");
                    values ("9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 0.2908282, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620583");
                    values ("9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 0.3756051, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620583");
                    values ("9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 0.05697492, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620583");
                    values ("9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 0.03653856, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9", \
                            "9, 9, 9, 9, 9, 9, 9");
                }
            }
        }
    }
}
