import json
import re
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import kit, liberty, measure, refine, synth
from .characterize import cpu_seconds, make_setup, work_line
from .spice import Runner

# keys of accuracy gates, which may never stand on the pending list
GATE_KEYS = (
    re.compile(r"^[^:\s]+:(arcs|reference)(:|$)"),
    re.compile(r"^opal-drift:(unseen|centres|playback|timed-paths|paths)(:|$)"),
)


class CheckError(Exception):
    pass


def pending_rows(path):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise CheckError(f"{path}:{number}: row {line.strip()!r} has no reason")
        rows.append((number, parts[0], parts[1].strip()))
    return rows


# a signoff arcs item of a three-state output may stand open on a 'tool:' row, because signoff
# simulates its load index without the pin's own capacitance; opal-drift convention judges each one
TOOL_ITEM = re.compile(r"^[^:\s]+:arcs:[^*\s]+$")


def gate_rows(rows):
    return [(number, key) for number, key, reason in rows
            if any(pattern.match(key) for pattern in GATE_KEYS) and not tool_item(key, reason)]


def tool_item(key, reason):
    return bool(TOOL_ITEM.match(key)) and reason.startswith("tool:")


# written tables

def _floats(value, path, what):
    if isinstance(value, list):
        value = ",".join(str(item) for item in value)
    text = str(value).replace('"', "").replace("\\", "")
    try:
        return [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise CheckError(f"{path}: cannot read {what} {text.strip()!r}")


def _index(value, path, what):
    numbers = _floats(value, path, what)
    if len(numbers) < 2 or any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise CheckError(f"{path}: {what} {numbers} is not a rising index")
    return numbers


def read_tables(path, time_scale, cap_scale, same_index=True):
    """Every delay and slew table of a written per-cell file, keyed by related pin and output edge.

    The project writes a group's delay and slew tables on one index, and a file where they differ
    fails, unless same_index is false: drift reads a candidate written by any writer, and then
    each entry also holds the slew table's own index as "slew_slews" and "slew_loads"."""
    library = liberty.parse_written(path, CheckError)
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                when = timing["when"]
                sense = str(timing["timing_sense"])
                timing_type = str(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
                edges = 0
                for edge in ("rise", "fall"):
                    # an edge left out after refinement has neither table, and the group keeps the other edge
                    if not any(timing.get_groups(kind) for kind in (f"cell_{edge}", f"{edge}_transition")):
                        continue
                    edges += 1
                    tables = {}
                    for kind, label in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                        groups = timing.get_groups(kind)
                        if len(groups) != 1:
                            raise CheckError(f"{path}: {cell.args[0]} {related} has {len(groups)} {kind} tables")
                        table = groups[0]
                        where = f"{kind} of {related}"
                        slews = [value * time_scale for value in _index(table["index_1"], path, f"index_1 of {where}")]
                        loads = [value * cap_scale for value in _index(table["index_2"], path, f"index_2 of {where}")]
                        values = np.array(_floats(table["values"], path, f"values of {where}")) * time_scale
                        if values.size != len(slews) * len(loads):
                            raise CheckError(f"{path}: {kind} of {related} has {values.size} values for a "
                                             f"{len(slews)} by {len(loads)} index")
                        tables[label] = (slews, loads, values.reshape(len(slews), len(loads)))
                    if same_index and tables["delay"][:2] != tables["slew"][:2]:
                        raise CheckError(f"{path}: delay and slew of {related} {edge} have different indices")
                    where = f"{cell.args[0]} {related} {str(when).strip(chr(34)) if when is not None else 'default'} {edge}"
                    waveforms = read_waveforms(timing.get_groups(f"{edge}_transition")[0], edge, path, where,
                                               len(tables["slew"][0]) * len(tables["slew"][1]), time_scale)
                    found.append({
                        "cell": str(cell.args[0]),
                        "pin": related,
                        "output": str(pin.args[0]),
                        "when": str(when).strip('"') if when is not None else "",
                        "sense": sense,
                        "type": timing_type,
                        "edge": edge,
                        "slews": tables["delay"][0],
                        "loads": tables["delay"][1],
                        "delay": tables["delay"][2],
                        "slew": tables["slew"][2],
                        "slew_slews": tables["slew"][0],
                        "slew_loads": tables["slew"][1],
                        "waveforms": waveforms,
                    })
                if not edges:
                    raise CheckError(f"{path}: {cell.args[0]} {related} {when or ''} has a timing group with no table")
    return found


def read_waveforms(table, edge, path, where, count, time_scale):
    """The ECSM waveforms of a transition table: (volts, times) for each grid point in row-major order, or None.

    A table with no waveform returns None. One with any must have one for every grid point, numbered in
    order, each with voltages that rise and times that follow the output edge.
    """
    groups = table.get_groups("ecsm_waveform")
    if not groups:
        return None
    if len(groups) != count:
        raise CheckError(f"{path}: {where}: {len(groups)} ecsm_waveform groups for {count} grid points")
    found = []
    for number, group in enumerate(groups):
        label = str(group.args[0]) if group.args else ""
        if label != str(number):
            raise CheckError(f"{path}: {where}: ecsm_waveform ({label}) stands where ({number}) belongs")
        if group["index_1"] is None or group["values"] is None:
            raise CheckError(f"{path}: {where}: ecsm_waveform ({number}) lacks its index_1 or its values")
        volts = _floats(group["index_1"], path, f"index_1 of ecsm_waveform ({number}) of {where}")
        times = [value * time_scale for value in
                 _floats(group["values"], path, f"values of ecsm_waveform ({number}) of {where}")]
        if len(volts) < 2 or len(volts) != len(times):
            raise CheckError(f"{path}: {where}: ecsm_waveform ({number}) has {len(volts)} voltages and "
                             f"{len(times)} times")
        if any(b <= a for a, b in zip(volts, volts[1:])):
            raise CheckError(f"{path}: {where}: ecsm_waveform ({number}) has voltages that do not rise")
        steps = np.diff(times) if edge == "rise" else -np.diff(times)
        if np.any(steps <= 0):
            raise CheckError(f"{path}: {where}: ecsm_waveform ({number}) has times that do not follow a {edge} edge")
        found.append((np.array(volts), np.array(times)))
    return found


def waveform_at(entry, slew, load):
    """Crossing times of an entry's ECSM waveform at one slew and load, each interpolated bilinearly."""
    if not entry.get("waveforms"):
        raise CheckError(f"{entry['cell']} {entry['pin']} {entry['edge']}: the table has no ECSM waveform")
    slews, loads = entry["slews"], entry["loads"]
    volts = entry["waveforms"][0][0]
    if any(not np.array_equal(levels, volts) for levels, _ in entry["waveforms"]):
        raise CheckError(f"{entry['cell']} {entry['pin']} {entry['edge']}: its ECSM waveforms differ in their voltages")
    times = np.array([times for _, times in entry["waveforms"]]).reshape(len(slews), len(loads), len(volts))
    return volts, np.array([measure.bilinear(slews, loads, times[:, :, level], slew, load)
                            for level in range(len(volts))])


def level_share(name, volts, vdd, volt_unit, shares):
    """The run's level share, in percent, that a written ECSM voltage stands for."""
    if volt_unit not in liberty.VOLTAGE_SCALE:
        raise CheckError(f"{name}: unknown voltage_unit {volt_unit!r}")
    share = volts * liberty.VOLTAGE_SCALE[volt_unit] / vdd * 100
    for level in shares:
        if abs(share - level) <= liberty.WAVEFORM_ROUNDING * level:
            return level
    raise CheckError(f"{name}: written ECSM level {volts:g} is {share:.6g} % of {vdd:g} V, no level of the run "
                     f"({', '.join(f'{level:g}' for level in sorted(shares))} %)")


def crossings_at(name, entry, simulated, vdd, volt_unit, delay_share):
    """Error of every written ECSM crossing against simulated points: (ratio, level, point, (written, ngspice)).

    A crossing is allowed 5 % of the point's simulated slew or 2 ps, whichever is larger, because a
    crossing near the input's 50 % point has a time close to zero. The crossing at delay_share is the
    delay, which the delay's own bound judges.
    """
    sign = 1 if entry["edge"] == "rise" else -1
    found = []
    for point, measured in simulated.items():
        volts, times = waveform_at(entry, *point)
        if np.any(sign * np.diff(times) <= 0):
            raise CheckError(f"{name}: its ECSM crossings at ({point[0] * 1e12:.1f} ps, {point[1] * 1e15:.2f} fF) "
                             f"do not follow a {entry['edge']} edge")
        for value, written in zip(volts, times):
            share = level_share(name, value, vdd, volt_unit, measured.crossings)
            if share == delay_share:
                continue
            reference = measured.crossings[share]
            found.append((abs(written - reference) / measure.allowed(measured.slew), share, point, (written, reference)))
    if not found:
        raise CheckError(f"{name}: no ECSM crossing to judge")
    return found


def crossing_error(name, entry, simulated, vdd, volt_unit, delay_share):
    """Worst written ECSM crossing against simulated points: (ratio, level, point, (written, ngspice))."""
    return worst_of(crossings_at(name, entry, simulated, vdd, volt_unit, delay_share))


def when_levels(text, path):
    """Levels of a when string that is a conjunction of pins and inverted pins."""
    levels = {}
    for literal in text.split("&"):
        literal = literal.strip()
        name = literal[1:].strip() if literal.startswith("!") else literal
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) or name in levels:
            raise CheckError(f"{path}: cannot read when {text!r}")
        levels[name] = 0 if literal.startswith("!") else 1
    return levels


def view_of(cell, entry, path=""):
    """The simulated arc behind a written timing group, or the default group of all its side states."""
    view = group_view(cell, entry, path)
    if entry["type"] != "combinational":
        if view.sense != entry["sense"]:
            raise CheckError(f"{path}: {cell.name} {entry['pin']} {entry['type']}: written sense {entry['sense']} "
                             f"differs from the three_state expression's {view.sense}")
    elif view.sense != entry["sense"]:
        raise CheckError(f"{path}: {cell.name} {entry['pin']} {entry['when'] or 'default'}: written sense "
                         f"{entry['sense']} differs from the function's {view.sense}")
    return view


def group_view(cell, entry, path=""):
    """The arc or default group that a written timing group stands for, whatever sense it was written with."""
    if entry["type"] != "combinational":
        chosen = [arc for arc in cellmod.three_state_arcs(cell)
                  if (arc.pin, arc.timing_type, arc.output_edge) == (entry["pin"], entry["type"], entry["edge"])]
        if not chosen:
            raise CheckError(f"{path}: {cell.name} {entry['pin']} has a {entry['type']} {entry['edge']} table "
                             f"that its three_state expression does not give")
        return chosen[0]
    states = cellmod.side_states(cell, entry["pin"])
    arcs = []
    for side, sense in states:
        input_edge = entry["edge"] if sense == "positive_unate" else ("fall" if entry["edge"] == "rise" else "rise")
        arcs.append(cellmod.Arc(cell.name, entry["pin"], cell.output, side, entry["edge"], input_edge))
    if entry["when"]:
        levels = when_levels(entry["when"], path)
        chosen = [arc for arc in arcs if dict(arc.side) == levels]
        if not chosen:
            raise CheckError(f"{path}: {cell.name} {entry['pin']}: when {entry['when']!r} is not a side state "
                             f"at which the output follows {entry['pin']}")
        return chosen[0]
    if len(arcs) == 1:
        return arcs[0]
    return cellmod.DefaultGroup(cell.name, entry["pin"], cell.output, entry["edge"], tuple(arcs))


def written_files(lib, cells, corner, pending):
    """The written file of every cell, failing on one that is neither written nor listed as left out."""
    listed = {key for _, key, _ in pending}
    files = []
    for cell in cells:
        path = Path(lib) / f"{cell.name}.lib"
        if path.exists():
            files.append((cell, path))
        elif f"sg13g2:liberty:{cell.name}/{corner}/present" not in listed:
            raise CheckError(f"{path}: no written Liberty, and no pending row leaves {cell.name} out")
    if not files:
        raise CheckError(f"{lib}: no written Liberty to check")
    return files


def unlisted_groups(cell, path, corner, pending):
    """Groups and edges that the cell's function gives but its written file lacks, with no pending row.

    Every group and edge left out of a written file stands on the pending list as
    opal-drift:left-out:GROUP/CORNER, so nothing leaves the library unsaid.
    """
    listed = {key for _, key, _ in pending}
    arcs = cellmod.all_arcs(cell)
    expected = [arc.name for arc in arcs] + [group.name for group in cellmod.default_groups(arcs)]
    written = set()
    for entry in read_tables(path, 1.0, 1.0):
        written.add(view_of(cell, entry, path).name)
    return [name for name in expected if name not in written and f"opal-drift:left-out:{name}/{corner}" not in listed]


def unlisted_waveforms(cell, path, corner, pending):
    """Driven groups written without ECSM waveforms and with no pending row that leaves their waveforms out.

    A group whose waveforms miss playback keeps its tables and stands on the pending list as
    opal-drift:left-out-ecsm:GROUP/CORNER, so a driven table never loses its waveforms unsaid.
    """
    listed = {key for _, key, _ in pending}
    found = []
    for entry in read_tables(path, 1.0, 1.0):
        if entry["type"] == "three_state_disable" or entry["waveforms"] is not None:
            continue
        name = view_of(cell, entry, path).name
        if f"opal-drift:left-out-ecsm:{name}/{corner}" not in listed:
            found.append(name)
    return found


def written_pin_loads(path, cell):
    """Rise and fall capacitance of a three-state output as written, which its load index includes."""
    library = liberty.parse_written(path, CheckError)
    for group in library.get_groups("cell"):
        for pin in group.get_groups("pin"):
            if str(pin.args[0]) != cell.output:
                continue
            found = {}
            for edge in ("rise", "fall"):
                value = pin[f"{edge}_capacitance"]
                if value is None:
                    raise CheckError(f"{path}: three-state pin {cell.output} has no {edge}_capacitance")
                found[edge] = float(value)
            return found
    raise CheckError(f"{path}: no pin {cell.output} in {cell.name}")


def written_scales(path):
    """Seconds and farads per unit of a written library, from its own header."""
    library = liberty.parse_written(path, CheckError)
    time_unit = str(library["time_unit"]).strip('"') if library["time_unit"] is not None else None
    load_unit = library["capacitive_load_unit"]
    if time_unit not in kit.TIME_SCALE or not load_unit or str(load_unit[1]).lower() not in kit.CAP_SCALE:
        raise CheckError(f"{path}: cannot read time_unit {time_unit!r} or capacitive_load_unit {load_unit!r}")
    return kit.TIME_SCALE[time_unit], float(load_unit[0]) * kit.CAP_SCALE[str(load_unit[1]).lower()]


def library_folder(arguments):
    return Path(arguments.lib) if arguments.lib else Path(arguments.build) / "lib" / arguments.corner


def built_files(arguments, pending=()):
    built = [cell for cell in cellmod.load_cells().values() if cell.built]
    return written_files(library_folder(arguments), built, arguments.corner, pending)


def unseen_points(arguments, pending=()):
    """Worst interpolation error of every written table, and of its ECSM crossings, at points that refinement
    never simulated."""
    files = built_files(arguments, pending)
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
            found = crossings_of(setup, view, points, entry, simulated)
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
    entries = read_tables(path, header.time_scale, header.cap_scale)
    if not entries:
        return []
    if cell.three_state:
        setup.pin_loads[cell.name] = {edge: value * header.cap_scale
                                      for edge, value in written_pin_loads(path, cell).items()}
    requests = []
    for entry in entries:
        slews, loads = header.grids[cell.name][entry["edge"]]
        shipped = refine.Grid([s * header.time_scale for s in slews], [l * header.cap_scale for l in loads])
        try:
            points = refine.check_unseen(refine.Grid(entry["slews"], entry["loads"]), shipped)
        except measure.MeasureError as error:
            raise CheckError(f"{path}: {entry['pin']} {entry['edge']}: {error}")
        requests.append((view_of(cell, entry, path), points, entry))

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


def crossings_of(setup, view, points, entry, simulated):
    """Every written ECSM crossing of a driven group at its unseen points; see crossings_at."""
    header = setup.header
    return crossings_at(view.name, entry, {point: simulated[point] for point in points}, setup.vdd,
                        header.units["voltage_unit"], header.thresholds[f"output_threshold_pct_{entry['edge']}"])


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


def run_checks(arguments):
    started = cpu_seconds()
    failed = False

    rows = pending_rows(arguments.pending)
    gates = gate_rows(rows)
    print(f"pending list: {len(rows)} rows")
    for number, key in gates:
        print(f"FAIL  pending row {number} names an accuracy gate: {key}")
        failed = True
    for number, key, reason in rows:
        if tool_item(key, reason):
            print(f"note: pending row {number} leaves signoff item {key} open; opal-drift convention judges it "
                  f"after signoff runs")

    files = built_files(arguments, rows)
    folder = Path(arguments.build) / "synth" / arguments.corner
    try:
        counts = synth.map_design([path for _, path in files], folder)
    except synth.SynthError as error:
        print(f"FAIL  yosys mapping: {error}")
        failed = True
    else:
        listed = ", ".join(f"{name} {count}" for name, count in counts.items())
        print(f"PASS  yosys mapping: {synth.TOP} maps onto the written library with {sum(counts.values())} cells "
              f"and none unmapped ({listed}); script and log in {folder}")

    results, crossings, skipped, budget, unseen_runner, records = unseen_points(arguments, rows)
    simulated = budget.spent
    saved = Path(arguments.build) / "checks" / arguments.corner / "unseen.json"
    saved.parent.mkdir(parents=True, exist_ok=True)
    saved.write_text(json.dumps({"corner": arguments.corner, **records}) + "\n")
    print("unseen points: worst error of each written table one third into every interval and two thirds "
          "into the last, off the grid in both axes and along every grid line, as a share of 5% or 2 ps; "
          "a default group is judged against the largest delay and the largest slew over its side states, "
          "and a disable group by its delay; the ECSM crossings of each driven table are judged at the same "
          "points, with their level as the quantity, as a share of 5% of the point's simulated slew or 2 ps")
    print(f"  {'arc':44} {'points':>7} {'share':>6}  quantity  at (slew ps, load fF)  table / ngspice ps")
    worst, passed = unseen_verdict(results)
    by_name = {row[0]: row for row in crossings}
    for row in results:
        print_unseen_row(*row)
        if row[0] in by_name:
            name, count, ratio, level, point, values = by_name[row[0]]
            print_unseen_row(name, count, ratio, f"{level:g} %", point, values)
    total = sum(row[1] for row in results)
    print(f"{'PASS' if passed else 'FAIL'}  unseen points: worst {worst[2]:.3f} of the bound, on {worst[0]}, "
          f"over {total} points of {len(results)} tables, from {simulated} simulated points (ceiling {budget.ceiling})")
    failed |= not passed
    failed |= not print_crossing_verdict(crossings, len(records["crossings"]), skipped)
    print(work_line("the unseen-point gate", unseen_runner, simulated, cpu_seconds() - started))

    for cell, path in built_files(arguments, rows):
        for name in unlisted_groups(cell, path, arguments.corner, rows):
            print(f"FAIL  {path}: group {name} is neither written nor left out by a pending row")
            failed = True
        for name in unlisted_waveforms(cell, path, arguments.corner, rows):
            print(f"FAIL  {path}: group {name} is written without ECSM waveforms and no pending row leaves them out")
            failed = True

    # imported here, because playback reads the written files through this module
    from . import playback
    played = cpu_seconds()
    results, skipped, bare, runner, spent = playback.run_gate(arguments, rows)
    passed = playback.print_gate(results, skipped, arguments.playback_ceiling, spent, bare)
    print(work_line("the playback gate", runner, spent, cpu_seconds() - played))
    failed |= not passed

    from . import paths
    timed = cpu_seconds()
    results, skipped, runner, failures = paths.run_gate(arguments, rows)
    passed = paths.print_gate(results, skipped, failures)
    for row in paths.unexplained(skipped, arguments.corner, rows):
        print(f"FAIL  a path that is not timed is not on the pending list: {row}")
        failed = True
    print(work_line("the timed-path gate", runner, len(results), cpu_seconds() - timed))
    print(f"checks took {cpu_seconds() - started:.1f} CPU seconds with ngspice's")
    (Path(arguments.build) / "checks" / arguments.corner / "summary.json").write_text(json.dumps({
        "corner": arguments.corner, "cpu_seconds": round(cpu_seconds() - started, 1),
        "unseen_points": simulated, "unseen_time_points": unseen_runner.counts["time_points"],
    }) + "\n")
    failed |= not passed
    return 1 if failed else 0
