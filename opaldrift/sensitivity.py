import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import decks, playback, ring
from .runs import cpu_seconds, make_setup, work_line
from .spice import Runner
from .supply import (DRIVER_SLEW, MAX_VDS, STEPS, SensitivityError, at_supply, cascade, closed_form, simulated,
                     supplies)

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
GATE_STEP = 0.005
# the fit starts this far above the threshold, where the alpha-power law holds
FIT_MARGIN = 0.1
FIT_ROUNDS = 10
# the bounds of the fitted alpha; a fit that ends on one fails
ALPHA_RANGE = (0.5, 3.0)
# the second ramp into the driver, at which S(0.05) is shown beside the first
SECOND_SLEW = 0.03e-9
PAPER_ERRORS = "the paper's own model errors, for comparison only: at most 22 % (Mirror full adder), 18 % (ring oscillator)"


# devices

def sweep(runner, setup, device, vdd):
    """Drain current against gate-source voltage at a drain-source voltage of vdd, both as magnitudes."""
    if device not in DEVICES:
        raise SensitivityError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    cell = next(iter(setup.netlists))
    common = setup.common(cellmod.load_cells()[cell])
    pmos = device == "pmos"
    text = decks.render_template(
        "iv.sp.j2", device=DEVICES[device], corner=setup.corner, provenance=common["provenance"],
        corner_lib=common["corner_lib"], options=common["options"],
        source_level=decks.number(vdd if pmos else 0.0), drain_level=decks.number(0.0 if pmos else vdd),
        gate_start=decks.number(vdd if pmos else 0.0), gate_end=decks.number(0.0 if pmos else vdd),
        gate_step=decks.number(-GATE_STEP if pmos else GATE_STEP), sign="-" if pmos else "")
    result = runner.run_all([(f"{DEVICES[device]} at {decks.number(vdd)} V", text)], label="I-V")[0]
    rows = sorted((index, rest) for kind, index, rest in result["markers"] if kind == "vector")
    return parse_sweep([rest for _, rest in rows], f"{DEVICES[device]} sweep")


def parse_sweep(lines, where):
    """(gate-source voltages, currents) from printed pairs; a gap, a NaN or a negative current fails."""
    if len(lines) < 3:
        raise SensitivityError(f"{where}: {len(lines)} points")
    volts, amps = [], []
    for number, line in enumerate(lines):
        parts = line.split()
        try:
            volt, amp = float(parts[0]), float(parts[1])
        except (IndexError, ValueError):
            raise SensitivityError(f"{where}: point {number} reads {line!r}")
        if not (math.isfinite(volt) and math.isfinite(amp)):
            raise SensitivityError(f"{where}: point {number} is not a number ({line!r})")
        if amp < 0:
            raise SensitivityError(f"{where}: point {number} has a current of the wrong sign ({amp:.4g} A)")
        volts.append(volt)
        amps.append(amp)
    volts, amps = np.array(volts), np.array(amps)
    steps = np.diff(volts)
    if np.any(steps <= 0) or np.max(steps) > 1.5 * np.min(steps):
        raise SensitivityError(f"{where}: the gate voltages are not evenly spaced and rising, so a row is missing")
    return volts, amps


@dataclass
class Fit:
    alpha: float
    vt: float
    k: float
    residual: float
    points: int
    top: float


def fit_alpha(volts, amps, vdd):
    """I = K (VGS - VT)^alpha fitted with lmfit from VT + 0.1 V to vdd; the residual is the rms relative error."""
    # lmfit takes seconds to import, so only a fit loads it
    import lmfit

    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    alpha, vt = two_point(volts, amps, vdd)
    chosen = None
    for _ in range(FIT_ROUNDS):
        # the range starts at the VT of the last round, so the fit is run again until the range stays
        previous, chosen = chosen, (volts >= vt + FIT_MARGIN) & (volts <= vdd + 1e-9)
        if previous is not None and np.array_equal(previous, chosen):
            break
        if chosen.sum() < 5:
            raise SensitivityError(f"only {chosen.sum()} points lie between VT + {FIT_MARGIN} V and {vdd} V")
        x, y = volts[chosen], amps[chosen]
        falling = np.flatnonzero(np.diff(y) <= 0)
        if falling.size:
            raise SensitivityError(f"the current does not rise with the gate voltage at {x[falling[0] + 1]:.3f} V "
                                   f"({y[falling[0]]:.4g} then {y[falling[0] + 1]:.4g} A), so the sweep is too noisy "
                                   f"to fit")
        model = lmfit.Model(lambda v, k, vt, alpha: k * np.clip(v - vt, 1e-12, None) ** alpha)
        params = model.make_params(k=y[-1] / max(vdd - vt, 1e-3) ** alpha, vt=vt, alpha=alpha)
        params["alpha"].set(min=ALPHA_RANGE[0], max=ALPHA_RANGE[1])
        params["vt"].set(min=0.0, max=float(x[0]))
        result = model.fit(y, params, v=x, weights=1.0 / y)
        if not result.success:
            raise SensitivityError(f"the alpha-power fit did not converge ({result.message})")
        alpha, vt, k = (result.params[name].value for name in ("alpha", "vt", "k"))
        if not ALPHA_RANGE[0] + 1e-6 < alpha < ALPHA_RANGE[1] - 1e-6:
            raise SensitivityError(f"the alpha-power fit ended on the bound of alpha ({alpha:.3f})")
    else:
        raise SensitivityError(f"the fit's range did not settle in {FIT_ROUNDS} rounds")
    relative = (result.best_fit - y) / y
    return Fit(alpha, vt, k, float(np.sqrt(np.mean(relative ** 2))), int(chosen.sum()), float(vdd))


