from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import cells as cellmod
from . import kit
from .decks import ECSM_LEVELS


class LibertyError(Exception):
    pass


def parse_written(path, error=LibertyError):
    """A written Liberty file read back with liberty-parser, failing with error and the file named."""
    try:
        return parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such Liberty file")
    except Exception as caught:
        raise error(f"{path}: cannot parse the written Liberty ({str(caught).splitlines()[0]})")


TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")


def library_name(cell, corner):
    return f"{cell}_{corner}"


def _numbers(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def template_name(slews, loads):
    return f"delay_template_{len(slews)}x{len(loads)}"


def _table(name, slews, loads, values, time_scale, cap_scale, indent, waveforms=()):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_numbers(row, time_scale)}"' for row in values)
    groups = "".join(
        f"{pad}  ecsm_waveform ({number}) {{\n"
        f'{pad}    index_1 ("{volts}");\n'
        f'{pad}    values ("{times}");\n'
        f"{pad}  }}\n"
        for number, (volts, times) in enumerate(waveforms)
    )
    return (
        f"{pad}{name} ({template_name(slews, loads)}) {{\n"
        f'{pad}  index_1 ("{_numbers(slews, time_scale)}");\n'
        f'{pad}  index_2 ("{_numbers(loads, cap_scale)}");\n'
        f"{pad}  values ( \\\n{rows} \\\n{pad}  );\n"
        f"{groups}"
        f"{pad}}}\n"
    )


# an ECSM waveform's time at the delay threshold must be the delay and its span between the slew
# thresholds the slew, to within the rounding of the numbers as they are written
WAVEFORM_ROUNDING = 1e-5
VOLTAGE_SCALE = {"1V": 1.0, "1mV": 1e-3}


def ecsm_waveforms(table, header, swing):
    """The ECSM groups of a driven table, one per grid point in row-major order, as written strings.

    Each holds the output levels of decks.ECSM_LEVELS on the output's swing, rising in voltage, and the
    times at which the output crossed them, from the input's delay threshold. A released output has
    none. The writer refuses a waveform whose delay-threshold time is not the delay or whose span
    between the header's slew thresholds, derated, is not the slew.
    """
    if table.arc.released:
        return []
    edge = table.arc.output_edge
    thresholds = header.thresholds
    mid = thresholds[f"output_threshold_pct_{edge}"]
    low = thresholds[f"slew_lower_threshold_pct_{edge}"]
    high = thresholds[f"slew_upper_threshold_pct_{edge}"]
    derate = thresholds["slew_derate_from_library"]
    volt_unit = header.units["voltage_unit"]
    if volt_unit not in VOLTAGE_SCALE:
        raise LibertyError(f"unknown voltage_unit {volt_unit!r}")
    volts = ", ".join(f"{swing * share / 100 / VOLTAGE_SCALE[volt_unit]:.6g}" for share in ECSM_LEVELS)
    if len(table.crossings) != len(table.slews) or any(len(row) != len(table.loads) for row in table.crossings):
        raise LibertyError(f"{table.arc.name}: its crossings do not fit its {len(table.slews)} by "
                           f"{len(table.loads)} grid")
    found = []
    for i, slew in enumerate(table.slews):
        for j, load in enumerate(table.loads):
            crossings = table.crossings[i][j]
            missing = [share for share in ECSM_LEVELS + (mid, low, high) if share not in crossings]
            if missing:
                raise LibertyError(f"{table.arc.name}: no crossing of {missing[0]:g} % at slew {slew:.4g} s, "
                                   f"load {load:.4g} F")
            delay, width = table.delay[i, j], table.slew[i, j]
            if abs(crossings[mid] - delay) > WAVEFORM_ROUNDING * abs(delay):
                raise LibertyError(f"{table.arc.name}: waveform's {mid:g} % time {crossings[mid]:.6g} s differs from "
                                   f"the delay {delay:.6g} s at slew {slew:.4g} s, load {load:.4g} F")
            span = abs(crossings[high] - crossings[low]) * derate
            if abs(span - width) > WAVEFORM_ROUNDING * width:
                raise LibertyError(f"{table.arc.name}: waveform's {low:g} to {high:g} % span {span:.6g} s differs "
                                   f"from the slew {width:.6g} s at slew {slew:.4g} s, load {load:.4g} F")
            times = ", ".join(f"{crossings[share] / header.time_scale:.6g}" for share in ECSM_LEVELS)
            found.append((volts, times))
    return found


