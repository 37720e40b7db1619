from pathlib import Path

import jinja2

from . import cells as cellmod
from . import kit

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "decks"

ECSM_LEVELS = (5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 95)

# The time step follows the truncation error, with trtol far below its default of 7, because a bound
# on the largest step from the output slew costs the whole run whatever moves. The slowest input into
# the smallest load is the hardest case: trtol 0.007 measured the sg13g2_xor2_1 fall slew there
# 0.197 percent long against a fine fixed step, and 0.005 measures it 0.113 percent long.
DEFAULT_OPTIONS = "method=trap reltol=1e-4 trtol=0.005"

# the input edge starts after a short flat so the operating point is settled
EDGE_START = 10e-12
STEPS_PER_RUN = 1000
RETRIES = 3
PINCAP_SETTLE = 500e-12

# The largest step is this share of the input ramp plus the output transition (5 to 95 percent,
# or 5 to 10 percent for a disable arc). A run starts with the ramp plus a transition that a
# 1 kohm driver would make, which few cells beat, and is repeated when its own transition shows that
# step to be more than twice too large. The first step and the run's end come from the point's own
# slew and load only, never from a neighbouring point, or its result would depend on which points
# share its deck.
STEPS_PER_TRANSITION = 4
FIRST_STEP_OHMS = 1e3

# An arc run halts once its output has passed its last level, so its end only has to be late
# enough: its ramp plus a span grown with its own load, as if a 40 kohm driver charged it, and
# doubled when the output has not crossed every level by then.
RUN_SPAN = 200e-12
RUN_OHMS = 40e3

# a disable arc holds its output at this share of the swing and is timed to the driver's current there
# falling to a tenth of its driven value; in the fixture the fall to a half bounds the time step
DISABLE_CLAMP = 0.5
DISABLE_OFF = 0.10
DISABLE_EARLY = 0.5


# a deck runs in build/runs/KEY/ and its cell's netlist is staged in build/stage/
RUN_TO_STAGE = "../../stage"


class DeckError(Exception):
    pass


_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render_template(name, **values):
    return _environment.get_template(name).render(**values)


def number(value):
    return f"{value:.6g}"


class Setup:
    """What every deck of one configuration shares: corner, options, staged netlists, provenance.

    netlists maps a cell name to its staged netlist in the build's stage folder. A deck includes it
    by a path relative to its own run folder, so the same deck in two build folders has the same text.
    """

    def __init__(self, corner, header, netlists, options=DEFAULT_OPTIONS, kit_name="ihp-sg13g2", ngspice_version=""):
        self.corner = corner
        self.header = header
        self.netlists = {name: Path(path) for name, path in netlists.items()}
        self.options = options
        self.kit_name = kit_name
        self.corner_lib = kit.KITS[kit_name]["corner_lib"]
        self.ngspice_version = ngspice_version
        self.vdd = corner.vdd
        self.pin_loads = {}
        self._models = None

    def own_load(self, cell, edge):
        """Capacitance of a three-state output with its driver off, which its load index includes."""
        if not cell.three_state:
            return 0.0
        if cell.name not in self.pin_loads:
            raise DeckError(f"{cell.name}: the capacitance of {cell.output} must be known before its arcs run, "
                            f"because its load index includes it")
        return self.pin_loads[cell.name][edge]

    def supply(self, pin):
        """A supply pin's voltage: the setup's own vdd, which the sensitivity study varies, or the corner's."""
        return self.vdd if pin in ("VDD", "vdd") else self.corner.supply(pin)

    def swing(self, cell, pin):
        """The voltage swing of a signal pin: its power pin's voltage less its ground pin's."""
        power, ground = cell.supply_of(pin)
        return self.supply(power) - self.supply(ground)

    def netlist(self, cell):
        if cell.name not in self.netlists:
            raise DeckError(f"{cell.name} has no staged netlist")
        return self.netlists[cell.name]

    def provenance(self, cell):
        if self._models is None:
            files = kit.model_files(self.kit_name) + [kit.kit_path("spiceinit", self.kit_name)]
            self._models = [f"sha256 {kit.file_digest(path)} {path.name}" for path in files]
        staged = self.netlist(cell)
        return [f"ngspice {self.ngspice_version}"] + self._models + [f"sha256 {kit.file_digest(staged)} {staged.name}"]

    def common(self, cell):
        return {
            "corner": self.corner,
            "corner_lib": self.corner_lib,
            "sections": self.corner.sections,
            "supplies": supply_lines(self.corner, cell),
            "netlist": RUN_TO_STAGE + "/" + self.netlist(cell).name,
            "options": self.options,
            "vdd": float(self.vdd),
            "provenance": self.provenance(cell),
        }


