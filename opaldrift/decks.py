from pathlib import Path

import re

import jinja2

from . import kit

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "decks"

ECSM_LEVELS = (5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 95)
DEFAULT_OPTIONS = "method=gear reltol=1e-4"

# the input edge starts after a short flat so the operating point is settled
EDGE_START = 10e-12
STEPS_PER_RUN = 1000
RAMP_SEGMENTS = 25
RETRIES = 3
PINCAP_SETTLE = 500e-12

# The pilot run of a point lasts its input ramp plus a span grown with its own load, as if a
# 40 kohm driver charged it. 20 kohm was too short for sg13g2_a221oi_1 C1 rise at ss, whose pilots
# then ran twice. Its length must never come from a neighbouring point, or the point's result
# would depend on which points share its deck.
PILOT_SPAN = 200e-12
PILOT_OHMS = 40e3
PILOT_STEPS = 200

# a disable arc is timed to its output moving this share of the swing from where it was driven;
# the earlier level sets the time step
DISABLE_MOVE = 0.10
DISABLE_EARLY = 0.05


class DeckError(Exception):
    pass


_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def number(value):
    return f"{value:.6g}"


class Setup:
    """What every deck of one configuration shares: corner, options, staged netlist, provenance."""

    def __init__(self, corner, header, netlist, options=DEFAULT_OPTIONS, kit_name="ihp-sg13g2", ngspice_version=""):
        self.corner = corner
        self.header = header
        self.netlist = Path(netlist).resolve()
        self.options = options
        self.kit_name = kit_name
        self.corner_lib = kit.KITS[kit_name]["corner_lib"]
        self.ngspice_version = ngspice_version
        self.vdd = corner.vdd
        self.pin_loads = {}
        self._provenance = None

    def own_load(self, cell, edge):
        """Capacitance of a three-state output with its driver off, which its load index includes."""
        if not cell.three_state:
            return 0.0
        if cell.name not in self.pin_loads:
            raise DeckError(f"{cell.name}: the capacitance of {cell.output} must be known before its arcs run, "
                            f"because its load index includes it")
        return self.pin_loads[cell.name][edge]

    def provenance(self):
        if self._provenance is None:
            lines = [f"ngspice {self.ngspice_version}"]
            files = kit.model_files(self.kit_name) + [self.netlist, kit.kit_path("spiceinit", self.kit_name)]
            lines += [f"sha256 {kit.file_digest(path)} {path.name}" for path in files]
            self._provenance = lines
        return self._provenance

    def common(self):
        return {
            "corner": self.corner,
            "corner_lib": self.corner_lib,
            "netlist": str(self.netlist),
            "options": self.options,
            "vdd": float(self.vdd),
            "provenance": self.provenance(),
        }


def ports(cell, names):
    """Subcircuit connection in kit pin order; names maps a pin to its net."""
    return " ".join(names.get(pin, pin.lower()) for pin in cell.pins)


def threshold(header, key, edge):
    return header.thresholds[f"{key}_{edge}"] / 100.0


def levels_of(setup, arc):
    """Output levels measured at every point: the ECSM levels and the header's thresholds."""
    header = setup.header
    edge = arc.output_edge
    shares = set(ECSM_LEVELS)
    shares.add(threshold(header, "output_threshold_pct", edge) * 100)
    shares.add(threshold(header, "slew_lower_threshold_pct", edge) * 100)
    shares.add(threshold(header, "slew_upper_threshold_pct", edge) * 100)
    levels = []
    for share in sorted(shares):
        levels.append({"share": share, "tag": f"{share:g}".replace(".", "p"), "volts": number(setup.vdd * share / 100)})
    return levels


def ramp_share(header, edge):
    """Share of the swing that a slew index spans, so the full ramp is slew over it."""
    lower = threshold(header, "slew_lower_threshold_pct", edge)
    upper = threshold(header, "slew_upper_threshold_pct", edge)
    return (upper - lower) / header.thresholds["slew_derate_from_library"]


def pilot_stop(header, arc, slew, load):
    """Length of a point's pilot run, from its own slew and load only."""
    return EDGE_START + slew / ramp_share(header, arc.input_edge) + PILOT_SPAN + PILOT_OHMS * load


def pull_ohms():
    """The pull resistor of the disable deck, a named constant in its template."""
    text = (TEMPLATES / "disable.sp.j2").read_text()
    match = re.search(r"^\.param pull_ohms=([0-9.]+)(k?)\s*$", text, re.M)
    if not match:
        raise DeckError("disable.sp.j2 has no .param pull_ohms line")
    return float(match[1]) * (1e3 if match[2] else 1)


