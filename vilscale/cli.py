"""The vilscale command."""

import argparse
import datetime
import os
import re
import sys

from vilscale import __version__


def command_netlist(arguments):
    from vilscale.netlist import extract
    paths = extract(arguments.cells, arguments.config, arguments.out)
    for cell, path in paths.items():
        print(f"{cell}: {path}")


def command_models(arguments):
    from vilscale.spice.models import content_hash, generate, netlist_devices
    devices = set(arguments.device)
    for netlist in arguments.netlists:
        devices.update(netlist_devices(netlist))
    path = generate(devices, arguments.out, sections=arguments.section)
    print(f"wrote {path} (sha256 {content_hash(path)}): {', '.join(sorted(devices))}")


def fraction(text):
    """An argparse type: a push-out fraction above 0 and below 1."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"must lie above 0 and below 1, not {text}")
    return value


def job_count(text):
    """An argparse type: a whole number of ngspice processes, at least 1."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {count}")
    return count


RUN_NAME = re.compile(r"^[A-Za-z0-9][A-Za-z0-9._-]*$")


def run_name(text):
    """An argparse type: a run id, which names a folder and a file, so one path component."""
    if not RUN_NAME.match(text):
        raise argparse.ArgumentTypeError(f"not a run id of letters, digits, '.', '_' and '-': {text!r}")
    return text


def pending_rows(path, check=False):
    from vilscale.pending import check_pending, read_pending

    return check_pending(path) if check else read_pending(path)


def left_out_items(report):
    """Every cell and arc a char run left out, as {key, reason} items."""
    cells = [{"key": f"vilscale:cell:{name}", "reason": errors[0]} for name, errors in report["left_out"].items()]
    return cells + report["left_out_arcs"]


def command_char(arguments):
    from vilscale.char.flow import characterise, unlisted

    # the pending list is read first, so a broken list fails before the runs
    rows = pending_rows(arguments.pending)
    run = arguments.run or f"{datetime.date.today():%Y%m%d}-char"
    out = arguments.out or f"build/liberty/{arguments.corner}"
    committed = {name: value for name, value in (("constraints", arguments.constraints),
                                                  ("constraints_out", arguments.constraints_out)) if value}
    results = characterise(arguments.cells, arguments.corner, run, out, jobs=arguments.jobs, build=arguments.build,
                           criterion=arguments.criterion, fraction=arguments.pushout_fraction, **committed)
    items, gates = [], []
    for path, report in results:
        print(f"wrote {path}")
        items += left_out_items(report)
        gates += report.get("gate_misses", [])
    missing = unlisted(items, rows)
    for item in items:
        listed = "not on" if item in missing else "on"
        print(f"left out {item['key']} ({listed} {arguments.pending}): {item['reason']}")
    for item in gates:
        print(f"vilscale char: accuracy gate {item['key']} failed: {item['reason']}", file=sys.stderr)
    if missing:
        print(f"vilscale char: left out and not on {arguments.pending}: "
              + ", ".join(item["key"] for item in missing), file=sys.stderr)
        return 1
    if gates:
        return 1
    return 1 if items and arguments.strict else 0


def command_pending(arguments):
    rows = pending_rows(arguments.file, check=True)
    print(f"== {arguments.file}: {len(rows)} open rows")
    for row in rows:
        print(f"{row.key}  {row.reason}")


def command_report(arguments):
    from vilscale.report import write_report
    out = arguments.out or f"runs/{arguments.run}.md"
    write_report(arguments.run, arguments.library_report, arguments.stages, arguments.signoff, out)
    print(f"wrote {out}")


def command_map(arguments):
    from vilscale.check.mapping import map_design
    result = map_design(arguments.liberty, arguments.design, arguments.top, arguments.sdc, arguments.out)
    roles = result.roles
    print(f"{roles.path}: inverters {', '.join(roles.inverters)}; AOIs {', '.join(roles.aois)}; "
          f"flip-flops with a clear {', '.join(roles.clear_flops)}")
    print(f"{result.versions['yosys']}: {result.seconds['yosys']:.2f} s wall")
    if "sta" in result.seconds:
        print(f"OpenSTA {result.versions['sta']}: {result.seconds['sta']:.2f} s wall")
    for cell, count in sorted(result.cells.items()):
        print(f"{count:6d}  {cell}")
    if result.path is not None:
        path, unit = result.path, roles.time_unit
        print(f"worst path {path.startpoint} to {path.endpoint}: arrival {path.arrival:g}, "
              f"required {path.required:g}, slack {path.slack:g} (time unit {unit})")
    for written in result.written:
        print(f"wrote {written}")
    for line in result.failures:
        print(line, file=sys.stderr)
    return 1 if result.failures else 0


