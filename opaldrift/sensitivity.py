import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import decks, measure, playback, ring
from .library import pending_rows
from .runs import cpu_seconds, make_setup, work_line
from .spice import Runner, SpiceError
from .supply import (DRIVER_SLEW, MAX_VDS, STEPS, SensitivityError, at_supply, cascade, closed_form, simulated,
                     supplies)

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
GATE_STEP = 0.005
# the fit starts this far above the threshold, where the alpha-power law holds
FIT_MARGIN = 0.1
FIT_ROUNDS = 10
# the bounds of the fitted alpha; a fit that ends on one fails
ALPHA_RANGE = (0.5, 3.0)
# shaping copies between the ideal ramp and the driver: S settles once one more copy moves it by no
# more than SETTLE of itself, and the no-copy figure is kept as the source-bound one
COPIES = (1, 2, 3)
SETTLE = 0.01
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
    copies: int
    settled: bool
    source_bound: float = None
    convergence: dict = None

    @property
    def error(self):
        """Predicted less simulated over simulated, at the smaller step."""
        reference = self.steps[STEPS[0]]
        return (self.predicted - reference) / abs(reference)


def settle(by_copies, share=SETTLE):
    """(copies, settled) from {copies: {h: S}}: the fewest copies past the first whose S at every step lies
    within share of itself from the S with one copy fewer, else the most copies, not settled."""
    counted = sorted(by_copies)
    for fewer, more in zip(counted, counted[1:]):
        if all(abs(by_copies[more][h] - by_copies[fewer][h]) <= share * abs(by_copies[more][h])
               for h in by_copies[more]):
            return more, True
    return counted[-1], False


def source_row(result, corner):
    """The pending row of an arc whose S still moves with the copies that feed its driver."""
    figures = ", ".join(f"{count} {'copy' if count == 1 else 'copies'} {values[STEPS[0]]:.3f}"
                        for count, values in sorted(result.convergence.items()))
    return (f"opal-drift:sensitivity:source:{result.arc}/{corner}  S({STEPS[0]:g}) still moves by more than "
            f"{SETTLE * 100:g} % with the copies that feed its driver ({figures})")


def driven_arcs(cell):
    return [arc for arc in cellmod.all_arcs(cell) if not arc.released]


def sample_arcs(cells):
    """The fixed sample: the first driven arc of every cell."""
    return [(cell, driven_arcs(cell)[0]) for cell in cells]


def study(runner, setup, requests, fits):
    """S of every requested (cell, arc) at every allowed step, beside the closed form from the fits.

    Every run is its own deck: the fixture at one supply with 0 to 3 shaping copies between the ideal
    ramp and the driver. The third copy runs only for an arc whose S moves by more than SETTLE from
    one copy to two. The closed form takes the stages of the settled run.
    """
    vdd = setup.vdd
    levels, allowed, refused = supplies(vdd)
    if not allowed:
        return [], refused, 0
    probes = {cell.name: gate_nodes(setup.netlist(cell), cell) for cell, _ in requests}
    measured = {}

    def run(wanted, label):
        jobs = []
        for (cell, arc), copies in wanted:
            for level in levels:
                varied = at_supply(setup, level, requests)
                for job in playback.fixture_jobs(varied, cell, [(arc, [(DRIVER_SLEW, 0.0)], 0.0)], driver=DRIVER_SLEW,
                                                 probes=probes[cell.name], shaping=copies):
                    job["name"] = f"{job['name']} at {decks.number(level)} V, {copies} shaping copies"
                    jobs.append(((arc.name, round(level, 9), copies), varied, job))
        results = runner.run_all([(job["name"], job["text"]) for _, _, job in jobs], label=label)
        for (key, varied, job), result in zip(jobs, results):
            try:
                measured[key] = playback.read_fixture(varied, job, result)[(DRIVER_SLEW, 0.0)]
            except (SpiceError, measure.MeasureError) as error:
                raise SensitivityError(f"{key[0]} at {key[1]} V with {key[2]} shaping copies: {error}")
        return len(jobs)

    def figures(arc, copies):
        return {h: simulated([measured[(arc.name, round(level, 9), copies)]["delay"]
                              for level in (vdd * (1 - h), vdd, vdd * (1 + h))], h) for h in allowed}

    count = run([(request, copies) for request in requests for copies in (0,) + COPIES[:2]], "sensitivity")
    by_arc = {}
    for cell, arc in requests:
        by_arc[arc.name] = {copies: figures(arc, copies) for copies in COPIES[:2]}
    more = [((cell, arc), COPIES[2]) for cell, arc in requests if not settle(by_arc[arc.name])[1]]
    if more:
        count += run(more, "sensitivity, third copy")
        for (_, arc), copies in more:
            by_arc[arc.name][copies] = figures(arc, copies)

    found = []
    for cell, arc in requests:
        copies, settled = settle(by_arc[arc.name])
        nominal = measured[(arc.name, round(vdd, 9), copies)]
        chain = stages(nominal, arc)
        predicted = cascade([(delay, closed_form(fits[device].alpha, fits[device].vt, vdd)) for delay, device in chain])
        source = figures(arc, 0)
        found.append(ArcResult(setup.corner.name, arc.name, arc.output_edge, by_arc[arc.name][copies], predicted,
                               len(chain), nominal["delay"], copies, settled, source.get(STEPS[0]),
                               by_arc[arc.name]))
    return found, refused, count


