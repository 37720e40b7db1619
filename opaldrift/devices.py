import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit
from .runs import cpu_seconds
from .spice import Runner, ngspice_version

# the kit's subcircuit of each device, by the lower-case name that the figures carry
DEVICES = {"npn13g2": "npn13G2", "npn13g2l": "npn13G2l", "npn13g2v": "npn13G2v"}
SECTIONS = ("hbt_typ", "hbt_bcs", "hbt_wcs")
CORNER_LIB = "cornerHBT.lib"

BENCHES = kit.ROOT / "benches"
LIMITS = kit.ROOT / "signoff" / "sg13g2_hbt.limits.toml"
OUTPUTS = {
    "gummel": ("gummel.data",),
    "early": ("early.data",),
    "rf": ("rf_dc.data", "rf.data"),
    "breakdown": tuple(f"bvceo_{device}.data" for device in DEVICES) + ("bvcbo.data", "bvebo.data"),
}

GUMMEL_VBE = 0.7
EARLY_WINDOW = (0.7, 1.1)
FREQUENCY = 40e9
# emitter area AE of one device (um2)
EMITTER_AREA = {"npn13g2": 0.07 * 0.9, "npn13g2l": 0.07 * 1.0, "npn13g2v": 0.12 * 1.0}
# BVCEO is extrapolated from this part of VCE(IC), JC in mA/um2, SG13G2 Process Specification, attachment of
# measurement conditions, condition A.p
BVCEO_WINDOW = (0.3, 0.75)
# the sweep's own points at the window's ends count as inside within this share
WINDOW_SHARE = 1e-9
# ICB of condition A.q for BVCBO; BVEBO keeps the project's own 1 uA
CRITERIA = {"bvcbo": 1e-7, "bvebo": 1e-6}
# a swept voltage counts as a named one within this
MATCH = 1e-9
DRIFT_SHARE = 0.01

UNITS = {"beta": "-", "ic07": "uA", "va": "V", "ft": "GHz", "fmax": "GHz", "bvceo": "V", "bvcbo": "V", "bvebo": "V"}

# why the model gives no BVCBO or BVEBO, printed when a sweep stays below the criterion
NOT_GIVEN = {
    "bvcbo": "in VBIC the avalanche current is the base-collector junction current times a finite factor set by "
             "avc1 and avc2, and with the emitter open no transistor gain feeds it back",
    "bvebo": "VBIC has no base-emitter breakdown",
}


class DeviceError(Exception):
    pass


# written data