def two_point(volts, amps, vdd):
    """The paper's two-point estimate: alpha from the currents at vdd and vdd/2, VT where I^(1/alpha), a
    straight line between vdd/2 and vdd, reaches zero. Each depends on the other, so VT is the root, found by
    bisection, of the VT that the line gives for the alpha that VT gives, less VT."""
    # scipy.optimize takes about a second to import, so only the estimate loads it
    from scipy.optimize import brentq

    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    full, half = np.interp(vdd, volts, amps), np.interp(vdd / 2, volts, amps)
    if not (full > half > 0):
        raise SensitivityError(f"the currents at {vdd} V and {vdd / 2} V do not rise ({half:.4g}, {full:.4g} A)")
    upper = (volts >= vdd / 2 - 1e-9) & (volts <= vdd + 1e-9)
    if upper.sum() < 3:
        raise SensitivityError(f"only {upper.sum()} points lie between {vdd / 2} V and {vdd} V")

    def alpha_of(vt):
        return math.log(full / half) / math.log((vdd - vt) / (vdd / 2 - vt))

    def moved(vt):
        slope, offset = np.polyfit(volts[upper], amps[upper] ** (1 / alpha_of(vt)), 1)
        return -offset / slope - vt

    low, high = 1e-3, vdd / 2 - 1e-3
    if moved(low) * moved(high) > 0:
        raise SensitivityError(f"the two-point estimate has no VT between {low} V and {high:.3f} V")
    vt = brentq(moved, low, high, xtol=1e-7)
    return alpha_of(vt), vt


# stages of a cell

