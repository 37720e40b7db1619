"""Drift: a candidate configuration's library against a reference's, arc by arc, worst first."""
import csv
import json
import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import build, decks, devices, kit, library, liberty

# out of tolerance when a delay or slew moves more than 1 % of the reference or 0.5 ps, whichever is
# larger, or an ECSM crossing more than 1 % of the reference's 10 to 90 % span or 0.5 ps
SHARE = 0.01
FLOOR = 0.5e-12
SPAN_LEVELS = (10, 90)
STRUCTURAL = ("present", "function", "timing_sense", "timing_type", "ecsm levels")
OPTION_KEYS = ("reltol", "method")
SIDES = ("reference", "candidate")


class DriftError(Exception):
    pass


# configurations

@dataclass
class Spec:
    text: str
    kind: str                      # "lib", "simulated" or "devices"
    folder: Path = None
    corner: str = None
    options: dict = field(default_factory=dict)
    netlist: Path = None
    section: str = None

    def options_text(self):
        """ngspice options: the project's defaults with this configuration's own in their place."""
        merged = dict(part.split("=", 1) for part in decks.DEFAULT_OPTIONS.split())
        merged.update(self.options)
        return " ".join(f"{key}={value}" for key, value in merged.items())


def parse_spec(text, corner):
    """A configuration: lib=FOLDER, or default, or comma-separated reltol=, method=, corner= and netlist=PATCH, or
    hbt=SECTION with reltol= and method=."""
    text = text.strip()
    if not text:
        raise DriftError("an empty configuration")
    if text == "default":
        return Spec(text, "simulated", corner=corner)
    spec = Spec(text, "simulated", corner=corner)
    for part in text.split(","):
        if "=" not in part:
            raise DriftError(f"configuration {text!r}: {part!r} is not KEY=VALUE")
        key, value = (piece.strip() for piece in part.split("=", 1))
        if not value:
            raise DriftError(f"configuration {text!r}: {key} has no value")
        if key == "lib":
            if text != part:
                raise DriftError(f"configuration {text!r}: lib= stands alone")
            folder = Path(value)
            if not folder.is_dir():
                raise DriftError(f"configuration {text!r}: no folder {folder}")
            if not list(folder.glob("*.lib")):
                raise DriftError(f"configuration {text!r}: {folder} holds no .lib file")
            return Spec(text, "lib", folder=folder)
        if key == "corner":
            try:
                kit.get_corner(value)
            except kit.KitError as error:
                raise DriftError(f"configuration {text!r}: {error}")
            spec.corner = value
            continue
        if key == "hbt":
            if value not in devices.SECTIONS:
                raise DriftError(f"configuration {text!r}: unknown model section {value!r}; known sections: "
                                 f"{', '.join(devices.SECTIONS)}")
            spec.kind, spec.section = "devices", value
            continue
        if key == "netlist":
            patch = Path(value)
            if not patch.is_file():
                raise DriftError(f"configuration {text!r}: no patch {patch}")
            spec.netlist = patch
            continue
        if key in OPTION_KEYS:
            if key == "reltol":
                try:
                    if not float(value) > 0:
                        raise ValueError
                except ValueError:
                    raise DriftError(f"configuration {text!r}: reltol {value!r} is not a positive number")
            if key == "method" and value not in ("trap", "gear"):
                raise DriftError(f"configuration {text!r}: method {value!r} is neither trap nor gear")
            spec.options[key] = value
        else:
            raise DriftError(f"configuration {text!r}: unknown key {key!r}; known: lib, corner, netlist, hbt, "
                             f"{', '.join(OPTION_KEYS)}, or default")
    others = [part.split("=", 1)[0].strip() for part in text.split(",")]
    if spec.kind == "devices" and not set(others) <= {"hbt", *OPTION_KEYS}:
        raise DriftError(f"configuration {text!r}: hbt= joins only with {' and '.join(OPTION_KEYS)}")
    return spec


# reading a library