def supply_lines(corner, cell):
    """Sources of a cell's supply pins past vdd and vss, and the tie of a pad's resistor body to iovss."""
    lines = []
    for pin in cell.supply_pins:
        if pin.lower() in ("vdd", "vss"):
            continue
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {number(corner.supply(pin))}")
    if cell.library == "sg13g2_io":
        lines.append(f"vbody {kit.BODY_NODE} iovss 0")
    return lines


def ports(cell, names):
    """Subcircuit connection in kit pin order; names maps a pin to its net."""
    return " ".join(names.get(pin, pin.lower()) for pin in cell.pins)


def threshold(header, key, edge):
    return header.thresholds[f"{key}_{edge}"] / 100.0


def levels_of(setup, cell, arc):
    """Output levels measured at every point: the ECSM levels and the header's thresholds."""
    header = setup.header
    edge = arc.output_edge
    shares = set(ECSM_LEVELS)
    shares.add(threshold(header, "output_threshold_pct", edge) * 100)
    shares.add(threshold(header, "slew_lower_threshold_pct", edge) * 100)
    shares.add(threshold(header, "slew_upper_threshold_pct", edge) * 100)
    swing = setup.swing(cell, arc.output)
    levels = []
    for share in sorted(shares):
        levels.append({"share": share, "tag": f"{share:g}".replace(".", "p"), "volts": number(swing * share / 100)})
    return levels


def ramp_share(header, edge):
    """Share of the swing that a slew index spans, so the full ramp is slew over it."""
    lower = threshold(header, "slew_lower_threshold_pct", edge)
    upper = threshold(header, "slew_upper_threshold_pct", edge)
    return (upper - lower) / header.thresholds["slew_derate_from_library"]


def ramp_time(header, edge, slew):
    """Full swing time of the input ramp whose 20 to 80 percent time is the slew index."""
    return slew / ramp_share(header, edge)


def run_end(header, arc, slew, load):
    """End of a point's run, late enough for its output to pass its last level, from its own slew and load."""
    return EDGE_START + ramp_time(header, arc.input_edge, slew) + RUN_SPAN + RUN_OHMS * load


def first_step(header, arc, slew, load):
    """Largest step of a point's first run, from its own input ramp and load."""
    return (ramp_time(header, arc.input_edge, slew) + FIRST_STEP_OHMS * load) / STEPS_PER_TRANSITION


def ramp(slew, share, start, end):
    """PWL pairs of an input edge that starts at EDGE_START.

    The slew and share are rounded as a deck prints them, so the corners fall where a deck that
    computed them from its own parameters would put them.
    """
    slew, share = float(number(slew)), float(number(share))
    pairs = [(0.0, start), (EDGE_START, start), (EDGE_START + slew / share, end)]
    return " ".join(f"{time!r} {volts!r}" for time, volts in pairs)


def external_loads(setup, cell, arc, points):
    """The capacitor of each point: the load index less the output's own capacitance, as OpenSTA sums it."""
    own = setup.own_load(cell, arc.output_edge)
    loads = []
    for slew, load in points:
        if load - own < 0:
            raise DeckError(f"{arc.name}: load index {load:.4g} F is below the {own:.4g} F of {cell.output} "
                            f"that it includes")
        loads.append(load - own)
    return loads


def _points(setup, cell, arc, ordered, end_of_run):
    header = setup.header
    share = ramp_share(header, arc.input_edge)
    swing = setup.swing(cell, arc.pin)
    start, end = (0.0, swing) if arc.input_edge == "rise" else (swing, 0.0)
    rendered = []
    for (slew, load), external in zip(ordered, external_loads(setup, cell, arc, ordered)):
        rendered.append({
            "slew": number(slew),
            "load": number(external),
            "ramp": ramp(slew, share, start, end),
            "ramp_time": number(ramp_time(header, arc.input_edge, slew)),
            "step": number(first_step(header, arc, slew, external)),
            "run_end": number(end_of_run(slew, load, external)),
        })
    return rendered


