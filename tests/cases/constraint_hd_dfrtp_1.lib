library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    slew_derate_from_library : 1.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.05, 0.5, 1.2");
                    values("0.41, 0.52, 0.77");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.05, 0.5, 1.2");
                    values("0.44, 0.58, 0.86");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.05, 0.5, 1.2");
                    index_2("0.05, 0.5, 1.2");
                    values("0.06, 0.19, 0.42", \
                        "-0.02, 0.107, 0.33", \
                        "-0.14, -0.01, 0.21");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.05, 0.5, 1.2");
                    index_2("0.05, 0.5, 1.2");
                    values("0.15, 0.31, 0.58", \
                        "0.05, 0.208, 0.48", \
                        "-0.08, 0.08, 0.35");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.05, 0.5, 1.2");
                    index_2("0.05, 0.5, 1.2");
                    values("-0.03, -0.15, -0.36", \
                        "0.04, -0.074, -0.28", \
                        "0.15, 0.03, -0.17");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.05, 0.5, 1.2");
                    index_2("0.05, 0.5, 1.2");
                    values("-0.06, -0.24, -0.51", \
                        "0.02, -0.135, -0.42", \
                        "0.13, -0.02, -0.31");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.05, 0.5, 1.2");
                    index_2("0.05, 0.5, 1.2");
                    values("-0.05, -0.16, -0.36", \
                        "-0.11, -0.221, -0.42", \
                        "-0.22, -0.33, -0.53");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.05, 0.5, 1.2");
                    index_2("0.05, 0.5, 1.2");
                    values("0.27, 0.38, 0.59", \
                        "0.43, 0.546, 0.75", \
                        "0.69, 0.8, 1.01");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.05, 0.5, 1.2");
                    values("0.36, 0.65, 1.06");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_3_3") {
                    index_1("0.05, 0.5, 1.2");
                    index_2("0.0005, 0.01, 0.05");
                    values("0.31, 0.39, 0.71", \
                        "0.36, 0.44, 0.76", \
                        "0.43, 0.51, 0.83");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.05, 0.5, 1.2");
                    index_2("0.0005, 0.01, 0.05");
                    values("0.33, 0.40, 0.63", \
                        "0.39, 0.46, 0.69", \
                        "0.47, 0.54, 0.77");
                }
            }
        }
    }
}
