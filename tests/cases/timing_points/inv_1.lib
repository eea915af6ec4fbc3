/* Hand-written library for the timing_points tests. Every value is made up.
   three_state_disable arcs are the driver's turn-off. The output is held at half VDD by an ideal
   source, and the driver's current into it is recorded. Each delay runs from the enable pin's input
   threshold to the instant at which that current has fallen to 50 % of its value before the edge. */
library ("hand_inv__tt_025C_1v80") {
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
    lu_table_template ("table_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("table_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.0310, 0.1520", \
                            "0.0830, 0.2210");
                }
                cell_fall ("table_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.0240, 0.1070", \
                            "0.0610, 0.1690");
                }
                rise_transition ("table_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.0390, 0.2580", \
                            "0.0770, 0.2730");
                }
                fall_transition ("table_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.0280, 0.1660", \
                            "0.0590, 0.1830");
                }
            }
        }
    }
}