def render_arc(setup, cell, arc, points):
    """One arc over a list of (slew, load) points in seconds and farads; the load is the index."""
    if arc.released:
        return render_disable(setup, cell, arc, points)
    header = setup.header
    ordered = sorted(points)
    rendered = _points(setup, cell, arc, ordered, lambda slew, load, external: run_end(header, arc, slew, external))
    levels = levels_of(setup, cell, arc)
    edge = arc.output_edge
    first, last = (levels[0], levels[-1]) if edge == "rise" else (levels[-1], levels[0])
    initial = None
    if arc.starts_released:
        initial = number(0.0 if edge == "rise" else setup.swing(cell, arc.output))
    text = _environment.get_template("arc.sp.j2").render(
        **_stimulus(setup, cell, arc),
        points=rendered,
        levels=levels,
        first_tag=first["tag"],
        last_tag=last["tag"],
        v_last=last["volts"],
        beyond=">" if edge == "rise" else "<",
        ramp_done="ge" if arc.input_edge == "rise" else "le",
        v_end=number(setup.swing(cell, arc.pin) if arc.input_edge == "rise" else 0.0),
        initial=initial,
    )
    return text, [(slew, load) for slew, load in ordered], levels


def _stimulus(setup, cell, arc):
    names = {arc.pin: "in", cell.output: "out"}
    names.update({name: f"side_{name.lower()}" for name, _ in arc.side})
    swing = setup.swing(cell, arc.pin)
    v_in_mid = swing * threshold(setup.header, "input_threshold_pct", arc.input_edge)
    start = 0.0 if arc.input_edge == "rise" else swing
    return dict(
        **setup.common(cell),
        arc=arc,
        side=arc.side,
        side_volts=[(name, level * setup.swing(cell, name)) for name, level in arc.side],
        ports=ports(cell, names),
        v_in_mid=number(v_in_mid),
        v_start=number(start),
        tedge=number(EDGE_START),
        steps_per_transition=STEPS_PER_TRANSITION,
        retries=RETRIES,
    )


def render_disable(setup, cell, arc, points):
    """A disable arc: the output is held at mid-rail and timed to the driver's current there falling to
    DISABLE_OFF of its driven value.

    The load index does not enter the circuit, so every point of one slew takes the same run, and
    its value never depends on the other points of the deck."""
    header = setup.header
    ordered = sorted(points)
    share = ramp_share(header, arc.input_edge)
    swing = setup.swing(cell, arc.pin)
    start, end = (0.0, swing) if arc.input_edge == "rise" else (swing, 0.0)
    runs = []
    for index, (slew, _) in enumerate(ordered):
        if not runs or runs[-1]["slew"] != number(slew):
            span = ramp_time(header, arc.input_edge, slew)
            runs.append({"slew": number(slew), "ramp": ramp(slew, share, start, end), "ramp_time": number(span),
                         "step": number(span / STEPS_PER_TRANSITION),
                         "run_end": number(EDGE_START + span + RUN_SPAN), "points": []})
        runs[-1]["points"].append(index)
    text = _environment.get_template("disable.sp.j2").render(
        **_stimulus(setup, cell, arc),
        runs=runs,
        v_clamp=number(setup.swing(cell, arc.output) * DISABLE_CLAMP),
        off_share=number(DISABLE_OFF),
    )
    return text, [(slew, load) for slew, load in ordered], []


def render_truth(setup, cell, vectors):
    names = {cell.output: "out"}
    names.update({name: f"in_{name.lower()}" for name in cell.inputs})
    return _environment.get_template("truth.sp.j2").render(
        **setup.common(cell),
        cell=cell,
        ports=ports(cell, names),
        vectors=[state for state, _ in vectors],
        swings={name: setup.swing(cell, name) for name in cell.inputs},
        v_mid=number(setup.swing(cell, cell.output) / 2),
    )


def render_pincap(setup, cell, cases, slew, load):
    """cases: dicts with pin, edge and levels {pin: (start, end)} for every driven pin.

    With a load, the inputs are driven and the output carries the load; without one, the output
    is driven too, for a three-state output with its driver off.
    """
    driven = list(cell.inputs) if load is not None else list(cell.inputs) + [cell.output]
    names = {} if load is None else {cell.output: "out"}
    names.update({name: f"in_{name.lower()}" for name in driven})
    share = ramp_share(setup.header, "rise")
    stop = EDGE_START + slew / share + PINCAP_SETTLE
    return _environment.get_template("pincap.sp.j2").render(
        **setup.common(cell),
        cell=cell,
        driven=driven,
        ports=ports(cell, names),
        cases=cases,
        swings={name: setup.swing(cell, name) for name in driven},
        slew=number(slew),
        load=None if load is None else number(load),
        tedge=number(EDGE_START),
        ramp_share=number(share),
        stop=number(stop),
        step=number(stop / STEPS_PER_RUN),
    )


# the supply-sensitivity paper's fixture and the playback of a written waveform into its receiver

