import numpy as np

from . import library, liberty, measure, refine
from .library import CheckError
from .runs import make_setup
from .spice import Runner


# written crossings

def level_share(name, volts, swing, volt_unit, shares):
    """The run's level share, in percent, that a written ECSM voltage stands for on the output's swing."""
    if volt_unit not in liberty.VOLTAGE_SCALE:
        raise CheckError(f"{name}: unknown voltage_unit {volt_unit!r}")
    share = volts * liberty.VOLTAGE_SCALE[volt_unit] / swing * 100
    for level in shares:
        if abs(share - level) <= liberty.WAVEFORM_ROUNDING * level:
            return level
    raise CheckError(f"{name}: written ECSM level {volts:g} is {share:.6g} % of {swing:g} V, no level of the run "
                     f"({', '.join(f'{level:g}' for level in sorted(shares))} %)")


def crossings_at(name, entry, simulated, swing, volt_unit, delay_share):
    """Error of every written ECSM crossing against simulated points: (ratio, level, point, (written, ngspice)).

    A crossing is allowed 5 % of the point's simulated slew or 2 ps, whichever is larger, because a
    crossing near the input's 50 % point has a time close to zero. The crossing at delay_share is the
    delay, which the delay's own bound judges.
    """
    sign = 1 if entry["edge"] == "rise" else -1
    found = []
    for point, measured in simulated.items():
        volts, times = library.waveform_at(entry, *point)
        if np.any(sign * np.diff(times) <= 0):
            raise CheckError(f"{name}: its ECSM crossings at ({point[0] * 1e12:.1f} ps, {point[1] * 1e15:.2f} fF) "
                             f"do not follow a {entry['edge']} edge")
        for value, written in zip(volts, times):
            share = level_share(name, value, swing, volt_unit, measured.crossings)
            if share == delay_share:
                continue
            reference = measured.crossings[share]
            found.append((abs(written - reference) / measure.allowed(measured.slew), share, point, (written, reference)))
    if not found:
        raise CheckError(f"{name}: no ECSM crossing to judge")
    return found


def crossing_error(name, entry, simulated, swing, volt_unit, delay_share):
    """Worst written ECSM crossing against simulated points: (ratio, level, point, (written, ngspice))."""
    return worst_of(crossings_at(name, entry, simulated, swing, volt_unit, delay_share))


# gate runs

def unseen_points(arguments, pending=()):
    """Worst interpolation error of every written table, and of its ECSM crossings, at points that refinement
    never simulated."""
    files = library.built_files(arguments, pending)
    setup, chosen = make_setup(arguments.corner, arguments.build, [cell.name for cell, _ in files])
    runner = Runner(arguments.build, jobs=arguments.jobs)
    header = setup.header
    ceiling = arguments.ceiling
    if ceiling is None:
        ceiling = refine.most_of_cells(refine.most_unseen, header, chosen)
    budget = measure.Budget(ceiling, "the unseen-point gate")
    rows, crossing_rows = [], []
    records = {"points": [], "crossings": []}
    skipped = {"disable": 0, "bare": 0}
    for cell, (_, path) in zip(chosen, files):
        judged = unseen_runs(runner, setup, cell, path, budget)
        if not judged:
            # a cell whose every group was left out; unlisted_groups holds each to its pending row
            print(f"note: {path} has no timing group, so the unseen-point gate has nothing of it to judge")
            continue
        for view, points, entry, simulated in judged:
            # a disable table's transition is taken from the driven tables, which are judged themselves
            quantities = ("delay",) if view.released else ("delay", "slew")
            rows.append((view.name, len(points),
                         *table_error(entry, {point: simulated[point] for point in points}, quantities)))
            for point in points:
                for quantity in quantities:
                    records["points"].append({
                        "group": view.name, "type": entry["type"], "edge": entry["edge"], "quantity": quantity,
                        "slew": point[0], "load": point[1],
                        "table": measure.bilinear(entry["slews"], entry["loads"], entry[quantity], *point),
                        "ngspice": getattr(simulated[point], quantity),
                    })

            # ecsm crossings
            if view.released or entry["waveforms"] is None:
                skipped["disable" if view.released else "bare"] += 1
                continue
            found = crossings_of(setup, cell, view, points, entry, simulated)
            crossing_rows.append((view.name, len(points), *worst_of(found)))
            for _, level, point, (written, reference) in found:
                records["crossings"].append({
                    "group": view.name, "type": entry["type"], "edge": entry["edge"], "quantity": "crossing",
                    "level": level, "slew": point[0], "load": point[1], "table": written, "ngspice": reference,
                    "ngspice_slew": simulated[point].slew,
                })
    return rows, crossing_rows, skipped, budget, runner, records


