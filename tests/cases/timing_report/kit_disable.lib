library ("kit_disable") {
    cell ("cell_z") {
        pin ("Z") {
            direction : "output";
            three_state : "(EN_B)";
            timing () {
                related_pin : "EN_B";
                timing_type : "three_state_disable";
                cell_rise ("t") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.003, 0.01");
                    values ("0.040, 0.050", "0.060, 0.080");
                }
                cell_fall ("t") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.003, 0.01");
                    values ("0.030, 0.035", "0.045, 0.055");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("t") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.003, 0.01");
                    values ("9, 9", "9, 9");
                }
            }
        }
    }
}
