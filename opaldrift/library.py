import re
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import kit, liberty, measure


class CheckError(Exception):
    pass


# pending list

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


# arcs behind written groups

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


# pins and units

def stale_rows(cell, path, corner, pending):
    """Pending rows of a cell at a corner that its written file contradicts, as (number, key, what).

    A row that leaves a group out must name a group that the file lacks, and a row that leaves a
    group's waveforms out a group that the file holds without them."""
    written = {}
    for entry in read_tables(path, 1.0, 1.0):
        written[view_of(cell, entry, path).name] = entry["waveforms"] is not None
    found = []
    for number, key, _ in pending:
        match = re.match(rf"^opal-drift:(left-out|left-out-ecsm):({re.escape(cell.name)}/.+)/{re.escape(corner)}$", key)
        if not match:
            continue
        kind, group = match[1], match[2]
        if kind == "left-out" and group in written:
            found.append((number, key, "the written file holds this group"))
        elif kind == "left-out-ecsm" and group not in written:
            found.append((number, key, "the written file lacks this group, so no row of its waveforms belongs here"))
        elif kind == "left-out-ecsm" and written[group]:
            found.append((number, key, "the written file holds this group's waveforms"))
    return found


def written_pin_loads(path, cell):
    """Rise and fall capacitance of a three-state output as written, which its load index includes."""
    library = liberty.parse_written(path, CheckError)
    for group in library.get_groups("cell"):
        for pin in group.get_groups("pin"):
            if str(pin.args[0]) != cell.output:
                continue
            return rise_and_fall(pin, path, f"three-state pin {cell.output}")
    raise CheckError(f"{path}: no pin {cell.output} in {cell.name}")


def rise_and_fall(pin, path, what):
    """A written pin's rise_capacitance and fall_capacitance, failing with what names it where one is missing."""
    found = {}
    for edge in ("rise", "fall"):
        value = pin[f"{edge}_capacitance"]
        if value is None:
            raise CheckError(f"{path}: {what} has no {edge}_capacitance")
        found[edge] = float(value)
    return found


def pin_capacitances(path):
    """Rise and fall capacitance of every input pin of a written file, read back with liberty-parser."""
    library = liberty.parse_written(path, CheckError)
    found = {}
    for cell in library.get_groups("cell"):
        for group in cell.get_groups("pin"):
            if str(group["direction"]) != "input":
                continue
            found[str(group.args[0])] = rise_and_fall(group, path, f"pin {group.args[0]}")
    return found


def pin_capacitance(path, pin, edge):
    """A written input pin's capacitance on one edge."""
    found = pin_capacitances(path)
    if pin not in found:
        raise CheckError(f"{path}: no input pin {pin}")
    return found[pin][edge]


def written_scales(path):
    """Seconds and farads per unit of a written library, from its own header."""
    library = liberty.parse_written(path, CheckError)
    time_unit = str(library["time_unit"]).strip('"') if library["time_unit"] is not None else None
    load_unit = library["capacitive_load_unit"]
    if time_unit not in kit.TIME_SCALE or not load_unit or str(load_unit[1]).lower() not in kit.CAP_SCALE:
        raise CheckError(f"{path}: cannot read time_unit {time_unit!r} or capacitive_load_unit {load_unit!r}")
    return kit.TIME_SCALE[time_unit], float(load_unit[0]) * kit.CAP_SCALE[str(load_unit[1]).lower()]


# written files

def library_folder(arguments):
    return Path(arguments.lib) if arguments.lib else Path(arguments.build) / "lib" / arguments.corner


def built_files(arguments, pending=()):
    library = kit.get_corner(arguments.corner).library
    built = [cell for cell in cellmod.load_cells().values() if cell.built and cell.library == library]
    return written_files(library_folder(arguments), built, arguments.corner, pending)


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


