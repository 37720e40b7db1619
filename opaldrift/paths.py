import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import cells as cellmod
from . import decks, library, measure, playback

ROOT = Path(__file__).resolve().parent.parent
PATH_PCT = 10.0

# the ramp into every fixture's driver copy, off the shipped grid
FIXTURE_SLEW = 0.1e-9

_templates = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT / "sta")), undefined=jinja2.StrictUndefined,
                                keep_trailing_newline=True)

ARRIVAL = re.compile(r"^\s*([-+0-9.eE]+)\s+data arrival time\s*$", re.M)
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class PathError(library.CheckError):
    pass


@dataclass
class Chain:
    """One fixture chain: driver copy, cell under test, receiver copy and one more, and where it is timed."""

    arc: cellmod.Arc
    driver: cellmod.Arc
    receiver: cellmod.Arc
    index: int

    @property
    def source(self):
        return f"s{self.index}"

    @property
    def end(self):
        # a released net is timed at itself, a driven one at the receiver's output
        return f"n{self.index}" if self.arc.released else f"r{self.index}"

    def arcs(self):
        """The arcs whose written groups the timed path runs through."""
        if self.arc.released:
            return [self.driver, self.arc]
        return [self.driver, self.arc, self.receiver]


@dataclass
class PathResult:
    name: str
    kind: str
    type: str
    edge: str
    spice: float
    sta: float
    walked: float
    spice_delay: float
    spice_slew: float
    sta_delay: float
    sta_slew: float

    @property
    def error(self):
        return (self.sta - self.spice) / abs(self.spice)


def chains_of(cell):
    """The fixture chain of every arc of a cell, driven and released."""
    found = []
    for arc in cellmod.all_arcs(cell):
        found.append(Chain(arc, decks.driver_arc(cell, arc), decks.receiver_arc(cell, arc, arc.output_edge),
                           len(found)))
    return found


def fixture_verilog(cell, chains, top):
    """A module holding every chain side by side, each side pin on a port of its own for case analysis."""
    ports, lines = [], []
    for chain in chains:
        k = chain.index
        nets = {"src": chain.source, "in": f"i{k}", "net": chain.end if chain.arc.released else f"n{k}",
                "rcv": f"r{k}", "tail": f"t{k}"}
        ports += [chain.source, f"r{k}", f"t{k}"] + ([chain.end] if chain.arc.released else [])
        copies = [("drv", chain.driver, "src", "in", "d"), ("cut", chain.arc, "in", "net", "c"),
                  ("receiver", chain.receiver, "net", "rcv", "q"), ("more", chain.receiver, "rcv", "tail", "q")]
        for name, arc, input_net, output_net, prefix in copies:
            pins = {arc.pin: nets[input_net], cell.output: nets[output_net]}
            for side, _ in arc.side:
                pins[side] = f"{prefix}{k}_{side.lower()}"
                if pins[side] not in ports:
                    ports.append(pins[side])
            connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
            lines.append(f"  {cell.name} {name}{k} ({connections});")
    inputs = [port for port in ports if port[0] in "sdcq"]
    outputs = [port for port in ports if port not in inputs]
    wires = [f"i{chain.index}" for chain in chains] + [f"n{chain.index}" for chain in chains if not chain.arc.released]
    text = [f"module {top} ({', '.join(ports)});",
            f"  input {', '.join(inputs)};",
            f"  output {', '.join(outputs)};",
            f"  wire {', '.join(wires)};"] + lines + ["endmodule", ""]
    return "\n".join(text)


def held_arcs(cell, chains):
    """(instance, pin, output) of every arc from a side pin of every copy, which case analysis holds."""
    found = []
    for chain in chains:
        for name, arc in (("drv", chain.driver), ("cut", chain.arc), ("receiver", chain.receiver),
                          ("more", chain.receiver)):
            found += [(f"{name}{chain.index}", side, cell.output) for side, _ in arc.side]
    return found


