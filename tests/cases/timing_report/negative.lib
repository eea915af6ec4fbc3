/* Negative entries for the timing report; nand2_1 A to Y fall at 1.5 ns holds the committed hd values */
library ("negative") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("t") {
                    index_1 ("0.650743, 1.5");
                    index_2 ("0.0005, 0.0008113415");
                    values ("0.0, 0.01", "-0.0274151, -0.0111411");
                }
                fall_transition ("t") {
                    index_1 ("0.650743, 1.5");
                    index_2 ("0.0005, 0.0008113415");
                    values ("0.02, 0.03", "-0.0000001, 0.04");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("t") {
                    index_1 ("0.650743, 1.5");
                    index_2 ("0.0005, 0.0008113415");
                    values ("0.05, 0.06", "0.07, 0.08");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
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
                cell_fall ("t") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0013165500");
                    values ("0.01, 0.02", "0.0, 0.001");
                }
            }
        }
    }
}
