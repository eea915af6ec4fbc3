"""Writes hand.lib, a five-cell library with made-up tables for the path tests.

The numbers come from the formula below, not from any measurement or kit
table. Every table's nine values differ, rise and fall differ, and the
square-root term keeps bilinear interpolation from being exact.
"""

from pathlib import Path

SLEWS = (0.01, 0.08, 0.6)
LOADS = (0.001, 0.008, 0.06)

CELLS = {
    "buf_1": ("X", {"A": 1.6}, [("A", "positive_unate", 1.0)]),
    "inv_1": ("Y", {"A": 2.1}, [("A", "negative_unate", 0.6)]),
    "nand2_1": ("Y", {"A": 2.3, "B": 2.4}, [("A", "negative_unate", 0.8), ("B", "negative_unate", 0.9)]),
    "nor2_1": ("Y", {"A": 2.2, "B": 2.5}, [("A", "negative_unate", 1.1), ("B", "negative_unate", 1.2)]),
    "xor2_1": ("X", {"A": 4.4, "B": 4.3}, [("A", "positive_unate", 1.4), ("A", "negative_unate", 1.5),
                                         ("B", "positive_unate", 1.3), ("B", "negative_unate", 1.6)]),
}
FUNCTIONS = {"buf_1": "A", "inv_1": "!A", "nand2_1": "!(A&B)", "nor2_1": "!(A|B)", "xor2_1": "(A&!B) | (!A&B)"}
AREAS = {"buf_1": 3.75, "inv_1": 3.75, "nand2_1": 3.75, "nor2_1": 3.75, "xor2_1": 8.76}
EDGE_SCALE = {"cell_rise": 1.0, "cell_fall": 0.7, "rise_transition": 1.3, "fall_transition": 0.9}


def value(kind, scale, slew, load):
    edge = EDGE_SCALE[kind]
    if kind.startswith("cell"):
        return scale * edge * (0.02 + 0.3 * slew + 2.2 * load + 0.05 * (slew * load * 1e3) ** 0.5)
    return scale * edge * (0.015 + 0.2 * slew + 4.5 * load + 0.03 * (slew * load * 1e3) ** 0.5)


def table(kind, scale):
    rows = ", \\\n".join(
        '"' + ", ".join(f"{value(kind, scale, slew, load):.6f}" for load in LOADS) + '"' for slew in SLEWS)
    return (f"        {kind}(table_3x3) {{\n"
            f'          index_1("{", ".join(str(s) for s in SLEWS)}");\n'
            f'          index_2("{", ".join(str(c) for c in LOADS)}");\n'
            f"          values({rows});\n        }}\n")


def cell(name):
    output, inputs, arcs = CELLS[name]
    text = f'  cell("sky130_fd_sc_hd__{name}") {{\n    area : {AREAS[name]};\n'
    for pin, capacitance in inputs.items():
        text += (f'    pin("{pin}") {{\n      direction : input;\n      capacitance : {capacitance / 1000:.4f};\n'
                 f"      rise_capacitance : {capacitance * 1.02 / 1000:.5f};\n"
                 f"      fall_capacitance : {capacitance * 0.98 / 1000:.5f};\n    }}\n")
    text += f'    pin("{output}") {{\n      direction : output;\n      function : "{FUNCTIONS[name]}";\n'
    for pin, sense, scale in arcs:
        text += f'      timing() {{\n        related_pin : "{pin}";\n        timing_sense : {sense};\n'
        for kind in EDGE_SCALE:
            text += table(kind, scale)
        text += "      }\n"
    return text + "    }\n  }\n"


HEADER = """/* Made-up tables for the timed-path tests (tests/cases/paths/make_library.py) */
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
"""

if __name__ == "__main__":
    text = HEADER + "".join(cell(name) for name in CELLS) + "}\n"
    (Path(__file__).parent / "hand.lib").write_text(text)