def gate_nodes(netlist, cell):
    """Internal nodes of a flat subcircuit that drive a transistor's gate, in order of appearance.

    A call of another subcircuit would hide its stages, so it fails."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell.name}\s+([^\n]*)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SensitivityError(f"{netlist}: no subcircuit {cell.name}")
    ports = {port.upper() for port in match[1].split()}
    devices = {name.lower() for name in DEVICES.values()}
    found = []
    for line in match[2].splitlines():
        parts = line.split()
        if not parts or parts[0][0] in "*+":
            continue
        if parts[0][0].upper() not in "XM":
            continue
        models = [part.lower() for part in parts[1:] if "=" not in part]
        if len(parts) < 5 or not devices.intersection(models):
            raise SensitivityError(f"{netlist}: {cell.name} calls {parts[0]}, which is not one of the kit's devices "
                                   f"{', '.join(DEVICES.values())}, so its stages are not named")
        gate = parts[2]
        if gate.upper() not in ports and gate not in found:
            found.append(gate)
    return found


def stages(measured, arc):
    """(delay, device) of each stage of an arc, from the cell's input through the internal nodes that crossed
    mid-rail between its input and output crossings; a falling node is pulled by the nMOS."""
    start, end = measured["start"], measured["start"] + measured["delay"]
    crossings = sorted((time, "nmos" if falls else "pmos") for time, falls in measured["internal"] if start < time < end)
    found, last = [], start
    for time, device in crossings:
        found.append((time - last, device))
        last = time
    found.append((end - last, "nmos" if arc.output_edge == "fall" else "pmos"))
    return found


@dataclass
class ArcResult:
    corner: str
    arc: str
    edge: str
    steps: dict
    predicted: float
    stage_count: int
    delay: float
    second: float = None

    @property
    def error(self):
        """Predicted less simulated over simulated, at the smaller step."""
        reference = self.steps[STEPS[0]]
        return (self.predicted - reference) / abs(reference)


def driven_arcs(cell):
    return [arc for arc in cellmod.all_arcs(cell) if not arc.released]


def sample_arcs(cells):
    """The fixed sample: the first driven arc of every cell."""
    return [(cell, driven_arcs(cell)[0]) for cell in cells]


def study(runner, setup, requests, fits):
    """S of every requested (cell, arc) at every allowed step, beside the closed form from the fits.

    Every run is its own deck: the fixture at one supply and one ramp into the driver. S(0.05) is
    also taken at the second ramp, so that a figure that moves with the ideal source is seen to move.
    """
    vdd = setup.vdd
    levels, allowed, refused = supplies(vdd)
    if not allowed:
        return [], refused, 0
    runs = [(level, DRIVER_SLEW) for level in levels]
    if STEPS[0] in allowed:
        runs += [(level, SECOND_SLEW) for level in (vdd, vdd * (1 - STEPS[0]), vdd * (1 + STEPS[0]))]
    probes = {cell.name: gate_nodes(setup.netlist(cell), cell) for cell, _ in requests}
    jobs = []
    for level, ramp in runs:
        varied = at_supply(setup, level, requests)
        for cell, arc in requests:
            for job in playback.fixture_jobs(varied, cell, [(arc, [(ramp, 0.0)], 0.0)], driver=ramp,
                                             probes=probes[cell.name]):
                job["name"] = f"{job['name']} at {decks.number(level)} V, ramp {ramp * 1e12:.0f} ps"
                jobs.append(((cell.name, arc.name, round(level, 9), ramp), varied, job))
    results = runner.run_all([(job["name"], job["text"]) for _, _, job in jobs], label="sensitivity")
    measured = {}
    for (key, varied, job), result in zip(jobs, results):
        measured[key] = playback.read_fixture(varied, job, result)[(key[3], 0.0)]

    def delays(cell, arc, h, ramp):
        return [measured[(cell.name, arc.name, round(level, 9), ramp)]["delay"]
                for level in (vdd * (1 - h), vdd, vdd * (1 + h))]

    found = []
    for cell, arc in requests:
        nominal = measured[(cell.name, arc.name, round(vdd, 9), DRIVER_SLEW)]
        steps = {h: simulated(delays(cell, arc, h, DRIVER_SLEW), h) for h in allowed}
        second = simulated(delays(cell, arc, STEPS[0], SECOND_SLEW), STEPS[0]) if STEPS[0] in allowed else None
        chain = stages(nominal, arc)
        predicted = cascade([(delay, closed_form(fits[device].alpha, fits[device].vt, vdd)) for delay, device in chain])
        found.append(ArcResult(setup.corner.name, arc.name, arc.output_edge, steps, predicted, len(chain),
                               nominal["delay"], second))
    return found, refused, len(jobs)


COLUMNS = ["corner", "arc", "S(0.05)", "S(0.10)", "S(0.05) at the second ramp", "predicted S", "model error",
           "stages", "delay_ps", "note"]


def report_rows(results, refused, requests, corner):
    """The rows of the CSV report: every requested arc, with each refused step named as refused."""
    note = "; ".join(f"step {h:g} refused: {reason}" for h, reason in refused.items())
    rows = []
    by_arc = {result.arc: result for result in results}
    for _, arc in requests:
        result = by_arc.get(arc.name)
        if result is None:
            rows.append([corner, arc.name, "refused", "refused", "refused", "none", "none", "", "", note])
            continue
        rows.append([corner, arc.name] + [f"{result.steps[h]:.4f}" if h in result.steps else "refused" for h in STEPS]
                    + [f"{result.second:.4f}" if result.second is not None else "refused",
                       f"{result.predicted:.4f}", f"{result.error:.4f}", result.stage_count,
                       f"{result.delay * 1e12:.2f}", note])
    return rows


def write_report(rows, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"sensitivity_{corner}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return path


def table_lines(results, refused, fits, estimates, corner, released=0):
    lines = [f"supply sensitivity at {corner}: S(h) = (T(V(1+h)) - T(V(1-h))) / (2 h T(V)) of the cell under test in "
             f"the supply-sensitivity paper's fixture, every copy on the varied supply, from its input's 50 % crossing "
             f"to its output's; ramp into the driver {DRIVER_SLEW * 1e12:.0f} ps, and {SECOND_SLEW * 1e12:.0f} ps for "
             f"the second S(0.05); predicted by the closed form -((alpha - 1) x + 2) / (x - 1), x = VDD/VT, with the "
             f"fit of the device pulling each stage, combined over stages by their delays; model error = predicted "
             f"less S(0.05), over S(0.05)"]
    for device, fit in fits.items():
        lines.append(f"  {DEVICES[device]} fitted over {fit.points} points from VT + {FIT_MARGIN} V to {fit.top} V: "
                     f"alpha {fit.alpha:.3f}, VT {fit.vt:.3f} V, K {fit.k:.4g} A/V^alpha, rms residual "
                     f"{fit.residual * 100:.2f} %")
    for device, (alpha, vt) in estimates.items():
        lines.append(f"  {DEVICES[device]} by the paper's two-point estimate on the same sweep: alpha {alpha:.3f}, "
                     f"VT {vt:.3f} V")
    for h, reason in refused.items():
        lines.append(f"  step {h:g} not run: {reason}")
    if len(refused) == len(STEPS):
        lines.append(f"  no S at {corner}: the corner lies outside the models' range, so nothing is simulated here")
    if released:
        lines.append(f"  {released} disable arcs have no figure: a released output is not a driven stage")
    if results:
        lines.append(f"  {'arc':44} {'S(0.05)':>8} {'S(0.10)':>8} {'2nd ramp':>8} {'predicted':>9} {'error':>7} "
                     f"{'stages':>6}")
    for result in results:
        values = [f"{result.steps[h]:8.3f}" if h in result.steps else " refused" for h in STEPS]
        second = f"{result.second:8.3f}" if result.second is not None else " refused"
        lines.append(f"  {result.arc:44} {values[0]} {values[1]} {second} {result.predicted:9.3f} "
                     f"{result.error * 100:6.1f}% {result.stage_count:6d}")
    if results:
        errors = sorted(abs(result.error) for result in results)
        lines.append(f"  model error over {len(errors)} arcs: median {100 * float(np.median(errors)):.1f} %, "
                     f"largest {100 * errors[-1]:.1f} % in magnitude")
    lines.append(f"  {PAPER_ERRORS}")
    return lines


def run_sensitivity(arguments):
    started = cpu_seconds()
    setup, chosen = make_setup(arguments.corner, arguments.build)
    runner = Runner(arguments.build, jobs=arguments.jobs)
    top = min(setup.vdd, MAX_VDS)
    fits, estimates = {}, {}
    for device in DEVICES:
        volts, amps = sweep(runner, setup, device, top)
        fits[device] = fit_alpha(volts, amps, top)
        estimates[device] = two_point(volts, amps, top)
    if arguments.sample:
        requests = sample_arcs(chosen)
        released = 0
    else:
        requests = [(cell, arc) for cell in chosen for arc in driven_arcs(cell)]
        released = sum(1 for cell in chosen for arc in cellmod.all_arcs(cell) if arc.released)
    results, refused, runs = study(runner, setup, requests, fits)
    lines = table_lines(results, refused, fits, estimates, arguments.corner, released)
    rows = report_rows(results, refused, requests, arguments.corner)

    cells = [ring.ring_cell(name) for name in (ring.SIZING_CELLS if arguments.claims else (ring.RING_CELL,))]
    ringed = ring.ring_setup(setup, cells, arguments.build)
    found, refused = ring.ring_study(runner, ringed, fits, cells[0])
    lines += ring.ring_lines(found, refused, arguments.corner)
    rows.append(ring.ring_row(found, refused, arguments.corner))
    if arguments.claims:
        if found is None:
            raise SensitivityError(f"the claims need the ring's S, which {arguments.corner} does not run")
        loads = ring.load_study(runner, ringed, fits, sample_arcs(chosen), cells[0])
        sizing = ring.sizing_study(runner, ringed, fits, cells)
        vt, swept = ring.vdd_sweep(runner, ringed, fits, cells[0])
        plot = ring.plot_sweep(vt, swept, arguments.corner,
                               Path(arguments.build) / "reports" / f"ring_sweep_{arguments.corner}.png")
        lines += ring.claims_lines(loads, sizing, vt, swept, arguments.corner)
        lines.append(f"  plot of the sweep: {plot}")
    print("\n".join(lines))
    path = write_report(rows, arguments.corner, Path(arguments.build) / "reports")
    print(f"written to {path}")
    print(work_line("the sensitivity study", runner, runner.simulated + runner.from_cache, cpu_seconds() - started,
                    ", a deck a point: I-V sweeps, fixtures and rings"))
    if arguments.out:
        command = (f"opal-drift sensitivity --corner {arguments.corner}{' --sample' if arguments.sample else ''}"
                   f"{' --claims' if arguments.claims else ''}")
        Path(arguments.out).write_text(f"written by {command}, {arguments.run or 'an unnamed run'}\n"
                                       + "\n".join(lines) + "\n")
    return 0
