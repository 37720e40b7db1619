import pytest

from opaldrift import checks, measure

PS = 1e-12


def row(name, ratio):
    return (name, 36, ratio, "delay", (100 * PS, 10e-15), (0.0, 0.0))


# error bound

def test_error_at_five_percent_passes_and_just_past_fails():
    assert measure.error_ratio(105 * PS, 100 * PS) == pytest.approx(1.0)
    assert measure.error_ratio(105.01 * PS, 100 * PS) > 1
    assert measure.error_ratio(94.99 * PS, 100 * PS) > 1


def test_two_picosecond_floor_applies_below_forty_picoseconds():
    assert measure.allowed(10 * PS) == pytest.approx(2 * PS)
    assert measure.error_ratio(12 * PS, 10 * PS) == pytest.approx(1.0)
    assert measure.error_ratio(12.01 * PS, 10 * PS) > 1
    assert measure.allowed(60 * PS) == pytest.approx(3 * PS)


# worst pick

@pytest.mark.parametrize("order", [1, -1])
def test_unseen_verdict_picks_the_worst_in_both_orders(order):
    rows = [row("sg13g2_inv_1/A-Y/none/rise", 0.4), row("sg13g2_nand2_1/B-Y/A1/fall", 1.2)][::order]
    worst, passed = checks.unseen_verdict(rows)
    assert worst[0] == "sg13g2_nand2_1/B-Y/A1/fall"
    assert not passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_candidates_in_both_orders(order):
    candidates = [(0.7, "slew"), (0.9, "delay"), (0.2, "delay")][::order]
    assert checks.worst_of(candidates) == (0.9, "delay")


def test_unseen_verdict_at_the_bound_passes_and_just_past_fails():
    assert checks.unseen_verdict([row("a", 1.0)])[1]
    assert not checks.unseen_verdict([row("a", 1.0001)])[1]


def test_nothing_to_judge_fails():
    with pytest.raises(checks.CheckError):
        checks.unseen_verdict([])


# written library read back

def test_garbled_written_library_fails(tmp_path):
    path = tmp_path / "sg13g2_inv_1.lib"
    path.write_text("library (sg13g2_inv_1_tt_1p20V_25C) {\n  cell (sg13g2_inv_1) {\n    area = 5.4;\n")
    with pytest.raises(checks.CheckError, match="sg13g2_inv_1.lib"):
        checks.read_tables(path, 1e-9, 1e-12)


def test_missing_written_library_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no such Liberty"):
        checks.read_tables(tmp_path / "sg13g2_inv_1.lib", 1e-9, 1e-12)