@dataclass
class Group:
    """One timing group and edge of a written file, as drift compares it: the delay table on its index,
    and the slew table and its ECSM waveforms on theirs."""
    cell: str
    name: str
    sense: str
    type: str
    edge: str
    slews: list
    loads: list
    delay: np.ndarray
    slew: np.ndarray
    waveforms: list
    slew_slews: list = None
    slew_loads: list = None

    def __post_init__(self):
        if self.slew_slews is None:
            self.slew_slews, self.slew_loads = list(self.slews), list(self.loads)

    def index(self, quantity):
        return (self.slews, self.loads) if quantity == "delay" else (self.slew_slews, self.slew_loads)


def group_name(entry, table, path):
    """The project's name of the arc or default group behind a written group, as the pending list names it."""
    cell = table.get(entry["cell"])
    if cell is None:
        raise DriftError(f"{path}: cell {entry['cell']} is not in the cell table")
    try:
        return library.group_view(cell, entry, path).name
    except (library.CheckError, cellmod.CellError) as error:
        raise DriftError(str(error))


def read_library(folder, cells=None):
    """({group name: Group}, {cell: {pin: function}}) of every .lib in folder, or of the named cells."""
    folder = Path(folder)
    paths = sorted(folder.glob("*.lib"))
    if cells:
        missing = [name for name in cells if not (folder / f"{name}.lib").exists()]
        if missing:
            raise DriftError(f"{folder}: no written file of {', '.join(missing)}")
        paths = [folder / f"{name}.lib" for name in cells]
    if not paths:
        raise DriftError(f"{folder}: no written Liberty file")
    groups, functions = {}, {}
    table = cellmod.load_cells()
    for path in paths:
        try:
            time_scale, cap_scale = library.written_scales(path)
            entries = library.read_tables(path, time_scale, cap_scale, same_index=False)
            found, vdd = read_header(path)
        except (library.CheckError, liberty.LibertyError) as error:
            raise DriftError(str(error))
        functions.update(found)
        for entry in entries:
            name = group_name(entry, table, path)
            if name in groups:
                raise DriftError(f"{path}: two groups named {name}")
            values = [entry["delay"], entry["slew"]] + [times for _, times in entry["waveforms"] or []]
            if not all(np.all(np.isfinite(value)) for value in values):
                raise DriftError(f"{path}: {name} holds a value that is not a number")
            waveforms = [(volts / vdd, times) for volts, times in entry["waveforms"] or []]
            groups[name] = Group(entry["cell"], name, entry["sense"], entry["type"], entry["edge"],
                                 list(entry["slews"]), list(entry["loads"]), entry["delay"], entry["slew"],
                                 waveforms, list(entry["slew_slews"]), list(entry["slew_loads"]))
    return groups, functions


def read_header(path):
    """({cell: {pin: function}}, nom_voltage) of a written file. The ECSM levels are read as shares of
    nom_voltage, so that two corners' levels compare."""
    parsed = liberty.parse_written(path, library.CheckError)
    try:
        vdd = float(parsed["nom_voltage"])
    except (TypeError, ValueError):
        raise DriftError(f"{path}: no nom_voltage to read ECSM levels against")
    if not vdd > 0:
        raise DriftError(f"{path}: nom_voltage {vdd} is not positive")
    found = {}
    for cell in parsed.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if pin["function"] is not None:
                found.setdefault(str(cell.args[0]), {})[str(pin.args[0])] = str(pin["function"]).strip('"')
    return found, vdd


# comparing

def tolerance(reference):
    """Tolerance of a delay or slew: 1 % of the reference or 0.5 ps, whichever is larger."""
    return max(SHARE * abs(reference), FLOOR)


@dataclass
class Row:
    """The worst figure of one quantity of one group."""
    group: str
    quantity: str
    share: float = math.inf
    drift: float = math.inf
    where: str = ""
    reference: str = ""
    candidate: str = ""
    tolerance: float = 0.0

    @property
    def structural(self):
        return self.quantity in STRUCTURAL

    @property
    def out(self):
        return self.structural or self.share > 1

    def line(self):
        if self.structural:
            return (f"drift: {self.group} {self.quantity} out of tolerance: reference {self.reference}, candidate "
                    f"{self.candidate}")
        return (f"drift: {self.group} {self.quantity} {'out of' if self.out else 'within'} tolerance, "
                f"{self.share:.2f} of it at {self.where}: reference {self.reference}, candidate {self.candidate}")


