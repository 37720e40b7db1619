"""Ring oscillators of the kit's inverters: stage delay, supply sensitivity and the paper's two claims."""
import copy
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import decks, kit, playback, supply

# Eleven stages make a period of 22 stage delays, so every node settles at its rail between its
# edges and each stage sees a whole edge from an equal stage, as in a chain; three or five stages
# at a fast corner would switch a node again before it has settled. The period is taken over
# several periods after start-up, so one crossing's error is shared by many stage delays.
STAGES = 11
RING_CELL = "sg13g2_inv_1"
SIZING_CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8")
LOADS = (0.0, 4e-15, 16e-15, 64e-15)
# periods left out at the start, and periods measured after them; at tt_1p20V_25C the second period
# already equals the later ones within 0.003 ps
SKIPPED = 2
MEASURED = 4
# the periods measured may differ from their mean by this share at most, or the ring has not settled
SETTLED = 0.01
# a first guess of one stage's delay at the nominal supply, and the doublings of the run's length
STAGE_GUESS = 30e-12
LOAD_OHMS = 5e3
DOUBLINGS = 6
# samples of the run's length that bound the largest step
STEPS_PER_RUN = 2000
# node 1's rising slew runs between these shares of the swing, as the library's slew index does
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# the points of the VDD sweep, from 1.5 VT to the largest supply whose step stays in the models' range
SWEEP_POINTS = 8
SWEEP_FROM = 1.5


class RingError(supply.SensitivityError):
    pass


class TooFewPeriods(RingError):
    """A run that ended before enough periods, which a longer run may mend."""


def ring_cell(name, netlist=None):
    """A cell of the kit's netlist with its pins in the kit's order, for a ring; it needs no cell table entry."""
    source = Path(netlist) if netlist else kit.kit_path("netlist")
    blocks = kit.read_subcircuits(source)
    if name not in blocks:
        raise RingError(f"{source}: no subcircuit {name}")
    pins = blocks[name].split("\n", 1)[0].split()[2:]
    if sorted(pin.upper() for pin in pins) != ["A", "VDD", "VSS", "Y"]:
        raise RingError(f"{name} has pins {' '.join(pins)}, not an inverter's A, Y, VDD and VSS")
    return SimpleNamespace(name=name, pins=pins, library="sg13g2_stdcell", supply_pins=("VDD", "VSS"))


def ring_setup(setup, cells, build):
    """A copy of setup whose staged netlists hold the ring cells."""
    staged = copy.copy(setup)
    staged.netlists = dict(setup.netlists)
    for cell in cells:
        staged.netlists[cell.name] = kit.stage_cell(cell, Path(build) / "stage")
    return staged


def render(setup, cell, vdd, load=0.0, stop=None, stages=STAGES):
    """The ring deck at supply vdd, with load on every node."""
    if stages < 3 or stages % 2 == 0:
        raise RingError(f"a ring needs an odd count of at least three stages, not {stages}")
    stop = stop or run_length(vdd, setup.vdd, load, stages)
    ring = []
    for index in range(stages):
        nets = {"A": f"n{index}", "Y": f"n{(index + 1) % stages}", "VDD": "vdd", "VSS": "vss"}
        ring.append({"index": index, "ports": " ".join(nets[pin.upper()] for pin in cell.pins),
                     "initial": decks.number(vdd if index % 2 else 0.0)})
    common = setup.common(cell)
    text = decks.render_template(
        "ring.sp.j2", cell=cell.name, stages=stages, ring=ring, load=decks.number(load) if load else "",
        vdd=decks.number(vdd), step=decks.number(stop / STEPS_PER_RUN), stop=decks.number(stop),
        crossings=SKIPPED + MEASURED + 2, v_mid=decks.number(vdd / 2), v_low=decks.number(vdd * SLEW_LOW),
        v_high=decks.number(vdd * SLEW_HIGH),
        corner=common["corner"], corner_lib=common["corner_lib"], netlist=common["netlist"],
        options=common["options"], provenance=common["provenance"])
    return text


def run_length(vdd, nominal, load=0.0, stages=STAGES):
    """A first run length: the periods wanted at the guessed stage delay, longer at a lower supply and
    with a load on every node."""
    stage = (STAGE_GUESS + LOAD_OHMS * load) * max(1.0, (nominal / vdd) ** 3)
    return (SKIPPED + MEASURED + 2) * 2 * stages * stage