def unseen_runs(runner, setup, cell, path, budget):
    """Every written group of a file at its unseen points: (view, points, entry, {point: Point}).

    A default group is judged against its states at its own points, simulated once for all groups
    of its pin. characterize and check ask for exactly these runs, so check reads them from the cache.
    """
    header = setup.header
    entries = library.read_tables(path, header.time_scale, header.cap_scale)
    if not entries:
        return []
    if cell.three_state:
        setup.pin_loads[cell.name] = {edge: value * header.cap_scale
                                      for edge, value in library.written_pin_loads(path, cell).items()}
    requests = []
    for entry in entries:
        slews, loads = header.grids[cell.name][entry["edge"]]
        shipped = refine.Grid([s * header.time_scale for s in slews], [l * header.cap_scale for l in loads])
        try:
            points = refine.check_unseen(refine.Grid(entry["slews"], entry["loads"]), shipped)
        except measure.MeasureError as error:
            raise CheckError(f"{path}: {entry['pin']} {entry['edge']}: {error}")
        view = library.view_of(cell, entry, path)
        if cell.three_state and not view.released:
            points = points + summed_points(entry, setup.own_load(cell, entry["edge"]))
        requests.append((view, points, entry))

    wanted = {}
    for view, points, _ in requests:
        for arc in view.states:
            wanted.setdefault(arc, set()).update(points)
    found = measure.simulate(runner, setup, cell, [(arc, sorted(points)) for arc, points in wanted.items()],
                             budget, label=f"{cell.name} unseen")
    judged = []
    for view, points, entry in requests:
        simulated = measure.measured_views(found, [view])[view]
        judged.append((view, points, entry, {point: simulated[point] for point in points}))
    return judged


def summed_points(entry, own):
    """Every grid point of a three-state output's table at its load index plus the output's own capacitance.

    OpenSTA adds that capacitance to the net, so a net whose other capacitance equals an index reads
    the table there; the run at such a point has exactly the index as its capacitor, which is the
    circuit that signoff simulates at that grid point."""
    return [(slew, load + own) for slew in entry["slews"] for load in entry["loads"]]


def crossings_of(setup, cell, view, points, entry, simulated):
    """Every written ECSM crossing of a driven group at its unseen points, on its output's swing; see crossings_at."""
    header = setup.header
    return crossings_at(view.name, entry, {point: simulated[point] for point in points}, setup.swing(cell, cell.output),
                        header.units["voltage_unit"], header.thresholds[f"output_threshold_pct_{entry['edge']}"])


# verdicts

def table_error(entry, simulated, quantities=("delay", "slew")):
    """Worst error of a written table against simulated points: (ratio, quantity, point, (table, ngspice))."""
    candidates = []
    for point, found in simulated.items():
        for quantity in quantities:
            table = measure.bilinear(entry["slews"], entry["loads"], entry[quantity], *point)
            reference = getattr(found, quantity)
            candidates.append((measure.error_ratio(table, reference), quantity, point, (table, reference)))
    return worst_of(candidates)


def worst_of(candidates):
    """The candidate with the largest error ratio (its first item); the first one found wins a tie."""
    if not candidates:
        raise CheckError("nothing to pick a worst from")
    return measure.first_largest(candidates, key=lambda candidate: candidate[0])


def unseen_verdict(rows):
    """Worst row over every arc and whether it is within its bound (ratio at most 1)."""
    worst = worst_of([(row[2], row) for row in rows])[1]
    return worst, worst[2] <= 1


def print_unseen_row(name, count, ratio, quantity, point, values):
    where = f"({point[0] * 1e12:.1f}, {point[1] * 1e15:.2f})"
    print(f"  {name:44} {count:7d} {ratio:6.3f}  {quantity:8}  {where:22} {values[0] * 1e12:.2f} / {values[1] * 1e12:.2f}")


def print_crossing_verdict(rows, count, skipped):
    """Verdict of the ECSM crossings at the unseen points; no table to judge is a failure."""
    if skipped["disable"]:
        print(f"note: {skipped['disable']} disable tables carry no ECSM waveform, because their output is released, "
              f"so their crossings are not judged")
    if skipped["bare"]:
        print(f"note: {skipped['bare']} driven tables are written without ECSM waveforms, so their crossings are "
              f"not judged")
    if not rows:
        print("FAIL  ECSM crossings at unseen points: no written table carries ECSM waveforms to judge")
        return False
    worst, passed = unseen_verdict(rows)
    name, _, ratio, level, point, _ = worst
    print(f"{'PASS' if passed else 'FAIL'}  ECSM crossings at unseen points: worst {ratio:.3f} of the bound, on {name} "
          f"at {level:g} % ({point[0] * 1e12:.1f} ps, {point[1] * 1e15:.2f} fF), over {count} crossings of "
          f"{len(rows)} tables")
    return passed