def ramp(slew, share, start, end, segments=None):
    """PWL pairs of an input edge: a plain ramp, or one cut into equal segments and held for as many again.

    The slew and share are rounded as a deck prints them, so the corners fall where a deck that
    computed them from its own parameters would put them.
    """
    slew, share = float(number(slew)), float(number(share))
    pairs = [(0.0, start), (EDGE_START, start)]
    if segments is None:
        pairs.append((EDGE_START + slew / share, end))
    else:
        for k in range(1, 2 * segments + 1):
            pairs.append((EDGE_START + k * slew / share / segments, start + (end - start) * min(k, segments) / segments))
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


def render_arc(setup, cell, arc, points):
    """One arc over a list of (slew, load) points in seconds and farads; the load is the index."""
    if arc.released:
        return render_disable(setup, cell, arc, points)
    header = setup.header
    share = ramp_share(header, arc.input_edge)
    ordered = sorted(points)
    start, end = (0.0, setup.vdd) if arc.input_edge == "rise" else (setup.vdd, 0.0)
    rendered = [{
        "slew": number(slew),
        "load": number(external),
        "pilot_stop": number(pilot_stop(header, arc, slew, load)),
        "pilot_ramp": ramp(slew, share, start, end),
        "ramp": ramp(slew, share, start, end, RAMP_SEGMENTS),
    } for (slew, load), external in zip(ordered, external_loads(setup, cell, arc, ordered))]
    levels = levels_of(setup, arc)
    tags = {level["share"]: level["tag"] for level in levels}
    edge = arc.output_edge
    low = threshold(header, "slew_lower_threshold_pct", edge)
    high = threshold(header, "slew_upper_threshold_pct", edge)
    first, last = (levels[0], levels[-1]) if edge == "rise" else (levels[-1], levels[0])
    initial = None
    if arc.starts_released:
        initial = number(0.0 if edge == "rise" else setup.vdd)
    text = _environment.get_template("arc.sp.j2").render(
        **_stimulus(setup, cell, arc),
        points=rendered,
        levels=levels,
        low_tag=tags[low * 100],
        high_tag=tags[high * 100],
        v_low=number(setup.vdd * low),
        v_high=number(setup.vdd * high),
        v_first=first["volts"],
        v_last=last["volts"],
        initial=initial,
    )
    return text, [(slew, load) for slew, load in ordered], levels


def _stimulus(setup, cell, arc):
    names = {arc.pin: "in", cell.output: "out"}
    names.update({name: f"side_{name.lower()}" for name, _ in arc.side})
    v_in_mid = setup.vdd * threshold(setup.header, "input_threshold_pct", arc.input_edge)
    start = 0.0 if arc.input_edge == "rise" else setup.vdd
    return dict(
        **setup.common(),
        arc=arc,
        side=arc.side,
        ports=ports(cell, names),
        v_in_mid=number(v_in_mid),
        v_start=number(start),
        tedge=number(EDGE_START),
        pilot_steps=PILOT_STEPS,
        retries=RETRIES,
    )


def render_disable(setup, cell, arc, points):
    """A disable arc: the output is released into its load and the pull resistor, and timed to moving DISABLE_MOVE."""
    header = setup.header
    share = ramp_share(header, arc.input_edge)
    ordered = sorted(points)
    resistance = pull_ohms()
    start, end = (0.0, setup.vdd) if arc.input_edge == "rise" else (setup.vdd, 0.0)
    rendered = [{
        "slew": number(slew),
        "load": number(external),
        "pilot_stop": number(EDGE_START + slew / share + PILOT_SPAN + resistance * load),
        "pilot_ramp": ramp(slew, share, start, end),
        "ramp": ramp(slew, share, start, end, RAMP_SEGMENTS),
    } for (slew, load), external in zip(ordered, external_loads(setup, cell, arc, ordered))]
    rising = arc.output_edge == "rise"
    text = _environment.get_template("disable.sp.j2").render(
        **_stimulus(setup, cell, arc),
        points=rendered,
        pull_rail="vdd" if rising else "vss",
        sign="+" if rising else "-",
        v_early=number(setup.vdd * DISABLE_EARLY),
        v_move=number(setup.vdd * DISABLE_MOVE),
    )
    return text, [(slew, load) for slew, load in ordered], []


def render_truth(setup, cell, vectors):
    names = {cell.output: "out"}
    names.update({name: f"in_{name.lower()}" for name in cell.inputs})
    return _environment.get_template("truth.sp.j2").render(
        **setup.common(),
        cell=cell,
        ports=ports(cell, names),
        vectors=[state for state, _ in vectors],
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
        **setup.common(),
        cell=cell,
        driven=driven,
        ports=ports(cell, names),
        cases=cases,
        slew=number(slew),
        load=None if load is None else number(load),
        tedge=number(EDGE_START),
        ramp_share=number(share),
        stop=number(stop),
        step=number(stop / STEPS_PER_RUN),
    )