def rank_key(row):
    """Structural changes and one-sided groups first, then the largest share of tolerance, then the largest
    drift, then the name (design review D2)."""
    return (0 if row.structural else 1, -row.share if not row.structural else 0.0,
            -row.drift if not row.structural else 0.0, row.group, row.quantity)


def rank(rows):
    return sorted(rows, key=rank_key)


def _ps(value):
    return f"{value * 1e12:.3f} ps"


def compare_tables(name, quantity, ref, cand, points):
    """The worst point of one delay or slew table pair over the common points (i, j, i', j')."""
    worst = None
    for (i, j), (k, m), slew, load in points:
        reference, candidate = float(ref[i, j]), float(cand[k, m])
        drift = abs(candidate - reference)
        share = drift / tolerance(reference)
        if worst is None or (share, drift) > (worst.share, worst.drift):
            worst = Row(name, quantity, share, drift, f"slew {slew * 1e12:.1f} ps, load {load * 1e15:.3f} fF",
                        _ps(reference), _ps(candidate), tolerance(reference))
    return worst


def compare_waveforms(name, ref, cand, ref_loads, cand_loads, points):
    """The worst ECSM crossing of a group over the common points; levels, as shares of each side's supply,
    that differ are structural."""
    worst = None
    for (i, j), (k, m), slew, load in points:
        volts, times = ref[i * ref_loads + j]
        other_volts, other_times = cand[k * cand_loads + m]
        if len(volts) != len(other_volts) or not np.allclose(volts, other_volts, rtol=0, atol=1e-5):
            return Row(name, "ecsm levels", reference=" ".join(f"{v:.4g}" for v in volts),
                       candidate=" ".join(f"{v:.4g}" for v in other_volts))
        if len(volts) != len(decks.ECSM_LEVELS):
            raise DriftError(f"{name}: {len(volts)} ECSM levels, not the {len(decks.ECSM_LEVELS)} that the project "
                             f"writes")
        span = abs(float(times[decks.ECSM_LEVELS.index(SPAN_LEVELS[1])])
                   - float(times[decks.ECSM_LEVELS.index(SPAN_LEVELS[0])]))
        allowed = max(SHARE * span, FLOOR)
        for level, (reference, candidate) in enumerate(zip(times, other_times)):
            drift = abs(float(candidate) - float(reference))
            share = drift / allowed
            if worst is None or (share, drift) > (worst.share, worst.drift):
                worst = Row(name, "ecsm", share, drift,
                            f"slew {slew * 1e12:.1f} ps, load {load * 1e15:.3f} fF, {volts[level] * 100:.0f} %",
                            _ps(float(reference)), _ps(float(candidate)), allowed)
    return worst


def common_points(ref, cand, quantity="delay"):
    """Index pairs of the grid points that both groups' tables of a quantity hold, with their slew and load."""
    ref_slews, ref_loads = ref.index(quantity)
    cand_slews, cand_loads = cand.index(quantity)
    found = []
    for i, slew in enumerate(ref_slews):
        k = _position(cand_slews, slew)
        if k is None:
            continue
        for j, load in enumerate(ref_loads):
            m = _position(cand_loads, load)
            if m is not None:
                found.append(((i, j), (k, m), slew, load))
    return found


def _position(values, value):
    for index, other in enumerate(values):
        if math.isclose(other, value, rel_tol=1e-6, abs_tol=1e-21):
            return index
    return None


