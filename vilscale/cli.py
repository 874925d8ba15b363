"""The vilscale command."""

import argparse
import datetime
import os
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


def job_count(text):
    """An argparse type: a whole number of ngspice processes, at least 1."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {count}")
    return count


def left_out_items(report):
    """Every cell and arc a char run left out, as {key, reason} items."""
    cells = [{"key": f"vilscale:cell:{name}", "reason": errors[0]} for name, errors in report["left_out"].items()]
    return cells + report["left_out_arcs"]


def command_char(arguments):
    from vilscale.char.flow import characterise, unlisted
    from vilscale.pending import read_pending

    # the pending list is read first, so a broken list fails before the runs
    rows = read_pending(arguments.pending)
    run = arguments.run or f"{datetime.date.today():%Y%m%d}-char"
    out = arguments.out or f"build/liberty/{arguments.corner}"
    path, report = characterise(arguments.cells, arguments.corner, run, out, jobs=arguments.jobs,
                                build=arguments.build)
    print(f"wrote {path}")

    items = left_out_items(report)
    missing = unlisted(items, rows)
    for item in items:
        listed = "not on" if item in missing else "on"
        print(f"left out {item['key']} ({listed} {arguments.pending}): {item['reason']}")
    if missing:
        print(f"vilscale char: left out and not on {arguments.pending}: "
              + ", ".join(item["key"] for item in missing), file=sys.stderr)
        return 1
    return 1 if items and arguments.strict else 0


def command_pending(arguments):
    from vilscale.pending import check_pending
    rows = check_pending(arguments.file)
    print(f"== {arguments.file}: {len(rows)} open rows")
    for row in rows:
        print(f"{row.key}  {row.reason}")


def command_report(arguments):
    from vilscale.report import write_report
    out = arguments.out or f"runs/{arguments.run}.md"
    write_report(arguments.run, arguments.library_report, arguments.stages, arguments.signoff, out)
    print(f"wrote {out}")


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
                           "a minus and v for the point (tt_025C_1v80, the default, or ss_n40C_1v60)")
    char.add_argument("--run", help="run id (default: today's date and 'char')")
    char.add_argument("--out", help="output folder (default: build/liberty/CORNER)")
    char.add_argument("--build", default="build", help="build folder holding extracted/ and runs/")
    char.add_argument("--jobs", type=job_count, help="parallel ngspice processes, at least 1 (default: all cores)")
    char.add_argument("--pending", default="signoff/pending",
                      help="pending list; a left-out cell or arc without a row there makes the exit status 1")
    char.add_argument("--strict", action="store_true", help="exit 1 when a cell or arc is left out, listed or not")
    char.set_defaults(handler=command_char)

    pending = commands.add_parser("pending", help="print the pending list; fail on a row that waives an accuracy gate")
    pending.add_argument("--file", default="signoff/pending")
    pending.set_defaults(handler=command_pending)

    report = commands.add_parser("report", help="write the short report runs/RUN.md of a flow run")
    report.add_argument("--run", required=True)
    report.add_argument("--library-report", required=True, help="the JSON report beside the written library")
    report.add_argument("--stages", help="build/stages.tsv of the run")
    report.add_argument("--signoff", help="report.json of the signoff run")
    report.add_argument("--out", help="default: runs/RUN.md")
    report.set_defaults(handler=command_report)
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
        print(f"vilscale {arguments.command}: error: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