def receiver_arc(cell, arc, net_edge, outputs=None):
    """The arc of a copy of the cell whose input is a net moving on net_edge: the arc's own pin and state.

    A three-state cell's copy takes the net on its data pin with the output enabled, because a released
    output driving an enable pin would leave the copy's output floating.
    """
    combinational = cellmod.combinational_arcs(cell, outputs)
    if arc.timing_type == "combinational":
        chosen = [other for other in combinational
                  if (other.pin, other.side, other.input_edge) == (arc.pin, arc.side, net_edge)]
    else:
        chosen = [other for other in combinational if other.input_edge == net_edge]
    if not chosen:
        raise DeckError(f"{arc.name}: no arc of {cell.name} takes a {net_edge} edge in its state, so the fixture "
                        f"has no receiver")
    return chosen[0]


def driver_arc(cell, arc, outputs=None):
    """The arc of a copy of the cell that drives the cell under test's pin with its input edge."""
    combinational = cellmod.combinational_arcs(cell, outputs)
    if arc.timing_type == "combinational":
        chosen = [other for other in combinational
                  if (other.pin, other.side, other.output_edge) == (arc.pin, arc.side, arc.input_edge)]
    else:
        chosen = [other for other in combinational if other.output_edge == arc.input_edge]
    if not chosen:
        raise DeckError(f"{arc.name}: no arc of {cell.name} drives a {arc.input_edge} edge, so the fixture "
                        f"has no driver")
    return chosen[0]


def _copy_ports(cell, copy, input_net, output_net, side_prefix):
    names = {copy.pin: input_net, cell.output: output_net}
    names.update({name: f"{side_prefix}_{name.lower()}" for name, _ in copy.side})
    return ports(cell, names)


def shaping_arcs(cell, drive, count, outputs=None):
    """The copies that feed a fixture's driver, nearest first: each drives the next one's pin with its input
    edge, at the driver's own side state."""
    found, last = [], drive
    for _ in range(count):
        last = driver_arc(cell, last, outputs)
        if last.side != drive.side:
            raise DeckError(f"{drive.name}: a shaping copy would take the side state {last.side_text}, not the "
                            f"driver's {drive.side_text}")
        found.append(last)
    return found


def render_fixture(setup, cell, arc, points, receiver_pin_load, driver=None, outputs=None, probes=(), stage_load=0.0,
                   shaping=0):
    """The fixture of one arc over (slew, load) points, the load being the index.

    Without a driver the cell under test takes the ramp itself, as the playback reference; with one,
    driver is the slew of the ramp into the driver copy and the points' slews are not used. shaping
    copies of the cell, each at the driver's side state, then stand between the ramp and the driver, so
    that the driver's input edge is a cell's own. The capacitor on the net is the load less the
    receiver's pin and the output's own capacitance, so the net carries what the load index means.
    stage_load, where given, is a capacitor on the output of every copy, driver and shaping copies
    included, for the supply-sensitivity study's load independence.
    """
    header = setup.header
    ordered = sorted(points)
    own = setup.own_load(cell, arc.output_edge)
    receiver = receiver_arc(cell, arc, arc.output_edge, outputs)
    drive = driver_arc(cell, arc, outputs) if driver is not None else None
    if shaping and drive is None:
        raise DeckError(f"{arc.name}: shaping copies need a driver copy to feed")
    shapers = shaping_arcs(cell, drive, shaping, outputs) if shaping else []
    source_edge = shapers[-1].input_edge if shapers else drive.input_edge if drive else arc.input_edge
    start, end = (0.0, setup.vdd) if source_edge == "rise" else (setup.vdd, 0.0)
    share = ramp_share(header, source_edge)
    rendered = []
    for slew, load in ordered:
        extra = load - own - receiver_pin_load
        if extra < -1e-18:
            raise DeckError(f"{arc.name}: load {load:.4g} F is below the receiver's pin ({receiver_pin_load:.4g} F) "
                            f"and the output's own {own:.4g} F that the fixture's net carries")
        extra = max(extra, 0.0)
        source_slew = driver if driver is not None else slew
        ramp_span = ramp_time(header, source_edge, source_slew)
        end_of_run = EDGE_START + ramp_span + (2 + len(shapers)) * RUN_SPAN + RUN_OHMS * (load + receiver_pin_load)
        rendered.append({
            "slew": number(slew),
            "extra": number(extra),
            "ramp": ramp(source_slew, share, start, end),
            "ramp_time": number(ramp_span),
            "step": number((ramp_span + FIRST_STEP_OHMS * load) / STEPS_PER_TRANSITION),
            "run_end": number(end_of_run),
        })
    levels = levels_of(setup, cell, arc)
    edge = arc.output_edge
    first, last = (levels[0], levels[-1]) if edge == "rise" else (levels[-1], levels[0])
    receiver_last = levels[-1] if receiver.output_edge == "rise" else levels[0]
    source_node = "src" if drive else "in"
    rising = edge == "rise"
    stimulus = _stimulus(setup, cell, arc)
    text = _environment.get_template("fixture.sp.j2").render(
        **{key: value for key, value in stimulus.items() if key != "ports"},
        ports=_copy_ports(cell, arc, "in", "net", "side"),
        receiver_ports=_copy_ports(cell, receiver, "net", "rcv", "rside"),
        more_ports=_copy_ports(cell, receiver, "rcv", "end", "rside"),
        receiver_side=receiver.side,
        driver=drive is not None,
        driver_side=drive.side if drive else (),
        driver_ports=_copy_ports(cell, drive, "s1" if shapers else "src", "in", "dside") if drive else "",
        shapers=[{"name": f"xshape{number}",
                  "output": f"s{number}",
                  "ports": _copy_ports(cell, copy, "src" if number == len(shapers) else f"s{number + 1}",
                                       f"s{number}", "dside")}
                 for number, copy in enumerate(shapers, 1)],
        source_node=source_node,
        source_edge=source_edge,
        v_source_mid=number(setup.vdd * threshold(header, "input_threshold_pct", source_edge)),
        points=rendered,
        levels=levels,
        receiver_levels=levels,
        receiver_edge=receiver.output_edge,
        receiver_beyond=">" if receiver.output_edge == "rise" else "<",
        receiver_last=receiver_last["volts"],
        first_tag=first["tag"],
        last_tag=last["tag"],
        v_last=last["volts"],
        beyond=">" if rising else "<",
        ramp_done="ge" if source_edge == "rise" else "le",
        v_end=number(end),
        released=arc.released,
        v_clamp=number(setup.vdd * DISABLE_CLAMP),
        off_share=number(DISABLE_OFF),
        early_share=number(DISABLE_EARLY),
        initial=number(0.0 if rising else setup.vdd) if arc.starts_released else None,
        probes=list(probes),
        v_probe=number(setup.vdd / 2),
        stage_load=number(stage_load) if stage_load else "",
    )
    return text, ordered, levels, receiver