COLUMNS = ["corner", "arc", "S(0.05)", "S(0.10)", "shaping copies", "settled", "source-bound S(0.05)", "predicted S",
           "model error", "stages", "delay_ps", "S(0.05) by shaping copies", "note"]


def report_rows(results, refused, requests, corner):
    """The rows of the CSV report: every requested arc, with each refused step named as refused."""
    note = "; ".join(f"step {h:g} refused: {reason}" for h, reason in refused.items())
    rows = []
    by_arc = {result.arc: result for result in results}
    for _, arc in requests:
        result = by_arc.get(arc.name)
        if result is None:
            rows.append([corner, arc.name, "refused", "refused", "", "", "refused", "none", "none", "", "", "", note])
            continue
        rows.append([corner, arc.name] + [f"{result.steps[h]:.4f}" if h in result.steps else "refused" for h in STEPS]
                    + [result.copies, "yes" if result.settled else "no",
                       f"{result.source_bound:.4f}" if result.source_bound is not None else "refused",
                       f"{result.predicted:.4f}", f"{result.error:.4f}", result.stage_count,
                       f"{result.delay * 1e12:.2f}",
                       "; ".join(f"{count}: {values[STEPS[0]]:.4f}" for count, values in sorted(result.convergence.items())
                                 if STEPS[0] in values),
                       note])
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
             f"to its output's; a {DRIVER_SLEW * 1e12:.0f} ps ramp feeds the driver through 1, 2 and, where those "
             f"differ by more than {SETTLE * 100:g} % of S, 3 shaping copies, and S is that of the most copies once it "
             f"lies within {SETTLE * 100:g} % of the one before; the source-bound figure is S(0.05) with the ramp "
             f"straight into the driver, for comparison only; predicted by the closed form -((alpha - 1) x + 2) / "
             f"(x - 1), x = VDD/VT, with the fit of the device pulling each stage, combined over stages by their "
             f"delays; model error = predicted less S(0.05), over S(0.05), for settled arcs"]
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
        lines.append(f"  {'arc':44} {'S(0.05)':>8} {'S(0.10)':>8} {'copies':>6} {'source-bound':>12} {'predicted':>9} "
                     f"{'error':>7} {'stages':>6}")
    for result in results:
        values = [f"{result.steps[h]:8.3f}" if h in result.steps else " refused" for h in STEPS]
        source = f"{result.source_bound:12.3f}" if result.source_bound is not None else "     refused"
        copies = f"{result.copies:6d}" if result.settled else f"{result.copies:>5d}!"
        error = f"{result.error * 100:6.1f}%" if result.settled else "   none"
        lines.append(f"  {result.arc:44} {values[0]} {values[1]} {copies} {source} {result.predicted:9.3f} "
                     f"{error} {result.stage_count:6d}")
    moving = [result for result in results if not result.settled]
    for result in moving:
        lines.append(f"  {result.arc} is not settled (marked !): " + ", ".join(
            f"{count} {'copy' if count == 1 else 'copies'} {values[STEPS[0]]:.3f}"
            for count, values in sorted(result.convergence.items())))
    settled = [result for result in results if result.settled]
    if settled:
        errors = sorted(abs(result.error) for result in settled)
        lines.append(f"  model error over {len(errors)} settled arcs: median {100 * float(np.median(errors)):.1f} %, "
                     f"largest {100 * errors[-1]:.1f} % in magnitude")
    lines.append(f"  {PAPER_ERRORS}")
    return lines


def unlisted_sources(results, corner, pending):
    """The rows of arcs whose S did not settle that the pending list lacks."""
    listed = {key for _, key, _ in pending}
    rows = [source_row(result, corner) for result in results if not result.settled]
    return [row for row in rows if row.split(None, 1)[0] not in listed]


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
    for result in results:
        if not result.settled:
            print(f"pending: {source_row(result, arguments.corner)}")
    unlisted = unlisted_sources(results, arguments.corner, pending_rows(arguments.pending))

    cells = [ring.ring_cell(name) for name in (ring.SIZING_CELLS if arguments.claims else (ring.RING_CELL,))]
    ringed = ring.ring_setup(setup, cells, arguments.build)
    found, refused = ring.ring_study(runner, ringed, fits, cells[0])
    lines += ring.ring_lines(found, refused, arguments.corner)
    rows.append(ring.ring_row(found, refused, arguments.corner))
    if arguments.claims:
        if found is None:
            raise SensitivityError(f"the claims need the ring's S, which {arguments.corner} does not run")
        copies = {result.arc: result.copies for result in results}
        sample = [(cell, arc) for cell, arc in sample_arcs(chosen) if arc.name in copies]
        loads = ring.load_study(runner, ringed, fits, sample, cells[0], copies)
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
    for row in unlisted:
        print(f"FAIL  an arc whose S did not settle is not on the pending list: {row}")
    return 1 if unlisted else 0
