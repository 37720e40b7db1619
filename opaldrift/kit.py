import hashlib
import os
import re
import shutil
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent

KITS = {
    "ihp-sg13g2": {
        "models": "libs.tech/ngspice/models",
        "osdi": "libs.tech/ngspice/osdi",
        "spiceinit": "libs.tech/ngspice/.spiceinit",
        "netlist": "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "liberty": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{name}.lib",
        "corner_lib": "cornerMOSlv.lib",
        "io_netlist": "libs.ref/sg13g2_io/spice/sg13g2_io.spi",
        "io_liberty": "libs.ref/sg13g2_io/lib/sg13g2_io_{name}.lib",
        "io_lef": "libs.ref/sg13g2_io/lef/sg13g2_io.lef",
        "diodes": "libs.tech/ngspice/models/diodes.lib",
    },
}

# the libraries of the cell table: the netlist and Liberty keys of KITS that each reads
LIBRARIES = {
    "sg13g2_stdcell": {"netlist": "netlist", "liberty": "liberty", "lef": "lef"},
    "sg13g2_io": {"netlist": "io_netlist", "liberty": "io_liberty", "lef": "io_lef"},
}

# The pads hold thick-oxide devices, rppd resistors and antenna diodes, so an io corner loads the
# sections of the high-voltage MOS, resistor and diode libraries that go with its MOS section.
IO_SECTIONS = {
    "mos_tt": (("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerDIO.lib", "dio_tt")),
    "mos_ss": (("cornerMOShv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"), ("cornerDIO.lib", "dio_ss")),
    "mos_ff": (("cornerMOShv.lib", "mos_ff"), ("cornerRES.lib", "res_bcs"), ("cornerDIO.lib", "dio_ff")),
}

HEADER_UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "capacitive_load_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)

HEADER_THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

HEADER_NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")

TIME_SCALE = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10}
CAP_SCALE = {"pf": 1e-12, "ff": 1e-15}


class KitError(Exception):
    pass


class HeaderError(KitError):
    pass


# kit and corners

@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    process: str
    vdd: float
    temp: float
    shipped: str | None
    header_from: str
    ci: bool
    ceilings: dict = field(default_factory=dict)
    left_out: str | None = None
    library: str = "sg13g2_stdcell"
    vddio: float | None = None

    @property
    def sections(self):
        """The (file, section) of every model library past cornerMOSlv.lib that a deck loads."""
        if self.library != "sg13g2_io":
            return ()
        if self.section not in IO_SECTIONS:
            raise KitError(f"corner {self.name}: no io model sections go with {self.section}; known: "
                           f"{', '.join(IO_SECTIONS)}")
        return IO_SECTIONS[self.section]

    def supply(self, name):
        """The voltage of a power or ground pin at this corner."""
        volts = {"VDD": self.vdd, "vdd": self.vdd, "VSS": 0.0, "vss": 0.0, "iovss": 0.0}
        if self.vddio is not None:
            volts["iovdd"] = self.vddio
        if name not in volts:
            raise KitError(f"corner {self.name} gives no voltage to supply pin {name}")
        return volts[name]