def uncovered_states(cell, path):
    """Arcs of a pin with several side states that OpenSTA has no group for once the side inputs are constant.

    A state whose when group is written is timed by that group alone on both edges, and a state whose
    group is not written by the pin's default group, so either must hold the edge."""
    written = {view_of(cell, entry, path).name for entry in read_tables(path, 1.0, 1.0)}
    found = []
    for arc in cellmod.combinational_arcs(cell):
        if len(cellmod.side_states(cell, arc.pin)) < 2 or arc.name in written:
            continue
        own = [other for other in cellmod.combinational_arcs(cell)
               if (other.pin, other.side) == (arc.pin, arc.side) and other.name in written]
        default = cellmod.DefaultGroup(cell.name, arc.pin, arc.output, arc.output_edge, ()).name
        if own or default not in written:
            found.append(arc.name)
    return found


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


# the kit's own tables, for the median error against them

def kit_tables(path, cell_name, time_scale, cap_scale):
    """The shipped delay and slew tables of one cell: {(related pin, edge, quantity): (slews, loads, values)}.

    An index missing from a table is taken from its lu_table_template, as Liberty allows."""
    library = liberty.parse_written(path, CheckError)
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    cells = [group for group in library.get_groups("cell") if str(group.args[0]) == cell_name]
    if not cells:
        raise CheckError(f"{path}: the kit's Liberty has no cell {cell_name}")
    found = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            for edge in ("rise", "fall"):
                for kind, quantity in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                    for table in timing.get_groups(kind):
                        template = templates.get(str(table.args[0]) if table.args else "")
                        where = f"{cell_name} {kind} of {related}"
                        indices = []
                        for index in ("index_1", "index_2"):
                            value = table[index]
                            if value is None and template is not None:
                                value = template[index]
                            if value is None:
                                raise CheckError(f"{path}: {where} has no {index}")
                            indices.append(_index(value, path, f"{index} of {where}"))
                        slews = [value * time_scale for value in indices[0]]
                        loads = [value * cap_scale for value in indices[1]]
                        values = np.array(_floats(table["values"], path, f"values of {where}")) * time_scale
                        if values.size != len(slews) * len(loads):
                            raise CheckError(f"{path}: {where} has {values.size} values for a {len(slews)} by "
                                             f"{len(loads)} index")
                        found[(related, edge, quantity)] = (slews, loads, values.reshape(len(slews), len(loads)))
    if not found:
        raise CheckError(f"{path}: the kit's {cell_name} has no delay or slew table")
    return found


def _position(values, wanted):
    for index, value in enumerate(values):
        if abs(value - wanted) <= 1e-9 * abs(wanted):
            return index
    return None


def kit_errors(entries, shipped):
    """Relative error of every written delay and slew against the kit's table at the kit's own grid points.

    Only points of a written table's grid that are also the kit's are compared, because the written
    grid holds the kit's and adds to it. Returns (written group key, quantity, slew, load, written,
    kit) for each point; a written table with no kit table of its pin and edge fails."""
    found = []
    for entry in entries:
        for quantity in ("delay", "slew"):
            key = (entry["pin"], entry["edge"], quantity)
            if key not in shipped:
                raise CheckError(f"the kit has no {quantity} table of {entry['pin']} {entry['edge']} to compare with")
            slews, loads, values = shipped[key]
            for i, slew in enumerate(slews):
                row = _position(entry["slews"], slew)
                for j, load in enumerate(loads):
                    column = _position(entry["loads"], load)
                    if row is None or column is None:
                        continue
                    found.append((key, slew, load, float(entry[quantity][row, column]), float(values[i, j])))
    if not found:
        raise CheckError("no written grid point is one of the kit's, so nothing can be compared with the kit")
    return found


def median_error(errors):
    """Median of |written - kit| / |kit| over the points of kit_errors, in percent."""
    shares = [abs(written - reference) / abs(reference) * 100 for _, _, _, written, reference in errors
              if reference != 0]
    if not shares:
        raise CheckError("every kit value to compare with is zero")
    return float(np.median(shares))
