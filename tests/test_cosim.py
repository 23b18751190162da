import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from cosim import loop as loop_module  # noqa: E402
from cosim.loop import STATES, Record, output_ports  # noqa: E402
from cosim.scenarios import first, segments, states_seen, step_phase  # noqa: E402
from logic import cells  # noqa: E402


def record_of(states, errors):
    record = Record()
    record.state.extend(STATES.index(name) for name in states)
    record.phase_error.extend(errors)
    return record


def test_first_respects_start_and_test():
    values = [0, 0, 1, 0, 1]
    assert first(values) == 2
    assert first(values, 3) == 4
    assert first(values, 0, lambda value: value == 0) == 0
    assert first(values, 5) is None
    assert first([0, 0]) is None


def test_segments_count_runs_in_both_orders():
    assert segments([True] * 128 + [False] * 256 + [True] * 3, 0, 387) == [(True, 128), (False, 256), (True, 3)]
    assert segments([False] * 2 + [True] * 5, 0, 7) == [(False, 2), (True, 5)]
    assert segments([1, 1, 2, 2, 2], 1, 4) == [(1, 1), (2, 2)]


def test_states_seen_collapses_repeats():
    record = record_of(["off", "off", "bias", "bias", "search", "bias"], [math.nan] * 6)
    assert states_seen(record) == ["off", "bias", "search", "bias"]
    assert states_seen(record, 2, 5) == ["bias", "search"]


def test_step_phase_takes_the_largest_magnitude_before_the_step():
    errors = [5e-9] + [1e-12] * 10 + [-40e-12, math.nan, 30e-12] + [9e-9] * 2
    states = ["acquire"] * 14 + ["track"] * 2
    assert step_phase(record_of(states, errors), cycles=13) == pytest.approx(40e-12)
    assert step_phase(record_of(states, errors), cycles=2) == pytest.approx(30e-12)
    # a phase error beyond the step is not counted
    assert step_phase(record_of(states, errors[:14] + [1e-9, 1e-9]), cycles=3) == pytest.approx(40e-12)


def test_step_phase_without_tracking_is_nan():
    assert math.isnan(step_phase(record_of(["acquire"] * 4, [1e-12] * 4)))
    assert math.isnan(step_phase(record_of(["acquire", "track"], [math.nan, 1e-12])))


def test_output_ports_follow_the_rtl():
    names = output_ports()
    for name in ("output_enable", "count_enable", "fire", "modulation_code", "prdata", "pslverr"):
        assert name in names
    for name in ("clk", "reset_n", "count", "ready", "pwdata"):
        assert name not in names


def test_output_ports_of_a_garbled_source_fail(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "karvel_control.sv").write_text("module other (input logic a);\nendmodule\n")
    monkeypatch.setattr(loop_module, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        output_ports()


def test_cells_read_both_stat_layouts(tmp_path):
    report = tmp_path / "stat"
    report.write_text("     5433 cells\n      214   $_ANDNOT_\n       12   $_DFF_NN0_\n"
                      "     4737 3.94E+04 cells\n      643 2.41E+03   sky130_fd_sc_hd__nand2_1\n"
                      "       26  683.155   sky130_fd_sc_hd__dfstp_1\n")
    assert cells(report) == {"$_ANDNOT_": 214, "$_DFF_NN0_": 12, "sky130_fd_sc_hd__nand2_1": 643,
                             "sky130_fd_sc_hd__dfstp_1": 26}


def test_cells_of_a_garbled_report_are_empty(tmp_path):
    report = tmp_path / "stat"
    report.write_text("ERROR: no design\n")
    assert cells(report) == {}
