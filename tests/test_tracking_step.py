import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from karvel.edges import MeasurementError  # noqa: E402

PS = 1e-12


def run(before, after):
    error = np.array(before + after) * PS
    return np.arange(error.size), error, len(before) - 1


def test_a_late_jump_counts_from_the_top_of_the_spread():
    beyond, spread, jump = loop.tracking_step(*run([8, 12, 10, 9, 11, 10], [10, 25, 40, 38]))
    assert beyond == pytest.approx(28 * PS)
    assert spread == pytest.approx(4 * PS)
    assert jump == pytest.approx(30 * PS)


def test_an_early_jump_counts_from_the_bottom_of_the_spread():
    beyond, _, jump = loop.tracking_step(*run([8, 12, 10, 9, 11, 10], [5, -20, -30, -25]))
    assert beyond == pytest.approx(38 * PS)
    assert jump == pytest.approx(-40 * PS)


@pytest.mark.parametrize("after", [[30, -45], [-45, 30]])
def test_the_larger_departure_wins_in_either_order(after):
    beyond, _, jump = loop.tracking_step(*run([-2, 2, 0], after))
    assert beyond == pytest.approx(43 * PS)
    assert jump == pytest.approx(-45 * PS)


def test_an_error_that_stays_inside_its_spread_gives_zero():
    beyond, spread, _ = loop.tracking_step(*run([-10, 10, 0], [5, -9, 9]))
    assert beyond == 0.0
    assert spread == pytest.approx(20 * PS)


def test_the_step_edge_itself_belongs_before_the_step():
    # a jump read at the step's own edge comes from acquisition
    beyond, spread, _ = loop.tracking_step(*run([0, 0, 50], [50]))
    assert beyond == 0.0
    assert spread == pytest.approx(50 * PS)


@pytest.mark.parametrize("index, error, step", [
    (np.arange(5), np.array([0, 1, np.nan, 2, 3]) * PS, 2),
    (np.array([0, 1, 2, 4, 5]), np.zeros(5), 2),
    (np.arange(4), np.zeros(5), 2),
    (np.arange(5), np.zeros(5), 4),
    (np.arange(5), np.zeros(5), 0),
])
def test_a_garbled_run_fails(index, error, step):
    with pytest.raises(MeasurementError):
        loop.tracking_step(index, error, step)
