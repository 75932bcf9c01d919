/* Disable tables of hd ebufn_2 for tests/test_disable_check.py. The values are the check's own
   delays at tt_025C_1v80 with a 0.5 ps step, from a deck of all 18 points of this grid, with the
   driver's current taken as the channel current of the devices whose drain or source is on Z.
   The load changes no value, since Z is held. The thresholds are the kit's. The area and pin
   capacitances are made up. */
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
                    values("0.04468, 0.04468, 0.04468", \
                        "0.07771, 0.07771, 0.07771", \
                        "0.12082, 0.12082, 0.12082");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.0032537, 0.0106732, 0.128191");
                    values("0.04295, 0.04295, 0.04295", \
                        "0.02832, 0.02832, 0.02832", \
                        "-0.10109, -0.10109, -0.10109");
                }
            }
        }
    }
}
