import json
import shutil
from pathlib import Path

from . import cells as cellmod
from . import decks, kit, liberty, measure, paths, playback, refine, unseen
from .characterize import characterize_cell
from .library import CheckError, read_tables, view_of
from .runs import cpu_seconds, log, make_setup, work_line
from .spice import Runner, SpiceError


def whole_groups(cell, tables, corner_name):
    """The tables less the edge of each when group whose other edge is left out, and a pending row for each.

    A when group written with one edge would take its pin's default group out for both edges once its
    side inputs are constant, so the state is left to the default group on both."""
    half = liberty.half_groups(cell, tables)
    rows = [f"opal-drift:left-out:{table.arc.name}/{corner_name}  other edge: the "
            f"{'fall' if table.arc.output_edge == 'rise' else 'rise'} edge of its state is left out, so the state is "
            f"left to the pin's default group on both edges" for table in half]
    return [table for table in tables if table not in half], rows


def play_back(runner, setup, cell, path, tables, capacitances, area, budget, corner_name, command, stripped):
    """Play back every driven group of a written file that still carries waveforms, and write it again
    with the waveforms of the groups that miss left out.

    A group that misses keeps its tables, because playback judges only its waveforms. stripped holds
    the names of the groups written without waveforms, and gains those that miss here. Returns the
    pending row of each group that misses, by its name.
    """
    try:
        results, _, _ = playback.play_cell(runner, setup, cell, path, budget)
    except CheckError as error:
        raise measure.MeasureError(str(error))
    if not results:
        return {}
    missed = playback.missed_groups(results)
    worst = playback.worst(results)
    log(f"  playback of {cell.name}: {len(results)} points, worst {worst.ratio:.2f} of the bound on {worst.group}; "
        f"{len(missed)} groups lose their waveforms")
    if not missed:
        return {}
    stripped.update(missed)
    liberty.write_cell_library(path, cell, setup.corner, setup.header, tables, capacitances, area, command=command,
                               without_waveforms=stripped)
    return {name: playback.left_out_row(result, corner_name) for name, result in missed.items()}


def time_back(runner, setup, cell, path, tables, capacitances, area, corner_name, command, folder, stripped=()):
    """Time every fixture chain of a written file, and write it again without the group under test of each
    chain that misses, until none misses.

    Leaving a group out can only take a slew away from those that OpenSTA merges, so each pass
    leaves at least one more group out, and the passes are bounded by the count of groups.
    """
    rows = []
    for _ in range(len(tables) + 1):
        try:
            results, _ = paths.time_cell(runner, setup, cell, path, folder)
        except paths.PathError as error:
            raise measure.MeasureError(str(error))
        results = [result for result in results if result.kind == "fixture"]
        missed = [result for result in results if abs(result.error) * 100 > paths.PATH_PCT]
        if not results:
            log(f"  timed paths of {cell.name}: no chain left to time")
            return tables, rows
        worst = paths.worst(results)
        log(f"  timed paths of {cell.name}: {len(results)} chains, worst {worst.error * 100:+.2f}% on {worst.name}; "
            f"{len(missed)} miss")
        if not missed:
            return tables, rows
        names = {result.name for result in missed}
        rows += [paths.left_out_row(result, corner_name) for result in missed]
        tables, others = whole_groups(cell, [table for table in tables if table.arc.name not in names], corner_name)
        rows += others
        liberty.write_cell_library(path, cell, setup.corner, setup.header, tables, capacitances, area, command=command,
                                   without_waveforms=stripped)
    raise measure.MeasureError(f"{cell.name}: timed paths still miss after every group was left out")


def written_without_waveforms(cell, path):
    """The driven groups of a written file that carry no ECSM waveform, which every rewrite keeps so."""
    try:
        return {view_of(cell, entry, path).name for entry in read_tables(path, 1.0, 1.0)
                if entry["waveforms"] is None and entry["type"] != "three_state_disable"}
    except CheckError as error:
        raise measure.MeasureError(str(error))


