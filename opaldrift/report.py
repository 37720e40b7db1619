import csv
import json
import math
import re
import statistics
from pathlib import Path

from . import cells as cellmod
from . import kit, measure

CLASSES = ("combinational rise", "combinational fall", "enable", "disable")
QUANTITIES = ("delay", "slew")
PLAYBACK_QUANTITY = "receiver delay"
PATH_QUANTITY = "path arrival"

# edges of the histogram bins, in percent of the reference; the outer bins are open
EDGES = (-25.0, -10.0, -5.0, -2.0, -1.0, -0.5, 0.5, 1.0, 2.0, 5.0, 10.0, 25.0)

TABLE_KINDS = {
    "cell_rise": ("rise", "delay"),
    "cell_fall": ("fall", "delay"),
    "rise_transition": ("rise", "slew"),
    "fall_transition": ("fall", "slew"),
}


class ReportError(Exception):
    pass


def arc_class(timing_type, edge):
    if timing_type == "combinational":
        if edge not in ("rise", "fall"):
            raise ReportError(f"unknown output edge {edge!r}")
        return f"combinational {edge}"
    if timing_type == "three_state_enable":
        return "enable"
    if timing_type == "three_state_disable":
        return "disable"
    raise ReportError(f"unknown timing type {timing_type!r}")


def error_pct(value, reference):
    if not reference:
        raise ReportError(f"a reference of {reference!r} has no relative error")
    return (value - reference) / abs(reference) * 100


def bin_of(error):
    """Index of the bin that holds error: below the first edge is 0, from the last edge on is len(EDGES)."""
    if math.isnan(error):
        raise ReportError("an error that is not a number has no bin")
    for index, edge in enumerate(EDGES):
        if error < edge:
            return index
    return len(EDGES)


def histogram(errors):
    counts = [0] * (len(EDGES) + 1)
    for error in errors:
        counts[bin_of(error)] += 1
    return counts


def bin_labels():
    bounds = ["-inf"] + [f"{edge:g}" for edge in EDGES] + ["inf"]
    return [f"{low} to {high}" for low, high in zip(bounds, bounds[1:])]


def summary(errors):
    """Count, median of the size of the errors and the largest error with its sign; the first one wins a tie."""
    if not errors:
        raise ReportError("no error to sum up")
    worst = measure.first_largest(list(errors), key=abs)
    return len(errors), statistics.median(abs(error) for error in errors), worst


# sources

def kit_errors(path):
    """Errors of the written tables against the kit's shipped ones, from signoff's reference table."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: no kit comparison of signoff's")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"cell", "timing_type", "table", "own_ps", "kit_ps"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise ReportError(f"{path}: the header lacks {', '.join(sorted(needed - set(reader.fieldnames or [])))}")
        for number, row in enumerate(reader, 2):
            if row["table"] not in TABLE_KINDS:
                raise ReportError(f"{path}:{number}: unknown table {row['table']!r}")
            edge, quantity = TABLE_KINDS[row["table"]]
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: cannot read {row['own_ps']!r} or {row['kit_ps']!r}")
            found.append((arc_class(row["timing_type"], edge), quantity, error_pct(own, kit)))
    if not found:
        raise ReportError(f"{path}: no entry")
    return found


def signoff_errors(path, table=None):
    """Errors of the written tables against signoff's own ngspice runs, from its arcs items.

    A default group is compared with signoff's range over its side states, so a table inside that
    range has no error and one outside it is measured from the nearer end.
    """
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: no report of signoff's")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["arcs"]["items"]
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"{path}: no arcs items in signoff's report")
    table = table if table is not None else cellmod.load_cells()
    found = []
    for item in items:
        if "table_ps" not in item:
            continue
        parts = item["name"].split("/")
        try:
            cell, _, quantity, arc, edge = parts[:5]
            low, high = min(item["ngspice_ps"]), max(item["ngspice_ps"])
            value = float(item["table_ps"])
        except (ValueError, TypeError, KeyError):
            raise ReportError(f"{path}: cannot read arcs item {item.get('name')!r}")
        if quantity not in QUANTITIES or cell not in table:
            raise ReportError(f"{path}: cannot read arcs item {item['name']!r}")
        pin = arc.split("-")[0]
        three_state = table[cell].three_state
        enable = bool(three_state) and pin in cellmod.Function(three_state).pins
        kind = arc_class("three_state_enable" if enable else "combinational", edge)
        reference = low if value < low else high if value > high else value
        found.append((kind, quantity, error_pct(value, reference)))
    if not found:
        raise ReportError(f"{path}: no arcs item with a table value")
    return found


def unseen_errors(path):
    """Errors of the written tables at the unseen points of opal-drift check."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: no unseen points of opal-drift check")
    try:
        points = json.loads(path.read_text())["points"]
        found = [(arc_class(point["type"], point["edge"]), point["quantity"],
                  error_pct(point["table"], point["ngspice"])) for point in points]
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"{path}: cannot read the unseen points")
    if not found:
        raise ReportError(f"{path}: no unseen point")
    return found


