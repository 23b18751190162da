import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import characterise  # noqa: E402
import model_bench  # noqa: E402
from cosim.scenarios import override_word  # noqa: E402
from karvel.core import Core  # noqa: E402
from karvel.parameters import Parameters  # noqa: E402

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def core():
    return Core(Parameters.load(CASES / "core.json"))


def test_search_keeps_the_band_and_trim_of_a_centred_target(core):
    target = core.oscillator(3, 4, 0.9) * 0.998
    assert model_bench.search(core, 8, target, 0.9) == (3, 4)


def test_search_trims_towards_the_target(core):
    # 1.7% above band 3: the next band counts further off, and trim 6 (+2%) is nearest
    target = core.oscillator(3, 4, 0.9) * 1.017
    assert model_bench.search(core, 8, target, 0.9) == (3, 6)
    target = core.oscillator(3, 4, 0.9) / 1.021
    assert model_bench.search(core, 8, target, 0.9) == (3, 2)


def test_search_fails_beyond_every_band(core):
    assert model_bench.search(core, 8, core.oscillator(15, 7, 0.9) * 1.2, 0.9) is None
    assert model_bench.search(core, 8, core.oscillator(0, 0, 0.9) / 1.2, 0.9) is None


def test_edge_targets_bracket_the_centred_lock_point(core):
    tops, bottoms = model_bench.edge_targets(core.parameters, 12, count=3, spacing=0.01)
    assert len(tops) == len(bottoms) == 3
    assert tops[0][3] > 0.9 > bottoms[0][3]
    assert tops[0][3] - 0.01 >= tops[1][3] and tops[1][3] - 0.01 >= tops[2][3]
    assert bottoms[0][3] + 0.01 <= bottoms[1][3] and bottoms[1][3] + 0.01 <= bottoms[2][3]
    for target, band, trim, control in tops + bottoms:
        assert core.oscillator(band, trim, control) == pytest.approx(target, rel=1e-9)
        assert model_bench.search(core, 12, target, core.parameters.preset_voltage) == (band, trim)


def test_override_word_places_each_code():
    word = override_word({"band": 0xA, "trim": 5, "pump_code": 0x13, "modulation_code": 0xC4})
    assert word & 0xF == 0xA
    assert word >> 4 & 7 == 5
    assert word >> 8 & 0x1F == 0x13
    assert word >> 16 & 0xFF == 0xC4
    assert word >> 28 & 7 == 7


def test_temperature_tags_differ_by_sign():
    assert [characterise.temperature_tag(temp) for temp in (-40.0, 125.0, 27.0)] == ["m40", "125", "27"]


# REPORT

def triangle_trace(path, depth, periods=2, frequency=500e6):
    """Reference-edge times and oscillator cycles of a clock with a triangle of the given
    peak-to-peak depth at the reference over 512."""
    times = np.arange(512 * periods + 1) * 20e-9
    phase = (times / model_bench.TRIANGLE_PERIOD) % 1.0
    shape = np.where(phase < 0.5, 4 * phase - 1, 3 - 4 * phase)
    fine = np.linspace(0, times[-1], 200 * times.size)
    fine_phase = (fine / model_bench.TRIANGLE_PERIOD) % 1.0
    rate = frequency * (1 + 0.5 * depth * np.where(fine_phase < 0.5, 4 * fine_phase - 1, 3 - 4 * fine_phase))
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(fine))])
    np.savez(path, time=times, cycles=np.interp(times, fine, cycles), shape=shape)
    return str(path)


def spread_outcome(tmp_path, depth_deep, depth_shallow, **changes):
    outcome = {"kind": "spread", "name": "n10", "ratio": 10, "target_hz": 500e6, "locked": True, "failed": False,
               "cause": 0, "lock_us": 12.5, "band": 0, "trim": 4, "pump_code": 16, "modulation_code": 128, "slew": 0,
               "control_at_lock": 0.9, "step_phase_ps": 3.0, "tracking": True,
               "spreads": [{"deep": True, "held": True, "trace": triangle_trace(tmp_path / "deep.npz", depth_deep)},
                           {"deep": False, "held": True,
                            "trace": triangle_trace(tmp_path / "shallow.npz", depth_shallow)}]}
    outcome.update(changes)
    return outcome


