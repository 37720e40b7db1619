import argparse
import sys

from . import cells, decks, kit, measure
from .liberty import LibertyError
from .spice import SpiceError
from .checks import CheckError
from .synth import SynthError
from .report import ReportError

FAILURES = (SpiceError, measure.MeasureError, cells.CellError, kit.KitError, decks.DeckError, LibertyError, CheckError,
            SynthError, ReportError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="opal-drift", description="re-characterise SG13G2 cells with ngspice")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterize", help="write per-cell Liberty for one corner")
    run.add_argument("--corner", default="tt_1p20V_25C")
    run.add_argument("--cells", nargs="*", help="cells to characterise (default: the built cells of the cell table)")
    run.add_argument("--build", default="build")
    run.add_argument("--out", help="folder of the written Liberty (default: BUILD/lib/CORNER)")
    run.add_argument("--ceiling", type=int, default=14000, help="most table points the run may simulate")
    run.add_argument("--jobs", type=int, help="ngspice runs at once (default: every core this process may use)")
    run.add_argument("--options", default=decks.DEFAULT_OPTIONS, help="ngspice .option line")
    run.add_argument("--netlist", help="cell netlist in place of the kit's")
    run.add_argument("--cell-table", help="cell table in place of config/cells.toml")
    run.add_argument("--playback-ceiling", type=int, default=2000,
                     help="most points that the playback of the written waveforms may simulate")

    check = commands.add_parser("check", help="the project's own gates on a written library")
    check.add_argument("--corner", default="tt_1p20V_25C")
    check.add_argument("--build", default="build")
    check.add_argument("--lib", help="folder of the written Liberty (default: BUILD/lib/CORNER)")
    check.add_argument("--jobs", type=int)
    check.add_argument("--pending", default="signoff/pending")
    check.add_argument("--ceiling", type=int, default=20000, help="most points the unseen-point gate may simulate")
    check.add_argument("--playback-ceiling", type=int, default=2000, help="most points the playback gate may simulate")

    convention = commands.add_parser(
        "convention", help="judge signoff's delays and slews of three-state outputs at the load OpenSTA sums")
    convention.add_argument("--corner", default="tt_1p20V_25C")
    convention.add_argument("--build", default="build")
    convention.add_argument("--lib", help="folder of the written Liberty (default: BUILD/lib/CORNER)")
    convention.add_argument("--report", default="build/signoff/sg13g2/report.json")
    convention.add_argument("--pending", default="signoff/pending")

    report = commands.add_parser("report", help="error histograms per arc class, printed and written as PNG")
    report.add_argument("--corner", default="tt_1p20V_25C")
    report.add_argument("--build", default="build")
    report.add_argument("--signoff", default="build/signoff/sg13g2", help="signoff's output folder of the run")
    report.add_argument("--out", help="also write the summaries to this file, for the committed report")
    report.add_argument("--run", default="", help="the run the committed report names")
    report.add_argument("--pending", default="signoff/pending")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "characterize":
            from .characterize import characterize
            characterize(
                arguments.corner, build=arguments.build, cell_names=arguments.cells, ceiling=arguments.ceiling,
                jobs=arguments.jobs, options=arguments.options, netlist=arguments.netlist, out=arguments.out,
                cell_table=arguments.cell_table, playback_ceiling=arguments.playback_ceiling,
            )
        elif arguments.command == "check":
            from .checks import run_checks
            return run_checks(arguments)
        elif arguments.command == "convention":
            from .convention import run_convention
            return run_convention(arguments)
        elif arguments.command == "report":
            from .report import run_report
            return run_report(arguments)
    except FAILURES as error:
        print(f"opal-drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