def case_levels(chains):
    """Every side port at its copy's state."""
    found = []
    for chain in chains:
        for prefix, arc in (("d", chain.driver), ("c", chain.arc), ("q", chain.receiver)):
            for side, level in arc.side:
                port = f"{prefix}{chain.index}_{side.lower()}"
                if (port, level) not in found:
                    found.append((port, level))
    return found


def render_sta(template, **values):
    return _templates.get_template(template).render(**values)


def run_script(folder, name, script):
    """One OpenSTA run of a script in folder; its output, failing on any warning or error."""
    if shutil.which("sta") is None:
        raise PathError("sta is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(script)
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", name], cwd=folder,
                             capture_output=True, text=True)
    output = process.stdout + process.stderr
    log = folder / (Path(name).stem + ".log")
    log.write_text(output)
    if process.returncode != 0:
        raise PathError(f"{folder / name}: sta exited {process.returncode} (see {log})")
    warnings = [line for line in output.splitlines() if re.match(r"^\s*(Warning|Error)", line)]
    if warnings:
        raise PathError(f"{folder / name}: {warnings[0].strip()}")
    return output


def run_sta(folder, libraries, verilog, top, chains, slew, time_scale, disables=(), defaults=False):
    """OpenSTA over the chains; returns each chain's report, failing on any warning or error.

    With defaults, OpenSTA keeps its own setting of sta_cond_default_arcs_enabled, as a user of the
    library would, so a state whose own group is left out is timed by its pin's default group."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{top}.v").write_text(verilog)
    script = render_sta(
        "fixture.tcl.j2", libraries=[str(Path(path).resolve()) for path in libraries], verilog=f"{top}.v", top=top,
        defaults=defaults, slew=f"{slew / time_scale:.6g}", sources=[chain.source for chain in chains],
        ends=sorted({port for chain in chains for port in (chain.end, f"r{chain.index}", f"t{chain.index}")}),
        cases=case_levels(chains), disables=disables,
        paths=[{"edge": chain.driver.input_edge, "source": chain.source, "end": chain.end} for chain in chains],
    )
    output = run_script(folder, f"{top}.tcl", script)
    return split_reports(output, len(chains), folder / f"{top}.log")


def split_reports(output, count, where):
    reports = []
    for index in range(count):
        match = re.search(rf"^opal path {index} begin$(.*?)^opal path {index} end$", output, re.M | re.S)
        if not match:
            raise PathError(f"{where}: no report of path {index}")
        reports.append(match[1])
    return reports


def read_report(report, cut, output, where):
    """Arrival at the path's end and the delay and slew of the cell under test's output, in library units."""
    arrivals = ARRIVAL.findall(report)
    if len(arrivals) != 1:
        raise PathError(f"{where}: {len(arrivals)} data arrival times in its report")
    row = re.search(rf"^\s*(?:{NUMBER}\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[v^]\s+{cut}/{output}\s", report, re.M)
    if not row:
        raise PathError(f"{where}: no row of {cut}/{output} in its report")
    return float(arrivals[0]), float(row[2]), float(row[1])


def walk(stages, slew):
    """Arrival through written tables: each stage is (entry, load); the slew of one feeds the next."""
    arrival = 0.0
    for entry, load in stages:
        arrival += measure.bilinear(entry["slews"], entry["loads"], entry["delay"], slew, load)
        slew = measure.bilinear(entry["slews"], entry["loads"], entry["slew"], slew, load)
    return arrival


def entry_of(entries, cell, arc, path, default=False):
    """The written table of an arc's group under case analysis: its when group, or its only group.

    With default, a state whose own group is not written takes its pin's default group of the same
    edge, as OpenSTA does."""
    names = [arc.name] + ([default_name(arc)] if default else [])
    for name in names:
        for entry in entries:
            if library.view_of(cell, entry, path).name == name:
                return entry
    raise PathError(f"{path}: no written group {' or '.join(names)}")


def default_name(arc):
    """The default group that stands for an arc's state where its own group is not written."""
    return cellmod.DefaultGroup(arc.cell, arc.pin, arc.output, arc.output_edge, ()).name


