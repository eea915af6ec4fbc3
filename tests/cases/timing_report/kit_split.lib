/* A kit cell whose A to Y arc is split by side state, with a scalar transition */
library ("kit_split") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B";
                cell_fall ("t") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0013");
                    values ("0.01, 0.02", "0.030, 0.05");
                }
                fall_transition ("scalar") {
                    values ("0.0");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B";
                cell_fall ("t") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0013");
                    values ("0.01, 0.02", "0.040, 0.05");
                }
            }
        }
    }
}