def command_path(arguments):
    from vilscale.check.paths import TOLERANCE, check_path, format_table, worst
    from vilscale.spice.deck import use_models
    use_models(arguments.models)
    outcome = check_path(arguments.design, arguments.late, arguments.early, arguments.corner, arguments.extracted,
                         arguments.out, jobs=arguments.jobs)
    print(format_table(outcome.table))
    criterion = outcome.criterion + (f" (f = {outcome.pushout:g})" if outcome.criterion == "push_out" else "")
    print(f"constraint criterion {criterion}; sta {outcome.sta_seconds[0]:.1f} s wall, "
          f"{outcome.sta_seconds[1]:.1f} s CPU; ngspice {outcome.spice_seconds[0]:.1f} s wall, "
          f"{outcome.spice_seconds[1]:.1f} s CPU")
    row = worst(outcome.table)
    if not outcome.passed:
        print(f"vilscale path: {row.figure} with data {row.edge} is {row.error:+.2%} off OpenSTA's, past the "
              f"{TOLERANCE:.0%} bound", file=sys.stderr)
        return 1
    print(f"worst: {row.figure} with data {row.edge}, {row.error:+.2%}")
    return 0


def _write_library(library, out, twins=None, replacements=()):
    from vilscale.files import write_files
    from vilscale.liberty.twins import write_csv
    from vilscale.liberty.writer import write_file
    outputs = [(out, lambda path: write_file(library, path))]
    if twins:
        outputs.append((twins, lambda path: write_csv(list(replacements), path)))
    for path in write_files(outputs):
        print(f"wrote {path}")


def command_lib_roundtrip(arguments):
    import tempfile

    from vilscale.liberty.compare import count_nodes, first_difference
    from vilscale.liberty.parser import parse_file
    from vilscale.liberty.writer import write_file
    status = 0
    for path in arguments.libraries:
        library = parse_file(path)
        with tempfile.TemporaryDirectory() as folder:
            written = os.path.join(folder, "roundtrip.lib")
            write_file(library, written)
            again = parse_file(written)
        difference = first_difference(library, again)
        counts = ", ".join(f"{count} {name}" for name, count in count_nodes(library).items())
        if difference is None:
            print(f"{path}: equal after the round trip ({counts})")
        else:
            print(f"{path}: differs after the round trip at {difference}")
            status = 1
    return status


def command_lib_subset(arguments):
    from vilscale.liberty.parser import parse_file
    from vilscale.liberty.subset import subset
    library = subset(parse_file(arguments.library), arguments.cells)
    _write_library(library, arguments.out)


class EditStep(argparse.Action):
    """Keeps --set, --delete, --rename and --scale in the order given."""

    def __call__(self, parser, namespace, value, option_string=None):
        steps = getattr(namespace, "steps", None) or []
        steps.append((self.dest, value))
        namespace.steps = steps


def command_lib_edit(arguments):
    from vilscale.liberty import edit
    from vilscale.liberty.parser import parse_file
    steps = getattr(arguments, "steps", None) or []
    if not steps:
        raise edit.EditError("no edit given (--set, --delete, --rename or --scale)")
    library = parse_file(arguments.library)
    for operation, text in steps:
        if operation == "delete":
            count = edit.delete(library, text)
        else:
            path, value = edit.split_assignment(text, operation)
            if operation == "set":
                count = edit.set_attribute(library, path, value)
            elif operation == "rename":
                count = edit.rename(library, path, value)
            else:
                try:
                    factor = float(value)
                except ValueError:
                    raise edit.EditError(f"--scale needs a number, not {value!r}") from None
                count = edit.scale(library, path, factor)
        print(f"{operation} {text}: {count} node{'s' if count != 1 else ''}")
    _write_library(library, arguments.out)