def time_cell(runner, setup, cell, path, folder, slew=FIXTURE_SLEW):
    """Every fixture chain of a written cell, by ngspice and by OpenSTA.

    Returns the results of the chains whose groups are all written, and the chains left out with the
    groups they miss. A chain left out only for when groups whose pin's default group is written is
    also timed through that default group, as OpenSTA times the state with its own settings, and its
    result, of kind "default", is reported and never judged.
    """
    header = setup.header
    entries = library.read_tables(path, header.time_scale, header.cap_scale)
    written = {library.view_of(cell, entry, path).name for entry in entries}
    if cell.three_state:
        setup.pin_loads[cell.name] = {edge: value * header.cap_scale
                                      for edge, value in library.written_pin_loads(path, cell).items()}
    capacitances = library.pin_capacitances(path)
    several = {pin for pin in cell.inputs if len(cellmod.side_states(cell, pin)) > 1}
    chains, skipped, by_default = [], [], []
    for chain in chains_of(cell):
        missing = [arc for arc in chain.arcs() if arc.name not in written]
        if not missing:
            chains.append(chain)
            continue
        skipped.append((chain.arc.name, [arc.name for arc in missing]))
        if all(arc.timing_type == "combinational" and arc.pin in several and default_name(arc) in written
               for arc in missing):
            by_default.append(chain)
    if not chains and not by_default:
        return [], skipped
    for group in (chains, by_default):
        for number, chain in enumerate(group):
            chain.index = number

    requests = {}
    for chain in chains + by_default:
        pin_load = capacitances[chain.receiver.pin][chain.arc.output_edge] * header.cap_scale
        load = pin_load + setup.own_load(cell, chain.arc.output_edge)
        requests[chain.arc] = (chain.arc, [(slew, load)], pin_load)
    simulated = playback.run_fixtures(runner, setup, cell, list(requests.values()), driver=slew,
                                      label=f"{cell.name} fixture paths")

    results = []
    for group, top, kind in ((chains, "fixture", "fixture"), (by_default, "by_default", "default")):
        if not group:
            continue
        reports = run_sta(folder, [path], fixture_verilog(cell, group, top), top, group, slew, header.time_scale,
                          held_arcs(cell, group), defaults=kind == "default")
        for chain, report in zip(group, reports):
            where = f"{folder / top}.log: {chain.arc.name}"
            arrival, cut_delay, cut_slew = read_report(report, f"cut{chain.index}", cell.output, where)
            point = requests[chain.arc][1][0]
            measured = simulated[chain.arc][point]
            spice = measured["end"] - measured["source"]

            # the same path walked through the written tables by hand, with each pin's load on its edge
            default = kind == "default"
            load_in = (capacitances[chain.arc.pin][chain.arc.input_edge] * header.cap_scale
                       + setup.own_load(cell, chain.driver.output_edge))
            stages = [(entry_of(entries, cell, chain.driver, path, default), load_in),
                      (entry_of(entries, cell, chain.arc, path, default), point[1])]
            if not chain.arc.released:
                load_out = (capacitances[chain.receiver.pin][chain.receiver.output_edge] * header.cap_scale
                            + setup.own_load(cell, chain.receiver.output_edge))
                stages.append((entry_of(entries, cell, chain.receiver, path, default), load_out))
            results.append(PathResult(chain.arc.name, kind, chain.arc.timing_type, chain.arc.output_edge, spice,
                                      arrival * header.time_scale, walk(stages, slew), measured["delay"],
                                      measured.get("slew", 0.0), cut_delay * header.time_scale,
                                      cut_slew * header.time_scale))
    return results, skipped


def worst(results):
    """The result with the largest error size; the first one found wins a tie."""
    if not results:
        raise PathError("no timed path to judge")
    return measure.first_largest(list(results), key=lambda result: abs(result.error))