def series(values, name):
    """The crossings name_1, name_2, ... that a run printed, in order, up to the first it did not reach."""
    found = []
    while f"{name}_{len(found) + 1}" in values:
        found.append(values[f"{name}_{len(found) + 1}"])
    return np.array(found)


@dataclass
class Period:
    period: float
    periods: int
    spread: float


def period(rises, where, skipped=SKIPPED, measured=MEASURED):
    """The mean period over measured periods after skipped ones, from one node's rising crossings."""
    rises = np.asarray(rises, float)
    if rises.size < 2:
        raise TooFewPeriods(f"{where}: the ring does not oscillate ({rises.size} rising crossings)")
    if rises.size < skipped + measured + 1:
        raise TooFewPeriods(f"{where}: {rises.size - 1} periods, fewer than the {skipped} left out and {measured} "
                            f"measured")
    kept = rises[skipped:skipped + measured + 1]
    each = np.diff(kept)
    mean = float(np.mean(each))
    spread = float(np.max(np.abs(each - mean)) / mean)
    if spread > SETTLED:
        raise RingError(f"{where}: the periods after start-up differ by {spread * 100:.2f} % of their mean, more "
                        f"than {SETTLED * 100:g} %, so the ring has not settled")
    return Period(mean, measured, spread)


@dataclass
class RingRun:
    vdd: float
    period: float
    stage: float
    rise: float
    fall: float
    slew: float


def measure_run(result, vdd, where, stages=STAGES):
    """Stage delay (period over twice the stages), the rise and fall delays of stage 0 and node 1's slew."""
    values = result["values"]
    up0, down0, up1, down1 = (series(values, name) for name in ("u0", "d0", "u1", "d1"))
    lows, highs = series(values, "l1"), series(values, "h1")
    found = period(up0, where)
    start, end = up0[SKIPPED], up0[SKIPPED + MEASURED]

    def after(inputs, outputs):
        """Each output crossing in the measured periods, less the input crossing just before it."""
        kept = [output - inputs[inputs < output].max() for output in outputs
                if start <= output <= end and np.any(inputs < output)]
        if not kept:
            raise RingError(f"{where}: no stage edge between the measured periods")
        return float(np.mean(kept))

    fall = after(up0, down1)   # node 0 rises, stage 0's nMOS pulls node 1 down
    rise = after(down0, up1)   # node 0 falls, stage 0's pMOS pulls node 1 up
    slew = after(lows, highs)
    return RingRun(vdd, found.period, found.period / (2 * stages), rise, fall, slew)


def run_ring(runner, setup, cell, levels, load=0.0, label="ring"):
    """{vdd: RingRun} of one ring at each supply; a run too short for its periods is run again, twice as long."""
    levels = [round(level, 9) for level in levels]
    stops = {level: run_length(level, setup.vdd, load) for level in levels}
    found, short = {}, {}
    for _ in range(DOUBLINGS + 1):
        waiting = [level for level in levels if level not in found]
        if not waiting:
            return found
        names = [f"{cell.name} ring at {decks.number(level)} V{f', {load * 1e15:g} fF a node' if load else ''}"
                 for level in waiting]
        results = runner.run_all([(name, render(setup, cell, level, load, stops[level]))
                                  for name, level in zip(names, waiting)], label=label)
        for name, level, result in zip(names, waiting, results):
            try:
                found[level] = measure_run(result, level, name)
            except TooFewPeriods as error:
                short[level] = str(error)
                stops[level] *= 2
    if len(found) == len(levels):
        return found
    raise RingError(f"after {DOUBLINGS} doublings of the run: "
                    + "; ".join(short[level] for level in levels if level not in found))


def ring_sensitivity(runs, vdd, h):
    """S(h) of the stage delay from runs at V(1-h), V and V(1+h)."""
    return supply.simulated([runs[round(level, 9)].stage for level in (vdd * (1 - h), vdd, vdd * (1 + h))], h)


def predicted(run, fits, vdd):
    """The closed form of each device, weighted by the rise and fall delays it pulls."""
    return supply.cascade([(run.fall, supply.closed_form(fits["nmos"].alpha, fits["nmos"].vt, vdd)),
                           (run.rise, supply.closed_form(fits["pmos"].alpha, fits["pmos"].vt, vdd))])


def spread(values):
    """Largest less smallest over the magnitude of their mean, of values that are all of one sign."""
    values = list(values)
    if len(values) < 2:
        raise RingError(f"a spread needs two values, not {len(values)}")
    mean = float(np.mean(values))
    if mean == 0 or any(value * mean <= 0 for value in values):
        raise RingError(f"a spread of values of both signs or zero ({', '.join(f'{value:.4g}' for value in values)})")
    return (max(values) - min(values)) / abs(mean)