def command_lib_merge(arguments):
    from vilscale.liberty.merge import MergeError, merge
    from vilscale.liberty.parser import parse_file
    refused = {}
    for text in arguments.refused:
        cell, separator, reason = text.partition("=")
        if not separator or not cell or not reason:
            raise MergeError(f"--refused needs CELL=REASON, not {text!r}")
        refused[cell] = reason
    first = parse_file(arguments.first)
    second = parse_file(arguments.second)
    library, replacements = merge(first, second, arguments.cells, refused)
    if arguments.name:
        library.args[0] = arguments.name
    for row in replacements:
        print(f"{row.missing} is replaced by {row.replacement} ({row.rule}): {row.reason}")
    _write_library(library, arguments.out, arguments.twins, replacements)


def parser():
    top = argparse.ArgumentParser(
        prog="vilscale",
        description="Characterise sky130 cells in ngspice and write Liberty for them.")
    top.add_argument("--version", action="version", version=f"vilscale {__version__}")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    netlist = commands.add_parser("netlist", help="extract kit cells with `signoff extract` (parasitics c)")
    netlist.add_argument("cells", nargs="+", metavar="CELL")
    netlist.add_argument("--config", default="signoff/sample.toml", help="signoff configuration to extract with")
    netlist.add_argument("--out", default="build/extracted", help="folder of the netlists")
    netlist.set_defaults(handler=command_netlist)

    models = commands.add_parser(
        "models", help="write the cut-down copy of the kit's device models with the devices the netlists use")
    models.add_argument("netlists", nargs="*", metavar="NETLIST", help="netlists whose devices the copy keeps")
    models.add_argument("--device", action="append", default=[], help="a further subcircuit to keep (repeatable)")
    models.add_argument("--section", action="append", default=None,
                        help="section of the kit's sky130.lib.spice to copy (repeatable; default tt)")
    models.add_argument("--out", default="build/models", help="folder of the copy")
    models.set_defaults(handler=command_models)

    char = commands.add_parser("char", help="characterise cells at one corner and write their library")
    char.add_argument("cells", nargs="+", metavar="CELL")
    char.add_argument("--corner", default="tt_025C_1v80",
                      help="corner named as the kit's Liberty files name it, PROCESS_TEMPC_VOLTS with n for "
                           "a minus and v for the point (tt_025C_1v80, the default, or ff_100C_1v95); the "
                           "model copy must hold section PROCESS (vilscale models --section tt --section ff)")
    char.add_argument("--run", type=run_name, help="run id (default: today's date and 'char')")
    char.add_argument("--out", help="output folder (default: build/liberty/CORNER)")
    char.add_argument("--build", default="build", help="build folder holding extracted/, models/ and runs/")
    char.add_argument("--jobs", type=job_count,
                      help="parallel ngspice processes, at least 1 (default: the cores this process may run on, "
                           "as nproc counts them)")
    char.add_argument("--pending", default="signoff/pending",
                      help="pending list; a left-out cell or arc without a row there makes the exit status 1")
    char.add_argument("--strict", action="store_true", help="exit 1 when a cell or arc is left out, listed or not")
    char.add_argument("--constraints", metavar="FILE",
                      help="take the constraint tables from this committed file, after its hashes match the current "
                           "inputs and a fixed subset of points is bisected again")
    char.add_argument("--constraints-out", metavar="FILE", help="keep the refined constraint tables in this file")
    char.add_argument("--criterion", choices=("push_out", "pass_fail"), default="push_out",
                      help="constraint criterion of the library (default push_out; pass_fail is for diagnosis)")
    char.add_argument("--pushout-fraction", type=fraction, default=0.10, metavar="F",
                      help="push-out limit: clock-to-Q at most 1 + F times its relaxed value (default 0.10)")
    char.set_defaults(handler=command_char)

    pending = commands.add_parser("pending", help="print the pending list; fail on a row that waives an accuracy gate")
    pending.add_argument("--file", default="signoff/pending")
    pending.set_defaults(handler=command_pending)

    report = commands.add_parser("report", help="write the short report runs/RUN.md of a flow run")
    report.add_argument("--run", type=run_name, required=True, help="run id that the library reports name")
    report.add_argument("--library-report", required=True, nargs="+",
                        help="the JSON report beside each written library")
    report.add_argument("--stages", help="build/stages.tsv of the run")
    report.add_argument("--signoff", nargs="+", default=[], help="report.json of each signoff run")
    report.add_argument("--out", help="default: runs/RUN.md")
    report.set_defaults(handler=command_report)

    mapping = commands.add_parser(
        "map", help="map a design onto a library with Yosys and time it in OpenSTA, failing on any warning")
    mapping.add_argument("liberty", metavar="LIBERTY")
    mapping.add_argument("--design", default="designs/counter.v", help="Verilog of the design")
    mapping.add_argument("--top", default="counter", help="top module of the design")
    mapping.add_argument("--sdc", default="designs/counter.sdc", help="constraints with the clock")
    mapping.add_argument("--out", default="build/map", help="folder of the netlist, the logs and map.json")
    mapping.set_defaults(handler=command_map)

    path = commands.add_parser("path", help="time the short path in OpenSTA and in ngspice and compare the figures")
    path.add_argument("--late", required=True, help="library that OpenSTA reads with -max")
    path.add_argument("--early", required=True, help="library that OpenSTA reads with -min")
    path.add_argument("--design", default="designs/path_short.v", help="structural Verilog of the path")
    path.add_argument("--corner", default="tt_025C_1v80", help="corner of both libraries and the decks")
    path.add_argument("--extracted", default="build/extracted", help="folder of the extracted cell netlists")
    path.add_argument("--models", default="build/models/sky130.lib.spice", help="the cut-down model copy")
    path.add_argument("--out", default="build/path", help="folder of the SPEF, SDF, logs and run folders")
    path.add_argument("--jobs", type=job_count, default=1, help="ngspice processes at once, at least 1")
    path.set_defaults(handler=command_path)

    lib = commands.add_parser("lib", help="read, cut, edit and merge Liberty libraries")
    operations = lib.add_subparsers(dest="operation", required=True, metavar="OPERATION")

    roundtrip = operations.add_parser("roundtrip", help="parse, write, parse again and compare the trees")
    roundtrip.add_argument("libraries", nargs="+", metavar="LIBERTY")
    roundtrip.set_defaults(handler=command_lib_roundtrip)

    cut = operations.add_parser("subset", help="keep the listed cells and what they use")
    cut.add_argument("library", metavar="LIBERTY")
    cut.add_argument("--cells", nargs="+", required=True, metavar="CELL")
    cut.add_argument("--out", required=True)
    cut.set_defaults(handler=command_lib_subset)

    edits = operations.add_parser(
        "edit", help="set, delete, rename or scale by path, e.g. --set 'cell(X)/pin(A)/capacitance=0.002'")
    edits.add_argument("library", metavar="LIBERTY")
    edits.add_argument("--set", dest="set", action=EditStep, metavar="PATH=VALUE")
    edits.add_argument("--delete", dest="delete", action=EditStep, metavar="PATH")
    edits.add_argument("--rename", dest="rename", action=EditStep, metavar="PATH=NAME")
    edits.add_argument("--scale", dest="scale", action=EditStep, metavar="PATH=FACTOR")
    edits.add_argument("--out", required=True)
    edits.set_defaults(handler=command_lib_edit)

    join = operations.add_parser(
        "merge", help="merge SECOND into FIRST: FIRST's header, SECOND converted to its units and slew derate")
    join.add_argument("first", metavar="FIRST")
    join.add_argument("second", metavar="SECOND")
    join.add_argument("--out", required=True)
    join.add_argument("--name", help="name of the merged library (default: FIRST's)")
    join.add_argument("--cells", nargs="+", metavar="CELL",
                      help="cells the merged library must hold; a missing one is replaced by its twin")
    join.add_argument("--refused", action="append", default=[], metavar="CELL=REASON",
                      help="a cell whose layout signoff extract refused, so it counts as missing")
    join.add_argument("--twins", help="where to write twins.csv")
    join.set_defaults(handler=command_lib_merge)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    if getattr(arguments, "section", "") is None:
        arguments.section = ["tt"]
    try:
        status = arguments.handler(arguments)
    except BrokenPipeError:
        # a reader such as head closed the pipe; stop without a traceback
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 1
    except Exception as error:
        known = error.__class__.__module__.startswith("vilscale")
        if not known:
            raise
        name = " ".join(filter(None, (arguments.command, getattr(arguments, "operation", None))))
        print(f"vilscale {name}: error: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