def figures_of(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(name + " =")]


@pytest.mark.parametrize("deep, shallow", [(0.0105, 0.0045), (0.0090, 0.00525)])
def test_report_prints_the_larger_spread_error_of_both_depths(tmp_path, capsys, core, deep, shallow):
    model_bench.report(core.parameters, [spread_outcome(tmp_path, deep, shallow)])
    printed = capsys.readouterr().out
    # one depth 10% short, the other 5% deep; sampling at the reference takes a little more off
    assert figures_of(printed, "spread_error_pct") == [pytest.approx(10.3, abs=0.3)]
    assert figures_of(printed, "cold_lock_us") == [12.5]
    assert len(figures_of(printed, "track_bw_khz")) == 1


def test_report_counts_what_did_not_run(tmp_path, capsys, core):
    lost = spread_outcome(tmp_path, 0.01, 0.005)
    lost["spreads"][1]["held"] = False
    unlocked = spread_outcome(tmp_path, 0.01, 0.005, name="n9", locked=False)
    relock = {"kind": "relock", "name": "relock_n10", "ratio": 10, "tracking": True,
              "relocks": [{"standby": 1.0, "locked": True, "relock_us": 4.0, "integral_at_exit": 0.9},
                          {"standby": 10e-6, "locked": False, "relock_us": math.nan, "integral_at_exit": 0.9}]}
    problems = model_bench.report(core.parameters, [lost, unlocked, relock])
    assert any("n10: lock or tracking lost" in problem for problem in problems)
    assert any("n9: no lock flag" in problem for problem in problems)
    assert any("no spread run at N = 16" in problem for problem in problems)
    assert any("no lock flag after 1e-05 s" in problem for problem in problems)
    assert any("not at a rail" in problem for problem in problems)
    assert "spread_error_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("deep", [0.0112, 0.0089])
def test_drift_report_prints_the_size_of_each_error(tmp_path, capsys, deep):
    outcome = spread_outcome(tmp_path, deep, 0.005, kind="drift", name="drift_n10_cold_to_hot")
    outcome["spreads"] = outcome["spreads"][:1]
    assert model_bench.drift_report([outcome]) == []
    printed = capsys.readouterr().out
    # 12% deep or 11% short; sampling at the reference takes a little more off
    assert figures_of(printed, "spread_drift_abs_pct") == [pytest.approx(abs(deep / 0.01 - 1) * 100, abs=0.6)]
    assert ("+" if deep > 0.01 else "-") + "1" in printed.splitlines()[-1].split(",")[-1]


def test_drift_report_fails_a_case_that_lost_tracking(tmp_path, capsys):
    held = spread_outcome(tmp_path, 0.01, 0.005, kind="drift", name="drift_n8_hot_to_cold")
    held["spreads"] = held["spreads"][:1]
    untracked = dict(held, name="drift_n16_cold_to_hot", tracking=False)
    lost = dict(held, name="drift_n16_hot_to_cold", spreads=[dict(held["spreads"][0], held=False)])
    problems = model_bench.drift_report([held, untracked, lost])
    assert any("drift_n16_cold_to_hot: no tracking" in problem for problem in problems)
    assert any("drift_n16_hot_to_cold: lock or tracking lost" in problem for problem in problems)
    assert len(figures_of(capsys.readouterr().out, "spread_drift_abs_pct")) == 1


def test_held_controls_keep_each_lock_point_and_the_preset_and_merge_close_ones():
    controls = model_bench.held_controls([0.877, 0.696, 0.855])
    assert controls == sorted(controls)
    assert all(b - a >= model_bench.HELD_SPAN / 2 for a, b in zip(controls, controls[1:]))
    for centre in (0.877, 0.696):
        assert centre in controls
        assert min(abs(control - (centre - model_bench.HELD_SPAN)) for control in controls) < 1e-9
    # the preset lies 22 mV from the cold lock point, so one of them gives way
    assert len(controls) == 7


# PARAMETERS AT A TEMPERATURE END

class FakeCorner:
    name = "test"
    process = "tt"
    vdd = 1.8
    temp = 27.0
    header = "header.spice"
    netlist = "cells.spice"

    def __init__(self, folder):
        self.folder = folder

    def voltages(self, count, margin):
        return [round(value, 4) for value in np.linspace(margin, self.vdd - margin, count)]