@dataclass
class RingResult:
    cell: str
    steps: dict
    predicted: float
    stage: float
    load: float = 0.0

    @property
    def error(self):
        """Predicted less simulated over simulated, at the smaller step."""
        reference = self.steps[supply.STEPS[0]]
        return (self.predicted - reference) / abs(reference)


def ring_study(runner, setup, fits, cell, steps=supply.STEPS, load=0.0, vdd=None):
    """S of a ring's stage delay at each allowed step, beside the closed form; ({h: reason} refused)."""
    vdd = setup.vdd if vdd is None else vdd
    levels, allowed, refused = supply.supplies(vdd, steps)
    if not allowed:
        return None, refused
    runs = run_ring(runner, setup, cell, levels, load, label=f"{cell.name} ring")
    found = {h: ring_sensitivity(runs, vdd, h) for h in allowed}
    nominal = runs[round(vdd, 9)]
    return RingResult(cell.name, found, predicted(nominal, fits, vdd), nominal.stage, load), refused


def ring_lines(result, refused, corner):
    lines = [f"ring oscillator of {STAGES} {result.cell if result else RING_CELL} at {corner}: stage delay = period / "
             f"(2 x {STAGES}), over {MEASURED} periods after {SKIPPED}; predicted by the closed form of each device, "
             f"weighted by the rise and fall delays of a stage"]
    for h, reason in refused.items():
        lines.append(f"  step {h:g} not run: {reason}")
    if result is None:
        lines.append(f"  no ring S at {corner}: the corner lies outside the models' range")
        return lines
    values = "  ".join(f"S({h:.2f}) {result.steps[h]:.3f}" for h in result.steps)
    lines.append(f"  stage delay {result.stage * 1e12:.2f} ps; {values}; predicted {result.predicted:.3f}; "
                 f"model error {result.error * 100:.1f} % (the paper's ring oscillator: at most 18 %, for "
                 f"comparison only)")
    return lines


# the paper's two claims, as measured

def load_study(runner, setup, fits, requests, ring, copies, loads=LOADS):
    """S(0.05) of one arc of each cell in the fixture, and of the ring, with the same capacitor on every stage.

    copies holds the shaping copies at which each arc's S settled, and the fixture runs with them.
    Returns {name: [(load, S, delay)]}: the cell under test's (or the ring stage's) delay at each load
    shows that the operating point moved."""
    h = supply.STEPS[0]
    vdd = setup.vdd
    levels = [vdd, vdd * (1 - h), vdd * (1 + h)]
    jobs = []
    for load in loads:
        for level in levels:
            varied = supply.at_supply(setup, level, requests)
            for cell, arc in requests:
                slew = supply.DRIVER_SLEW
                for job in playback.fixture_jobs(varied, cell, [(arc, [(slew, 0.0)], 0.0)], driver=slew,
                                                 stage_load=load, shaping=copies[arc.name]):
                    job["name"] = f"{job['name']} at {decks.number(level)} V, {load * 1e15:g} fF a stage"
                    jobs.append(((arc.name, load, round(level, 9)), varied, job))
    results = runner.run_all([(job["name"], job["text"]) for _, _, job in jobs], label="load independence")
    delays = {key: playback.read_fixture(varied, job, result)[(supply.DRIVER_SLEW, 0.0)]["delay"]
              for (key, varied, job), result in zip(jobs, results)}
    found = {}
    for _, arc in requests:
        for load in loads:
            values = [delays[(arc.name, load, round(level, 9))] for level in (levels[1], levels[0], levels[2])]
            found.setdefault(arc.name, []).append((load, supply.simulated(values, h), values[1]))
    for load in loads:
        result, _ = ring_study(runner, setup, fits, ring, steps=(h,), load=load)
        found.setdefault(f"ring of {STAGES} {ring.name}", []).append((load, result.steps[h], result.stage))
    return found


def sizing_study(runner, setup, fits, rings):
    """{cell: RingResult} of rings of each inverter at both steps."""
    return {cell.name: ring_study(runner, setup, fits, cell)[0] for cell in rings}


