library (small) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (vio_3_3_1) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01,0.5,1.5");
        index_2 ("0.01,0.5,1.5");
    }
    cell ("flop") {
        pin ("CLK") {
            direction : input;
            clock : true;
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.001, 0.101, 0.111", \
                            "0.011, 0.121, 0.131", \
                            "0.021, 0.141, 0.151");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.002, -0.202, -0.222", \
                            "-0.012, -0.212, -0.232", \
                            "-0.022, -0.242, -0.252");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.3, 0.4, 0.5", \
                            "0.31, 0.41, 0.51", \
                            "0.32, 0.42, 0.52");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.6, 0.7, 0.8", \
                            "0.61, 0.71, 0.81", \
                            "0.62, 0.72, 0.82");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
}