def kit_root(kit="ihp-sg13g2"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; known kits: {', '.join(sorted(KITS))}")
    base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not base.is_dir():
        raise KitError(f"kit {kit} is not installed at {base} (set PDK_ROOT)")
    return base


def kit_path(item, kit="ihp-sg13g2", **names):
    return kit_root(kit) / KITS[kit][item].format(**names)


# counts of simulated points that a corner's steps may spend, each a key of its corner table; the
# characterisation and the unseen-point gate take theirs from the grids (refine.most_of_cells)
CEILINGS = {"playback_ceiling": 2000}
GRID_CEILINGS = ("ceiling", "unseen_ceiling")


def ceiling_of(corner_name, key, given=None):
    """A step's count ceiling: the one given, else the corner's own, else the default."""
    if key not in CEILINGS:
        raise KitError(f"no corner ceiling {key!r}; known: {', '.join(CEILINGS)}")
    if given is not None:
        return given
    return get_corner(corner_name).ceilings.get(key, CEILINGS[key])


def load_corners(path=None):
    path = Path(path) if path else ROOT / "config" / "corners.toml"
    table = tomllib.loads(path.read_text())
    corners = {}
    for name, entry in table.get("corner", {}).items():
        hand_set = [key for key in GRID_CEILINGS if key in entry]
        if hand_set:
            raise KitError(f"{path}: corner {name} sets {', '.join(hand_set)}, which a run takes from its cells' grids")
        shipped = entry.get("shipped")
        library = entry.get("library", "sg13g2_stdcell")
        if library not in LIBRARIES:
            raise KitError(f"{path}: corner {name} names library {library!r}; known: {', '.join(LIBRARIES)}")
        if (library == "sg13g2_io") != ("vddio" in entry):
            raise KitError(f"{path}: corner {name} of {library} {'lacks' if library == 'sg13g2_io' else 'sets'} vddio")
        corners[name] = Corner(
            name=name,
            section=entry["section"],
            process=entry["process"],
            vdd=float(entry["vdd"]),
            temp=float(entry["temp"]),
            shipped=shipped,
            header_from=shipped or entry["header_from"],
            ci=bool(entry.get("ci", False)),
            ceilings={key: int(entry[key]) for key in CEILINGS if key in entry},
            left_out=entry.get("left_out"),
            library=library,
            vddio=float(entry["vddio"]) if "vddio" in entry else None,
        )
        if corners[name].left_out is not None and not str(corners[name].left_out).strip():
            raise KitError(f"{path}: corner {name} is left out with no reason")
    return corners


def get_corner(name, corners=None):
    corners = corners if corners is not None else load_corners()
    if name not in corners:
        raise KitError(f"unknown corner {name!r}; known corners: {', '.join(corners)}")
    return corners[name]


def shipped_liberty(corner, kit="ihp-sg13g2"):
    item = LIBRARIES[corner.library]["liberty"]
    path = kit_path(item, kit, name=corner.header_from)
    if not path.exists():
        pattern = KITS[kit][item].format(name="*")
        shipped = sorted(found.name for found in kit_root(kit).glob(pattern))
        raise KitError(f"corner {corner.name}: the kit ships no {path.name}; shipped: {', '.join(shipped) or 'none'}")
    return path


# shipped liberty header

@dataclass
class Header:
    path: Path
    units: dict
    thresholds: dict
    nominal: dict
    grids: dict = field(default_factory=dict)

    @property
    def time_scale(self):
        return TIME_SCALE[self.units["time_unit"]]

    @property
    def cap_scale(self):
        scale, unit = self.units["capacitive_load_unit"]
        return float(scale) * CAP_SCALE[unit]


def _attribute(group, name, path):
    try:
        value = group[name]
    except (KeyError, IndexError):
        value = None
    if value is None:
        raise HeaderError(f"{path}: the header has no attribute {name}")
    return value


def _number_list(value, path, name):
    if isinstance(value, list) and len(value) == 1:
        value = value[0]
    text = str(value)
    try:
        numbers = [float(item) for item in text.replace('"', "").replace("\\", "").split(",")]
    except ValueError:
        raise HeaderError(f"{path}: cannot read {name} {text!r}")
    if len(numbers) < 2 or any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise HeaderError(f"{path}: {name} {text!r} is not a rising index")
    return numbers


def _table_grid(table, templates, path, where):
    template = templates.get(str(table.args[0]) if table.args else "")
    grid = []
    for index in ("index_1", "index_2"):
        value = None
        try:
            value = table[index]
        except (KeyError, IndexError):
            pass
        if value is None and template is not None:
            try:
                value = template[index]
            except (KeyError, IndexError):
                value = None
        if value is None:
            raise HeaderError(f"{path}: {where} has no {index}")
        grid.append(tuple(_number_list(value, path, f"{where} {index}")))
    return tuple(grid)


def _parse_location(text, error):
    # liberty-parser counts lines from 0
    match = re.search(r"line (\d+)", str(error))
    if not match:
        return f" ({str(error).splitlines()[0]})"
    number = int(match[1])
    lines = text.splitlines()
    source = lines[number].strip() if number < len(lines) else ""
    return f" at line {number + 1}: {source!r}"


def read_header(path, cells=()):
    """Units, thresholds and each cell's index grid of a shipped Liberty; never its table values."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise HeaderError(f"{path}: no such shipped Liberty")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise HeaderError(f"{path}: cannot parse the Liberty{_parse_location(text, error)}")

    units = {}
    for name in HEADER_UNITS:
        value = _attribute(library, name, path)
        if name == "capacitive_load_unit":
            scale, unit = value
            unit = str(unit).lower()
            if unit not in CAP_SCALE:
                raise HeaderError(f"{path}: unknown capacitive_load_unit {value!r}")
            units[name] = (float(scale), unit)
        else:
            units[name] = str(value).strip('"')
    if units["time_unit"] not in TIME_SCALE:
        raise HeaderError(f"{path}: unknown time_unit {units['time_unit']!r}")

    thresholds = {}
    for name in HEADER_THRESHOLDS:
        try:
            thresholds[name] = float(_attribute(library, name, path))
        except (TypeError, ValueError):
            raise HeaderError(f"{path}: attribute {name} is not a number")
    nominal = {}
    for name in HEADER_NOMINAL:
        try:
            nominal[name] = float(_attribute(library, name, path))
        except (TypeError, ValueError):
            raise HeaderError(f"{path}: attribute {name} is not a number")

    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    header = Header(path=path, units=units, thresholds=thresholds, nominal=nominal)
    for cell in cells:
        groups = [group for group in library.get_groups("cell") if str(group.args[0]) == cell]
        if not groups:
            raise HeaderError(f"{path}: no cell {cell}")
        grids = {"rise": set(), "fall": set()}
        for pin in groups[0].get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for kind, edge in (("cell_rise", "rise"), ("rise_transition", "rise"),
                                   ("cell_fall", "fall"), ("fall_transition", "fall")):
                    for table in timing.get_groups(kind):
                        grids[edge].add(_table_grid(table, templates, path, f"{cell} {kind}"))
        header.grids[cell] = {}
        for edge, found in grids.items():
            if not found:
                raise HeaderError(f"{path}: cell {cell} has no {edge} timing table to take an index from")
            if len(found) > 1:
                raise HeaderError(f"{path}: cell {cell} has {len(found)} different {edge} index grids")
            header.grids[cell][edge] = found.pop()
    return header


def add_loads(header, cell):
    """Put a cell's added load indices, in the library's unit, below the kit's grid of each output edge."""
    if not cell.added_loads:
        return
    for edge, (slews, loads) in header.grids[cell.name].items():
        added = tuple(sorted(cell.added_loads))
        if added[-1] >= loads[0]:
            raise HeaderError(f"{header.path}: the added load {added[-1]:g} of {cell.name} is not below its first "
                              f"{edge} index {loads[0]:g}")
        header.grids[cell.name][edge] = (slews, added + tuple(loads))


# staging

def read_subcircuits(path):
    blocks = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return {name: "\n".join(lines) + "\n" for name, lines in blocks.items()}


def called_subcircuits(name, blocks):
    """name and every subcircuit of blocks that it calls, directly or through another, callers first."""
    found = []
    waiting = [name]
    while waiting:
        current = waiting.pop(0)
        if current in found:
            continue
        found.append(current)
        for line in blocks[current].splitlines()[1:]:
            words = line.split()
            if not words or words[0][0].lower() != "x":
                continue
            # the subcircuit is the last word before the first parameter
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1] in blocks:
                waiting.append(names[-1])
    return found