def playback_errors(path):
    """Receiver-delay errors of the played-back waveforms at the points of opal-drift check, and the
    groups that have none with the reason."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: no playback points of opal-drift check")
    try:
        saved = json.loads(path.read_text())
        found = [(arc_class(point["type"], point["edge"]), PLAYBACK_QUANTITY,
                  error_pct(point["model"], point["reference"])) for point in saved["points"]]
        skipped, reason = list(saved["skipped"]), str(saved["reason"])
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"{path}: cannot read the playback points")
    if not found:
        raise ReportError(f"{path}: no playback point")
    return found, skipped, reason


def path_errors(path):
    """Arrival errors of OpenSTA against ngspice over the timed paths of opal-drift check, with the saved
    paths themselves for the in-context table."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: no timed paths of opal-drift check")
    try:
        saved = json.loads(path.read_text())
        paths = saved["paths"]
        found = [(arc_class(item["type"], item["edge"]), f"{PATH_QUANTITY} ({item['kind']})",
                  error_pct(item["sta"], item["spice"])) for item in paths]
        skipped = [(str(item["name"]), list(item["missing"])) for item in saved["skipped"]]
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"{path}: cannot read the timed paths")
    if not found:
        raise ReportError(f"{path}: no timed path")
    return found, paths, skipped


def in_context(paths, skipped):
    """The cell under test's delay and slew in its fixture beside the written library's, arc by arc."""
    lines = ["the cell under test in its fixture: ngspice beside OpenSTA on the written library, in ps "
             "(a disable arc's slew is not its own, so none is given)",
             f"  {'arc':44} {'delay ngspice':>13} {'OpenSTA':>9} {'slew ngspice':>13} {'OpenSTA':>9}"]
    for item in paths:
        if item["kind"] != "fixture":
            continue
        released = item["type"] == "three_state_disable"
        slew = "none" if released else f"{item['spice_slew'] * 1e12:.2f}"
        lines.append(f"  {item['name']:44} {item['spice_delay'] * 1e12:13.2f} {item['sta_delay'] * 1e12:9.2f} "
                     f"{slew:>13} {item['sta_slew'] * 1e12:9.2f}")
    lines += [f"  {name:44} not timed: runs through {', '.join(sorted(set(missing)))}, left out"
              for name, missing in skipped]
    return lines


