import json
import re
from pathlib import Path

from . import adder, kit, library, paths, playback, synth, unseen
from .convention import tool_item
from .library import (CheckError, built_files, pending_rows, stale_rows, uncovered_states, unlisted_groups,
                      unlisted_waveforms)
from .runs import cpu_seconds, make_setup, work_line
from .spice import Runner


# keys of accuracy gates, which may never stand on the pending list
GATE_KEYS = (
    re.compile(r"^[^:\s]+:(arcs|reference)(:|$)"),
    re.compile(r"^opal-drift:(unseen|centres|playback|timed-paths|paths)(:|$)"),
)


# the parts of the pads that are not built yet, which stand on the pending list as parts, not as missed figures
PAD_PARTS = ("opal-drift:playback:pads", "opal-drift:timed-paths:pads")

# the median error of a plain netlist's delays and slews against the kit's tables
KIT_MEDIAN_PCT = 25.0


def gate_rows(rows):
    return [(number, key) for number, key, reason in rows
            if any(pattern.match(key) for pattern in GATE_KEYS) and not tool_item(key, reason)
            and key not in PAD_PARTS]


def missing_pad_parts(rows):
    """The pad parts not built yet that have no pending row."""
    listed = {key for _, key, _ in rows}
    return [key for key in PAD_PARTS if key not in listed]


def kit_median(files, corner):
    """Median error of every written delay and slew against the kit's own tables of the corner, at the kit's grid
    points: (median in percent, points, {cell: median}), failing where a file or kit table cannot be read."""
    shipped_path = kit.shipped_liberty(corner)
    kit_time, kit_cap = library.written_scales(shipped_path)
    errors, by_cell = [], {}
    for cell, path in files:
        time_scale, cap_scale = library.written_scales(path)
        entries = library.read_tables(path, time_scale, cap_scale)
        found = library.kit_errors(entries, library.kit_tables(shipped_path, cell.name, kit_time, kit_cap))
        by_cell[cell.name] = library.median_error(found)
        errors += found
    return library.median_error(errors), len(errors), by_cell


def timed_paths(arguments, pending=()):
    """Every fixture chain of every written file and the mapped adder's carry path, timed both ways."""
    files = built_files(arguments, pending)
    setup, chosen = make_setup(arguments.corner, arguments.build, [cell.name for cell, _ in files])
    runner = Runner(arguments.build, jobs=arguments.jobs)
    results, skipped = [], []
    for cell, (_, path) in zip(chosen, files):
        found, missed = paths.time_cell(runner, setup, cell, path,
                                        Path(arguments.build) / "paths" / arguments.corner / cell.name)
        results += found
        skipped += missed

    failures = []
    try:
        results += adder.time_adder(runner, setup, files, Path(arguments.build) / "synth" / arguments.corner)
    except CheckError as error:
        failures.append(f"adder: {error}")
    saved = Path(arguments.build) / "checks" / arguments.corner / "paths.json"
    saved.parent.mkdir(parents=True, exist_ok=True)
    saved.write_text(json.dumps({"corner": arguments.corner, "slew": paths.FIXTURE_SLEW,
                                 "skipped": [{"name": name, "missing": missing} for name, missing in skipped],
                                 "failures": failures,
                                 "paths": [dict(vars(result), error=result.error) for result in results]}) + "\n")
    return results, skipped, runner, failures