def judge_written(play_runner, path_runner, played, setup, cell, path, tables, capacitances, area, corner_name,
                  command, folder):
    """Playback and the timed paths of a written file, until the timed paths leave no group out.

    Playback leaves out the waveforms of each group that misses, and the timed paths leave out the
    whole group under test of each chain that misses. A group that the timed paths leave out can
    change which state a default group's waveform meets, so playback runs again after them. Every
    pass but the last leaves a group out, so the passes are bounded by the count of groups. Returns
    the tables kept, the pending rows and the CPU seconds of each step.
    """
    rows, waveform_rows, seconds, stripped = [], {}, [0.0, 0.0], written_without_waveforms(cell, path)
    for _ in range(len(tables) + 1):
        started = cpu_seconds()
        try:
            waveform_rows.update(play_back(play_runner, setup, cell, path, tables, capacitances, area, played,
                                           corner_name, command, stripped))
        except (SpiceError, measure.MeasureError, decks.DeckError) as error:
            raise measure.MeasureError(f"playback: {error}")
        finally:
            seconds[0] += cpu_seconds() - started
        started = cpu_seconds()
        try:
            tables, timed_rows = time_back(path_runner, setup, cell, path, tables, capacitances, area, corner_name,
                                           command, folder, stripped)
        except (SpiceError, measure.MeasureError, decks.DeckError) as error:
            raise measure.MeasureError(f"timed paths: {error}")
        finally:
            seconds[1] += cpu_seconds() - started
        rows += timed_rows
        if not timed_rows or not any(not table.arc.released for table in tables):
            # a group that the timed paths left out whole needs no row for its waveforms
            kept = {table.arc.name for table in tables}
            return tables, rows + [row for name, row in waveform_rows.items() if name in kept], seconds
    raise measure.MeasureError(f"{cell.name}: playback and the timed paths still leave groups out after every pass")


def judge_unseen(runner, setup, cell, path, tables, capacitances, area, budget, corner_name, command):
    """The tables and ECSM crossings of a written file at its unseen points, and the file written again without
    every group whose delay or slew misses and without the waveforms of every group whose crossings miss.

    These are the runs of the unseen-point gate, which then reads them from the cache. Returns the
    tables kept, the pending rows of the groups and waveforms left out, and the worst crossing, as
    (ratio, group), or None where no written table carries waveforms.
    """
    try:
        judged = unseen.unseen_runs(runner, setup, cell, path, budget)
        bare, missed, left, worst = set(), {}, {}, None
        for view, points, entry, simulated in judged:
            quantities = ("delay",) if view.released else ("delay", "slew")
            ratio, quantity, point, (table, reference) = unseen.table_error(
                entry, {point: simulated[point] for point in points}, quantities)
            if ratio > 1:
                left[view.name] = (
                    f"opal-drift:left-out:{view.name}/{corner_name}  unseen points: the {quantity} {ratio:.2f} times "
                    f"its bound at slew {point[0] * 1e12:.1f} ps, load {point[1] * 1e15:.3f} fF ({table * 1e12:.2f} ps "
                    f"in the table against {reference * 1e12:.2f} ps in ngspice)")
                continue
            if view.released:
                continue
            if entry["waveforms"] is None:
                bare.add(view.name)
                continue
            ratio, level, point, (written, reference) = unseen.worst_of(
                unseen.crossings_of(setup, cell, view, points, entry, simulated))
            if worst is None or ratio > worst[0]:
                worst = (ratio, view.name)
            if ratio > 1:
                missed[view.name] = (
                    f"opal-drift:left-out-ecsm:{view.name}/{corner_name}  unseen crossings: the {level:g} % crossing "
                    f"{ratio:.2f} times its bound at slew {point[0] * 1e12:.1f} ps, load {point[1] * 1e15:.3f} fF "
                    f"({written * 1e12:.2f} ps in the written waveform against {reference * 1e12:.2f} ps in ngspice, "
                    f"whose slew is {simulated[point].slew * 1e12:.2f} ps)")
    except CheckError as error:
        raise measure.MeasureError(str(error))
    if worst is not None:
        log(f"  unseen crossings of {cell.name}: worst {worst[0]:.2f} of the bound on {worst[1]}; {len(missed)} groups "
            f"lose their waveforms")
    if left:
        log(f"  unseen points of {cell.name}: {len(left)} groups miss and are left out")
    kept, others = whole_groups(cell, [table for table in tables if table.arc.name not in left], corner_name)
    left.update({row.split(None, 1)[0].split(":", 2)[2].rsplit("/", 1)[0]: row for row in others})
    if missed or left:
        liberty.write_cell_library(path, cell, setup.corner, setup.header, kept, capacitances, area, command=command,
                                   without_waveforms=bare | set(missed))
    return kept, list(left.values()) + list(missed.values()), worst