def left_out_lines(path):
    """The groups and waveforms left out of the written library, from the pending list, by the check that
    left them out."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: no pending list")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(("opal-drift:left-out:", "opal-drift:left-out-ecsm:")):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ReportError(f"{path}:{number}: row {parts[0]!r} has no reason")
        reason = parts[1]
        if line.startswith("opal-drift:left-out-ecsm:"):
            kind = ("waveforms by playback" if reason.startswith("playback:")
                    else "waveforms by the unseen crossings" if reason.startswith("unseen crossings:") else None)
        else:
            kind = ("groups by the timed paths" if reason.startswith("timed path:")
                    else "groups by the unseen points" if reason.startswith("unseen points:")
                    else "groups by signoff" if reason.startswith("signoff:")
                    else "groups with the other edge of their state" if reason.startswith("other edge:")
                    else "groups by refinement" if reason.startswith(("centre error", "no transition:")) else None)
        if kind is None:
            raise ReportError(f"{path}:{number}: cannot tell which check left {parts[0]} out")
        found.setdefault(kind, []).append(f"  {parts[0].split(':', 2)[2]}  {reason}")
    lines = ["left out of the written library: "
             + (", ".join(f"{len(rows)} {kind}" for kind, rows in found.items()) or "none")]
    for rows in found.values():
        lines += rows
    return lines


# output

def grouped(rows):
    found = {}
    for kind, quantity, error in rows:
        found.setdefault((kind, quantity), []).append(error)
    return {key: found[key] for key in sorted(found, key=lambda key: (CLASSES.index(key[0]), key[1]))}


TITLES = {
    "kit": "the written tables against the kit's shipped tables (signoff's reference table)",
    "signoff": "the written tables against signoff's ngspice at grid points and between them (its arcs items, "
               "a default group against the range over its states, three-state outputs at signoff's own load)",
    "unseen": "the written tables against ngspice at the unseen points of opal-drift check",
    "playback": "the receiver's delay behind each written waveform against that behind the cell, at the playback "
                "points of opal-drift check",
    "paths": "OpenSTA's arrival on the written library against ngspice's, over the timed paths of opal-drift check",
}


def text(sources):
    """Histograms and summaries of every source, class and quantity, as printed lines."""
    labels = bin_labels()
    lines = []
    for source, rows in sources.items():
        lines.append(f"{TITLES.get(source, source)}: error in percent of the reference, per arc class")
        for (kind, quantity), errors in grouped(rows).items():
            count, median, worst = summary(errors)
            lines.append(f"  {kind} {quantity}: {count} values, median {median:.2f} %, worst {worst:+.2f} %")
            for label, number in zip(labels, histogram(errors)):
                if number:
                    lines.append(f"    {label:>14} %  {number:6d}  {'#' * max(1, round(40 * number / count))}")
    return lines


def plot(sources, folder):
    """One PNG a source, a histogram a class and quantity."""
    # matplotlib loads only for a plot, because its import is slow and it must be given a backend first
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for source, rows in sources.items():
        groups = grouped(rows)
        figure, axes = pyplot.subplots(len(groups), 1, figsize=(7, 1.8 * len(groups)), squeeze=False)
        for axis, ((kind, quantity), errors) in zip(axes[:, 0], groups.items()):
            counts = histogram(errors)
            axis.bar(range(len(counts)), counts)
            axis.set_xticks(range(len(counts)))
            axis.set_xticklabels(bin_labels(), fontsize=6, rotation=30)
            axis.set_title(f"{kind} {quantity}", fontsize=8)
        figure.suptitle(f"{source}: error in percent of the reference", fontsize=9)
        figure.tight_layout()
        path = folder / f"{source}.png"
        figure.savefig(path, dpi=80)
        pyplot.close(figure)
        written.append(path)
    return written


def run_report(arguments):
    corner = arguments.corner
    sources = {
        "kit": kit_errors(Path(arguments.signoff) / "models" / f"reference.{corner}.csv"),
        "signoff": signoff_errors(Path(arguments.signoff) / "report.json"),
        "unseen": unseen_errors(Path(arguments.build) / "checks" / corner / "unseen.json"),
    }
    sources["playback"], skipped, reason = playback_errors(Path(arguments.build) / "checks" / corner / "playback.json")
    sources["paths"], timed, untimed = path_errors(Path(arguments.build) / "checks" / corner / "paths.json")
    lines = text(sources)
    lines += [f"no playback for {name}: {reason}" for name in skipped]
    lines += in_context(timed, untimed)
    lines += left_out_lines(arguments.pending)
    print("\n".join(lines))
    written = plot(sources, Path(arguments.build) / "reports" / corner)
    print(f"histograms written to {', '.join(str(path) for path in written)}")
    if arguments.out:
        out = Path(arguments.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        source = f", from {arguments.run}" if arguments.run else ""
        heading = [f"written by opal-drift report --corner {corner}{source}",
                   "errors are relative to the reference; the gates allow 5 % or 2 ps, whichever is larger, so a "
                   "short delay or slew can stand past 5 % here and pass", ""]
        summaries = [line for line in lines if not line.startswith("    ")]
        out.write_text("\n".join(heading + summaries) + "\n")
    return 0


# the release's corners

def _load(path, what):
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: no {what}")
    try:
        return json.loads(path.read_text())
    except ValueError:
        raise ReportError(f"{path}: cannot read the {what}")


def kit_medians(report_path):
    """signoff's kit median of each corner, from its reference items: {corner: text}."""
    report = _load(report_path, "report of signoff's")
    try:
        items = report["checks"]["reference"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"{report_path}: no reference items in signoff's report")
    found = {}
    for item in items:
        name, text = str(item.get("name", "")), str(item.get("text", ""))
        match = re.match(r"^([^/]+)/", name)
        number = re.match(r"^\s*([-+0-9.eE]+) %", text)
        if not match or not number:
            raise ReportError(f"{report_path}: cannot read reference item {name!r}: {text!r}")
        found[match[1]] = f"{float(number[1]):.2f} %"
    return found