def compare(reference, candidate, ref_functions, cand_functions, not_compared=(), waveforms_not_compared=()):
    """Every group's worst row of each quantity, ranked; groups in not_compared are left out of both sides,
    and the waveforms of groups in waveforms_not_compared are not compared."""
    rows = []
    for cell in sorted(set(ref_functions) | set(cand_functions)):
        ref_pins, cand_pins = ref_functions.get(cell, {}), cand_functions.get(cell, {})
        for pin in sorted(set(ref_pins) | set(cand_pins)):
            if ref_pins.get(pin) != cand_pins.get(pin):
                rows.append(Row(f"{cell}/{pin}", "function", reference=ref_pins.get(pin, "none"),
                                candidate=cand_pins.get(pin, "none")))
    for name in sorted(set(reference) | set(candidate)):
        if name in not_compared:
            continue
        ref, cand = reference.get(name), candidate.get(name)
        if ref is None or cand is None:
            rows.append(Row(name, "present", reference="present" if ref else "absent",
                            candidate="present" if cand else "absent"))
            continue
        for attribute in ("sense", "type"):
            if getattr(ref, attribute) != getattr(cand, attribute):
                rows.append(Row(name, "timing_sense" if attribute == "sense" else "timing_type",
                                reference=getattr(ref, attribute), candidate=getattr(cand, attribute)))
        points = {quantity: common_points(ref, cand, quantity) for quantity in ("delay", "slew")}
        for quantity, found in points.items():
            if not found:
                raise DriftError(f"{name}: the two sides' {quantity} tables share no grid point")
        rows.append(compare_tables(name, "delay", ref.delay, cand.delay, points["delay"]))
        rows.append(compare_tables(name, "slew", ref.slew, cand.slew, points["slew"]))
        if name in waveforms_not_compared:
            continue
        if bool(ref.waveforms) != bool(cand.waveforms):
            rows.append(Row(name, "ecsm levels", reference="waveforms" if ref.waveforms else "none",
                            candidate="waveforms" if cand.waveforms else "none"))
        elif ref.waveforms:
            rows.append(compare_waveforms(name, ref.waveforms, cand.waveforms, len(ref.slew_loads),
                                          len(cand.slew_loads), points["slew"]))
    return rank(rows)


def group_ranking(rows):
    """Each group once, at its worst row, in rank order."""
    seen, found = set(), []
    for row in rank(rows):
        if row.group not in seen:
            seen.add(row.group)
            found.append(row)
    return found


# grids

def grids_of(groups):
    """{cell: {edge: (slews, loads)}} of a supplied side: the union of the indices of its tables of each edge."""
    found = {}
    for group in groups.values():
        for quantity in ("delay", "slew"):
            slews, loads = group.index(quantity)
            known = found.setdefault(group.cell, {}).get(group.edge, ((), ()))
            found[group.cell][group.edge] = (tuple(union(known[0], slews)), tuple(union(known[1], loads)))
    return found


def recorded_grids(folder):
    """{cell: {edge: (slews, loads)}} that a simulated side's characterisation refined, from its record."""
    path = Path(folder) / "characterize.json"
    if not path.exists():
        raise DriftError(f"{path}: no record of the characterisation's grids")
    try:
        record = json.loads(path.read_text())
        return {cell: {edge: (tuple(grid[0]), tuple(grid[1])) for edge, grid in entry.get("grids", {}).items()}
                for cell, entry in record["cells"].items()}
    except (ValueError, KeyError, TypeError, IndexError, AttributeError) as error:
        raise DriftError(f"{path}: cannot read the characterisation's grids ({error.__class__.__name__}: {error})")


def unequal_tables(reference, candidate):
    """The first group and quantity whose tables' indices differ between two supplied sides, or None."""
    for name in sorted(set(reference) & set(candidate)):
        for quantity in ("delay", "slew"):
            if not _same_grid(reference[name].index(quantity), candidate[name].index(quantity)):
                return name, quantity
    return None


def _same_grid(first, second):
    return all(len(a) == len(b) and all(math.isclose(x, y, rel_tol=1e-6) for x, y in zip(a, b))
               for a, b in zip(first, second))


def union(first, second):
    """Sorted union of two index lists, a value within a millionth of another counted once."""
    found = []
    for value in sorted(list(first) + list(second)):
        if not found or not math.isclose(found[-1], value, rel_tol=1e-6):
            found.append(value)
    return found