def left_out_row(result, corner):
    """The pending row of a group under test whose fixture chain misses, with its figures."""
    return (f"opal-drift:left-out:{result.name}/{corner}  timed path: OpenSTA's arrival {result.error * 100:+.2f}% "
            f"from ngspice's over its fixture chain ({result.sta * 1e12:.2f} against {result.spice * 1e12:.2f} ps; "
            f"{result.walked * 1e12:.2f} ps through its own groups alone)")


def unexplained(skipped, corner, pending):
    """Chains not timed whose left-out groups have no pending row.

    A fixture chain is not timed only because a group it runs through is left out, so each such group
    must stand as opal-drift:left-out.
    """
    listed = {key for _, key, _ in pending}
    rows = []
    for name, missing in skipped:
        unlisted = [group for group in missing if f"opal-drift:left-out:{group}/{corner}" not in listed]
        row = f"{name}: its chain runs through {', '.join(sorted(set(unlisted)))}, with no left-out row"
        if unlisted and row not in rows:
            rows.append(row)
    return rows


def print_gate(results, skipped, failures=()):
    """The gate's table and its verdict line; returns whether it passed.

    The gate fails when a kind of path has none timed (every fixture chain left out, or the adder's
    carry path missing an edge) or when a path could not be timed at all (failures)."""
    print(f"timed paths: every fixture chain (driver copy, cell under test, receiver copy, one more) from a "
          f"{FIXTURE_SLEW * 1e12:.0f} ps ramp into the driver to the receiver's output, or to the net itself for a "
          f"disable arc, by OpenSTA on the written library with every side input set by case analysis, against "
          f"ngspice; bound {PATH_PCT:g}% of the ngspice arrival. 'walked' is the same path through the written "
          f"tables of its own groups alone, and the cell under test's delay and slew follow")
    print(f"  {'path':44} {'ngspice':>9} {'OpenSTA':>9} {'walked':>9} {'error':>7}   cell delay ngspice / OpenSTA ps"
          f"   cell slew ngspice / OpenSTA ps")
    for result in results:
        if result.kind == "default":
            continue
        slew = f"{result.spice_slew * 1e12:8.2f}" if result.type != "three_state_disable" else "    none"
        print(f"  {result.name:44} {result.spice * 1e12:9.2f} {result.sta * 1e12:9.2f} {result.walked * 1e12:9.2f} "
              f"{result.error * 100:6.2f}%   {result.spice_delay * 1e12:8.2f} / {result.sta_delay * 1e12:8.2f}"
              f"            {slew} / {result.sta_slew * 1e12:8.2f}")
    for name, missing in skipped:
        print(f"  {name:44} not timed: runs through {', '.join(sorted(set(missing)))}, left out")
    defaults = [result for result in results if result.kind == "default"]
    if defaults:
        print("  chains not timed, through the written file with OpenSTA's own settings, which time a state whose "
              "group is left out by its pin's default group; reported, not judged")
    for result in defaults:
        print(f"  {result.name:44} {result.spice * 1e12:9.2f} {result.sta * 1e12:9.2f} {result.walked * 1e12:9.2f} "
              f"{result.error * 100:6.2f}%   by the default group")
    passed = not failures
    for failure in failures:
        print(f"FAIL  timed paths: {failure}")
    for kind, wanted in (("fixture", 1), ("adder", 2)):
        found = [result for result in results if result.kind == kind]
        if len(found) < wanted:
            print(f"FAIL  timed paths ({kind}): {len(found)} timed, where the gate must judge at least {wanted}")
            passed = False
            if not found:
                continue
        top = worst(found)
        passed &= abs(top.error) * 100 <= PATH_PCT
        print(f"{'PASS' if abs(top.error) * 100 <= PATH_PCT else 'FAIL'}  timed paths ({kind}): worst "
              f"{top.error * 100:+.2f}% on {top.name}, over {len(found)} paths")
    print(f"timed paths: {len(results) - len(defaults)} timed, {len(skipped)} not timed, {len(defaults)} of them "
          f"through default groups")
    return passed
