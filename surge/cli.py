"""Command line: surge run, surge lib, surge twins, surge query."""

import argparse
import functools
import os
import shlex
import shutil
import signal
import sys
import threading

from surge import __version__, files, kit, query, spice


# netlist form of each timing library
LIBERTY_FORMS = ("hd", "hdll")

# exit status of a run stopped by SIGINT, as a shell reports it
INTERRUPTED = 130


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


def predict_selection(arguments):
    """Forms, and the target cells of each study, from the options or from the sample file's [predict]."""
    studies = tuple(kit.PREDICT_STUDIES)
    cells = tuple(dict.fromkeys(cell for names in kit.PREDICT_STUDIES.values() for cell in names))
    if arguments.sample is None:
        forms, chosen = selection(arguments, "predict", kit.PREDICT_FORMS, cells)
        picked = split(",".join(studies) if arguments.studies is None else arguments.studies, studies, "study")
        targets = {study: tuple(cell for cell in kit.PREDICT_STUDIES[study] if cell in chosen) for study in picked}
        if not any(targets.values()):
            raise kit.KitError(f"no study of {', '.join(picked)} has a target among {', '.join(chosen)}")
        return forms, targets
    if arguments.forms is not None or arguments.cells is not None or arguments.studies is not None:
        raise kit.KitError("--sample names the forms, studies and cells, so it takes no --forms, --cells or --studies")
    from surge import sample
    chosen = sample.load(arguments.sample).predict
    return list(chosen.forms), {study: tuple(names) for study, names in chosen.studies.items()}


def job_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"give a whole number of 1 or more, not {text!r}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"give a whole number of 1 or more, not {count}")
    return count


def check_tools():
    if shutil.which("ngspice") is None:
        raise kit.KitError("ngspice is not on PATH; install ngspice 45, or add the folder that holds it to PATH")


def add_selection(parser, section, forms, cells, cells_name):
    cores = len(os.sched_getaffinity(0))
    parser.add_argument("--forms", default=None, metavar="FORM[,FORM]",
                        help=f"netlist forms, from {', '.join(forms)} (default: all of them)")
    parser.add_argument("--cells", default=None, metavar="CELL[,CELL]",
                        help=f"cells, from {', '.join(cells)} (default: all {len(cells)} {cells_name})")
    parser.add_argument("--sample", default=None, metavar="FILE",
                        help=f"the sample file, whose [{section}] names the forms and cells; "
                             f"it takes no --forms or --cells")
    parser.add_argument("--build", default="build", metavar="FOLDER",
                        help="build folder, which one command holds at a time (default: build)")
    parser.add_argument("--jobs", type=job_count, default=None, metavar="N",
                        help=f"ngspice processes at a time, 1 or more (default: the cores available, {cores} here)")


def parser_of():
    parser = argparse.ArgumentParser(prog="surge", description="Noise rejection curves of sky130 cells.")
    parser.add_argument("--version", action="version", version=f"surge {__version__}")
    commands = parser.add_subparsers(dest="command", required=True)

    run_parser = commands.add_parser("run", help="measure curves and write NRC model files")
    add_selection(run_parser, "nrc", kit.FORMS, kit.STUDY_CELLS, "study cells")
    run_parser.add_argument("--models", default=None, metavar="FOLDER",
                            help="model folder (default: BUILD/models)")

    lib_parser = commands.add_parser("lib", help="measure timing tables and write the timing Liberty")
    add_selection(lib_parser, "timing", LIBERTY_FORMS, kit.TIMING_CELLS, "timing cells")

    predict_parser = commands.add_parser("predict", help="predict shifted curves from base curves and write "
                                                         "prediction files")
    predict_cells = tuple(dict.fromkeys(cell for cells in kit.PREDICT_STUDIES.values() for cell in cells))
    add_selection(predict_parser, "predict", kit.PREDICT_FORMS, predict_cells, "target cells")
    predict_parser.add_argument("--studies", default=None, metavar="STUDY[,STUDY]",
                                help=f"studies, from {', '.join(kit.PREDICT_STUDIES)} (default: all of them)")
    predict_parser.add_argument("--out", default=None, metavar="FOLDER",
                                help="prediction folder (default: BUILD/predict)")

    commands.add_parser("twins", help="look up every study cell in both libraries")
    query.add_parser(commands)
    return parser


def twins():
    from surge import liberty_read

    kit.check_kit()
    findings = liberty_read.twin_check(kit.STUDY_CELLS)
    hd, hdll = kit.LIBRARIES
    for cell in kit.STUDY_CELLS:
        if not any(finding.cell == cell for finding in findings):
            print(f"twin: {kit.cell_name(hd, cell)} and {kit.cell_name(hdll, cell)}")
    for finding in findings:
        print(f"finding: {finding.cell} is missing in {finding.library} ({finding.what})")
    print(f"twins: {len(kit.STUDY_CELLS) - len({f.cell for f in findings})} of {len(kit.STUDY_CELLS)} complete")
    return 0


def measure(arguments):
    if arguments.command == "predict":
        from surge import predict
        forms, studies = predict_selection(arguments)
        start = functools.partial(predict.predict, forms, studies, arguments.build, arguments.out, arguments.jobs)
    elif arguments.command == "lib":
        from surge import timing
        forms, cells = selection(arguments, "timing", LIBERTY_FORMS, kit.TIMING_CELLS)
        start = functools.partial(timing.lib, forms, cells, arguments.build, arguments.jobs)
    else:
        from surge import run
        forms, cells = selection(arguments, "nrc", kit.FORMS, kit.STUDY_CELLS)
        start = functools.partial(run.run, forms, cells, arguments.build, arguments.models, arguments.jobs)
    check_tools()
    kit.check_kit(lef=arguments.command == "lib")
    with files.build_lock(arguments.build, arguments.command_line):
        status = start()
    if status not in (0, 1):
        raise RuntimeError(f"the run gave no exit status ({status!r})")
    return status


def stop(signum, frame):
    # Kill the ngspice processes before the pool waits for its running jobs, so
    # an interrupt ends the run at once instead of after every running curve.
    spice.stop_sessions()
    raise KeyboardInterrupt


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser_of().parse_args(argv)
    arguments.command_line = shlex.join(["surge", *argv])
    if arguments.command == "query":
        return query.run(arguments)
    if arguments.command == "twins":
        try:
            return twins()
        except kit.KitError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2

    # A shell that starts us in the background sets SIGINT to ignored, and we keep that.
    handler = None
    main_thread = threading.current_thread() is threading.main_thread()
    if main_thread and signal.getsignal(signal.SIGINT) is signal.default_int_handler:
        handler = signal.signal(signal.SIGINT, stop)
    try:
        return measure(arguments)
    except (kit.KitError, files.FolderBusy, files.LockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except spice.SpiceError as error:
        print(f"error: {error}; check that the ngspice on PATH runs (ngspice -v)", file=sys.stderr)
        return 2
    except files.WriteError as error:
        print(f"error: {error}; the previous file, if any, is kept, so make room there and run again",
              file=sys.stderr)
        return 1
    except KeyboardInterrupt as error:
        print(str(error) or f"surge {arguments.command} interrupted before it started", file=sys.stderr)
        return INTERRUPTED
    finally:
        if handler is not None:
            signal.signal(signal.SIGINT, handler)
        spice.resume_sessions()