def common_grids(first, second, simulated=(True, True)):
    """{cell: {edge: (slews, loads)}}: the union of two sides' grids, for each cell edge where a simulated
    side's grid is not that union already (design review D1)."""
    found = {}
    for cell in sorted(set(first) & set(second)):
        for edge in ("rise", "fall"):
            sides = [first[cell].get(edge), second[cell].get(edge)]
            if None in sides:
                continue
            joined = (union(sides[0][0], sides[1][0]), union(sides[0][1], sides[1][1]))
            if any(own and not _same_grid(grid, joined) for own, grid in zip(simulated, sides)):
                found.setdefault(cell, {})[edge] = joined
    return found


# the a221oi selection rule of the planted rise and fall swap

def most_different(groups, cell):
    """The group of cell whose rise and fall delay tables differ most at one grid point that both hold, as
    (name, difference); the first name in order wins a tie."""
    pairs = {}
    for group in groups.values():
        if group.cell == cell:
            pairs.setdefault(group.name.rsplit("/", 1)[0], {})[group.edge] = group
    best = None
    for name in sorted(pairs):
        edges = pairs[name]
        if set(edges) != {"rise", "fall"}:
            continue
        points = common_points(edges["rise"], edges["fall"])
        if not points:
            raise DriftError(f"{name}: its rise and fall tables share no grid point")
        difference = max(abs(float(edges["rise"].delay[i, j]) - float(edges["fall"].delay[k, m]))
                         for (i, j), (k, m), _, _ in points)
        if best is None or difference > best[1]:
            best = (name, difference)
    if best is None:
        raise DriftError(f"{cell}: no group with both a rise and a fall table")
    return best


# the command

def left_out(pending, corner, kind="left-out"):
    """Group names that the pending list leaves out of the written library at corner, or whose waveforms it
    leaves out (kind left-out-ecsm)."""
    found = set()
    for _, key, _ in library.pending_rows(pending):
        match = re.match(rf"^opal-drift:{kind}:(.+)/{re.escape(corner)}$", key)
        if match:
            found.add(match[1])
    return found


def report_lines(rows, reference, candidate, not_compared, top=20, waveforms_not_compared=()):
    ranked = group_ranking(rows)
    out = [row for row in ranked if row.out]
    lines = [f"drift of {candidate} against {reference}: {len(ranked)} groups compared, {len(out)} out of "
             f"tolerance (delay and slew 1 % or 0.5 ps, ECSM crossings 1 % of the 10 to 90 % span or 0.5 ps; "
             f"any change of presence, function, timing_sense or timing_type), worst first"]
    if not_compared:
        lines.append(f"  not compared, left out of the supplied reference by the pending list: {len(not_compared)} "
                     f"groups, {', '.join(sorted(not_compared))}")
    if waveforms_not_compared:
        lines.append(f"  waveforms not compared, left out of the supplied reference by the pending list: "
                     f"{len(waveforms_not_compared)} groups, {', '.join(sorted(waveforms_not_compared))}")
    lines.append(f"  {'group':52} {'quantity':12} {'where':42} {'reference':>12} {'candidate':>12} {'drift':>10} "
                 f"{'tolerance':>10} {'share':>7}")
    for row in ranked[:top]:
        if row.structural:
            lines.append(f"  {row.group:52} {row.quantity:12} {'':42} {row.reference:>12} {row.candidate:>12} "
                         f"{'':>10} {'':>10} {'change':>7}")
        else:
            lines.append(f"  {row.group:52} {row.quantity:12} {row.where:42} {row.reference:>12} {row.candidate:>12} "
                         f"{row.drift * 1e12:7.3f} ps {row.tolerance * 1e12:7.3f} ps {row.share:7.2f}")
    if len(ranked) > top:
        lines.append(f"  ... {len(ranked) - top} more groups, all in build/reports")
    return lines


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "quantity", "where", "reference", "candidate", "drift_ps", "tolerance_ps",
                         "share", "out"])
        for row in rank(rows):
            writer.writerow([row.group, row.quantity, row.where, row.reference, row.candidate,
                             "" if row.structural else f"{row.drift * 1e12:.4f}",
                             "" if row.structural else f"{row.tolerance * 1e12:.4f}",
                             "change" if row.structural else f"{row.share:.4f}", int(row.out)])
    return path


