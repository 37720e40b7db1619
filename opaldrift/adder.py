import json
import shutil
from pathlib import Path

from . import cells as cellmod
from . import decks, library, paths, synth
from .spice import SpiceError

TOP = synth.TOP
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}

# the carry path's own load on cout, and the ramp on cin
PATH_LOAD = 5e-15
PATH_SLEW = paths.FIXTURE_SLEW

# fixed vectors (a, b, cin, bypass, select) of the DC truth check: carries through every bit, both
# select levels, and every term of the flag
VECTORS = (
    (0, 0, 0, 0, 0), (15, 0, 1, 0, 0), (15, 1, 0, 0, 0), (5, 10, 1, 0, 0), (9, 7, 0, 0, 0),
    (12, 12, 1, 0, 0), (3, 5, 0, 9, 1), (15, 15, 1, 6, 1), (8, 8, 0, 0, 0), (6, 9, 1, 0, 0),
    (1, 14, 1, 0, 0), (10, 5, 0, 15, 1), (4, 4, 0, 0, 0), (0, 0, 1, 0, 0),
)

# propagate mode: a XOR b high in every bit, so cout follows cin through every stage
PROPAGATE = {"a": 15, "b": 0, "bypass": 0, "select": 0}


class AdderError(library.CheckError):
    pass


def expected(a, b, cin, bypass, select):
    """sum, cout and flag_n of the adder's Verilog for one vector."""
    total = a + b + cin
    flag = ((a >> 3) & (b >> 3) & 1) | ((a >> 2) & (b >> 2) & 1) | cin
    return {"sum": bypass if select else total & 15, "cout": total >> 4, "flag_n": 1 - flag}


