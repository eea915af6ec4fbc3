library ("own_disable") {
    cell ("cell_z") {
        pin ("Z") {
            direction : "output";
            three_state : "(EN_B)";
            timing () {
                related_pin : "EN_B";
                timing_type : "three_state_disable";
                cell_rise ("t") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.003, 0.01");
                    values ("0.044, 0.050", "1.0, 1.0", "0.060, 0.060");
                }
                cell_fall ("t") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.003, 0.01");
                    values ("0.030, 0.035", "1.0, 1.0", "0.045, 0.055");
                }
            }
        }
    }
}