def test_parameters_at_a_temperature_end_take_the_new_ring_and_modulation(tmp_path):
    corner = FakeCorner(tmp_path)
    base = Parameters.load(CASES / "core.json")
    controls = characterise.ring_controls(corner)
    first = Core(base)
    base.ring = dict(base.ring, control=controls,
                     frequency=[[first.oscillator(band, 4, control) for control in controls] for band in range(16)])
    _, rings = characterise.temperature_jobs(corner, -40.0)
    # every point runs 3% slower than the corner's table, the divider's load left out
    core = Core(base)
    for name, points in rings.items():
        for index, (band, trim, control) in enumerate(points):
            frequency = 0.97 * core.oscillator(band, trim, control)
            time = np.linspace(0, characterise.SETTLE + characterise.window(band) + 0.2e-9, 20000)
            wave = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
            np.savetxt(tmp_path / f"{name}_{index}.dat", np.column_stack([time, wave]))
    lines = [f"modulation_{direction}_chop{chop}_c{code} = {2e-9 * code * (1 + 0.01 * chop)}"
             for direction in ("up", "down") for chop in (0, 1) for code in characterise.MODULATION_CODES]
    lines += [f"calibration_{direction}_v{index} = 3.3e-05" for direction in ("up", "down") for index in range(9)]
    # the DAC's current at code 128 rises by a quarter from the bottom of the sweep to the top
    lines += [f"modulation_scale_{direction}_v{index} = {2e-9 * 128 * (0.9 + 0.025 * index)}"
              for direction in ("up", "down") for index in range(9)]
    outputs = {"modulation_m40": "\n".join(lines) + "\n"}
    factor = np.ones((len(characterise.TRIM_BANDS), 3))
    other = characterise.at_temperature(corner, base, outputs, rings, factor, -40.0)

    assert other.temperature == -40.0 and base.temperature == 27.0
    for band in (0, 7, 15):
        ratios = np.array(other.ring["frequency"][band]) / np.array([core.oscillator(band, 4, control)
                                                                      for control in base.ring["control"]])
        # inside the usable range from the runs, outside it at the corner's ratio to the nearest point
        assert ratios == pytest.approx(0.97, rel=2e-4)
    assert other.ring["trim"] == base.ring["trim"]
    assert other.modulation["up"][1][-1] == pytest.approx(2e-9 * 255 * 1.01)
    assert other.calibration["down"] == [3.3e-05] * 9
    assert other.modulation["voltage"] == corner.voltages(9, 0.3)
    assert other.modulation["scale"][4] == pytest.approx(1.0)
    assert other.modulation["scale"][0] == pytest.approx(0.9 / 1.0, rel=1e-9)
    assert other.modulation["scale"][8] == pytest.approx(1.1 / 1.0, rel=1e-9)
    assert other.leakage == base.leakage
    assert other.source.startswith("Generated by benches/characterise.py") and "-40 C" in other.source


def test_parameters_at_a_temperature_end_fail_on_a_missing_figure(tmp_path):
    corner = FakeCorner(tmp_path)
    base = Parameters.load(CASES / "core.json")
    _, rings = characterise.temperature_jobs(corner, 125.0)
    with pytest.raises((characterise.SimulationError, OSError)):
        characterise.at_temperature(corner, base, {"modulation_125": "modulation_up_chop0_c1 = 1e-9\n"}, rings,
                                    np.ones((3, 3)), 125.0)


def test_modulation_tables_fail_on_a_dac_that_stops_over_c1(tmp_path):
    corner = FakeCorner(tmp_path)
    lines = [f"modulation_{direction}_chop{chop}_c{code} = 1e-9"
             for direction in ("up", "down") for chop in (0, 1) for code in characterise.MODULATION_CODES]
    lines += [f"calibration_{direction}_v{index} = 3e-05" for direction in ("up", "down") for index in range(9)]
    lines += [f"modulation_scale_{direction}_v{index} = {0.0 if index == 0 else 2.5e-7}"
              for direction in ("up", "down") for index in range(9)]
    found = characterise.figures("\n".join(lines) + "\n", "modulation")
    with pytest.raises(characterise.SimulationError):
        characterise.modulation_tables(corner, found)