def bit_names(ports):
    """Node name of every port bit: the port's name, with the bit's index for a bus."""
    names = {}
    for port, data in ports.items():
        bits = data["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}_{index}"
            if isinstance(bit, str):
                raise AdderError(f"port bit {name} is tied to the constant {bit}")
            if bit in names:
                raise AdderError(f"port bits {names[bit]} and {name} are one net")
            names[bit] = name
    return names


def spice_netlist(module, table):
    """Instance lines of a Yosys write_json module, in the kit's subcircuit pin order, supplies tied.

    Yosys's write_spice uses Liberty's pin order and leaves out VDD and VSS, which the kit's
    subcircuits take, so the netlist is written here from the JSON.
    """
    names = bit_names(module["ports"])
    lines = []
    for number, (instance, data) in enumerate(sorted(module["cells"].items())):
        kind = data["type"]
        if kind not in table:
            raise AdderError(f"{instance}: cell {kind} is not in the cell table")
        cell = table[kind]
        connections = data["connections"]
        unknown = sorted(pin for pin in connections if pin not in cell.pins)
        if unknown:
            raise AdderError(f"{instance}: {kind} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in cell.pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in connections or len(connections[pin]) != 1:
                raise AdderError(f"{instance}: pin {pin} of {kind} is not connected to one net")
            bit = connections[pin][0]
            nodes.append(CONSTANTS[bit] if isinstance(bit, str) else names.get(bit, f"n{bit}"))
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    return "\n".join(lines) + "\n"


def port_levels(module, values):
    """Node levels of the input ports for one vector, given as integers per port."""
    levels = {}
    for port, data in module["ports"].items():
        if data["direction"] != "input":
            continue
        if port not in values:
            raise AdderError(f"no level for input port {port}")
        bits = data["bits"]
        for index in range(len(bits)):
            levels[port if len(bits) == 1 else f"{port}_{index}"] = (values[port] >> index) & 1
    return levels


def output_nodes(module):
    """(node, port, bit or None) of every output port bit."""
    found = []
    for port, data in module["ports"].items():
        if data["direction"] == "output":
            bits = data["bits"]
            found += [(port, port, None)] if len(bits) == 1 else [(f"{port}_{index}", port, index)
                                                                  for index in range(len(bits))]
    return found


def _common(setup, table, module):
    kinds = sorted({data["type"] for data in module["cells"].values()})
    provenance = [line for name in kinds for line in setup.provenance(table[name])]
    return {
        "corner": setup.corner,
        "corner_lib": setup.corner_lib,
        "netlists": [decks.RUN_TO_STAGE + "/" + setup.netlist(table[name]).name for name in kinds],
        "options": setup.options,
        "vdd": float(setup.vdd),
        "provenance": list(dict.fromkeys(provenance)),
        "top": TOP,
        "netlist_text": spice_netlist(module, table),
    }


def truth_check(runner, setup, module, table):
    """The mapped netlist at every fixed vector, each output within 10 % of the rail its Verilog gives."""
    inputs = list(port_levels(module, dict.fromkeys(("a", "b", "cin", "bypass", "select"), 0)))
    outputs = output_nodes(module)
    vectors = [port_levels(module, {"a": a, "b": b, "cin": cin, "bypass": bypass, "select": select})
               for a, b, cin, bypass, select in VECTORS]
    text = decks.render_template("adder_truth.sp.j2", **_common(setup, table, module), inputs=inputs,
                                 outputs=[node for node, _, _ in outputs], vectors=vectors)
    result = runner.run_all([(f"{TOP} truth", text)], label="adder truth")[0]
    printed = {index: rest.split() for kind, index, rest in result["markers"] if kind == "vector"}
    for index, vector in enumerate(VECTORS):
        if index not in printed or len(printed[index]) != len(outputs):
            raise AdderError(f"{TOP}: vector {index} printed no levels")
        want = expected(*vector)
        for (node, port, bit), printed_value in zip(outputs, printed[index]):
            try:
                volts = float(printed_value)
            except ValueError:
                raise AdderError(f"{TOP}: vector {index} {node} printed {printed_value!r}")
            level = want[port] if bit is None else (want[port] >> bit) & 1
            if abs(volts - level * setup.vdd) > 0.1 * setup.vdd:
                raise AdderError(f"{TOP}: {node} at {volts:.3f} V for a={vector[0]} b={vector[1]} cin={vector[2]} "
                                 f"bypass={vector[3]} select={vector[4]}, where the Verilog gives {level}")
    return len(VECTORS)


def carry_path(runner, setup, module, table, slew=PATH_SLEW, load=PATH_LOAD):
    """cin to cout in propagate mode, for a rising and a falling cin: {edge: (arrival, cin time)}."""
    header = setup.header
    held = {node: level for node, level in port_levels(module, {**PROPAGATE, "cin": 0}).items() if node != "cin"}
    edges = []
    for edge in ("rise", "fall"):
        start, end = (0.0, setup.vdd) if edge == "rise" else (setup.vdd, 0.0)
        span = decks.ramp_time(header, edge, slew)
        edges.append({
            "name": edge, "end_edge": edge,
            "ramp": decks.ramp(slew, decks.ramp_share(header, edge), start, end),
            "source_done": "ge" if edge == "rise" else "le", "v_end": decks.number(end),
            "beyond": ">" if edge == "rise" else "<",
            "v_last": decks.number(setup.vdd * (0.95 if edge == "rise" else 0.05)),
            "step": decks.number(span / decks.STEPS_PER_TRANSITION),
            "run_end": decks.number(decks.EDGE_START + span + 10 * decks.RUN_SPAN),
        })
    text = decks.render_template("adder_path.sp.j2", **_common(setup, table, module), source="cin", end="cout",
                                 held=held, load=decks.number(load), edges=edges, retries=decks.RETRIES,
                                 v_mid=decks.number(setup.vdd / 2))
    result = runner.run_all([(f"{TOP} carry path", text)], label="adder path")[0]
    markers = {index: rest for kind, index, rest in result["markers"] if kind == "point"}
    found = {}
    for index, edge in enumerate(("rise", "fall")):
        if not markers.get(index, "").startswith("done 1"):
            raise SpiceError(f"{TOP} carry path: cout did not follow a {edge} cin ({markers.get(index, 'no marker')})")
        values = result["values"]
        found[edge] = values[f"p{index}_tend"] - values[f"p{index}_tsrc"]
    return found


def run_sta(folder, libraries, verilog, slew, load, time_scale, cap_scale):
    """OpenSTA on the mapped adder: the carry path of each cin edge, and its SDF written and read back.

    Returns {edge: arrival in seconds, or None where OpenSTA finds no path}.
    """
    if shutil.which("sta") is None:
        raise AdderError("sta is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = [(f"{port}[{index}]" if port in ("a", "b", "bypass") else port, (value >> index) & 1)
             for port, value in PROPAGATE.items() for index in range(4 if port != "select" else 1)]
    script = paths.render_sta("adder.tcl.j2", libraries=[str(Path(path).resolve()) for path in libraries],
                              verilog=str(Path(verilog).resolve()), top=TOP, slew=f"{slew / time_scale:.6g}",
                              load=f"{load / cap_scale:.6g}", cases=cases, sdf=f"{TOP}.sdf")
    output = paths.run_script(folder, "adder.tcl", script)
    found = {}
    for edge, report in zip(("rise", "fall"), paths.split_reports(output, 2, folder / "adder.log")):
        if "No paths found" in report:
            found[edge] = None
            continue
        arrivals = paths.ARRIVAL.findall(report)
        if len(arrivals) != 1:
            raise AdderError(f"{folder / 'adder.log'}: {len(arrivals)} data arrival times for a {edge} cin")
        found[edge] = float(arrivals[0]) * time_scale
    if not (folder / f"{TOP}.sdf").exists():
        raise AdderError(f"{folder}: OpenSTA wrote no {TOP}.sdf")
    reading = paths.render_sta("sdf.tcl.j2", libraries=[str(Path(path).resolve()) for path in libraries],
                               verilog=str(Path(verilog).resolve()), top=TOP, sdf=f"{TOP}.sdf")
    paths.run_script(folder, "sdf.tcl", reading)
    return found


def time_adder(runner, setup, files, folder, table=None):
    """The mapped adder: its truth check, then its carry path by ngspice and by OpenSTA, and its SDF.

    Returns the path result of each cin edge. A carry path that OpenSTA cannot find fails, naming
    the mapped cells whose written files lack a group.
    """
    table = table or cellmod.load_cells()
    folder = Path(folder)
    mapped = folder / "mapped.json"
    if not mapped.exists():
        raise AdderError(f"{mapped}: no mapped adder")
    try:
        module = json.loads(mapped.read_text())["modules"][TOP]
    except (ValueError, KeyError, TypeError) as error:
        raise AdderError(f"{mapped}: no module {TOP} ({error})")
    count = truth_check(runner, setup, module, table)
    print(f"PASS  adder truth check: the mapped {TOP} netlist, written from Yosys's JSON in the kit's pin order, "
          f"gives the Verilog's outputs at {count} fixed vectors")
    simulated = carry_path(runner, setup, module, table)
    timed = run_sta(folder / "sta", [path for _, path in files], folder / "mapped.v", PATH_SLEW, PATH_LOAD,
                    setup.header.time_scale, setup.header.cap_scale)
    print(f"PASS  SDF: OpenSTA wrote {folder / 'sta' / (TOP + '.sdf')} with write_sdf and read it back with no "
          f"error or warning")
    results = []
    for edge in ("rise", "fall"):
        name = f"{TOP}/cin-cout/{edge}"
        if timed[edge] is None:
            raise AdderError(f"OpenSTA finds no {edge} carry path of {TOP}{lacking(module, files, table, setup)}")
        results.append(paths.PathResult(name, "adder", "combinational", edge, simulated[edge], timed[edge],
                                        float("nan"), simulated[edge], 0.0, timed[edge], 0.0))
    return results


def lacking(module, files, table, setup):
    """The mapped cells whose written files lack a group, named for a carry path that OpenSTA cannot find."""
    kinds = sorted({data["type"] for data in module["cells"].values()})
    missing = []
    for _, path in files:
        if path.stem in kinds:
            groups = library.unlisted_groups(table[path.stem], path, setup.corner.name, [])
            missing += [f"{path.stem} lacks {', '.join(groups)}"] if groups else []
    return f"; {'; '.join(missing)}" if missing else ", though every mapped cell has all its groups"
