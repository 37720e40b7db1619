import pytest

from opaldrift import measure

# every interval has four different corners and a cross term (1 + 7 != 3 + 2)
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
VALUES = [
    [1.0, 3.0, 8.0],
    [2.0, 7.0, 15.0],
    [4.0, 12.0, 30.0],
]


def lookup(x, y):
    return measure.bilinear(SLEWS, LOADS, VALUES, x, y)


def test_first_interval():
    # tx 0.25, ty 0.75: 1*0.75*0.25 + 2*0.25*0.25 + 3*0.75*0.75 + 7*0.25*0.75
    assert lookup(1.25, 17.5) == pytest.approx(3.3125, abs=1e-12)


def test_last_interval():
    # tx 0.75, ty 0.7: 7*0.25*0.3 + 12*0.75*0.3 + 15*0.25*0.7 + 30*0.75*0.7
    assert lookup(3.5, 41.0) == pytest.approx(21.6, abs=1e-12)


def test_grid_points():
    assert lookup(2.0, 20.0) == pytest.approx(7.0, abs=1e-12)
    assert lookup(1.0, 50.0) == pytest.approx(8.0, abs=1e-12)
    assert lookup(4.0, 50.0) == pytest.approx(30.0, abs=1e-12)


def test_extrapolates_from_last_interval():
    # tx 1.5, ty 1.5: 7*0.25 - 12*0.75 - 15*0.75 + 30*2.25
    assert lookup(5.0, 65.0) == pytest.approx(49.0, abs=1e-12)


def test_table_not_fitting_index():
    with pytest.raises(measure.MeasureError):
        measure.bilinear(SLEWS, LOADS, [row[:2] for row in VALUES], 1.5, 15.0)
    with pytest.raises(measure.MeasureError):
        measure.bilinear(SLEWS[:2], LOADS, VALUES, 1.5, 15.0)
