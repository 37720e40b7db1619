import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, library, measure
from .runs import make_setup
from .spice import Runner, SpiceError

NO_PLAYBACK = "a released output is not a driven stage, so a disable group has no waveform and no playback"
NO_WAVEFORM = "written without its waveforms, which missed playback and stand on the pending list"


@dataclass
class Result:
    """One played-back point of one written group."""

    group: str
    type: str
    edge: str
    point: str
    slew: float
    load: float
    state: str
    reference: float
    model: float
    reference_arrival: float
    model_arrival: float

    @property
    def ratio(self):
        return measure.error_ratio(self.model, self.reference)


@dataclass
class Group:
    view: object
    entry: dict
    points: list = field(default_factory=list)


def third(values, index, share):
    return values[index] + share * (values[index + 1] - values[index])


def playback_points(slews, loads, fixture_load):
    """The fixed points of one written table, labelled, as (label, slew, load).

    The fixture's own load at slews one third into the first and the middle interval, the same slews
    one third into the first load interval that lies wholly above the fixture's load, and two thirds
    into the last interval of both axes, and of the slew axis at the fixture's own load. A load below
    the fixture's cannot be built, because the receiver's pin is part of the net.
    """
    if len(slews) < 2 or len(loads) < 2:
        raise measure.MeasureError(f"a {len(slews)} by {len(loads)} grid has no interval to play back in")
    # a fixture load below the first index is read by extrapolation from the first interval, as OpenSTA reads it
    if not fixture_load < loads[-1]:
        raise measure.MeasureError(f"the fixture's load {fixture_load:.4g} F lies beyond the load index "
                                   f"{loads[0]:.4g} to {loads[-1]:.4g} F")
    above = [j for j in range(len(loads) - 1) if loads[j] >= fixture_load]
    if not above:
        raise measure.MeasureError(f"no load interval lies above the fixture's load {fixture_load:.4g} F")
    first_slew = third(slews, 0, 1 / 3)
    middle_slew = third(slews, (len(slews) - 2) // 2, 1 / 3)
    last_slew = third(slews, len(slews) - 2, 2 / 3)
    above_load = third(loads, above[0], 1 / 3)
    last_load = third(loads, len(loads) - 2, 2 / 3)
    chosen = [
        ("fixture load, first slew interval", first_slew, fixture_load),
        ("fixture load, middle slew interval", middle_slew, fixture_load),
        ("first load interval above the fixture's, first slew interval", first_slew, above_load),
        ("first load interval above the fixture's, middle slew interval", middle_slew, above_load),
        ("last interval of both axes", last_slew, last_load),
        ("fixture load, last slew interval", last_slew, fixture_load),
    ]
    found, seen = [], set()
    for label, slew, load in chosen:
        if (slew, load) not in seen:
            seen.add((slew, load))
            found.append((label, slew, load))
    return found


def pwl_pairs(volts, times, edge, vdd, start):
    """(time, volts) pairs of a waveform's crossings, ordered in time and carried on to both rails.

    volts rise and times are from the input's 50 % crossing. Each rail is reached along the slope of
    the waveform's outermost segment. The time origin moves to start plus whatever makes the first
    pair's time no earlier than start; returns the pairs and the time of the input's 50 % crossing.
    """
    volts = np.asarray(volts, float)
    times = np.asarray(times, float)
    if len(volts) < 2 or len(volts) != len(times):
        raise measure.MeasureError(f"a waveform of {len(volts)} levels and {len(times)} times cannot be played")
    progress = volts / vdd if edge == "rise" else 1 - volts / vdd
    order = np.argsort(times)
    progress, times = progress[order], times[order]
    if np.any(np.diff(progress) <= 0) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("a waveform's levels do not follow its edge in time")
    if progress[0] <= 0 or progress[-1] >= 1:
        raise measure.MeasureError("a waveform's levels must lie strictly between the rails")
    begin = times[0] - (times[1] - times[0]) * progress[0] / (progress[1] - progress[0])
    finish = times[-1] + (times[-1] - times[-2]) * (1 - progress[-1]) / (progress[-1] - progress[-2])
    origin = start - min(begin, 0.0)
    steps = np.concatenate(([0.0], progress, [1.0]))
    stamps = np.concatenate(([begin], times, [finish])) + origin
    level = steps * vdd if edge == "rise" else (1 - steps) * vdd
    pairs = [(0.0, float(level[0]))] if stamps[0] > 0 else []
    pairs += [(float(time), float(value)) for time, value in zip(stamps, level)]
    return pairs, origin


def _crossing(values, prefix, tag, where):
    value = values.get(f"{prefix}{tag.lower()}")
    if value is None or value < 0:
        raise SpiceError(f"{where}: no crossing {prefix}{tag}")
    return value


def _check_markers(result, name, count):
    markers = {index: rest for kind, index, rest in result["markers"] if kind == "point"}
    for index in range(count):
        marker = markers.get(index, "")
        if marker.startswith("done 3"):
            raise SpiceError(f"{name}: point {index}: the source never crossed its threshold, which is an error "
                             f"in the deck")
        if not marker.startswith("done 1"):
            raise SpiceError(f"{name}: point {index} did not cross after {decks.RETRIES} retries "
                             f"({marker or 'no marker'})")


def _tag(levels, share):
    for level in levels:
        if abs(level["share"] - share) < 1e-9:
            return level["tag"]
    raise measure.MeasureError(f"no level at {share:g} %")


def play_cell(runner, setup, cell, path, budget=None, progress=None):
    """Every driven group of a written cell file, played back at its fixed points.

    Returns (results, skipped, bare): a Result for each group and point, the names of the disable
    groups, which have no waveform, and the names of the driven groups written without one, whose
    waveforms missed playback and are left out.
    """
    header = setup.header
    entries = library.read_tables(path, header.time_scale, header.cap_scale)
    if cell.three_state:
        setup.pin_loads[cell.name] = {edge: value * header.cap_scale
                                      for edge, value in library.written_pin_loads(path, cell).items()}
    groups, skipped, bare = [], [], []
    # the written slews of every driven group, with or without waveforms, rank a default group's states
    by_name = {}
    for entry in entries:
        view = library.view_of(cell, entry, path)
        if view.released:
            skipped.append(view.name)
            continue
        by_name[view.name] = entry
        if entry["waveforms"] is None:
            bare.append(view.name)
            continue
        groups.append(Group(view, entry))

    # the receiver's pin: the fixture load is that pin's written capacitance on the net's edge, with the
    # output's own capacitance where its index includes it
    fixture = {}
    wanted = {}
    written = library.pin_capacitances(path) if groups else {}
    for group in groups:
        edge = group.view.output_edge
        for arc in group.view.states:
            receiver = decks.receiver_arc(cell, arc, edge)
            if receiver.pin not in written:
                raise library.CheckError(f"{path}: no input pin {receiver.pin}")
            pin_load = written[receiver.pin][edge] * header.cap_scale
            fixture[arc] = (receiver, pin_load)
        loads = {fixture[arc][1] for arc in group.view.states}
        if len(loads) != 1:
            raise library.CheckError(f"{path}: the states of {group.view.name} take the net on pins of unequal "
                                     f"capacitance")
        fixture_load = loads.pop() + setup.own_load(cell, edge)
        try:
            group.points = playback_points(group.entry["slews"], group.entry["loads"], fixture_load)
        except measure.MeasureError as error:
            raise library.CheckError(f"{path}: {group.view.name}: {error}")
        for arc in group.view.states:
            wanted.setdefault(arc, set()).update((slew, load) for _, slew, load in group.points)

    # the reference: the cell under test at each state driven by the ramp, into the receiver chain
    requests = []
    for arc, points in wanted.items():
        if budget is not None:
            budget.spend(cell.name, len(points))
        requests.append((arc, sorted(points), fixture[arc][1]))
    reference = {}
    for arc, found in run_fixtures(runner, setup, cell, requests, label=f"{cell.name} playback reference").items():
        for point, measured in found.items():
            reference[(arc, point)] = measured

    # the model: each group's written waveform, interpolated, into the receiver of the state it stands for
    found = []
    model_jobs = []
    for group in groups:
        view, entry = group.view, group.entry
        deck_points = []
        for label, slew, load in group.points:
            written = {state: (measure.bilinear(by_name[state.name]["slews"], by_name[state.name]["loads"],
                                                by_name[state.name]["slew"], slew, load)
                               if state.name in by_name else None) for state in view.states}
            try:
                volts, times = library.waveform_at(entry, slew, load)
                pairs, origin = pwl_pairs(volts, times, view.output_edge, setup.vdd, decks.EDGE_START)
            except (library.CheckError, measure.MeasureError) as error:
                raise library.CheckError(f"{path}: {view.name}: {error}")
            behind = {state: reference[(state, (slew, load))]["slew"] for state in view.states}
            for state in reference_states(view.states, written, behind):
                known = reference[(state, (slew, load))]
                deck_points.append({
                    "label": f"{label}: slew {slew:.6g} load {load:.6g}",
                    "receiver": fixture[state][0],
                    "pwl": pairs,
                    "span": abs(times[-1] - times[0]),
                    "receiver_span": 4 * abs(known["receiver_span"]) + decks.RUN_SPAN,
                    "origin": origin,
                    "state": state,
                    "where": (label, slew, load),
                })
        if budget is not None:
            budget.spend(cell.name, len(deck_points))
        # one deck a group, whose points may meet the receivers of different states
        text, levels = decks.render_playback(setup, cell, f"{view.name} model", deck_points)
        model_jobs.append((group, deck_points, levels, f"{view.name} model", text))
    results = runner.run_all([(name, text) for *_, name, text in model_jobs], label=f"{cell.name} playback model")
    for (group, deck_points, levels, name, _), result in zip(model_jobs, results):
        _check_markers(result, name, len(deck_points))
        values = result["values"]
        kept = {}
        for index, point in enumerate(deck_points):
            where = f"{name} point {index}"
            model = _measured(values, f"p{index}_", levels, point["state"], point["receiver"], header, where,
                              start=point["origin"])
            label, slew, load = point["where"]
            known = reference[(point["state"], (slew, load))]
            candidate = Result(group.view.name, group.entry["type"], group.view.output_edge, label, slew, load,
                               point["state"].side_text, known["receiver"], model["receiver"],
                               known["arrival"], model["arrival"])
            # where several states stand for a point, its worst one is kept
            if point["where"] not in kept or candidate.ratio > kept[point["where"]].ratio:
                kept[point["where"]] = candidate
        found += list(kept.values())
    if progress:
        progress(cell, found)
    return found, skipped, bare


def run_fixtures(runner, setup, cell, requests, driver=None, label="fixture", probes=()):
    """requests: (arc, points, receiver pin load); returns {arc: {point: measured}} from the fixture deck.

    A driven arc's point holds the receiver's delay, the arrival at its output from the cell under
    test's input, the net's delay from that input and its slew; a disable arc's holds the delay to
    the fall of the cell's current into the net held at mid-rail to a tenth of its driven value. Each
    also holds the source's 50 % crossing and the time at which the path ends (the receiver's
    output, or the released driver's fall of current).
    """
    jobs = fixture_jobs(setup, cell, requests, driver=driver, probes=probes)
    results = runner.run_all([(job["name"], job["text"]) for job in jobs], label=label)
    found = {}
    for job, result in zip(jobs, results):
        found.setdefault(job["arc"], {}).update(read_fixture(setup, job, result))
    return found


def fixture_jobs(setup, cell, requests, driver=None, probes=(), stage_load=0.0, shaping=0):
    """The fixture decks of requests (arc, points, receiver pin load), one a request, to be run together."""
    jobs = []
    for arc, points, pin_load in requests:
        text, ordered, levels, receiver = decks.render_fixture(setup, cell, arc, points, pin_load, driver=driver,
                                                               probes=probes, stage_load=stage_load, shaping=shaping)
        jobs.append({"arc": arc, "ordered": ordered, "levels": levels, "receiver": receiver, "probes": list(probes),
                     "name": f"{arc.name} fixture", "text": text})
    return jobs


def read_fixture(setup, job, result):
    """{point: measured} of one fixture deck's run; see run_fixtures."""
    arc, name, probes = job["arc"], job["name"], job["probes"]
    _check_markers(result, name, len(job["ordered"]))
    values = result["values"]
    table = {}
    for index, point in enumerate(job["ordered"]):
        where = f"{name} point {index}"
        start = _crossing(values, f"p{index}_t", "in", where)
        source = _crossing(values, f"p{index}_t", "src", where)
        if arc.released:
            off = _crossing(values, f"p{index}_t", "off", where)
            table[point] = {"delay": off - start, "source": source, "end": off}
            continue
        table[point] = _measured(values, f"p{index}_", job["levels"], arc, job["receiver"], setup.header, where,
                                 start)
        table[point].update(source=source, end=start + table[point]["arrival"], start=start)
        # internal nodes that crossed mid-rail, each with whether it fell; a node that never crossed
        # prints no crossing, but its level at the input edge is always printed
        internal = []
        for number, node in enumerate(probes):
            if f"p{index}_b{number}" not in values:
                raise measure.MeasureError(f"{where}: no level of internal node {node} at the input edge")
            if values.get(f"p{index}_q{number}", -1.0) > 0:
                internal.append((values[f"p{index}_q{number}"], values[f"p{index}_b{number}"] > setup.vdd / 2))
        table[point]["internal"] = internal
    return table


def reference_states(states, written, behind):
    """The state whose receiver a group's waveform meets at a point, in a list.

    A default group's waveform is that of its largest-slew state, by the written slew tables of its
    states, so it meets that state's receiver. Where a state's own group is not in the file, the
    state with the largest net slew behind the cell stands in, which ranks the states the other way
    only where the written waveform blends two states. The first one wins a tie.
    """
    if len(states) == 1:
        return list(states)
    ranking = behind if any(written[state] is None for state in states) else written
    return [measure.first_largest(list(states), key=lambda state: ranking[state])]


def _measured(values, prefix, levels, arc, receiver, header, where, start):
    """Receiver delay, arrival, net slew and receiver span of one run."""
    edge = arc.output_edge
    net_mid = header.thresholds[f"input_threshold_pct_{edge}"]
    receiver_mid = header.thresholds[f"output_threshold_pct_{receiver.output_edge}"]
    low = header.thresholds[f"slew_lower_threshold_pct_{edge}"]
    high = header.thresholds[f"slew_upper_threshold_pct_{edge}"]
    derate = header.thresholds["slew_derate_from_library"]
    out_mid = header.thresholds[f"output_threshold_pct_{edge}"]
    net = {share: _crossing(values, prefix + "t", _tag(levels, share), where) for share in (net_mid, out_mid, low, high)}
    received = _crossing(values, prefix + "r", _tag(levels, receiver_mid), where)
    first = _crossing(values, prefix + "r", _tag(levels, decks.ECSM_LEVELS[0]), where)
    last = _crossing(values, prefix + "r", _tag(levels, decks.ECSM_LEVELS[-1]), where)
    return {
        "receiver": received - net[net_mid],
        "arrival": received - start,
        "delay": net[out_mid] - start,
        "slew": abs(net[high] - net[low]) * derate,
        "receiver_span": abs(last - first),
    }


def worst(results):
    """The result with the largest error ratio; the first one found wins a tie."""
    if not results:
        raise library.CheckError("no played-back point to judge")
    return measure.first_largest(list(results), key=lambda result: result.ratio)


def missed_groups(results):
    """Each group with a point past its bound, with its worst result, in the order first found."""
    missed = {}
    for result in results:
        if result.ratio > 1:
            if result.group not in missed or result.ratio > missed[result.group].ratio:
                missed[result.group] = result
    return missed


def left_out_row(result, corner):
    """The pending row of a group whose waveforms are left out of the written library, with its worst point."""
    return (f"opal-drift:left-out-ecsm:{result.group}/{corner}  playback: receiver delay {result.ratio:.2f} times its bound "
            f"at slew {result.slew * 1e12:.1f} ps, load {result.load * 1e15:.3f} fF ({result.point}; "
            f"{result.model * 1e12:.2f} ps from the written waveform against {result.reference * 1e12:.2f} ps "
            f"behind the cell)")


def run_gate(arguments, pending=()):
    """The playback gate over every written file: the worst point of every driven group within its bound."""
    files = library.built_files(arguments, pending)
    setup, chosen = make_setup(arguments.corner, arguments.build, [cell.name for cell, _ in files])
    runner = Runner(arguments.build, jobs=arguments.jobs)
    budget = measure.Budget(arguments.playback_ceiling, "the playback gate")
    results, skipped, bare = [], [], []
    for cell, (_, path) in zip(chosen, files):
        found, none, without = play_cell(runner, setup, cell, path, budget)
        results += found
        skipped += none
        bare += without
    saved = Path(arguments.build) / "checks" / arguments.corner / "playback.json"
    saved.parent.mkdir(parents=True, exist_ok=True)
    saved.write_text(json.dumps({"corner": arguments.corner, "skipped": skipped, "reason": NO_PLAYBACK,
                                 "bare": bare, "bare_reason": NO_WAVEFORM,
                                 "points": [dict(vars(result), ratio=result.ratio) for result in results]}) + "\n")
    return results, skipped, bare, runner, budget.spent


def print_gate(results, skipped, ceiling, spent, bare=()):
    """The gate's table, worst point of each group, and its verdict line; returns whether it passed.

    A gate with no point to judge fails."""
    print("playback: each written ECSM waveform, interpolated at fixed points off the grid, as a PWL source into the "
          "fixture's receiver chain, against the cell under test driven by a ramp into the same chain; the figure "
          "is the receiver's delay (its input's 50% crossing to its output's) as a share of 5% or 2 ps, with the "
          "arrival at the receiver's output from the input's 50% crossing beside it")
    print(f"  {'group':48} {'points':>6} {'share':>6}  at (slew ps, load fF)  receiver delay waveform / cell ps  "
          f"arrival waveform / cell ps")
    groups = {}
    for result in results:
        groups.setdefault(result.group, []).append(result)
    for name, found in groups.items():
        top = worst(found)
        where = f"({top.slew * 1e12:.1f}, {top.load * 1e15:.3f})"
        print(f"  {name:48} {len(found):6d} {top.ratio:6.3f}  {where:22} {top.model * 1e12:8.2f} / "
              f"{top.reference * 1e12:8.2f}              {top.model_arrival * 1e12:8.2f} / {top.reference_arrival * 1e12:8.2f}")
    for name in skipped:
        print(f"  {name:48} none: {NO_PLAYBACK}")
    for name in bare:
        print(f"  {name:48} none: {NO_WAVEFORM}")
    top = worst(results)
    passed = top.ratio <= 1
    print(f"{'PASS' if passed else 'FAIL'}  playback: worst {top.ratio:.3f} of the bound, on {top.group} "
          f"({top.point}), over {len(results)} points of {len(groups)} groups, from {spent} simulated points "
          f"(ceiling {ceiling})")
    return passed
