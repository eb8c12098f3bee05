"""Command line of anshift."""

import argparse
import importlib
import pathlib
import sys

from anshift import netlist, rules
from anshift.layout.geometry import LayoutError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def _techfile(args):
    from anshift import techfile
    techfile.main(args.template, ROOT, rules_path=args.rules)


def _site(args):
    from anshift import techfile
    techfile.write_site(args.template, ROOT, rules_path=args.rules)


def _fold(args):
    from anshift import fold
    for cell in args.cells:
        fold.main(cell, args.template, ROOT)


def _synthesize(args):
    from anshift.layout import synthesize
    for cell in args.cells:
        synthesize.main(cell, args.template, ROOT)


def _finish(args):
    from anshift.layout import finish
    for cell in args.cells:
        finish.main(cell, args.template, ROOT)


def _retarget(args):
    from anshift.layout import retarget
    for cell in args.cells:
        retarget.retarget(cell, ROOT)


def _cdl(args):
    from anshift import views
    views.write_cdl(args.cell, ROOT, name=args.name)


def _verilog(args):
    from anshift import views_verilog
    try:
        return views_verilog.main(args.cells, args.lib, ROOT)
    except views_verilog.VerilogViewError as error:
        print(f"anshift verilog: {error}", file=sys.stderr)
        return 1


def _schematic_check(args):
    from anshift.benches import schematic_check
    options = ["--retention"] * args.retention + ["--race"] * args.race + ["--extracted"] * args.extracted
    results = []
    for cell in args.cells:

        # Read a dh cell's schematic from its CDL view, which renames the shared schematic
        shared = ["--schematic", str(ROOT / "build" / "views" / "cdl" / f"{cell}.cdl")] if cell.endswith("_dh") else []
        results.append(schematic_check.main([cell] + shared + options))
    return max(results)


# Own checks: command, module, exception and help
CHECKS = (
    ("retarget-check", "checks.retarget_check", "RetargetCheckError",
     "prove with netgen and total W and L per model that CELL_dh holds the same circuit as CELL"),
    ("device-check", "checks.device_check", "DeviceCheckError",
     "check that the extracted devices of CELL, and the markers over its gates, give only the four allowed types"),
    ("rail-check", "checks.rail_check", "RailCheckError", "check the met1 rails of a dh cell in its GDS and LEF"),
)


def _characterize(args):
    from anshift.benches import characterize
    try:
        for cell in args.cells:
            characterize.run(cell, args.corner)
    except characterize.CharacterizeError as error:
        print(f"anshift characterize: {error}", file=sys.stderr)
        return 1
    return 0


def _liberty(args):
    from anshift import views_liberty
    try:
        views_liberty.write(args.corner, args.cells)
    except views_liberty.LibertyError as error:
        print(f"anshift liberty: {error}", file=sys.stderr)
        return 1
    return 0


def _second_check(args):
    from anshift.benches import second_check
    try:
        return second_check.main(args.cell, args.corner, ROOT)
    except second_check.SecondCheckError as error:
        print(f"anshift second-check: {error}", file=sys.stderr)
        return 1


def _race_bench(args):
    from anshift.benches import race
    try:
        race.write(args.cells)
    except race.RaceBenchError as error:
        print(f"anshift race-bench: {error}", file=sys.stderr)
        return 1
    return 0


def _validity_report(args):
    from anshift.checks import validity
    return validity.report(ROOT)


def _check(args):
    module = importlib.import_module(f"anshift.{args.module}")
    error = getattr(module, args.error)
    failed = 0
    for cell in args.cells:
        try:
            failed |= module.main(cell, ROOT)
        except error as problem:
            print(f"anshift {args.command}: {problem}", file=sys.stderr)
            failed = 1
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anshift", description="Make SKY130 sequential standard cells.")
    commands = parser.add_subparsers(dest="command", required=True)

    # Technology file
    command = commands.add_parser("techfile", help="write the lclayout technology file of a template")
    command.add_argument("--template", default="hd")
    command.add_argument("--rules", default=str(rules.RULES_PATH))
    command.set_defaults(run=_techfile)

    # Site of a template
    command = commands.add_parser("site", help="write the LEF of a template's own site")
    command.add_argument("--template", default="dh")
    command.add_argument("--rules", default=str(rules.RULES_PATH))
    command.set_defaults(run=_site)

    # Per-cell steps
    for name, run, text in (
            ("fold", _fold, "write the lclayout input view"),
            ("synthesize", _synthesize, "place the cell and route it by negotiated congestion, in gdstk"),
            ("finish", _finish, "add implants, wells, rails, markers and pins")):
        command = commands.add_parser(name, help=text)
        command.add_argument("cells", nargs="+")
        command.add_argument("--template", default="hd")
        command.set_defaults(run=run)

    # Double-height version
    command = commands.add_parser("retarget", help="lay out CELL_dh from the hd placement of CELL")
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=_retarget)

    # CDL view
    command = commands.add_parser("cdl", help="write the CDL view of a cell")
    command.add_argument("cell")
    command.add_argument("--name", help="subcircuit name of the view, for a retargeted cell")
    command.set_defaults(run=_cdl)

    # Verilog model
    command = commands.add_parser("verilog", help="write the Verilog model of a flip-flop with timing from Liberty")
    command.add_argument("cells", nargs="+")
    command.add_argument("--lib", required=True, help="Liberty file that holds every cell")
    command.set_defaults(run=_verilog)

    # Schematic simulation
    command = commands.add_parser("schematic-check", help="simulate the schematic, or the extracted netlist")
    command.add_argument("cells", nargs="+")
    command.add_argument("--retention", action="store_true", help="run the retention probe")
    command.add_argument("--race", action="store_true", help="run the race case of two cells in a chain")
    command.add_argument("--extracted", action="store_true", help="simulate the netlist from signoff extract")
    command.set_defaults(run=_schematic_check)

    # Own checks
    for name, module, error, text in CHECKS:
        command = commands.add_parser(name, help=text)
        command.add_argument("cells", nargs="+")
        command.set_defaults(run=_check, module=module, error=error)

    # Characterisation and the Liberty view
    command = commands.add_parser("characterize", help="characterise extracted cells at one corner in ngspice")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", required=True)
    command.set_defaults(run=_characterize)
    command = commands.add_parser("liberty", help="write build/lib/anshift_CORNER.lib from the characterised figures")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", required=True)
    command.set_defaults(run=_liberty)

    # Second check of one point of each kind of figure
    command = commands.add_parser("second-check",
                                  help="check the characterised figures of CELL against a second simulation or a hand "
                                       "calculation, and write build/second_check/CELL_CORNER.md")
    command.add_argument("cell")
    command.add_argument("--corner", required=True)
    command.set_defaults(run=_second_check)

    # Race bench deck of the drawn flip-flops
    command = commands.add_parser("race-bench",
                                  help="write build/race/race.sp, the race pairs and lone cells of every corner's Liberty")
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=_race_bench)

    # Model validity of every recorded ngspice run
    command = commands.add_parser("validity-report",
                                  help="print the model validity scans in build/checks/validity and judge them")
    command.set_defaults(run=_validity_report)

    args = parser.parse_args(argv)
    try:
        result = args.run(args)
    except (netlist.NetlistError, rules.RuleError, LayoutError) as error:
        print(f"anshift {args.command}: {error}", file=sys.stderr)
        return 1
    return result or 0