def run_checks(arguments):
    started = cpu_seconds()
    failed = False

    rows = pending_rows(arguments.pending)
    gates = gate_rows(rows)
    print(f"pending list: {len(rows)} rows")
    for number, key in gates:
        print(f"FAIL  pending row {number} names an accuracy gate: {key}")
        failed = True
    for number, key, reason in rows:
        if tool_item(key, reason):
            print(f"note: pending row {number} leaves signoff item {key} open; opal-drift convention judges it "
                  f"after signoff runs")

    files = built_files(arguments, rows)
    corner = kit.get_corner(arguments.corner)
    pads = corner.library == "sg13g2_io"
    if pads:
        print(f"note: yosys mapping is not run at {arguments.corner}, because a pad is no cell that a synthesised "
              f"design maps onto; signoff's liberty check has Yosys read each pad file")
        median, count, by_cell = kit_median(files, corner)
        cells = ", ".join(f"{name} {value:.1f} %" for name, value in by_cell.items())
        verdict = median <= KIT_MEDIAN_PCT
        print(f"{'PASS' if verdict else 'FAIL'}  kit median: {median:.1f} % over {count} delays and slews at the "
              f"kit's grid points of {kit.shipped_liberty(corner).name} (bound {KIT_MEDIAN_PCT:g} %; {cells})")
        failed |= not verdict
    else:
        folder = Path(arguments.build) / "synth" / arguments.corner
        try:
            counts = synth.map_design([path for _, path in files], folder)
        except synth.SynthError as error:
            print(f"FAIL  yosys mapping: {error}")
            failed = True
        else:
            listed = ", ".join(f"{name} {count}" for name, count in counts.items())
            print(f"PASS  yosys mapping: {synth.TOP} maps onto the written library with {sum(counts.values())} cells "
                  f"and none unmapped ({listed}); script and log in {folder}")

    results, crossings, skipped, budget, unseen_runner, records = unseen.unseen_points(arguments, rows)
    simulated = budget.spent
    saved = Path(arguments.build) / "checks" / arguments.corner / "unseen.json"
    saved.parent.mkdir(parents=True, exist_ok=True)
    saved.write_text(json.dumps({"corner": arguments.corner, **records}) + "\n")
    print("unseen points: worst error of each written table one third into every interval and two thirds "
          "into the last, off the grid in both axes and along every grid line, as a share of 5% or 2 ps; "
          "a default group is judged against the largest delay and the largest slew over its side states, "
          "and a disable group by its delay; the ECSM crossings of each driven table are judged at the same "
          "points, with their level as the quantity, as a share of 5% of the point's simulated slew or 2 ps")
    print(f"  {'arc':44} {'points':>7} {'share':>6}  quantity  at (slew ps, load fF)  table / ngspice ps")
    worst, passed = unseen.unseen_verdict(results)
    by_name = {row[0]: row for row in crossings}
    for row in results:
        unseen.print_unseen_row(*row)
        if row[0] in by_name:
            name, count, ratio, level, point, values = by_name[row[0]]
            unseen.print_unseen_row(name, count, ratio, f"{level:g} %", point, values)
    total = sum(row[1] for row in results)
    print(f"{'PASS' if passed else 'FAIL'}  unseen points: worst {worst[2]:.3f} of the bound, on {worst[0]}, "
          f"over {total} points of {len(results)} tables, from {simulated} simulated points (ceiling {budget.ceiling})")
    failed |= not passed
    failed |= not unseen.print_crossing_verdict(crossings, len(records["crossings"]), skipped)
    print(work_line("the unseen-point gate", unseen_runner, simulated, cpu_seconds() - started))

    for cell, path in built_files(arguments, rows):
        for name in unlisted_groups(cell, path, arguments.corner, rows):
            print(f"FAIL  {path}: group {name} is neither written nor left out by a pending row")
            failed = True
        for name in uncovered_states(cell, path):
            print(f"FAIL  {path}: OpenSTA has no group for {name} once its side inputs are constant, because its "
                  f"state's when group is written without this edge or the pin's default group lacks it")
            failed = True
        for name in unlisted_waveforms(cell, path, arguments.corner, rows):
            print(f"FAIL  {path}: group {name} is written without ECSM waveforms and no pending row leaves them out")
            failed = True
        for number, key, what in stale_rows(cell, path, arguments.corner, rows):
            print(f"FAIL  pending row {number} ({key}) is stale: {what}")
            failed = True

    if pads:
        for key in missing_pad_parts(rows):
            print(f"FAIL  {key} is not built and not on the pending list")
            failed = True
        print(f"note: the playback and timed-path gates are not run at {arguments.corner}, because pad playback "
              f"and the timed path through pads are not built; pending rows {' and '.join(PAD_PARTS)}")
        print(f"checks took {cpu_seconds() - started:.1f} CPU seconds with ngspice's")
        (Path(arguments.build) / "checks" / arguments.corner / "summary.json").write_text(json.dumps({
            "corner": arguments.corner, "cpu_seconds": round(cpu_seconds() - started, 1),
            "unseen_points": simulated, "unseen_time_points": unseen_runner.counts["time_points"],
            "kit_median_pct": round(median, 2),
        }) + "\n")
        return 1 if failed else 0

    played = cpu_seconds()
    results, skipped, bare, runner, spent = playback.run_gate(arguments, rows)
    passed = playback.print_gate(results, skipped, arguments.playback_ceiling, spent, bare)
    print(work_line("the playback gate", runner, spent, cpu_seconds() - played))
    failed |= not passed

    timed = cpu_seconds()
    results, skipped, runner, failures = timed_paths(arguments, rows)
    passed = paths.print_gate(results, skipped, failures)
    for row in paths.unexplained(skipped, arguments.corner, rows):
        print(f"FAIL  a path that is not timed is not on the pending list: {row}")
        failed = True
    print(work_line("the timed-path gate", runner, len(results), cpu_seconds() - timed))
    print(f"checks took {cpu_seconds() - started:.1f} CPU seconds with ngspice's")
    (Path(arguments.build) / "checks" / arguments.corner / "summary.json").write_text(json.dumps({
        "corner": arguments.corner, "cpu_seconds": round(cpu_seconds() - started, 1),
        "unseen_points": simulated, "unseen_time_points": unseen_runner.counts["time_points"],
    }) + "\n")
    failed |= not passed
    return 1 if failed else 0
