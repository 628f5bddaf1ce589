library ("small_tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000,"pf");
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("constraint_2_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        pin ("X") {
            direction : "output";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0034346000");
                    values("0.9000000000, 0.9100000000", \
                        "0.9200000000, 0.9300000000");
                }
                related_pin : "A";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.019200000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.5000000000");
                    values("0.1700000000, 0.8300000000");
                }
                related_pin : "CLK";
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("0.1000000000, 0.3200000000", \
                        "-0.0100000000, 0.2000000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("0.0500000000, 0.1600000000", \
                        "-0.0200000000, 0.0800000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("-0.0500000000, -0.2500000000", \
                        "0.0600000000, -0.1400000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("-0.0300000000, -0.1300000000", \
                        "0.0400000000, -0.0600000000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0034346000");
                    values("0.2650000000, 0.2810000000", \
                        "0.3540000000, 0.3700000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0034346000");
                    values("0.2690000000, 0.2910000000", \
                        "0.3590000000, 0.3810000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0034346000");
                    values("0.0170000000, 0.0305000000", \
                        "0.0171000000, 0.0306000000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0034346000");
                    values("0.0234000000, 0.0475000000", \
                        "0.0235000000, 0.0476000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023020000;
            direction : "input";
            fall_capacitance : 0.0022140000;
            rise_capacitance : 0.0023900000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0035653300");
                    values("-0.0020000000, -0.0067000000", \
                        "-0.0021000000, -0.0072000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0035653300");
                    values("0.0077000000, 0.0130000000", \
                        "0.0078000000, 0.0126000000");
                }
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0035653300");
                    values("0.0140000000, 0.0250000000", \
                        "0.0430000000, 0.0600000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0035653300");
                    values("0.0200000000, 0.0390000000", \
                        "0.0800000000, 0.1000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0035653300");
                    values("0.0078000000, 0.0214000000", \
                        "0.0430000000, 0.0670000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0035653300");
                    values("0.0145000000, 0.0395000000", \
                        "0.0570000000, 0.0880000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_2") {
        area : 21.270400000;
    }
}