def _group_name(arc_tables):
    arcs = [table.arc for table in arc_tables]
    senses = {arc.sense for arc in arcs}
    return "non_unate" if len(senses) > 1 else senses.pop()


# a pad's pad pin, which Liberty marks with is_pad
PAD_PIN = "pad"

# the header comment of every written pad, for the change of its netlist that the runs simulate
PAD_NOTE = ("the antenna diodes (dantenna) of this pad were simulated with the transit time of their "
            "models set to zero, because the kit's models stall every pad transient in ngspice; "
            "method document, section Pads")


def _supply_groups(cell, corner):
    """voltage_map and pg_pin lines of the cell's supply pins, powers first."""
    maps, groups = [], []
    powers = {power for power, _ in (cell.supply_of(pin) for pin in cell.inputs + (cell.output,))}
    for pin in cell.supply_pins:
        maps.append(f"  voltage_map ({pin}, {corner.supply(pin):g});")
        groups += [
            f"    pg_pin ({pin}) {{",
            f"      pg_type : {'primary_power' if pin in powers else 'primary_ground'};",
            f"      voltage_name : {pin};",
            "    }",
        ]
    return maps, groups


def half_groups(cell, tables):
    """The tables of when groups that lack their other output edge.

    OpenSTA takes a when group that case analysis makes true as the pin's only group for both edges, so
    a when group with one edge leaves its state with no arc on the other."""
    groups = {}
    for table in tables:
        arc = table.arc
        if arc.timing_type == "combinational" and arc.when and len(cellmod.side_states(cell, arc.pin)) > 1:
            groups.setdefault((arc.pin, arc.when), []).append(table)
    return [group[0] for group in groups.values() if len(group) == 1]


