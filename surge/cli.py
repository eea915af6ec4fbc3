"""Command line: surge run, surge lib, surge twins."""

import argparse
import shlex
import sys

from surge import files, kit, query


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


def selection(arguments, section, forms, cells):
    """Forms and cells from --forms and --cells, or from one section of the sample file."""
    if arguments.sample is None:
        return (split(",".join(forms) if arguments.forms is None else arguments.forms, forms, "form"),
                split(",".join(cells) if arguments.cells is None else arguments.cells, cells, "cell"))
    if arguments.forms is not None or arguments.cells is not None:
        raise kit.KitError("--sample names the forms and cells, so it takes no --forms or --cells")
    from surge import sample
    chosen = getattr(sample.load(arguments.sample), section)
    return list(chosen.forms), list(chosen.cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="surge", description="Noise rejection curves of sky130 cells.")
    commands = parser.add_subparsers(dest="command", required=True)

    run_parser = commands.add_parser("run", help="measure curves and write NRC model files")
    run_parser.add_argument("--forms", default=None, help="default: every form")
    run_parser.add_argument("--cells", default=None, help="default: every study cell")
    run_parser.add_argument("--sample", default=None, help="the sample file, whose [nrc] names forms and cells")
    run_parser.add_argument("--build", default="build")
    run_parser.add_argument("--models", default=None, help="model folder (default BUILD/models)")
    run_parser.add_argument("--jobs", type=int, default=None, help="workers (default: cores)")

    lib_parser = commands.add_parser("lib", help="measure timing tables and write the timing Liberty")
    lib_parser.add_argument("--forms", default=None, help="default: hd,hdll")
    lib_parser.add_argument("--cells", default=None, help="default: every timing cell")
    lib_parser.add_argument("--sample", default=None, help="the sample file, whose [timing] names forms and cells")
    lib_parser.add_argument("--build", default="build")
    lib_parser.add_argument("--jobs", type=int, default=None, help="workers (default: cores)")

    commands.add_parser("twins", help="look up every study cell in both libraries")
    query.add_parser(commands)

    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(argv)
    if arguments.command == "query":
        return query.run(arguments)
    command = shlex.join(["surge", *argv])
    try:
        if arguments.command == "twins":
            from surge import liberty_read

            findings = liberty_read.twin_check(kit.STUDY_CELLS)
            for finding in findings:
                print(f"finding: {finding.cell} is missing in {finding.library} ({finding.what})")
            print(f"twins: {len(kit.STUDY_CELLS) - len({f.cell for f in findings})} of {len(kit.STUDY_CELLS)} complete")
            return 0
        if arguments.command == "lib":
            from surge import timing
            forms, cells = selection(arguments, "timing", LIBERTY_FORMS, kit.TIMING_CELLS)
            with files.build_lock(arguments.build, command):
                status = timing.lib(forms, cells, arguments.build, arguments.jobs)
            if status not in (0, 1):
                raise RuntimeError(f"the run gave no exit status ({status!r})")
            return status
        from surge import run
        forms, cells = selection(arguments, "nrc", kit.FORMS, kit.STUDY_CELLS)
        with files.build_lock(arguments.build, command):
            status = run.run(forms, cells, arguments.build, arguments.models, arguments.jobs)
        if status not in (0, 1):
            raise RuntimeError(f"the run gave no exit status ({status!r})")
        return status
    except (kit.KitError, files.FolderBusy, files.LockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except files.WriteError as error:
        print(f"error: {error}; the previous file, if any, is kept, so make room there and run again",
              file=sys.stderr)
        return 1