# The kit's rppd resistors name their body sub!, which ngspice takes as a node of each subcircuit
# instance, so a staged pad declares it global and every deck ties it to iovss.
BODY_NODE = "sub!"

# The antenna diode's area and perimeter models carry a transit time of 700 ns and a soft breakdown
# whose current begins at -3 n Vt in ngspice's piecewise diode, where it steps by two orders of
# magnitude. The transit time turns that step into a step of charge, and every pad transient stalls
# on it ("timestep too small"), so the staged pads call a copy of the diode whose models have no
# transit time. The method document gives the measured effect.
NO_TRANSIT = ("dantenna",)
NO_TRANSIT_SUFFIX = "_notransit"


def no_transit_diode(name, kit="ihp-sg13g2"):
    """The kit's diode subcircuit name, renamed, with a local copy of each of its models that has a transit time,
    set to zero. Models with none stay the kit's own."""
    text = kit_path("diodes", kit).read_text()
    blocks = read_subcircuits(kit_path("diodes", kit))
    if name not in blocks:
        raise KitError(f"{kit_path('diodes', kit)}: no subcircuit {name}")
    models = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".model":
            models[words[1].lower()] = line
    lines = blocks[name].rstrip("\n").split("\n")
    copies = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0].lower() != "d" or len(words) < 4:
            continue
        model = words[3]
        if model.lower() not in models:
            raise KitError(f"{kit_path('diodes', kit)}: {name} calls model {model}, which the file does not define")
        card = models[model.lower()]
        match = re.search(r"\btt\s*=\s*([0-9.eE+-]+)", card)
        if not match or float(match[1]) == 0:
            continue
        renamed = model + NO_TRANSIT_SUFFIX
        words[3] = renamed
        lines[index] = " ".join(words)
        card = re.sub(r"(\.model\s+)\S+", lambda found: found[1] + renamed, card, count=1, flags=re.I)
        copies.append(re.sub(r"\btt\s*=\s*[0-9.eE+-]+", "tt=0", card))
    if not copies:
        raise KitError(f"{kit_path('diodes', kit)}: no model of {name} has a transit time to take out")
    header = lines[0].split()
    header[1] = name + NO_TRANSIT_SUFFIX
    ends = lines[-1].split()
    if len(ends) > 1:
        ends[1] = name + NO_TRANSIT_SUFFIX
    return "\n".join([" ".join(header)] + lines[1:-1] + copies + [" ".join(ends)]) + "\n"