def render_playback(setup, cell, name, points):
    """Waveforms as PWL sources into the receiver chain, one run each.

    points: dicts with receiver (the receiver copy's arc), pwl (time, volts) pairs, span (the
    waveform's 5 to 95 percent time) and label.
    """
    if not points:
        raise DeckError(f"{name}: no waveform to play back")
    receiver_pins = sorted({pin for point in points for pin, _ in point["receiver"].side})
    sides = {tuple(sorted(pin for pin, _ in point["receiver"].side)) for point in points}
    if len(sides) > 1:
        raise DeckError(f"{name}: receivers of one deck hold different side pins")
    first = points[0]["receiver"]
    levels = levels_of(setup, cell, first)
    rendered = []
    for point in points:
        receiver = point["receiver"]
        if receiver.pin != first.pin:
            raise DeckError(f"{name}: receivers of one deck take the net on different pins")
        pairs = point["pwl"]
        rising = receiver.input_edge == "rise"
        rendered.append({
            "label": point["label"],
            "receiver_side": [(pin, number(level * setup.vdd)) for pin, level in receiver.side],
            "pwl": " ".join(f"{time!r} {volts!r}" for time, volts in pairs),
            "v_start": number(pairs[0][1]),
            "v_end": number(pairs[-1][1]),
            "net_done": "ge" if rising else "le",
            "edge": receiver.input_edge,
            "receiver_edge": receiver.output_edge,
            "receiver_beyond": ">" if receiver.output_edge == "rise" else "<",
            "receiver_last": (levels[-1] if receiver.output_edge == "rise" else levels[0])["volts"],
            "step": number(point["span"] / STEPS_PER_TRANSITION),
            "run_end": number(pairs[-1][0] + RUN_SPAN + point["receiver_span"]),
        })
    return _environment.get_template("playback.sp.j2").render(
        **setup.common(cell),
        name=name,
        cell=cell.name,
        receiver_pins=receiver_pins,
        receiver_ports=_copy_ports(cell, first, "net", "rcv", "rside"),
        more_ports=_copy_ports(cell, first, "rcv", "end", "rside"),
        points=rendered,
        levels=levels,
        receiver_levels=levels,
        retries=RETRIES,
    ), levels