def patched_netlist(patch, cells, folder):
    """A copy of the staged subcircuits of cells, one file CELL.sp each, with the patch applied by patch -p1;
    returns the joined netlist. A patch that does not apply fails before anything is simulated."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    blocks = kit.read_subcircuits(kit.kit_path("netlist"))
    for cell in cells:
        names = kit.called_subcircuits(cell, blocks)
        (folder / f"{cell}.sp").write_text("".join(blocks[name] for name in names))
    if shutil.which("patch") is None:
        raise DriftError("the patch command is not on PATH")
    named = patched_files(patch)
    unknown = [name for name in named if not (folder / name).exists()]
    if unknown:
        shutil.rmtree(folder)
        raise DriftError(f"netlist patch {patch} names {', '.join(unknown)}, which is not a staged cell of "
                         f"{', '.join(cells)}")
    for dry in (True, False):
        command = ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(Path(patch).resolve())]
        result = subprocess.run(command + (["--dry-run"] if dry else []), cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            shutil.rmtree(folder)
            raise DriftError(f"netlist patch {patch} does not apply to the staged netlists of "
                             f"{', '.join(cells)}: {(result.stdout + result.stderr).strip().splitlines()[-1]}")
    joined = folder / "netlist.sp"
    joined.write_text("".join((folder / f"{cell}.sp").read_text() for cell in cells))
    return joined


def simulate(spec, label, arguments, netlist=None, grids=None):
    """Characterise one simulated side, tables as measured, into its own folder; returns the folder."""
    out = Path(arguments.build) / "diff" / label / spec.corner
    # files of an earlier run with other cells would otherwise be compared as this side's
    for stale in out.glob("*.lib"):
        stale.unlink()
    build.characterize(spec.corner, build=arguments.build, cell_names=arguments.cells or None, jobs=arguments.jobs,
                       options=spec.options_text(), netlist=netlist, out=out, grids=grids, judge=False,
                       ceiling=arguments.ceiling)
    return out


def run_diff(arguments):
    specs = [parse_spec(text, arguments.corner) for text in (arguments.reference, arguments.candidate)]
    if any(spec.kind == "devices" for spec in specs):
        return run_device_diff(specs, arguments)
    kit.get_corner(arguments.corner)
    table = cellmod.load_cells()
    unknown = [name for name in arguments.cells or [] if name not in table]
    if unknown:
        raise DriftError(f"unknown cell {', '.join(unknown)}; known cells: {', '.join(table)}")
    # every netlist patch is applied before anything is simulated, so one that fails writes nothing
    netlists, changes = {}, {}
    for spec, label in zip(specs, SIDES):
        if spec.netlist:
            library = kit.get_corner(arguments.corner).library
            cells = arguments.cells or [name for name, cell in table.items()
                                        if cell.built and cell.library == library]
            netlists[label] = patched_netlist(spec.netlist, cells, Path(arguments.build) / "diff" / label / "netlist")
            changes[label] = touched(spec.netlist, netlists[label], table)
    folders = {}
    for spec, label in zip(specs, SIDES):
        folders[label] = spec.folder if spec.kind == "lib" else simulate(spec, label, arguments, netlists.get(label))
    read = {label: read_library(folders[label], arguments.cells) for label in SIDES}
    if all(spec.kind == "lib" for spec in specs):
        differing = unequal_tables(read["reference"][0], read["candidate"][0])
        if differing:
            name, quantity = differing
            raise DriftError(f"{name}: the supplied libraries' {quantity} tables have different indices; supplied "
                             f"libraries are compared only on equal grids")
    else:
        grids = {label: grids_of(read[label][0]) if spec.kind == "lib" else recorded_grids(folders[label])
                 for spec, label in zip(specs, SIDES)}
        common = common_grids(grids["reference"], grids["candidate"],
                              tuple(spec.kind == "simulated" for spec in specs))
        if common:
            named = ", ".join(f"{cell} {edge}" for cell, edges in common.items() for edge in edges)
            print(f"drift: unequal grids ({named}); the simulated sides are characterised again on the union of both")
            for spec, label in zip(specs, SIDES):
                if spec.kind == "simulated":
                    folders[label] = simulate(spec, label, arguments, netlists.get(label), common)
                    read[label] = read_library(folders[label], arguments.cells)
    # a group that the supplied reference leaves out by a pending row is not compared; a group that the
    # candidate lacks always counts
    not_compared, waveforms_not_compared = set(), set()
    if specs[0].kind == "lib":
        missing = set(read["candidate"][0]) - set(read["reference"][0])
        not_compared = missing & left_out(arguments.pending, arguments.corner)
        bare = {name for name, group in read["reference"][0].items() if not group.waveforms}
        waveforms_not_compared = bare & left_out(arguments.pending, arguments.corner, "left-out-ecsm")
    rows = compare(read["reference"][0], read["candidate"][0], read["reference"][1], read["candidate"][1],
                   not_compared, waveforms_not_compared)
    lines = report_lines(rows, specs[0].text, specs[1].text, not_compared,
                         waveforms_not_compared=waveforms_not_compared)
    print("\n".join(lines))
    path = write_csv(rows, Path(arguments.build) / "reports" / f"drift_{_slug(specs[1].text)}.csv")
    print(f"written to {path}")
    out = [row for row in rank(rows) if row.out]
    for row in out:
        print(row.line())
    if out:
        print(f"drift worst: {out[0].group} {out[0].quantity}")
    for spec, label in zip(specs, SIDES):
        if spec.netlist:
            for line in touched_lines(spec.netlist, changes[label], out, read):
                print(line)
    if arguments.check and out:
        return 1
    return 0


def run_device_diff(specs, arguments):
    """The HBT figures of two device configurations, each figure's change worst first."""
    if not all(spec.kind == "devices" for spec in specs):
        raise DriftError(f"a device configuration (hbt=) compares only with another: {specs[0].text!r} against "
                         f"{specs[1].text!r}")
    sides = [(spec.text, spec.section, " ".join(f"{key}={value}" for key, value in spec.options.items()))
             for spec in specs]
    path = Path(arguments.build) / "reports" / f"drift_{_slug(specs[1].text)}.csv"
    return devices.device_diff(sides, arguments.build, arguments.jobs, arguments.check, path)