def judge_cell(play_runner, path_runner, unseen_runner, played, unseen_budget, setup, cell, path, tables,
               capacitances, area, corner_name, command, folder):
    """Playback, the timed paths and the unseen points of a written file, until none leaves a group out.

    A group that the unseen points leave out whole can change what playback and the timed paths
    judged, so they run again, from the cache where nothing changed. A group left out whole keeps
    no row for its waveforms. Returns the tables kept, the pending rows and the CPU seconds of
    playback, the timed paths and the unseen points.
    """
    rows, seconds = [], [0.0, 0.0, 0.0]
    for _ in range(len(tables) + 1):
        # a pad has no playback or timed path yet, which its pending rows say
        if cell.library != "sg13g2_io":
            tables, found, spent = judge_written(play_runner, path_runner, played, setup, cell, path, tables,
                                                 capacitances, area, corner_name, command, folder)
            rows += found
            seconds[0] += spent[0]
            seconds[1] += spent[1]
        counted = cpu_seconds()
        try:
            tables, found, _ = judge_unseen(unseen_runner, setup, cell, path, tables, capacitances, area,
                                            unseen_budget, corner_name, command)
        finally:
            seconds[2] += cpu_seconds() - counted
        rows += found
        if not any(row.startswith("opal-drift:left-out:") for row in found) or not tables:
            gone = {row.split(None, 1)[0].split(":", 2)[2].rsplit("/", 1)[0] for row in rows
                    if row.startswith("opal-drift:left-out:")}
            kept = [row for row in rows if not (row.startswith("opal-drift:left-out-ecsm:")
                                                and row.split(None, 1)[0].split(":", 2)[2].rsplit("/", 1)[0] in gone)]
            return tables, list(dict.fromkeys(kept)), seconds
    raise measure.MeasureError(f"{cell.name}: the unseen points still leave groups out after every pass")


def with_default_figures(runner, setup, cell, path, rows, corner_name, folder):
    """The pending rows, each row of a group left out whole with its chain's figure through the written file.

    OpenSTA with its own settings times a state whose when group is left out by the pin's default
    group, so that figure is what a user of the file gets for the state."""
    try:
        results, _ = paths.time_cell(runner, setup, cell, path, folder)
    except (paths.PathError, SpiceError, measure.MeasureError, decks.DeckError) as error:
        raise measure.MeasureError(f"timed paths through the default groups: {error}")
    found = {result.name: result for result in results if result.kind == "default"}
    amended = []
    for row in rows:
        key = row.split(None, 1)[0]
        result = found.get(key.split(":", 2)[2].rsplit("/", 1)[0]) if key.startswith("opal-drift:left-out:") else None
        if result is not None:
            row += (f"; through the written file, which times the state by the pin's default group, OpenSTA's arrival "
                    f"{result.error * 100:+.2f}% from ngspice's ({result.sta * 1e12:.2f} against "
                    f"{result.spice * 1e12:.2f} ps)")
        amended.append(row)
    return amended


def waveform_tables(path):
    """How many tables of a written file carry ECSM waveforms.

    A group's delay and slew tables may stand on different indices here, as a candidate of drift's
    planted writer faults writes them, because drift and not this count must report that."""
    try:
        return sum(1 for entry in read_tables(path, 1.0, 1.0, same_index=False) if entry["waveforms"] is not None)
    except CheckError as error:
        raise measure.MeasureError(str(error))


