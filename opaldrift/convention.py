import json
import re
from pathlib import Path

from . import cells as cellmod
from . import measure
from .library import CheckError, pending_rows, read_tables, written_pin_loads, written_scales

ITEM = re.compile(
    r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<quantity>delay|slew)/(?P<pin>[^-/~@]+)-(?P<output>[^/~@]+)"
    r"(?P<negative>~neg)?(?:@(?P<when>[^/]+))?/(?P<edge>rise|fall)(?P<between>/between)?$"
)
POINT = re.compile(r"at slew (?P<slew>[-+0-9.eE]+) ps \(a straight ramp\), load (?P<load>[-+0-9.eE]+) fF")

PS = 1e-12
FF = 1e-15

# a signoff arcs item of a three-state output may stand open on a 'tool:' row, because signoff
# simulates its load index without the pin's own capacitance; opal-drift convention judges each one
TOOL_ITEM = re.compile(r"^[^:\s]+:arcs:[^*\s]+$")


def tool_item(key, reason):
    return bool(TOOL_ITEM.match(key)) and reason.startswith("tool:")


# a row that starts so says that signoff's own simulation of the item is off, and names the
# second simulation that stands in for it; the item stays open on that row
SIGNOFF_OFF = "tool: signoff's ngspice"


def tool_item_rows(rows):
    """Pending rows that leave one signoff arcs item open with a 'tool:' reason, keyed by item."""
    return {key.split(":", 2)[2]: number for number, key, reason in rows if tool_item(key, reason)}


def signoff_off_rows(rows):
    """The tool rows, by item, whose reason says that signoff's own simulation of the item is off."""
    return {key.split(":", 2)[2]: number for number, key, reason in rows
            if tool_item(key, reason) and reason.startswith(SIGNOFF_OFF)}


def report_items(report):
    path = Path(report)
    if not path.exists():
        raise CheckError(f"{path}: no signoff report")
    try:
        items = json.loads(path.read_text())["checks"]["arcs"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: no arcs items in the signoff report ({error})")
    if not isinstance(items, list):
        raise CheckError(f"{path}: the arcs items are not a list")
    return items


def group_of(entries, match, path):
    """The written table behind a signoff item: a when group carries @WHEN in its name, and a group with no
    when that is negative_unate ~neg."""
    wanted = [entry for entry in entries
              if entry["pin"] == match["pin"] and entry["output"] == match["output"] and entry["edge"] == match["edge"]
              and entry["when"] == (match["when"] or "")
              and (match["when"] or (entry["sense"] == "negative_unate") == bool(match["negative"]))]
    if len(wanted) != 1:
        raise CheckError(f"{path}: {len(wanted)} written {match['edge']} tables fit signoff's "
                         f"{match['pin']}-{match['output']}{match['negative'] or ''}"
                         f"{'@' + match['when'] if match['when'] else ''}")
    return wanted[0]


def judge_item(item, entries, own, path):
    """Error of a written table at signoff's point with the pin's own capacitance added to the load.

    Returns (ratio, table, worst reference) in seconds; ngspice may give several values, one per
    side state, and the one furthest from the table is taken.
    """
    match = ITEM.match(str(item.get("name", "")))
    point = POINT.search(str(item.get("text", "")))
    if not match or not point:
        raise CheckError(f"{path}: cannot read signoff item {item.get('name')!r}: {item.get('text')!r}")
    references = item.get("ngspice_ps")
    references = references if isinstance(references, list) else [references]
    try:
        references = [float(value) * PS for value in references]
    except (TypeError, ValueError):
        raise CheckError(f"{path}: signoff item {match.string} has no ngspice value")
    if not references:
        raise CheckError(f"{path}: signoff item {match.string} has no ngspice value")
    entry = group_of(entries, match, path)
    slew = float(point["slew"]) * PS
    load = float(point["load"]) * FF + own[match["edge"]]
    table = measure.bilinear(entry["slews"], entry["loads"], entry[match["quantity"]], slew, load)
    ratio, reference = measure.first_largest([(measure.error_ratio(table, value), value) for value in references],
                                             key=lambda candidate: candidate[0])
    return ratio, table, reference


def run_convention(arguments):
    """Judge signoff's re-simulated items of three-state outputs at the load that OpenSTA sums."""
    table = cellmod.load_cells()
    rows = pending_rows(arguments.pending)
    # rows of other corners are judged by their own runs
    tool_rows = {name: number for name, number in tool_item_rows(rows).items()
                 if name.split("/")[1:2] == [arguments.corner]}
    off_rows = {name: number for name, number in signoff_off_rows(rows).items() if name in tool_rows}
    items = report_items(arguments.report)
    lib = Path(arguments.lib) if arguments.lib else Path(arguments.build) / "lib" / arguments.corner
    failed = False
    judged = set()

    print("load convention: a three-state output's load index includes its own pin capacitance, as OpenSTA "
          "sums it, while signoff places the index as its capacitor; each signoff delay and slew of such a "
          "cell is judged here at the index plus the written rise or fall capacitance, within 5% or 2 ps")
    for cell in [cell for cell in table.values() if cell.built and cell.three_state]:
        path = lib / f"{cell.name}.lib"
        time_scale, cap_scale = written_scales(path)
        entries = read_tables(path, time_scale, cap_scale)
        own = {edge: value * cap_scale for edge, value in written_pin_loads(path, cell).items()}
        mine = [item for item in items if str(item.get("name", "")).startswith(f"{cell.name}/{arguments.corner}/")
                and ITEM.match(str(item.get("name", "")))]
        if not mine:
            raise CheckError(f"{arguments.report}: signoff simulated no delay or slew of {cell.name}")
        for item in mine:
            ratio, value, reference = judge_item(item, entries, own, path)
            name = str(item["name"])
            judged.add(name)
            passed = ratio <= 1
            verdict = "PASS" if passed else "OPEN" if name in off_rows else "FAIL"
            failed |= verdict == "FAIL"
            row = f" (pending row {tool_rows[name]})" if name in tool_rows else ""
            print(f"{verdict}  {name}: table {value / PS:.2f} ps with "
                  f"{cell.output}'s own capacitance added, signoff's ngspice {reference / PS:.2f} ps, "
                  f"{ratio:.2f} of the bound; signoff said {item.get('status')}{row}")

    for name, number in sorted(tool_rows.items()):
        if name not in judged:
            print(f"FAIL  pending row {number} leaves signoff item {name} open, and no own check judges it")
            failed = True
    return 1 if failed else 0