def _slug(text):
    return re.sub(r"[^A-Za-z0-9.]+", "_", text).strip("_")[:60] or "candidate"



# what a netlist patch touches

def patched_files(patch):
    """The file names, after -p1, that a unified diff patches."""
    found = []
    for line in Path(patch).read_text().splitlines():
        if line.startswith("+++ "):
            name = line[4:].split("\t")[0].strip()
            found.append(name.split("/", 1)[1] if "/" in name else name)
    if not found:
        raise DriftError(f"{patch}: no file to patch")
    return found


def changed_devices(patch):
    """(cell file, device) of every device line that a unified diff adds or removes, each once, in order.

    A continuation line that the diff changes belongs to the device line above it, which the diff does
    not show as changed, so it fails."""
    found, current = [], None
    for line in Path(patch).read_text().splitlines():
        if line.startswith("+++ "):
            current = Path(line[4:].split("\t")[0].strip()).name
            if current.endswith(".sp"):
                current = current[:-3]
        elif line.startswith("---"):
            continue
        elif line[:1] in "+-" and line[1:2] == "+":
            raise DriftError(f"{patch}: it changes a continuation line, whose device it does not name")
        elif line[:1] in "+-" and line[1:2].upper() in ("X", "M"):
            if current is None:
                raise DriftError(f"{patch}: a device line before any file name")
            device = (current, line[1:].split()[0])
            if device not in found:
                found.append(device)
    return found


