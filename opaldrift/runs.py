import resource
import sys
from pathlib import Path

from . import cells as cellmod
from . import decks, kit
from .spice import ngspice_version


def log(message):
    print(message, file=sys.stderr, flush=True)


def cpu_seconds():
    """User and system time of this process and of every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def work_line(step, runner, points, seconds, note=""):
    """ngspice's own count of a step's work, which does not depend on the machine."""
    counts, fresh = runner.counts, runner.fresh
    share = f"{counts['time_points'] / points:.1f}" if points else "none"
    return (f"work of {step}: {counts['time_points']} accepted time points and {counts['iterations']} transient "
            f"iterations over {points} points ({share} time points a point{note}), {fresh['time_points']} of them "
            f"simulated in this run; {seconds:.1f} CPU seconds")


def make_setup(corner_name, build, cell_names=None, options=decks.DEFAULT_OPTIONS, netlist=None, cell_table=None):
    corner = kit.get_corner(corner_name)
    table = cellmod.load_cells(cell_table)
    if cell_names:
        unknown = [name for name in cell_names if name not in table]
        if unknown:
            raise cellmod.CellError(f"unknown cell {', '.join(unknown)}; known cells: {', '.join(table)}")
        chosen = [table[name] for name in cell_names]
        foreign = [cell.name for cell in chosen if cell.library != corner.library]
        if foreign:
            raise cellmod.CellError(f"{', '.join(foreign)} is not a cell of {corner.library}, the library of corner "
                                    f"{corner_name}")
    else:
        chosen = [cell for cell in table.values() if cell.built and cell.library == corner.library]
    header = kit.read_header(kit.shipped_liberty(corner), [cell.name for cell in chosen])
    for cell in chosen:
        kit.add_loads(header, cell)
    staged = {cell.name: kit.stage_cell(cell, Path(build) / "stage", source=netlist) for cell in chosen}
    setup = decks.Setup(corner, header, staged, options=options, ngspice_version=ngspice_version())
    return setup, chosen