def write_cell_library(path, cell, corner, header, tables, capacitances, area, command="", without_waveforms=()):
    """One library per cell and corner, named after both so that no two files share a name.

    The groups named in without_waveforms keep their tables and are written with no ECSM waveform,
    because playback judges a group's waveforms apart from its tables. A when group is written with
    both output edges or not at all."""
    half = half_groups(cell, tables)
    if half:
        other = "fall" if half[0].arc.output_edge == "rise" else "rise"
        raise LibertyError(f"{half[0].arc.name}: its when group has no {other} edge, so OpenSTA would time its state "
                           f"with no arc on that edge once the side inputs are constant")
    time_scale = header.time_scale
    cap_scale = header.cap_scale
    units = header.units
    thresholds = header.thresholds
    name = library_name(cell.name, corner.name)

    for table in tables:
        if not np.all(np.isfinite(table.delay)) or not np.all(np.isfinite(table.slew)):
            raise LibertyError(f"{table.arc.name}: table holds a value that is not a number")
        if np.any(table.slew <= 0):
            raise LibertyError(f"{table.arc.name}: slew table holds a value that is not positive")

    maps, groups = _supply_groups(cell, corner)
    lines = [f"/* written by {command or 'opal-drift characterize'} */"]
    if cell.library == "sg13g2_io":
        lines.append(f"/* {PAD_NOTE} */")
    lines += [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        f'  time_unit : "{units["time_unit"]}";',
        f'  voltage_unit : "{units["voltage_unit"]}";',
        f'  current_unit : "{units["current_unit"]}";',
        f'  pulling_resistance_unit : "{units["pulling_resistance_unit"]}";',
        f'  leakage_power_unit : "{units["leakage_power_unit"]}";',
        f"  capacitive_load_unit ({units['capacitive_load_unit'][0]:g},{units['capacitive_load_unit'][1]});",
    ]
    for key in kit.HEADER_THRESHOLDS:
        lines.append(f"  {key} : {thresholds[key]:g};")
    lines += [
        f"  nom_process : {header.nominal['nom_process']:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        *maps,
        f"  operating_conditions ({corner.name}) {{",
        f"    process : {header.nominal['nom_process']:g};",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]

    # ABC asserts that a table has as many index values as its template, so every shape has its own
    shapes = {}
    for table in tables:
        shapes.setdefault(template_name(table.slews, table.loads), table)
    for name, table in shapes.items():
        lines += [
            f"  lu_table_template ({name}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{_numbers(table.slews, time_scale)}");',
            f'    index_2 ("{_numbers(table.loads, cap_scale)}");',
            "  }",
        ]

    lines += [
        f"  cell ({cell.name}) {{",
        f"    area : {area:g};",
    ]
    if cell.library == "sg13g2_io":
        lines.append("    pad_cell : true;")
    lines += groups

    largest_slew = max(max(table.slews) for table in tables) if tables else None
    for pin in cell.inputs:
        if pin not in capacitances:
            raise LibertyError(f"{cell.name}: no capacitance measured for pin {pin}")
        rise = capacitances[pin]["rise"]
        fall = capacitances[pin]["fall"]
        power, ground = cell.supply_of(pin)
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if cell.library == "sg13g2_io" and pin == PAD_PIN:
            lines.append("      is_pad : true;")
        lines += [
            f"      related_power_pin : {power};",
            f"      related_ground_pin : {ground};",
            f"      capacitance : {(rise + fall) / 2 / cap_scale:.6g};",
            f"      rise_capacitance : {rise / cap_scale:.6g};",
            f"      fall_capacitance : {fall / cap_scale:.6g};",
        ]
        if largest_slew is not None:
            lines.append(f"      max_transition : {largest_slew / time_scale:.6g};")
        lines.append("    }")

    lines += [f"    pin ({cell.output}) {{", "      direction : output;"]
    if cell.library == "sg13g2_io" and cell.output == PAD_PIN:
        lines.append("      is_pad : true;")
    lines.append(f'      function : "{cell.function}";')
    if cell.three_state:
        if cell.output not in capacitances:
            raise LibertyError(f"{cell.name}: no capacitance measured for three-state pin {cell.output}")
        rise = capacitances[cell.output]["rise"]
        fall = capacitances[cell.output]["fall"]
        lines += [
            f'      three_state : "{cell.three_state}";',
            f"      capacitance : {(rise + fall) / 2 / cap_scale:.6g};",
            f"      rise_capacitance : {rise / cap_scale:.6g};",
            f"      fall_capacitance : {fall / cap_scale:.6g};",
        ]
    power, ground = cell.supply_of(cell.output)
    output_swing = corner.supply(power) - corner.supply(ground)
    lines += [
        f"      related_power_pin : {power};",
        f"      related_ground_pin : {ground};",
    ]
    if tables:
        largest_load = max(max(table.loads) for table in tables)
        lines.append(f"      max_capacitance : {largest_load / cap_scale:.6g};")

    for pin in cell.inputs:
        # a pin with one side state has one group with no when, as its function leaves nothing to choose
        several = len(cellmod.side_states(cell, pin)) > 1
        groups = {}
        for table in tables:
            if table.arc.pin != pin:
                continue
            kind = table.arc.timing_type
            # every group of a three-state output names its side state: an enable or disable group holds
            # the one output edge that the data input gives, so OpenSTA never times an edge that the
            # data input holds off, and a data group with no when would be taken for a default group
            when = table.arc.when if several or cell.three_state else ""
            edges = groups.setdefault((TIMING_TYPES.index(kind), when), {})
            if table.arc.output_edge in edges:
                raise LibertyError(f"{table.arc.name}: two {table.arc.output_edge} tables for one timing group")
            edges[table.arc.output_edge] = table
        for order, when in sorted(groups, key=lambda key: (key[0], key[1] == "", key[1])):
            edges = groups[(order, when)]
            lines += [
                "      timing () {",
                f'        related_pin : "{pin}";',
                f"        timing_sense : {_group_name(edges.values())};",
                f"        timing_type : {TIMING_TYPES[order]};",
            ]
            if when:
                some = next(iter(edges.values())).arc
                lines += [f'        when : "{when}";', f'        sdf_cond : "{some.sdf_cond}";']
            for edge in ("rise", "fall"):
                if edge not in edges:
                    continue
                table = edges[edge]
                waveforms = ecsm_waveforms(table, header, output_swing)
                if table.arc.name in without_waveforms:
                    waveforms = []
                lines.append(_table(f"cell_{edge}", table.slews, table.loads, table.delay, time_scale, cap_scale, 8).rstrip("\n"))
                lines.append(_table(f"{edge}_transition", table.slews, table.loads, table.slew, time_scale, cap_scale, 8,
                                    waveforms).rstrip("\n"))
            lines.append("      }")
    lines += ["    }", "  }", "}", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