def devices_of(netlist, cell):
    """{device: (drain, gate, source, model)} of a cell's subcircuit."""
    blocks = kit.read_subcircuits(netlist)
    if cell not in blocks:
        raise DriftError(f"{netlist}: no subcircuit {cell}")
    found = {}
    for line in blocks[cell].splitlines()[1:]:
        parts = line.split()
        if parts and parts[0][0].upper() in "XM" and len(parts) >= 6:
            found[parts[0]] = (parts[1], parts[2], parts[3], parts[5].lower())
    return found


def _connected(edges, start, end):
    seen, waiting = {start}, [start]
    while waiting:
        node = waiting.pop()
        for one, other in edges:
            for here, there in ((one, other), (other, one)):
                if here == node and there not in seen:
                    seen.add(there)
                    waiting.append(there)
    return end in seen


def pulled_through(netlist, cell, device, output="Y", ground="VSS", supply="VDD"):
    """The output edge whose every transition passes through device, or None.

    An nMOS that every path of nMOS channels from the output to ground crosses carries every falling
    transition; a pMOS that every path of pMOS channels to the supply crosses carries every rising one."""
    devices = devices_of(netlist, cell)
    if device not in devices:
        raise DriftError(f"{netlist}: {cell} has no device {device}")
    model = devices[device][3]
    kind = "nmos" if "nmos" in model else "pmos" if "pmos" in model else None
    if kind is None:
        raise DriftError(f"{cell} {device}: {model} is neither an nMOS nor a pMOS")
    rail = ground if kind == "nmos" else supply
    channels = [(drain, source) for name, (drain, _, source, other) in devices.items() if kind in other]
    without = [(drain, source) for name, (drain, _, source, other) in devices.items()
               if kind in other and name != device]
    if not _connected(channels, output, rail):
        return None
    if _connected(without, output, rail):
        return None
    return "fall" if kind == "nmos" else "rise"


def touched(patch, netlist, table):
    """[(cell, device, edge, gate)] of what a netlist patch changes, read from the patched copy where the
    device is still there and from the kit's netlist where the patch removed it; edge is the output edge
    whose every transition passes through the device's channel, or None, and gate is the net on its gate."""
    found = []
    for cell, device in changed_devices(patch):
        if cell not in table:
            raise DriftError(f"{patch}: {cell} is not in the cell table")
        source = netlist if device in devices_of(netlist, cell) else kit.kit_path("netlist")
        if device not in devices_of(source, cell):
            raise DriftError(f"{patch}: {cell} has no device {device} before or after the patch")
        edge = pulled_through(source, cell, device, output=table[cell].output)
        found.append((cell, device, edge, devices_of(source, cell)[device][1]))
    return found


def related_pin(name):
    return name.split("/")[1].split("-")[0]


def touched_lines(patch, changes, out, read):
    """Which groups a netlist patch flags, beside the groups it touches: those whose output transition passes
    through a changed device's channel, and those whose switching input is its gate. A flagged group
    outside that set is a finding and is named."""
    lines = []
    flagged = sorted({row.group for row in out})
    for cell, device, edge, gate in changes:
        names = sorted({name for side in read.values() for name in side[0] if name.startswith(f"{cell}/")})
        through = [name for name in names
                   if (edge and name.endswith(f"/{edge}")) or related_pin(name) == gate]
        mine = [name for name in flagged if name.startswith(f"{cell}/")]
        outside = [name for name in mine if name not in through]
        lines.append(f"drift netlist: {patch} changes {device} of {cell}; "
                     + (f"every {edge} transition passes through its channel" if edge
                        else "no edge passes through its channel on every path")
                     + f", and its gate is {gate}: {len(through)} groups touched; {len(mine)} flagged, "
                       f"{len(mine) - len(outside)} of them touched")
        for name in outside:
            lines.append(f"drift netlist: finding: {name} is flagged, and {device} neither carries its "
                         f"transition nor takes its input")
    return lines