def characterize(corner_name, build="build", cell_names=None, ceiling=None, jobs=None,
                 options=decks.DEFAULT_OPTIONS, netlist=None, out=None, cell_table=None, playback_ceiling=2000,
                 grids=None, judge=True):
    """Characterise the chosen cells at one corner and write a library file each.

    grids ({cell: {edge: (slews, loads)}}) fixes the grids of the cells it names. Without judge the
    files are written as measured, with no playback or timed path, for drift, which compares what
    the characterisation measured. Without a ceiling the run may simulate the most table points that
    its cells can need."""
    started = cpu_seconds()
    build = Path(build)
    setup, chosen = make_setup(corner_name, build, cell_names, options, netlist, cell_table)
    runner = Runner(build, jobs=jobs)
    if ceiling is None:
        ceiling = refine.most_of_cells(refine.most_refined, setup.header, chosen, grids)
    budget = measure.Budget(ceiling, "characterisation")
    played = measure.Budget(playback_ceiling, "playback")
    crossing_budget = measure.Budget(refine.most_of_cells(refine.most_unseen, setup.header, chosen, grids),
                                     "the unseen crossings")
    # playback, the timed paths and the unseen crossings have their own runners, so their work is counted
    # apart from the tables'
    play_runner = Runner(build, jobs=jobs)
    path_runner = Runner(build, jobs=jobs)
    unseen_runner = Runner(build, jobs=jobs)
    play_seconds = path_seconds = unseen_seconds = 0.0
    out = Path(out) if out else build / "lib" / corner_name
    out.mkdir(parents=True, exist_ok=True)
    areas = kit.cell_areas([cell.name for cell in chosen], library=setup.corner.library)
    summary = {"corner": corner_name, "options": options, "cells": {}}
    failed = []
    pending = []

    for cell in chosen:
        if cell.library == "sg13g2_io":
            # signoff simulates the pad on the very netlist staged here, under a name it can find
            netlist_copy = build / "netlist" / corner_name / f"{cell.name}.sp"
            netlist_copy.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(setup.netlist(cell), netlist_copy)
        path = out / f"{cell.name}.lib"
        if path.exists():
            path.unlink()
        log(f"{cell.name} at {corner_name}")
        first_row = len(pending)
        try:
            tables, misses, orphans, capacitances = characterize_cell(
                runner, setup, cell, budget, grids.get(cell.name) if grids else None)
        except measure.CountError:
            raise
        except (SpiceError, measure.MeasureError, cellmod.CellError, decks.DeckError) as error:
            failed.append(str(error))
            log(f"  failed: {error}")
            continue
        for arc, ratio in misses.items():
            pending.append(f"opal-drift:left-out:{arc.name}/{corner_name}  centre error {ratio:.2f} times its bound after refinement")
        for arc in orphans:
            pending.append(f"opal-drift:left-out:{arc.name}/{corner_name}  no transition: every driven group of its "
                           f"edge missed its centre bound after refinement")
        tables, others = whole_groups(cell, tables, corner_name)
        pending += others
        command = f"opal-drift characterize --corner {corner_name}"
        measured = bool(tables)
        if tables:
            liberty.write_cell_library(path, cell, setup.corner, setup.header, tables, capacitances,
                                       areas[cell.name],
                                       command=command if judge else command + " (tables as measured, not judged)")
        if tables and judge:
            try:
                tables, rows, seconds = judge_cell(play_runner, path_runner, unseen_runner, played, crossing_budget,
                                                   setup, cell, path, tables, capacitances, areas[cell.name],
                                                   corner_name, command, build / "paths" / corner_name / cell.name)
            except measure.CountError:
                raise
            except (SpiceError, measure.MeasureError, decks.DeckError) as error:
                path.unlink(missing_ok=True)
                failed.append(f"{cell.name}: {error}")
                log(f"  failed: {error}")
                continue
            # only a group left out whole can leave a state to its pin's default group
            if cell.library != "sg13g2_io" and tables and any(
                    row.startswith("opal-drift:left-out:") for row in pending[first_row:] + rows):
                started_paths = cpu_seconds()
                try:
                    rows = with_default_figures(path_runner, setup, cell, path, pending[first_row:] + rows,
                                                corner_name, build / "paths" / corner_name / cell.name)
                    del pending[first_row:]
                except measure.MeasureError as error:
                    path.unlink(missing_ok=True)
                    failed.append(f"{cell.name}: {error}")
                    log(f"  failed: {error}")
                    continue
                finally:
                    seconds[1] += cpu_seconds() - started_paths
            play_seconds += seconds[0]
            path_seconds += seconds[1]
            unseen_seconds += seconds[2]
            pending += rows
        if not measured:
            pending.append(f"sg13g2:liberty:{cell.name}/{corner_name}/present  every arc missed its bound")
        summary["cells"][cell.name] = {
            "arcs": len(tables),
            "missed": {arc.name: round(ratio, 3) for arc, ratio in misses.items()},
            "left_out": {row.split(None, 1)[0].split(":", 2)[2]: row.split(None, 1)[1]
                         for row in pending if row.startswith(f"opal-drift:left-out:{cell.name}/")},
            "left_out_ecsm": {row.split(None, 1)[0].split(":", 2)[2]: row.split(None, 1)[1]
                              for row in pending if row.startswith(f"opal-drift:left-out-ecsm:{cell.name}/")},
            "slews": len(tables[0].slews) if tables else 0,
            "loads": len(tables[0].loads) if tables else 0,
            "worst_centre": round(max((table.worst_centre for table in tables), default=0.0), 3),
            # the refined grid of each output edge, in seconds and farads, as drift's common grid reads it
            "grids": {table.arc.output_edge: [list(table.slews), list(table.loads)] for table in tables},
            "waveform_tables": waveform_tables(path) if path.exists() else 0,
        }

    summary["table_points"] = budget.spent
    summary["playback_points"] = played.spent
    summary["simulated_decks"] = (runner.simulated + play_runner.simulated + path_runner.simulated
                                  + unseen_runner.simulated)
    summary["cached_decks"] = (runner.from_cache + play_runner.from_cache + path_runner.from_cache
                               + unseen_runner.from_cache)
    summary["time_points"] = runner.counts["time_points"]
    summary["playback_time_points"] = play_runner.counts["time_points"]
    summary["path_time_points"] = path_runner.counts["time_points"]
    summary["unseen_points"] = crossing_budget.spent
    summary["unseen_time_points"] = unseen_runner.counts["time_points"]
    summary["iterations"] = runner.counts["iterations"]
    summary["cpu_seconds"] = round(cpu_seconds() - started, 1)
    (out / "characterize.json").write_text(json.dumps(summary, indent=1) + "\n")
    log(f"table points simulated or read from cache: {budget.spent} (ceiling {ceiling}), playback points "
        f"{played.spent} (ceiling {playback_ceiling}); decks run {summary['simulated_decks']}, from cache "
        f"{summary['cached_decks']}; "
        f"{summary['cpu_seconds']:.1f} CPU seconds with ngspice's")
    log(work_line("characterisation", runner, budget.spent,
                  summary["cpu_seconds"] - play_seconds - path_seconds - unseen_seconds,
                  ", truth and pin capacitance decks included"))
    log(work_line("playback", play_runner, played.spent, play_seconds))
    log(work_line("the timed paths", path_runner, path_runner.simulated + path_runner.from_cache, path_seconds,
                  ", a point a deck"))
    log(work_line("the unseen crossings", unseen_runner, crossing_budget.spent, unseen_seconds,
                  f", the unseen-point gate's own runs, ceiling {crossing_budget.ceiling}"))
    for row in pending:
        print(f"pending: {row}")
    if failed:
        raise SpiceError("; ".join(failed))
    return summary
