library ("good__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    cell ("case__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.01");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.004, 0.01");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
    cell ("case__words") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, fast, 0.2");
                    index_2 ("0.0005, 0.002, 0.01");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
    cell ("case__descending") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.01, 0.002");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
    cell ("case__empty") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1 ("");
                    index_2 ("0.0005, 0.002, 0.01");
                    values ("1, 2, 3");
                }
            }
        }
    }
}
