/* Hand-written library for the timing_points tests. Every value is made up.
   three_state_disable arcs are the driver's turn-off. The output is held at half VDD by an ideal
   source, and the driver's current into it is recorded. Each delay runs from the enable pin's input
   threshold to the instant at which that current has fallen to 50 % of its value before the edge. */
library ("hand__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    voltage_map (VPWR, 1.8);
    voltage_map (VPB, 1.8);
    voltage_map (VGND, 0.0);
    voltage_map (VNB, 0.0);
    lu_table_template ("table_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("hand_xor2") {
        area : 8.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0045;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0043;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0301, 0.0510, 0.2420", \
                            "0.0611, 0.0841, 0.2772", \
                            "0.3351, 0.3604, 0.5558");
                }
                cell_fall ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0338, 0.0547, 0.2457", \
                            "0.0648, 0.0878, 0.2809", \
                            "0.3388, 0.3641, 0.5595");
                }
                rise_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0375, 0.0584, 0.2494", \
                            "0.0685, 0.0915, 0.2846", \
                            "0.3425, 0.3678, 0.5632");
                }
                fall_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0412, 0.0621, 0.2531", \
                            "0.0722, 0.0952, 0.2883", \
                            "0.3462, 0.3715, 0.5669");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0521, 0.0730, 0.2640", \
                            "0.0831, 0.1061, 0.2992", \
                            "0.3571, 0.3824, 0.5778");
                }
                cell_fall ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0558, 0.0767, 0.2677", \
                            "0.0868, 0.1098, 0.3029", \
                            "0.3608, 0.3861, 0.5815");
                }
                rise_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0595, 0.0804, 0.2714", \
                            "0.0905, 0.1135, 0.3066", \
                            "0.3645, 0.3898, 0.5852");
                }
                fall_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0632, 0.0841, 0.2751", \
                            "0.0942, 0.1172, 0.3103", \
                            "0.3682, 0.3935, 0.5889");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0741, 0.0950, 0.2860", \
                            "0.1051, 0.1281, 0.3212", \
                            "0.3791, 0.4044, 0.5998");
                }
                cell_fall ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0778, 0.0987, 0.2897", \
                            "0.1088, 0.1318, 0.3249", \
                            "0.3828, 0.4081, 0.6035");
                }
                rise_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0815, 0.1024, 0.2934", \
                            "0.1125, 0.1355, 0.3286", \
                            "0.3865, 0.4118, 0.6072");
                }
                fall_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0852, 0.1061, 0.2971", \
                            "0.1162, 0.1392, 0.3323", \
                            "0.3902, 0.4155, 0.6109");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0961, 0.1170, 0.3080", \
                            "0.1271, 0.1501, 0.3432", \
                            "0.4011, 0.4264, 0.6218");
                }
                cell_fall ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0998, 0.1207, 0.3117", \
                            "0.1308, 0.1538, 0.3469", \
                            "0.4048, 0.4301, 0.6255");
                }
                rise_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.1035, 0.1244, 0.3154", \
                            "0.1345, 0.1575, 0.3506", \
                            "0.4085, 0.4338, 0.6292");
                }
                fall_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.1072, 0.1281, 0.3191", \
                            "0.1382, 0.1612, 0.3543", \
                            "0.4122, 0.4375, 0.6329");
                }
            }
        }
    }
    cell ("hand_ebuf") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0018;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0041;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.0035;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0045, 0.0135, 0.1035");
                    values ("0.0475, 0.0684, 0.2593", \
                            "0.0784, 0.1014, 0.2945", \
                            "0.3524, 0.3777, 0.5731");
                }
                cell_fall ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0045, 0.0135, 0.1035");
                    values ("0.0512, 0.0721, 0.2631", \
                            "0.0822, 0.1052, 0.2983", \
                            "0.3562, 0.3815, 0.5768");
                }
                rise_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0045, 0.0135, 0.1035");
                    values ("0.0549, 0.0758, 0.2667", \
                            "0.0859, 0.1089, 0.3019", \
                            "0.3599, 0.3851, 0.5806");
                }
                fall_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0045, 0.0135, 0.1035");
                    values ("0.0586, 0.0795, 0.2704", \
                            "0.0895, 0.1125, 0.3056", \
                            "0.3635, 0.3888, 0.5843");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0045, 0.0135, 0.1035");
                    values ("0.0685, 0.0894, 0.2803", \
                            "0.0994, 0.1224, 0.3155", \
                            "0.3735, 0.3987, 0.5942");
                }
                cell_fall ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0045, 0.0135, 0.1035");
                    values ("0.0722, 0.0931, 0.2841", \
                            "0.1031, 0.1261, 0.3192", \
                            "0.3772, 0.4025, 0.5979");
                }
                rise_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0045, 0.0135, 0.1035");
                    values ("0.0759, 0.0968, 0.2878", \
                            "0.1069, 0.1298, 0.3229", \
                            "0.3809, 0.4062, 0.6016");
                }
                fall_transition ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0045, 0.0135, 0.1035");
                    values ("0.0796, 0.1005, 0.2914", \
                            "0.1106, 0.1336, 0.3266", \
                            "0.3846, 0.4098, 0.6052");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0045, 0.0135, 0.1035");
                    values ("0.0905, 0.1114, 0.3024", \
                            "0.1215, 0.1444, 0.3375", \
                            "0.3955, 0.4208, 0.6162");
                }
                cell_fall ("table_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0045, 0.0135, 0.1035");
                    values ("0.0941, 0.1150, 0.3060", \
                            "0.1251, 0.1482, 0.3412", \
                            "0.3992, 0.4244, 0.6199");
                }
                rise_transition ("scalar") {
                    values ("0.0000000000");
                }
                fall_transition ("scalar") {
                    values ("0.0000000000");
                }
            }
        }
    }
}
