/* Made-up tables for the timed-path tests (tests/cases/paths/make_library.py) */
library(hand__tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit(1, pf);
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  operating_conditions("tt_025C_1v80") {
    process : 1.0;
    voltage : 1.8;
    temperature : 25.0;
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
  lu_table_template(table_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1("1, 2, 3");
    index_2("1, 2, 3");
  }
  cell("sky130_fd_sc_hd__buf_1") {
    area : 3.75;
    pin("A") {
      direction : input;
      capacitance : 0.0016;
      rise_capacitance : 0.00163;
      fall_capacitance : 0.00157;
    }
    pin("X") {
      direction : output;
      function : "A";
      timing() {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.030200, 0.054742, 0.193730", \
"0.060342, 0.101600, 0.285545", \
"0.240930, 0.327145, 0.632000");
        }
        cell_fall(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.021140, 0.038319, 0.135611", \
"0.042239, 0.071120, 0.199881", \
"0.168651, 0.229001, 0.442400");
        }
        rise_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.031850, 0.079931, 0.403309", \
"0.057181, 0.118300, 0.476745", \
"0.211559, 0.307745, 0.760500");
        }
        fall_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.022050, 0.055337, 0.279214", \
"0.039587, 0.081900, 0.330054", \
"0.146464, 0.213054, 0.526500");
        }
      }
    }
  }
  cell("sky130_fd_sc_hd__inv_1") {
    area : 3.75;
    pin("A") {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.00214;
      fall_capacitance : 0.00206;
    }
    pin("Y") {
      direction : output;
      function : "!A";
      timing() {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.018120, 0.032845, 0.116238", \
"0.036205, 0.060960, 0.171327", \
"0.144558, 0.196287, 0.379200");
        }
        cell_fall(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.012684, 0.022992, 0.081367", \
"0.025344, 0.042672, 0.119929", \
"0.101191, 0.137401, 0.265440");
        }
        rise_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.019110, 0.047959, 0.241986", \
"0.034309, 0.070980, 0.286047", \
"0.126936, 0.184647, 0.456300");
        }
        fall_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.013230, 0.033202, 0.167528", \
"0.023752, 0.049140, 0.198032", \
"0.087878, 0.127832, 0.315900");
        }
      }
    }
  }
  cell("sky130_fd_sc_hd__nand2_1") {
    area : 3.75;
    pin("A") {
      direction : input;
      capacitance : 0.0023;
      rise_capacitance : 0.00235;
      fall_capacitance : 0.00225;
    }
    pin("B") {
      direction : input;
      capacitance : 0.0024;
      rise_capacitance : 0.00245;
      fall_capacitance : 0.00235;
    }
    pin("Y") {
      direction : output;
      function : "!(A&B)";
      timing() {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.024160, 0.043794, 0.154984", \
"0.048274, 0.081280, 0.228436", \
"0.192744, 0.261716, 0.505600");
        }
        cell_fall(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.016912, 0.030656, 0.108489", \
"0.033792, 0.056896, 0.159905", \
"0.134921, 0.183201, 0.353920");
        }
        rise_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.025480, 0.063945, 0.322647", \
"0.045745, 0.094640, 0.381396", \
"0.169247, 0.246196, 0.608400");
        }
        fall_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.017640, 0.044269, 0.223371", \
"0.031669, 0.065520, 0.264043", \
"0.117171, 0.170443, 0.421200");
        }
      }
      timing() {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.027180, 0.049268, 0.174357", \
"0.054308, 0.091440, 0.256990", \
"0.216837, 0.294430, 0.568800");
        }
        cell_fall(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.019026, 0.034488, 0.122050", \
"0.038016, 0.064008, 0.179893", \
"0.151786, 0.206101, 0.398160");
        }
        rise_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.028665, 0.071938, 0.362978", \
"0.051463, 0.106470, 0.429070", \
"0.190403, 0.276970, 0.684450");
        }
        fall_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.019845, 0.049803, 0.251293", \
"0.035628, 0.073710, 0.297049", \
"0.131818, 0.191749, 0.473850");
        }
      }
    }
  }
  cell("sky130_fd_sc_hd__nor2_1") {
    area : 3.75;
    pin("A") {
      direction : input;
      capacitance : 0.0022;
      rise_capacitance : 0.00224;
      fall_capacitance : 0.00216;
    }
    pin("B") {
      direction : input;
      capacitance : 0.0025;
      rise_capacitance : 0.00255;
      fall_capacitance : 0.00245;
    }
    pin("Y") {
      direction : output;
      function : "!(A|B)";
      timing() {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.033220, 0.060216, 0.213103", \
"0.066376, 0.111760, 0.314099", \
"0.265023, 0.359859, 0.695200");
        }
        cell_fall(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.023254, 0.042151, 0.149172", \
"0.046463, 0.078232, 0.219869", \
"0.185516, 0.251901, 0.486640");
        }
        rise_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.035035, 0.087924, 0.443640", \
"0.062899, 0.130130, 0.524419", \
"0.232715, 0.338519, 0.836550");
        }
        fall_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.024255, 0.060870, 0.307136", \
"0.043545, 0.090090, 0.363059", \
"0.161111, 0.234359, 0.579150");
        }
      }
      timing() {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.036240, 0.065691, 0.232476", \
"0.072411, 0.121920, 0.342653", \
"0.289116, 0.392573, 0.758400");
        }
        cell_fall(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.025368, 0.045983, 0.162733", \
"0.050687, 0.085344, 0.239857", \
"0.202381, 0.274801, 0.530880");
        }
        rise_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.038220, 0.095917, 0.483971", \
"0.068617, 0.141960, 0.572094", \
"0.253871, 0.369294, 0.912600");
        }
        fall_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.026460, 0.066404, 0.335057", \
"0.047504, 0.098280, 0.396065", \
"0.175757, 0.255665, 0.631800");
        }
      }
    }
  }
  cell("sky130_fd_sc_hd__xor2_1") {
    area : 8.76;
    pin("A") {
      direction : input;
      capacitance : 0.0044;
      rise_capacitance : 0.00449;
      fall_capacitance : 0.00431;
    }
    pin("B") {
      direction : input;
      capacitance : 0.0043;
      rise_capacitance : 0.00439;
      fall_capacitance : 0.00421;
    }
    pin("X") {
      direction : output;
      function : "(A&!B) | (!A&B)";
      timing() {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.042280, 0.076639, 0.271222", \
"0.084479, 0.142240, 0.399762", \
"0.337302, 0.458002, 0.884800");
        }
        cell_fall(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.029596, 0.053647, 0.189855", \
"0.059135, 0.099568, 0.279834", \
"0.236111, 0.320602, 0.619360");
        }
        rise_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.044590, 0.111903, 0.564633", \
"0.080053, 0.165620, 0.667443", \
"0.296183, 0.430843, 1.064700");
        }
        fall_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.030870, 0.077471, 0.390900", \
"0.055421, 0.114660, 0.462076", \
"0.205050, 0.298276, 0.737100");
        }
      }
      timing() {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.045300, 0.082113, 0.290595", \
"0.090513, 0.152400, 0.428317", \
"0.361395, 0.490717, 0.948000");
        }
        cell_fall(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.031710, 0.057479, 0.203416", \
"0.063359, 0.106680, 0.299822", \
"0.252976, 0.343502, 0.663600");
        }
        rise_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.047775, 0.119896, 0.604964", \
"0.085771, 0.177450, 0.715117", \
"0.317339, 0.461617, 1.140750");
        }
        fall_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.033075, 0.083005, 0.418821", \
"0.059380, 0.122850, 0.495081", \
"0.219696, 0.319581, 0.789750");
        }
      }
      timing() {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.039260, 0.071165, 0.251849", \
"0.078445, 0.132080, 0.371208", \
"0.313209, 0.425288, 0.821600");
        }
        cell_fall(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.027482, 0.049815, 0.176294", \
"0.054911, 0.092456, 0.259846", \
"0.219246, 0.297702, 0.575120");
        }
        rise_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.041405, 0.103910, 0.524302", \
"0.074335, 0.153790, 0.619768", \
"0.275027, 0.400068, 0.988650");
        }
        fall_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.028665, 0.071938, 0.362978", \
"0.051463, 0.106470, 0.429070", \
"0.190403, 0.276970, 0.684450");
        }
      }
      timing() {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.048320, 0.087587, 0.309968", \
"0.096547, 0.162560, 0.456871", \
"0.385488, 0.523431, 1.011200");
        }
        cell_fall(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.033824, 0.061311, 0.216977", \
"0.067583, 0.113792, 0.319810", \
"0.269841, 0.366402, 0.707840");
        }
        rise_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.050960, 0.127889, 0.645295", \
"0.091489, 0.189280, 0.762792", \
"0.338495, 0.492392, 1.216800");
        }
        fall_transition(table_3x3) {
          index_1("0.01, 0.08, 0.6");
          index_2("0.001, 0.008, 0.06");
          values("0.035280, 0.088539, 0.446743", \
"0.063339, 0.131040, 0.528086", \
"0.234343, 0.340886, 0.842400");
        }
      }
    }
  }
}