def corner_row(build, corner, medians, shipped, pending_rows):
    """One corner's figures: points, work, kit median, worst unseen, crossing and playback points, the tables
    and waveforms written and left out, and the adder's carry path."""
    build = Path(build)
    made = _load(build / "lib" / corner / "characterize.json", "characterisation summary")
    checked = _load(build / "checks" / corner / "summary.json", "check summary")
    unseen = _load(build / "checks" / corner / "unseen.json", "unseen points")
    played = _load(build / "checks" / corner / "playback.json", "playback points")
    timed = _load(build / "checks" / corner / "paths.json", "timed paths")
    try:
        worst_unseen = max(measure.error_ratio(point["table"], point["ngspice"]) for point in unseen["points"])
        worst_crossing = max(abs(point["table"] - point["ngspice"]) / measure.allowed(point["ngspice_slew"])
                             for point in unseen["crossings"])
        worst_played = max(measure.error_ratio(point["model"], point["reference"]) for point in played["points"])
        time_points = (made["time_points"] + made["playback_time_points"] + made["path_time_points"]
                       + checked["unseen_time_points"])
        seconds = made["cpu_seconds"] + checked["cpu_seconds"]
        points = made["table_points"]
        tables = sum(cell["arcs"] for cell in made["cells"].values())
        waveforms = sum(cell["waveform_tables"] for cell in made["cells"].values())
        carry = {item["edge"]: item for item in timed["paths"] if item["kind"] == "adder"}
        adder = ", ".join(f"{edge} {carry[edge]['spice'] * 1e12:.1f} / {carry[edge]['sta'] * 1e12:.1f} ps "
                          f"({(carry[edge]['sta'] - carry[edge]['spice']) / carry[edge]['spice'] * 100:+.2f} %)"
                          for edge in ("rise", "fall"))
    except (KeyError, TypeError, ValueError, ZeroDivisionError):
        raise ReportError(f"{build}: the summaries of {corner} lack a figure")
    if shipped and corner not in medians:
        raise ReportError(f"signoff's report has no kit median of {corner}")
    left = sum(1 for key in pending_rows if key.startswith("opal-drift:left-out:") and key.endswith(f"/{corner}"))
    bare = sum(1 for key in pending_rows if key.startswith("opal-drift:left-out-ecsm:") and key.endswith(f"/{corner}"))
    return [corner, f"{points:,}", f"{time_points:,}", f"{seconds:,.0f}", medians.get(corner, "no shipped tables"),
            f"{worst_unseen:.3f}", f"{worst_crossing:.3f}", f"{worst_played:.3f}", str(tables), str(left),
            str(waveforms), str(bare), adder]


def left_out_row(corner, reason):
    """The row of a corner left out of the release, with its reason in the first figure's place."""
    return [corner, f"left out of the release: {reason}"] + [""] * 11


def corners_text(rows, run):
    header = ["corner", "table points", "accepted time points", "CPU s in this run", "kit median", "worst unseen point",
              "worst unseen crossing", "worst playback point", "tables written", "groups left out",
              "tables with waveforms", "waveforms left out", "adder carry path, ngspice / OpenSTA"]
    lines = ["Corners", "=======", "",
             f"Written by ``opal-drift corners-report`` from the build of {run}. Time points and CPU seconds count "
             "the characterisation, playback, the timed paths and the unseen-point gate, with the decks read from the "
             "cache, which cost no simulation. The worst unseen and playback points are shares of 5 % or 2 ps, and "
             "the worst unseen crossing a share of 5 % of the point's slew or 2 ps. A table is one output edge of a "
             "timing group. Each left-out group and each group whose waveforms are left out stands on the pending "
             "list with its measured error.", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def run_corners_report(arguments):
    # the io corners are characterised by their own targets, with their own signoff configuration
    corners = {name: corner for name, corner in kit.load_corners().items() if corner.library == "sg13g2_stdcell"}
    medians = kit_medians(arguments.signoff)
    pending = [line.split(None, 1)[0] for line in Path(arguments.pending).read_text().splitlines()
               if line.strip() and not line.startswith("#")]
    rows = [left_out_row(name, corner.left_out) if corner.left_out else
            corner_row(arguments.build, name, medians, corner.shipped is not None, pending)
            for name, corner in corners.items()]
    text = corners_text(rows, arguments.run or "an unnamed run")
    print(text)
    if arguments.out:
        Path(arguments.out).write_text(text)
    return 0
