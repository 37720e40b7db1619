import json

import pytest

from opaldrift import cells, decks, kit, spice

DIVIDER = """* opal-drift cache test divider
v1 in 0 1.2
r1 in out 1k
r2 out 0 3k
.control
op
let quarter = v(out)
print quarter
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
"""

BROKEN = {
    "unknown subcircuit": DIVIDER.replace("r2 out 0 3k", "x2 out 0 nosuchcell"),
    "control error": DIVIDER.replace("v(out)", "v(nosuchnode)"),
    "no end marker": DIVIDER.replace('echo "opal deck end"\n', ""),
    "no rusage count": DIVIDER.replace("rusage accept traniter\n", ""),
}

RUSAGE = ["Accepted timepoints = 146", "Transient iterations = 583"]

OUT_OF_INTERVAL = [
    "Error: measure  p0_t60  when(WHEN) : out of interval",
    " meas tran p0_t60 when v(out)=0.72 rise=1 failed!",
]


@pytest.fixture
def runner(tmp_path):
    return spice.Runner(tmp_path / "build", jobs=1, quiet=True)


def cache_entries(runner):
    return sorted(runner.cache.iterdir())


# cache entries

def test_divider_runs_then_hits_cache(runner):
    first = runner.run("divider", DIVIDER)
    assert first["values"]["quarter"] == pytest.approx(0.9)
    assert runner.run("divider", DIVIDER) == first
    assert (runner.simulated, runner.from_cache) == (1, 1)
    assert [path.name for path in cache_entries(runner)] == [f"{spice.deck_key(DIVIDER)}.json"]


@pytest.mark.parametrize("tamper", ["checksum", "result"])
def test_tampered_entry_is_run_again(runner, tamper):
    runner.run("divider", DIVIDER)
    path = runner.cache / f"{spice.deck_key(DIVIDER)}.json"
    entry = json.loads(path.read_text())
    if tamper == "checksum":
        entry["checksum"] = "0" * 64
    else:
        entry["result"]["values"]["quarter"] = 0.7
    path.write_text(json.dumps(entry))

    result = runner.run("divider", DIVIDER)

    assert result["values"]["quarter"] == pytest.approx(0.9)
    assert (runner.simulated, runner.from_cache) == (2, 0)
    stored = json.loads(path.read_text())
    assert stored["checksum"] != "0" * 64
    assert stored["result"]["values"]["quarter"] == pytest.approx(0.9)


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_failed_run_is_not_cached(runner, case):
    with pytest.raises(spice.SpiceError, match="broken"):
        runner.run("broken", BROKEN[case])
    assert cache_entries(runner) == []
    assert runner.simulated == 0


# deck key follows the model files

def render(tmp_path, corner, cell):
    setup = decks.Setup(corner, None, {cell.name: tmp_path / "cells.sp"}, ngspice_version="ngspice-45")
    return decks.render_truth(setup, cell, cells.truth_vectors(cell))


def test_model_change_changes_key(tmp_path, monkeypatch):
    models = [tmp_path / "models" / "cornerMOSlv.lib", tmp_path / "osdi" / "psp103.osdi"]
    for path in models:
        path.parent.mkdir()
        path.write_text(f"* stand-in for {path.name}\n")
    (tmp_path / "cells.sp").write_text("* staged cells\n")
    monkeypatch.setattr(kit, "model_files", lambda kit_name="ihp-sg13g2": list(models))
    corner = kit.get_corner("tt_1p20V_25C")
    cell = cells.load_cells()["sg13g2_inv_1"]

    before = render(tmp_path, corner, cell)
    assert render(tmp_path, corner, cell) == before

    text = bytearray(models[0].read_bytes())
    text[2] ^= 0x01
    models[0].write_bytes(bytes(text))
    after = render(tmp_path, corner, cell)

    assert spice.deck_key(after) != spice.deck_key(before)
    changed = [(old, new) for old, new in zip(before.splitlines(), after.splitlines()) if old != new]
    assert len(changed) == 1
    assert changed[0][0].endswith("cornerMOSlv.lib")
    assert kit.file_digest(models[0]) in changed[0][1]


# ngspice logs

def test_parse_output_reads_values_markers_and_counts():
    log = "\n".join(OUT_OF_INTERVAL + ["p0_tin = 1.25e-11", "opal point 0 done 1", *RUSAGE, "opal deck end"])
    values, markers, counts = spice.parse_output(log, "deck")
    assert values == {"p0_tin": 1.25e-11}
    assert markers == [("point", 0, "done 1")]
    assert counts == {"time_points": 146, "iterations": 583}


def test_parse_output_fails_on_other_errors():
    log = "\n".join(OUT_OF_INTERVAL + ["Error: unknown subckt: x1 in out nosuchcell", *RUSAGE, "opal deck end"])
    with pytest.raises(spice.SpiceError, match="sg13g2_inv_1 truth.*unknown subckt"):
        spice.parse_output(log, "sg13g2_inv_1 truth")


def test_parse_output_needs_end_marker():
    with pytest.raises(spice.SpiceError, match="sg13g2_inv_1 truth"):
        spice.parse_output("\n".join(["p0_tin = 1.25e-11", "opal point 0 done 1", *RUSAGE]), "sg13g2_inv_1 truth")


def test_parse_output_adds_the_counts_of_every_case():
    log = "\n".join([*RUSAGE, "opal case 0 done", "Accepted timepoints = 1040", "Transient iterations = 2210",
                     "opal deck end"])
    assert spice.parse_output(log, "deck")[2] == {"time_points": 1186, "iterations": 2793}


@pytest.mark.parametrize("kept", [[], RUSAGE[:1], RUSAGE[1:], ["Accepted timepoints = many", RUSAGE[1]]])
def test_parse_output_needs_both_counts(kept):
    log = "\n".join(["p0_tin = 1.25e-11", "opal point 0 done 1", *kept, "opal deck end"])
    with pytest.raises(spice.SpiceError, match="sg13g2_inv_1 truth: the log has no rusage count"):
        spice.parse_output(log, "sg13g2_inv_1 truth")


def test_runner_adds_up_counts_of_fresh_and_cached_runs(runner):
    first = runner.run("divider", DIVIDER)
    runner.run("divider", DIVIDER)
    assert first["counts"] == {"time_points": 0, "iterations": 0}
    assert runner.counts == runner.fresh == {"time_points": 0, "iterations": 0}
    assert (runner.simulated, runner.from_cache) == (1, 1)


# workers follow the cores this process may use

def test_worker_count_follows_the_cpu_set(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1})
    assert spice.Runner(tmp_path / "build", quiet=True).jobs == 2
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {3, 5, 6})
    assert spice.Runner(tmp_path / "build", quiet=True).jobs == 3
    assert spice.Runner(tmp_path / "build", jobs=1, quiet=True).jobs == 1


# staged netlists and the deck text

def test_deck_text_does_not_depend_on_the_build_folder(kit_environment, tmp_path):
    from opaldrift.runs import make_setup
    texts = []
    for folder in ("first", "second"):
        setup, (cell,) = make_setup("tt_1p20V_25C", tmp_path / folder / "build", ["sg13g2_inv_1"])
        arc = cells.combinational_arcs(cell)[0]
        text, _, _ = decks.render_arc(setup, cell, arc, [(18.6e-12, 1e-15), (96.6e-12, 23.4e-15)])
        texts.append(text)
        staged = setup.netlist(cell)
        assert staged.parent == tmp_path / folder / "build" / "stage"
        assert f".include ../../stage/{staged.name}\n" in text
    assert texts[0] == texts[1]