def sweep_points(fits, corner_vdd, points=SWEEP_POINTS, h=supply.STEPS[0]):
    """Supplies from SWEEP_FROM times the mean fitted VT to the largest whose step stays within the models' range."""
    vt = (fits["nmos"].vt + fits["pmos"].vt) / 2
    top = supply.MAX_VDS / (1 + h)
    low = SWEEP_FROM * vt
    if low >= top:
        raise RingError(f"the sweep's lowest supply {low:.3f} V lies above its highest {top:.3f} V")
    return vt, [float(value) for value in np.linspace(low, top, points)]


def vdd_sweep(runner, setup, fits, cell, points=SWEEP_POINTS):
    """[(VDD/VT, S(0.05), predicted)] of the ring over the sweep's supplies."""
    vt, supplies = sweep_points(fits, setup.vdd, points)
    h = supply.STEPS[0]
    found = []
    levels = sorted({round(level, 9) for vdd in supplies for level in (vdd * (1 - h), vdd, vdd * (1 + h))})
    runs = run_ring(runner, setup, cell, levels, label=f"{cell.name} ring sweep")
    for vdd in supplies:
        simulated = ring_sensitivity(runs, vdd, h)
        found.append((vdd / vt, vdd, simulated, predicted(runs[round(vdd, 9)], fits, vdd)))
    return vt, found


def plot_sweep(vt, found, corner, path):
    """|S| simulated and predicted against VDD/VT, and the model error, as the paper's Fig. 6 plots them."""
    # matplotlib loads only for a plot, because its import is slow and it must be given a backend first
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    x = [row[0] for row in found]
    simulated = [abs(row[2]) for row in found]
    model = [abs(row[3]) for row in found]
    error = [100 * (row[3] - row[2]) / abs(row[2]) for row in found]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    top.plot(x, simulated, "o-", label="simulated S(0.05)")
    top.plot(x, model, "s--", label="closed form")
    top.set_ylabel("|S|")
    top.set_title(f"ring of {STAGES} {RING_CELL} at {corner}\nVT = {vt:.3f} V, the mean of the two fits", fontsize=10)
    top.legend()
    bottom.plot(x, error, "o-")
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_xlabel("VDD / VT")
    bottom.set_ylabel("model error, %")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def claims_lines(loads, sizing, vt, sweep, corner):
    h = supply.STEPS[0]
    lines = [f"the supply-sensitivity paper's claims at {corner}, as measured (spread = largest less smallest S over "
             f"the magnitude of their mean)",
             f"  load independence: S({h:g}) with the same capacitor on every stage of the fixture and of the ring, "
             f"at {', '.join(f'{load * 1e15:g}' for load in LOADS)} fF"]
    for name, rows in loads.items():
        values = ", ".join(f"{value:.3f} ({delay * 1e12:.1f} ps)" for _, value, delay in rows)
        lines.append(f"    {name}: S (delay) {values}; spread {spread([row[1] for row in rows]) * 100:.1f} %")
    lines.append(f"  sizing independence: rings of {STAGES} of each inverter")
    for h_step in supply.STEPS:
        values = [result.steps[h_step] for result in sizing.values()]
        named = ", ".join(f"{name} {result.steps[h_step]:.3f}" for name, result in sizing.items())
        lines.append(f"    S({h_step:g}): {named}; spread {spread(values) * 100:.1f} %")
    lines.append(f"  VDD sweep of the {RING_CELL} ring, S({h:g}), VT {vt:.3f} V (mean of the two fits):")
    for x, vdd, simulated, model in sweep:
        lines.append(f"    VDD/VT {x:.2f} ({vdd:.3f} V): simulated {simulated:.3f}, predicted {model:.3f}, "
                     f"error {(model - simulated) / abs(simulated) * 100:.1f} %")
    errors = [abs(model - simulated) / abs(simulated) for _, _, simulated, model in sweep]
    lines.append(f"    largest model error {max(errors) * 100:.1f} % over the sweep; the paper's ring oscillator: at "
                 f"most 18 %, for comparison only")
    return lines


def ring_row(result, refused, corner):
    """The ring's row of the sensitivity CSV report, in its columns."""
    name = f"ring of {STAGES} {RING_CELL}"
    note = "; ".join(f"step {h:g} refused: {reason}" for h, reason in refused.items())
    # a ring has no ideal source, so it has no shaping copies and no source-bound figure
    if result is None:
        return [corner, name, "refused", "refused", "", "", "", "none", "none", "", "", "", note]
    return [corner, name] + [f"{result.steps[h]:.4f}" if h in result.steps else "refused"
                             for h in supply.STEPS] + [
        "", "", "", f"{result.predicted:.4f}", f"{result.error:.4f}", 1, f"{result.stage * 1e12:.2f}", "", note]
