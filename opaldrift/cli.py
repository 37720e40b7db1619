import argparse
import sys

from . import cells, decks, kit, measure
from .build import characterize
from .checks import run_checks
from .convention import run_convention
from .devices import DeviceError, run_devices
from .drift import DriftError, run_diff
from .library import CheckError
from .liberty import LibertyError
from .report import ReportError, run_corners_report, run_report
from .sensitivity import run_sensitivity
from .spice import SpiceError
from .synth import SynthError

FAILURES = (SpiceError, measure.MeasureError, cells.CellError, kit.KitError, decks.DeckError, LibertyError, CheckError,
            SynthError, ReportError, DriftError, DeviceError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="opal-drift", description="re-characterise SG13G2 cells with ngspice")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterize", help="write per-cell Liberty for one corner")
    run.add_argument("--corner", default="tt_1p20V_25C")
    run.add_argument("--cells", nargs="*", help="cells to characterise (default: the built cells of the cell table)")
    run.add_argument("--build", default="build")
    run.add_argument("--out", help="folder of the written Liberty (default: BUILD/lib/CORNER)")
    run.add_argument("--ceiling", type=int, help="most table points the run may simulate (default: the most its "
                                                 "cells can need with every axis at the refinement cap)")
    run.add_argument("--jobs", type=int, help="ngspice runs at once (default: every core this process may use)")
    run.add_argument("--options", default=decks.DEFAULT_OPTIONS, help="ngspice .option line")
    run.add_argument("--netlist", help="cell netlist in place of the kit's")
    run.add_argument("--cell-table", help="cell table in place of config/cells.toml")
    run.add_argument("--playback-ceiling", type=int,
                     help="most points that the playback of the written waveforms may simulate (default: the corner's own)")

    check = commands.add_parser("check", help="the project's own gates on a written library")
    check.add_argument("--corner", default="tt_1p20V_25C")
    check.add_argument("--build", default="build")
    check.add_argument("--lib", help="folder of the written Liberty (default: BUILD/lib/CORNER)")
    check.add_argument("--jobs", type=int)
    check.add_argument("--pending", default="signoff/pending")
    check.add_argument("--ceiling", type=int, help="most points the unseen-point gate may simulate (default: the most "
                                                   "it can judge on its cells' grids at the refinement cap)")
    check.add_argument("--playback-ceiling", type=int, help="most points the playback gate may simulate (default: the corner's own)")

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

    study = commands.add_parser("sensitivity", help="supply sensitivity of every driven arc in the paper's fixture")
    study.add_argument("--corner", default="tt_1p20V_25C")
    study.add_argument("--build", default="build")
    study.add_argument("--jobs", type=int)
    study.add_argument("--sample", action="store_true", help="the first driven arc of every cell only")
    study.add_argument("--claims", action="store_true",
                       help="also the paper's claims: load and sizing independence and the ring's VDD sweep")
    study.add_argument("--out", help="also write the table to this file")
    study.add_argument("--run", default="", help="the run the written table names")
    study.add_argument("--pending", default="signoff/pending")

    devices = commands.add_parser("devices", help="the process specification's figures of the HBTs at one model section")
    devices.add_argument("--corner", default="hbt_typ", help="section of cornerHBT.lib: hbt_typ, hbt_bcs or hbt_wcs")
    devices.add_argument("--build", default="build")
    devices.add_argument("--jobs", type=int)
    devices.add_argument("--limits", default="signoff/sg13g2_hbt.limits.toml", help="the specification's limits")

    diff = commands.add_parser("diff", help="drift of a candidate configuration against a reference, worst arc first")
    diff.add_argument("--reference", required=True,
                      help="lib=FOLDER of written Liberty, default, or KEY=VALUE[,KEY=VALUE] of reltol and method; "
                           "hbt=SECTION, with reltol and method, for the HBT figures")
    diff.add_argument("--candidate", required=True, help="a configuration, as --reference")
    diff.add_argument("--corner", default="tt_1p20V_25C", help="the corner of a simulated side")
    diff.add_argument("--cells", nargs="*", help="cells to compare (default: every cell of both sides)")
    diff.add_argument("--check", action="store_true", help="exit 1 when any group is out of tolerance")
    diff.add_argument("--build", default="build")
    diff.add_argument("--jobs", type=int)
    diff.add_argument("--ceiling", type=int, help="most table points a simulated side may simulate "
                                                  "(default: the most its cells can need on their grids)")
    diff.add_argument("--pending", default="signoff/pending")

    corners = commands.add_parser("corners-report", help="the release's figures per corner, as a short RST table")
    corners.add_argument("--build", default="build")
    corners.add_argument("--signoff", default="build/signoff/sg13g2_corners/report.json")
    corners.add_argument("--pending", default="signoff/pending")
    corners.add_argument("--out", help="also write the table to this file")
    corners.add_argument("--run", default="", help="the run the report names")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command in ("characterize", "check"):
            arguments.playback_ceiling = kit.ceiling_of(arguments.corner, "playback_ceiling", arguments.playback_ceiling)
        if arguments.command == "characterize":
            characterize(
                arguments.corner, build=arguments.build, cell_names=arguments.cells, ceiling=arguments.ceiling,
                jobs=arguments.jobs, options=arguments.options, netlist=arguments.netlist, out=arguments.out,
                cell_table=arguments.cell_table, playback_ceiling=arguments.playback_ceiling,
            )
        elif arguments.command == "check":
            return run_checks(arguments)
        elif arguments.command == "convention":
            return run_convention(arguments)
        elif arguments.command == "report":
            return run_report(arguments)
        elif arguments.command == "sensitivity":
            return run_sensitivity(arguments)
        elif arguments.command == "devices":
            return run_devices(arguments)
        elif arguments.command == "diff":
            return run_diff(arguments)
        elif arguments.command == "corners-report":
            return run_corners_report(arguments)
    except FAILURES as error:
        print(f"opal-drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
