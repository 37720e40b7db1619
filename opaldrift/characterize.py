from . import cells as cellmod
from . import measure, refine
from .runs import log


def characterize_cell(runner, setup, cell, budget, grids=None):
    """Truth table, tables with refinement and pin capacitances of one cell.

    grids, where given, holds the cell's (slews, loads) of an output edge in seconds and farads: that
    edge's tables are measured on that grid and refinement adds no point, as drift's common grid needs."""
    outputs = measure.check_truth(runner, setup, cell)
    header = setup.header
    first_slew = header.grids[cell.name]["rise"][0][0] * header.time_scale
    capacitances = {}
    if cell.three_state:
        # the load index of a three-state output includes the pin, so it is measured first
        first_loads = {edge: header.grids[cell.name][edge][1][0] * header.cap_scale for edge in ("rise", "fall")}
        capacitances[cell.output], states = measure.output_capacitance(runner, setup, cell, first_slew, first_loads)
        setup.pin_loads[cell.name] = capacitances[cell.output]
        for edge, state in states.items():
            log(f"  {cell.name}: {cell.output} {edge} capacitance {capacitances[cell.output][edge] * 1e15:.3f} fF "
                f"with {', '.join(f'{name}={level}' for name, level in state.items())}")
    arcs = cellmod.all_arcs(cell, outputs)
    tables, misses, orphans = [], {}, []
    for edge in ("rise", "fall"):
        if grids is not None and edge in grids:
            slews, loads = grids[edge]
            grid = refine.Grid(list(slews), list(loads), refine.CAP_ADDED, refine.CAP_ADDED)
        else:
            slews, loads = header.grids[cell.name][edge]
            grid = refine.Grid([s * header.time_scale for s in slews], [l * header.cap_scale for l in loads])
        edge_arcs = [arc for arc in arcs if arc.output_edge == edge]
        found, missed = refine.refine(runner, setup, cell, edge_arcs, grid, budget, log=log)
        kept, left = refine.released_or_left_out(found)
        tables += kept
        orphans += left
        misses.update(missed)
    first_load = header.grids[cell.name]["rise"][1][0] * header.cap_scale - setup.own_load(cell, "rise")
    capacitances.update(measure.pin_capacitances(runner, setup, cell, first_slew, first_load))
    return tables, misses, orphans, capacitances
