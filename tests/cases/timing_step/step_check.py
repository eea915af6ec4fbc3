"""hd inv_1 at its grid corners, surge lib's step against a ten times finer one: python tests/cases/timing_step/step_check.py"""

from surge import timing

LIBRARY = "sky130_fd_sc_hd"


def main():
    facts = timing.cell_facts(LIBRARY, "inv_1")
    info = timing.kit.form_info("hd")
    context = timing.bench_context("hd", "inv_1")
    header = timing.library_header(LIBRARY)
    for side, edge in facts.jobs[0].entries:
        slews, loads = timing.shipped_grid(info.liberty, facts.name, facts.output, "A", edge.timing_type,
                                           edge.sense, edge.output_edge, edge.grid_tables)
        corners = (("lightest", slews[0], loads[0]), ("heaviest", slews[0], loads[-1]),
                   ("heaviest, slow ramp", slews[-1], loads[-1]), ("slow ramp, light", slews[-1], loads[0]))
        for name, slew, load in corners:
            values = {}
            for factor in (1, 10):
                with timing.TimingBench(f"build/step_check/{factor}", context, header) as bench:
                    # a lighter neighbour first, as in a table
                    bench.point("A", dict(side), edge, slew, 0.8 * load, step_factor=factor)
                    values[factor] = bench.point("A", dict(side), edge, slew, load, step_factor=factor)

            moved = [abs(values[1][q] - values[10][q]) for q in (0, 1)]
            within = all(moved[q] <= max(0.2e-12, 0.005 * abs(values[10][q])) for q in (0, 1))
            print(f"{edge.output_edge} out, {name}: slew {slew * 1e12:.0f} ps, load {load * 1e15:.2f} fF: "
                  f"delay {values[1][0] * 1e12:.3f} against {values[10][0] * 1e12:.3f} ps, transition "
                  f"{values[1][1] * 1e12:.3f} against {values[10][1] * 1e12:.3f} ps, moved {moved[0] * 1e12:.3f} "
                  f"and {moved[1] * 1e12:.3f} ps: {'within' if within else 'OVER'}")


if __name__ == "__main__":
    main()
