/* Made-up disable tables of hd ebufn_2, written for tests/test_disable_check.py */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_voltage : 1.8;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 10.0096;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0034;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.0032537, 0.0106732, 0.128191");
                    values("0.0712, 0.0734, 0.0801", \
                        "0.0895, 0.0917, 0.0983", \
                        "0.1422, 0.1451, 0.1530");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.0032537, 0.0106732, 0.128191");
                    values("0.0633, 0.0656, 0.0720", \
                        "0.0601, 0.0624, 0.0688", \
                        "-0.0215, -0.0192, -0.0127");
                }
            }
        }
    }
}