def pad_netlist(text, kit="ihp-sg13g2"):
    """A pad's staged text: sub! declared global, and the diodes of NO_TRANSIT called as their copies."""
    called = set()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1] in NO_TRANSIT:
                called.add(names[-1])
                position = len(words) - 1 - words[::-1].index(names[-1])
                words[position] = names[-1] + NO_TRANSIT_SUFFIX
                line = " ".join(words)
        lines.append(line)
    diodes = "".join(no_transit_diode(name, kit) for name in sorted(called))
    return f".global {BODY_NODE}\n" + "\n".join(lines) + "\n" + diodes


def stage_cell(cell, folder, source=None, kit="ihp-sg13g2"):
    """Copy one cell's subcircuit and every one it calls into folder, under a name from the hash of that text.

    The file is written under a temporary name and renamed, and left alone when a file of that name
    is already there, so runs side by side in one build folder never see it change.
    """
    source = Path(source) if source else kit_path(LIBRARIES[cell.library]["netlist"], kit)
    blocks = read_subcircuits(source)
    if cell.name not in blocks:
        raise KitError(f"{source}: no subcircuit {cell.name}")
    ports = blocks[cell.name].split("\n", 1)[0].split()[2:]
    if [port.upper() for port in ports] != [pin.upper() for pin in cell.pins]:
        raise KitError(f"{source}: {cell.name} has ports {' '.join(ports)}, the cell table says {' '.join(cell.pins)}")
    text = "".join(blocks[name] for name in called_subcircuits(cell.name, blocks))
    if cell.library == "sg13g2_io":
        text = pad_netlist(text, kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    dest = folder / f"{cell.name}-{hashlib.sha256(text.encode()).hexdigest()[:16]}.sp"
    if not dest.exists():
        temporary = folder / f".{dest.name}.{os.getpid()}.{threading.get_ident()}"
        temporary.write_text(text)
        temporary.replace(dest)
    return dest


def copy_spiceinit(folder, kit="ihp-sg13g2"):
    target = Path(folder) / ".spiceinit"
    shutil.copyfile(kit_path("spiceinit", kit), target)
    return target


def cell_areas(names, kit="ihp-sg13g2", library="sg13g2_stdcell"):
    """Cell area from the SIZE of each LEF macro."""
    text = kit_path(LIBRARIES[library]["lef"], kit).read_text()
    areas = {}
    for name in names:
        match = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
        if not match:
            raise KitError(f"no SIZE for {name} in the kit's {library} LEF")
        areas[name] = round(float(match[1]) * float(match[2]), 6)
    return areas


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def model_files(kit="ihp-sg13g2"):
    """Every file a run can load from the kit: the model and OSDI folders."""
    files = []
    for item in ("models", "osdi"):
        files += sorted(p for p in kit_path(item, kit).iterdir() if p.is_file())
    return files
