"""Command line: surge run, surge lib, surge twins."""

import argparse
import sys

from surge import kit


# netlist form of each timing library
LIBERTY_FORMS = ("hd", "hdll")


def split(text, allowed, what):
    items = [item for item in text.split(",") if item]
    if not items:
        raise kit.KitError(f"no {what} selected")
    unknown = [item for item in items if item not in allowed]
    if unknown:
        raise kit.KitError(f"unknown {what}: {', '.join(unknown)} (known: {', '.join(allowed)})")
    return items


def main(argv=None):
    parser = argparse.ArgumentParser(prog="surge", description="Noise rejection curves of sky130 cells.")
    commands = parser.add_subparsers(dest="command", required=True)

    run_parser = commands.add_parser("run", help="measure curves and write NRC model files")
    run_parser.add_argument("--forms", default=",".join(kit.FORMS))
    run_parser.add_argument("--cells", default=",".join(kit.STUDY_CELLS))
    run_parser.add_argument("--build", default="build")
    run_parser.add_argument("--models", default=None, help="model folder (default BUILD/models)")
    run_parser.add_argument("--jobs", type=int, default=None, help="workers (default: cores)")

    lib_parser = commands.add_parser("lib", help="measure timing tables and write the timing Liberty")
    lib_parser.add_argument("--forms", default="hd,hdll")
    lib_parser.add_argument("--cells", default=",".join(kit.TIMING_CELLS))
    lib_parser.add_argument("--build", default="build")
    lib_parser.add_argument("--jobs", type=int, default=None, help="workers (default: cores)")

    commands.add_parser("twins", help="look up every study cell in both libraries")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "twins":
            findings = kit.twin_check(kit.STUDY_CELLS)
            for finding in findings:
                print(f"finding: {finding.cell} is missing in {finding.library} ({finding.what})")
            print(f"twins: {len(kit.STUDY_CELLS) - len({f.cell for f in findings})} of {len(kit.STUDY_CELLS)} complete")
            return 0
        if arguments.command == "lib":
            from surge import timing
            forms = split(arguments.forms, LIBERTY_FORMS, "form")
            cells = split(arguments.cells, kit.TIMING_CELLS, "cell")
            status = timing.lib(forms, cells, arguments.build, arguments.jobs)
            if status not in (0, 1):
                raise RuntimeError(f"the run gave no exit status ({status!r})")
            return status
        from surge import run
        forms = split(arguments.forms, kit.FORMS, "form")
        cells = split(arguments.cells, kit.STUDY_CELLS, "cell")
        status = run.run(forms, cells, arguments.build, arguments.models, arguments.jobs)
        if status not in (0, 1):
            raise RuntimeError(f"the run gave no exit status ({status!r})")
        return status
    except kit.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
