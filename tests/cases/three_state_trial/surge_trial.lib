/* trial library: one ebufn_2 arc measured by hand in ngspice, for a signoff arcs trial */
library ("surge_trial") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0040;
            rise_capacitance : 0.0040;
            fall_capacitance : 0.0040;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.00281;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.0100000, 0.0230506");
                    index_2("0.0032537, 0.0040094");
                    values("0.0580067, 0.0654651", "0.0627478, 0.0701968");
                }
                cell_fall ("del_2_2") {
                    index_1("0.0100000, 0.0230506");
                    index_2("0.0032537, 0.0040094");
                    values("0.0820633, 0.0870584", "0.0873731, 0.0923614");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0100000, 0.0230506");
                    index_2("0.0032537, 0.0040094");
                    values("0.0233153, 0.0314444", "0.0233157, 0.0314454");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000, 0.0230506");
                    index_2("0.0032537, 0.0040094");
                    values("0.0163500, 0.0193890", "0.0163510, 0.0193900");
                }
            }
        }
    }
}