def read_data(text, bench, source):
    """{column: values} of a file that wrdata wrote with its vector names, the scale first as "scale". A vector
    that fills two columns is complex. A deck that appends a point writes the header again."""
    header, rows = None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            float(words[0])
        except ValueError:
            if header is None:
                header = words
            elif words != header:
                raise DeviceError(f"bench {bench}: {source} line {number} starts another set of columns")
            continue
        if header is None:
            raise DeviceError(f"bench {bench}: {source} has no header line")
        if len(words) != len(header):
            raise DeviceError(f"bench {bench}: {source} line {number} holds {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DeviceError(f"bench {bench}: {source} line {number} holds a value that is not a number: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise DeviceError(f"bench {bench}: {source} line {number} holds a value that is not a number: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise DeviceError(f"bench {bench}: {source} holds no points")
    data = np.array(rows)
    table = {"scale": data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def column(table, name, bench, source):
    if name not in table:
        raise DeviceError(f"bench {bench}: {source} has no column {name}")
    return table[name]


def positive(values, bench, what):
    if np.any(values <= 0):
        raise DeviceError(f"bench {bench}: {what} is not positive at every point (least {np.min(values):.4g} A)")
    return values


def rising(values, bench, what):
    if len(values) > 1 and np.any(np.diff(values) <= 0):
        raise DeviceError(f"bench {bench}: the {what} points do not rise one after another")
    return values


# gummel

def gummel_figures(table, bench="gummel", source="gummel.data"):
    """Current gain and collector current at VBE = 0.7 V of every device, and the curves."""
    vbe = rising(column(table, "vbe", bench, source), bench, "VBE")
    found = np.flatnonzero(np.abs(vbe - GUMMEL_VBE) <= MATCH)
    if len(found) != 1:
        raise DeviceError(f"bench {bench}: {source} has no point at VBE = {GUMMEL_VBE} V")
    index = found[0]
    figures, curves = {}, {}
    for device in DEVICES:
        ic = positive(column(table, f"ic_{device}", bench, source), bench, f"IC of {device}")
        ib = positive(column(table, f"ib_{device}", bench, source), bench, f"IB of {device}")
        figures[f"beta_{device}"] = ic[index] / ib[index]
        figures[f"ic07_{device}"] = ic[index] * 1e6
        curves[device] = {"vbe": vbe, "ic": ic, "ib": ib}
    return figures, curves


# early voltage

def early_voltage(vce, ic, bench="early", device=""):
    """VA of the least-squares line IC = g (VCE + VA) over the window of VCE. Points outside the window are
    not used, and the sweep must reach both of its ends."""
    vce, ic = np.asarray(vce, float), np.asarray(ic, float)
    rising(vce, bench, f"VCE of {device}")
    low, high = EARLY_WINDOW
    inside = (vce >= low - MATCH) & (vce <= high + MATCH)
    if not np.any(np.abs(vce - low) <= MATCH) or not np.any(np.abs(vce - high) <= MATCH) or inside.sum() < 3:
        raise DeviceError(f"bench {bench}: the VCE sweep of {device} does not cover {low} to {high} V")
    positive(ic[inside], bench, f"IC of {device}")
    slope, intercept = np.polyfit(vce[inside], ic[inside], 1)
    if not slope > 0:
        raise DeviceError(f"bench {bench}: IC of {device} does not rise with VCE, so it has no Early voltage")
    voltage = intercept / slope
    if not voltage > 0:
        raise DeviceError(f"bench {bench}: the line through IC of {device} gives an Early voltage of {voltage:.4g} V")
    return voltage


def early_figures(table, bench="early", source="early.data"):
    vce = column(table, "vce", bench, source)
    figures = {f"va_{device}": early_voltage(vce, column(table, f"ic_{device}", bench, source), bench, device)
               for device in DEVICES}
    return figures, {}


# fT and fmax

def transit_frequency(y11, y21, frequency=FREQUENCY):
    """frequency times |h21|, with h21 = Y21 / Y11."""
    return frequency * np.abs(np.asarray(y21) / np.asarray(y11))


def unilateral_gain(y11, y12, y21, y22):
    """Mason's U from the Y parameters."""
    y11, y12, y21, y22 = (np.asarray(value) for value in (y11, y12, y21, y22))
    return np.abs(y21 - y12) ** 2 / (4 * (y11.real * y22.real - y12.real * y21.real))


def max_oscillation_frequency(y11, y12, y21, y22, frequency=FREQUENCY):
    """frequency times the square root of U."""
    return frequency * np.sqrt(unilateral_gain(y11, y12, y21, y22))


def peak(values, vbe, bench, figure):
    """Index of the greatest value of a sweep over VBE, which must lie inside it."""
    values = np.asarray(values, float)
    if len(values) < 3:
        raise DeviceError(f"bench {bench}: {figure} has {len(values)} points, too few for a peak")
    if not np.all(np.isfinite(values)):
        raise DeviceError(f"bench {bench}: {figure} is not a number at VBE = {vbe[np.argmin(np.isfinite(values))]:.4g} V")
    index = int(np.argmax(values))
    if index in (0, len(values) - 1):
        raise DeviceError(f"bench {bench}: {figure} is greatest at the end of the sweep (VBE = {vbe[index]:.4g} V), "
                          f"so its peak lies outside it")
    return index


def rf_figures(dc_table, ac_table, bench="rf", sources=("rf_dc.data", "rf.data")):
    """Peak fT and fmax over VBE of every device, from the operating points and the two-port Y parameters."""
    vbe = rising(column(dc_table, "vbe", bench, sources[0]), bench, "VBE")
    ac_vbe = column(ac_table, "vbe", bench, sources[1])
    if len(ac_vbe) != len(vbe) or np.any(np.abs(ac_vbe - vbe) > MATCH):
        raise DeviceError(f"bench {bench}: {sources[1]} and {sources[0]} hold different VBE points")
    if np.any(np.abs(ac_table["scale"] - FREQUENCY) > 1e-6 * FREQUENCY):
        raise DeviceError(f"bench {bench}: {sources[1]} is not at {FREQUENCY / 1e9:g} GHz")
    figures, curves = {}, {}
    for device in DEVICES:
        ic = positive(column(dc_table, f"ic_{device}", bench, sources[0]), bench, f"IC of {device}")
        y11, y21, y12, y22 = (column(ac_table, f"y{ports}_{device}", bench, sources[1])
                              for ports in ("11", "21", "12", "22"))
        transit = transit_frequency(y11, y21)
        with np.errstate(invalid="ignore"):
            oscillation = max_oscillation_frequency(y11, y12, y21, y22)
        figures[f"ft_{device}"] = transit[peak(transit, vbe, bench, f"fT of {device}")] / 1e9
        figures[f"fmax_{device}"] = oscillation[peak(oscillation, vbe, bench, f"fmax of {device}")] / 1e9
        curves[device] = {"vbe": vbe, "ic": ic, "ft": transit, "fmax": oscillation}
    return figures, curves


# breakdown

@dataclass
class Breakdown:
    """A breakdown voltage, or where a sweep never reached its criterion, the largest current and the last
    voltage of the sweep."""
    voltage: float | None
    largest: float | None = None
    swept_to: float | None = None


def collector_emitter_breakdown(current, voltage, device, bench="breakdown"):
    """BVCEO: the intercept at IC = 0 of the least-squares line of VCE against IC over the JC window. Points
    outside the window are not used, and the forced currents must reach both of its ends."""
    current, voltage = np.asarray(current, float), np.asarray(voltage, float)
    for values, name in ((current, "IC"), (voltage, "VCE")):
        if not np.all(np.isfinite(values)):
            raise DeviceError(f"bench {bench}: {name} of {device} is not a number at every point")
    rising(current, bench, f"IC of {device}")
    area = EMITTER_AREA[device]
    low, high = (density * 1e-3 * area for density in BVCEO_WINDOW)
    inside = (current >= low * (1 - WINDOW_SHARE)) & (current <= high * (1 + WINDOW_SHARE))
    if not len(current) or current[0] > low * (1 + WINDOW_SHARE) or current[-1] < high * (1 - WINDOW_SHARE):
        raise DeviceError(f"bench {bench}: the IC sweep of {device} does not cover JC = {BVCEO_WINDOW[0]} to "
                          f"{BVCEO_WINDOW[1]} mA/um2 ({low * 1e6:.4g} to {high * 1e6:.4g} uA over {area:.4g} um2)")
    if inside.sum() < 3:
        raise DeviceError(f"bench {bench}: the IC sweep of {device} has {inside.sum()} points in the JC window, "
                          f"too few for a line")
    slope, intercept = np.polyfit(current[inside], voltage[inside], 1)
    if not slope > 0:
        raise DeviceError(f"bench {bench}: VCE of {device} does not rise with IC over the JC window, so the line "
                          f"gives no BVCEO")
    if not intercept > 0:
        raise DeviceError(f"bench {bench}: the line through VCE of {device} gives a BVCEO of {intercept:.4g} V")
    return float(intercept)


def breakdown_voltage(voltage, current, bench, figure, criterion):
    """The voltage at which the current first reaches the criterion, interpolated in log current."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    rising(voltage, bench, f"{figure} voltage")
    if len(voltage) < 2:
        raise DeviceError(f"bench {bench}: {figure} has {len(voltage)} points")
    reached = np.flatnonzero(current >= criterion)
    if not len(reached):
        return Breakdown(None, float(np.max(np.abs(current))), float(voltage[-1]))
    index = reached[0]
    if index == 0:
        raise DeviceError(f"bench {bench}: {figure} passes {criterion:g} A at the start of the sweep "
                          f"({voltage[0]:g} V)")
    below, above = current[index - 1], current[index]
    if below <= 0:
        raise DeviceError(f"bench {bench}: the current of {figure} is not positive at {voltage[index - 1]:g} V")
    share = (math.log(criterion) - math.log(below)) / (math.log(above) - math.log(below))
    value = voltage[index - 1] + share * (voltage[index] - voltage[index - 1])
    return Breakdown(float(value), float(np.max(np.abs(current))), float(voltage[-1]))


def breakdown_figures(tables, bench="breakdown"):
    """{figure: Breakdown}; BVCEO must be found, because the model carries avalanche at the base-collector
    junction."""
    found = {}
    for device in DEVICES:
        source = f"bvceo_{device}.data"
        table = tables[source]
        found[f"bvceo_{device}"] = Breakdown(collector_emitter_breakdown(
            column(table, "ic", bench, source), column(table, "vce", bench, source), device, bench))
    for name, swept, current in (("bvcbo", "vcb", "ic"), ("bvebo", "veb", "ie")):
        source = f"{name}.data"
        table = tables[source]
        for device in DEVICES:
            found[f"{name}_{device}"] = breakdown_voltage(
                column(table, swept, bench, source), column(table, f"{current}_{device}", bench, source), bench,
                f"{name.upper()} of {device}", CRITERIA[name])
    return found


# one bench's written files to its figures

def measure(bench, files):
    """(figures, curves) of one bench from the text of the files it wrote, {name: text}."""
    if bench not in OUTPUTS:
        raise DeviceError(f"unknown bench {bench!r}; known benches: {', '.join(OUTPUTS)}")
    missing = [name for name in OUTPUTS[bench] if files.get(name) is None]
    if missing:
        raise DeviceError(f"bench {bench}: no {', '.join(missing)}")
    tables = {name: read_data(files[name], bench, name) for name in OUTPUTS[bench]}
    if bench == "gummel":
        return gummel_figures(tables["gummel.data"], bench)
    if bench == "early":
        return early_figures(tables["early.data"], bench)
    if bench == "rf":
        return rf_figures(tables["rf_dc.data"], tables["rf.data"], bench)
    figures = breakdown_figures(tables, bench)
    return figures, {}


def figure_lines(bench, figures):
    """The lines "name = value" that signoff reads from a bench."""
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DeviceError(f"bench {bench}: {name} is not a number")
        lines.append(f"{name} = {value:.6g}")
    return lines


# the specification's limits

def read_limits(path=LIMITS):
    """({figure: row}, {corner: temperature}) of a limits file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DeviceError(f"{path}: no limits file")
    except tomllib.TOMLDecodeError as error:
        raise DeviceError(f"{path}: cannot read it ({error})")
    rows = {}
    for row in table.get("spec", []):
        if "figure" not in row:
            raise DeviceError(f"{path}: spec row {row.get('name', '?')} has no figure")
        rows[row["figure"]] = row
    temperatures = {corner["name"]: float(corner["temp"]) for corner in table.get("corner", []) if "temp" in corner}
    if not rows:
        raise DeviceError(f"{path}: no spec row")
    return rows, temperatures


def check_measured(figures, rows, path):
    unmeasured = sorted(figure for figure in rows if figure not in figures)
    if unmeasured:
        raise DeviceError(f"{path}: no bench measures {', '.join(unmeasured)}")


# decks

def check_section(section, kit_name="ihp-sg13g2"):
    if section not in SECTIONS:
        raise DeviceError(f"unknown model section {section!r}; known sections: {', '.join(SECTIONS)}")
    path = kit.kit_path("models", kit_name) / CORNER_LIB
    if not path.is_file():
        raise DeviceError(f"kit {kit_name} has no {CORNER_LIB}")
    shipped = re.findall(r"^\s*\.lib\s+(\S+)\s*$", path.read_text(), re.M | re.I)
    if section not in shipped:
        raise DeviceError(f"{path}: no section {section}; it holds {', '.join(shipped)}")


_provenance = {}


def provenance(kit_name="ihp-sg13g2"):
    """The ngspice version and the SHA-256 of every file that a deck can load, so that a change misses the cache."""
    if kit_name not in _provenance:
        files = kit.model_files(kit_name) + [kit.kit_path("spiceinit", kit_name)]
        _provenance[kit_name] = ([f"ngspice {ngspice_version()}"]
                                 + [f"sha256 {kit.file_digest(path)} {path.name}" for path in files])
    return _provenance[kit_name]


def bench_deck(bench, section, temperature, options="", kit_name="ihp-sg13g2", folder=BENCHES):
    """A bench deck as the project runs it: the model section and temperature that signoff would supply,
    put under its title line."""
    path = Path(folder) / f"{bench}.sp"
    if not path.is_file():
        raise DeviceError(f"bench {bench}: no deck {path}")
    title, _, body = path.read_text().partition("\n")
    lines = [title] + [f"* {line}" for line in provenance(kit_name)]
    lines += [f".lib {CORNER_LIB} {section}", f".temp {temperature:g}"]
    if options:
        lines.append(f".option {options}")
    return "\n".join(lines) + "\n" + body


def measure_section(section, runner, temperatures, options="", benches=tuple(OUTPUTS)):
    """(figures, curves, breakdowns) of every device at one model section, each figure named as the limits
    name it (BENCH.NAME)."""
    check_section(section, runner.kit_name)
    if section not in temperatures:
        raise DeviceError(f"the limits give no temperature for corner {section}")
    decks = [(f"{bench} at {section}", bench_deck(bench, section, temperatures[section], options, runner.kit_name),
              OUTPUTS[bench]) for bench in benches]
    results = runner.run_all(decks, label="devices")
    figures, curves, breakdowns = {}, {}, {}
    for bench, result in zip(benches, results):
        found, drawn = measure(bench, result["files"])
        if bench == "breakdown":
            breakdowns = found
            figures.update({f"{bench}.{name}": value.voltage for name, value in found.items()
                            if value.voltage is not None})
        else:
            figures.update({f"{bench}.{name}": value for name, value in found.items()})
        curves[bench] = drawn
    return figures, curves, breakdowns


# the command

def unit_of(figure):
    return UNITS[figure.split(".")[1].split("_")[0]]


def table_lines(section, figures, rows):
    lines = [f"HBT figures at {section}, 27 C, beside the specification's limits, which hold at "
             f"{', '.join(sorted({corner for row in rows.values() for corner in row.get('corners', SECTIONS)}))}",
             f"  {'figure':26} {'measured':>10} {'unit':>5} {'min':>8} {'max':>8}"]
    for figure in sorted(figures, key=lambda name: (name.split("_")[-1], name)):
        if figure.startswith("breakdown."):
            continue
        row = rows.get(figure, {})
        bound = [f"{row[key]:g}" if key in row else "" for key in ("min", "max")]
        lines.append(f"  {figure:26} {figures[figure]:10.4g} {unit_of(figure):>5} {bound[0]:>8} {bound[1]:>8}")
    return lines


def breakdown_lines(breakdowns):
    lines = [f"BVCEO from the line of VCE against IC over JC = {BVCEO_WINDOW[0]} to {BVCEO_WINDOW[1]} mA/um2, "
             f"base open, at IC = 0, one device (Nx = 1)"]
    lines += [f"  {name:16} {result.voltage:7.3f} V" for name, result in sorted(breakdowns.items())
              if name.startswith("bvceo_")]
    for kind, criterion in (("bvcbo", "ICB"), ("bvebo", "IEB")):
        found = {name: result for name, result in sorted(breakdowns.items()) if name.split("_")[0] == kind}
        missed = {name: result for name, result in found.items() if result.voltage is None}
        lines.append(f"{kind.upper()} at {criterion} = {CRITERIA[kind] * 1e6:g} uA, one device (Nx = 1)")
        for name, result in found.items():
            if result.voltage is not None:
                lines.append(f"  {name:16} {result.voltage:7.3f} V")
        if missed:
            largest = max(result.largest for result in missed.values())
            swept = min(result.swept_to for result in missed.values())
            lines.append(f"  {kind.upper()} of {', '.join(name.split('_')[1] for name in missed)} not given: "
                         f"{NOT_GIVEN.get(kind, 'the criterion is not reached')}; the current reaches at most "
                         f"{largest:.3g} A up to {swept:g} V")
    return lines


def plot(section, curves, folder):
    """The Gummel plot and fT against IC, as PNG."""
    # matplotlib loads only for a plot, because its import is slow and it must be given a backend first
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []

    figure, axis = pyplot.subplots(figsize=(6, 4.5))
    for device, curve in curves["gummel"].items():
        line, = axis.semilogy(curve["vbe"], curve["ic"], label=f"{DEVICES[device]} IC")
        axis.semilogy(curve["vbe"], curve["ib"], "--", color=line.get_color(), label=f"{DEVICES[device]} IB")
    axis.set_xlabel("VBE (V)")
    axis.set_ylabel("current (A)")
    axis.set_title(f"Gummel plot at {section}, VCB = 0, one device", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    written.append(folder / f"devices_{section}_gummel.png")
    figure.savefig(written[-1], dpi=90)
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(6, 4.5))
    for device, curve in curves["rf"].items():
        axis.semilogx(curve["ic"] * 1e3, curve["ft"] / 1e9, label=f"{DEVICES[device]} fT")
    axis.set_xlabel("IC (mA)")
    axis.set_ylabel("fT (GHz)")
    axis.set_title(f"fT from h21 at {FREQUENCY / 1e9:g} GHz against IC at {section}, VCE = 1.2 V, four devices",
                   fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    written.append(folder / f"devices_{section}_ft.png")
    figure.savefig(written[-1], dpi=90)
    pyplot.close(figure)
    return written


def write_csv(path, figures, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "value", "unit", "min", "max"])
        for figure in sorted(figures):
            row = rows.get(figure, {})
            writer.writerow([figure, f"{figures[figure]:.6g}", unit_of(figure), row.get("min", ""), row.get("max", "")])
    return path


def run_devices(arguments):
    rows, temperatures = read_limits(arguments.limits)
    check_section(arguments.corner)
    runner = Runner(arguments.build, jobs=arguments.jobs, quiet=True)
    started = cpu_seconds()
    figures, curves, breakdowns = measure_section(arguments.corner, runner, temperatures)
    check_measured(figures, rows, arguments.limits)
    print("\n".join(table_lines(arguments.corner, figures, rows) + breakdown_lines(breakdowns)))
    reports = Path(arguments.build) / "reports"
    written = [write_csv(reports / f"devices_{arguments.corner}.csv", figures, rows)]
    written += plot(arguments.corner, curves, reports)
    print(f"written to {', '.join(str(path) for path in written)}")
    print(f"work of devices at {arguments.corner}: {runner.counts['time_points']} accepted time points (DC and AC "
          f"runs only), {runner.simulated} decks simulated and {runner.from_cache} read from the cache, "
          f"{cpu_seconds() - started:.1f} CPU seconds")
    return 0


# drift of device figures

@dataclass
class Change:
    figure: str
    reference: float | None
    candidate: float | None

    @property
    def structural(self):
        return (self.reference is None) != (self.candidate is None)

    @property
    def drift(self):
        if self.reference is None or self.candidate is None:
            return math.inf
        return abs(self.candidate - self.reference)

    @property
    def share(self):
        """The change as a share of its tolerance, 1 % of the reference."""
        if self.structural:
            return math.inf
        allowed = DRIFT_SHARE * abs(self.reference)
        if allowed == 0:
            return 0.0 if self.drift == 0 else math.inf
        return self.drift / allowed

    @property
    def out(self):
        return self.share > 1


def compare_figures(reference, candidate):
    """Every figure's change, worst first; a figure that one side lacks comes first."""
    changes = [Change(name, reference.get(name), candidate.get(name)) for name in set(reference) | set(candidate)]
    return sorted(changes, key=lambda change: (-change.share, change.figure))


def _shown(value):
    return "none" if value is None else f"{value:.5g}"


def drift_lines(changes, reference, candidate):
    out = [change for change in changes if change.out]
    lines = [f"drift of {candidate} against {reference}: {len(changes)} device figures compared, {len(out)} out of "
             f"tolerance ({DRIFT_SHARE * 100:g} % of the reference), worst first",
             f"  {'figure':26} {'unit':>5} {'reference':>11} {'candidate':>11} {'change':>9} {'share':>7}"]
    for change in changes:
        if change.structural:
            lines.append(f"  {change.figure:26} {unit_of(change.figure):>5} {_shown(change.reference):>11} "
                         f"{_shown(change.candidate):>11} {'':>9} {'change':>7}")
            continue
        relative = (change.candidate - change.reference) / abs(change.reference) * 100 if change.reference else 0.0
        lines.append(f"  {change.figure:26} {unit_of(change.figure):>5} {_shown(change.reference):>11} "
                     f"{_shown(change.candidate):>11} {relative:+8.2f}% {change.share:7.2f}")
    for change in out:
        lines.append(f"drift: {change.figure} out of tolerance: reference {_shown(change.reference)}, candidate "
                     f"{_shown(change.candidate)}")
    return lines


def write_drift_csv(path, changes):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "unit", "reference", "candidate", "share", "out"])
        for change in changes:
            writer.writerow([change.figure, unit_of(change.figure), _shown(change.reference), _shown(change.candidate),
                             "change" if change.structural else f"{change.share:.4f}", int(change.out)])
    return path


def device_diff(sides, build, jobs, check, csv_path, limits=LIMITS):
    """sides: ((label, section, options), (label, section, options)) of the reference and the candidate."""
    _, temperatures = read_limits(limits)
    runner = Runner(build, jobs=jobs, quiet=True)
    measured = [measure_section(section, runner, temperatures, options)[0] for _, section, options in sides]
    changes = compare_figures(*measured)
    print("\n".join(drift_lines(changes, sides[0][0], sides[1][0])))
    print(f"written to {write_drift_csv(csv_path, changes)}")
    if check and any(change.out for change in changes):
        return 1
    return 0


# signoff's post script: python -m opaldrift.devices BENCH [FOLDER], the folder by default $SIGNOFF_DIR

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python -m opaldrift.devices BENCH [FOLDER]", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise DeviceError(f"bench {bench}: no folder given and SIGNOFF_DIR is not set")
        if bench not in OUTPUTS:
            raise DeviceError(f"unknown bench {bench!r}; known benches: {', '.join(OUTPUTS)}")
        files = {}
        for name in OUTPUTS[bench]:
            path = Path(folder) / name
            files[name] = path.read_text() if path.is_file() else None
        figures, _ = measure(bench, files)
        if bench == "breakdown":
            figures = {name: result.voltage for name, result in figures.items() if result.voltage is not None}
        print("\n".join(figure_lines(bench, figures)))
    except DeviceError as error:
        print(f"opal-drift devices: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
