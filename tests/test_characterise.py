import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import characterise  # noqa: E402

VDD = 1.8


class FakeCorner:
    vdd = VDD

    def __init__(self, folder):
        self.folder = folder


def square(time, edges, width):
    """A clock that rises through mid-swing at each edge over 20 ps and falls width later."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge) / 20e-12 + 0.5, 0, 1) - np.clip((time - edge - width) / 20e-12 + 0.5, 0, 1)
    return VDD * wave


def write_run(folder, name, code, phases, charge, shift=0.0):
    """Reference and feedback pins, and a 2 ns current pulse after each comparison carrying its charge."""
    references, _ = characterise.charge_edges()
    time = np.arange(0.0, references[-1] + 17e-9, 5e-12)
    feedback = [edge + phase + shift for edge, phase in zip(references, [0.0] + list(phases))]
    proportional = np.zeros_like(time)
    integral = np.zeros_like(time)
    for edge, phase in zip(references[1:], phases):
        pulse = (np.clip((time - edge - 1e-9) / 100e-12 + 0.5, 0, 1)
                 - np.clip((time - edge - 3e-9) / 100e-12 + 0.5, 0, 1)) / 2e-9
        proportional += charge(phase) * pulse
        integral += 0.5 * charge(phase) * pulse
    # the PFD's pulses start a gate delay after the reference
    up = square(time, [edge + 50e-12 for edge in references], 0.4e-9)
    down = square(time, [edge + 60e-12 for edge in references], 0.38e-9)
    columns = [time, proportional, time, integral, time, square(time, references, 10e-9), time,
               square(time, feedback, 10e-9), time, up, time, down]
    np.savetxt(folder / f"{name}_c{code}.dat", np.column_stack(columns))


def test_charge_of_each_comparison_lands_on_its_phase(tmp_path):
    phases = characterise.CHARGE_PHASES
    write_run(tmp_path, "run", 8, phases, lambda phase: 1e-15 + 12e-6 * phase)
    result, widths = characterise.charge_figures(FakeCorner(tmp_path), "run", [8])
    proportional, integral = result[8]
    for phase, value, half in zip(phases, proportional, integral):
        assert value == pytest.approx(1e-15 + 12e-6 * phase, rel=1e-3, abs=1e-19)
        assert half == pytest.approx(0.5 * (1e-15 + 12e-6 * phase), rel=1e-3, abs=1e-19)
    assert widths[8] == pytest.approx((0.4e-9, 0.38e-9), abs=1e-12)


def test_charge_is_moved_onto_the_table_phases_from_the_pins(tmp_path):
    # the pins see every feedback edge 2 ps late; the charge follows the pins' phase
    phases = characterise.CHARGE_PHASES
    write_run(tmp_path, "run", 16, [phase + 2e-12 for phase in phases], lambda phase: 20e-6 * phase, shift=0.0)
    result, _ = characterise.charge_figures(FakeCorner(tmp_path), "run", [16])
    assert result[16][0][phases.index(20e-12)] == pytest.approx(20e-6 * 20e-12, rel=1e-3)
    assert result[16][0][phases.index(-1e-9)] == pytest.approx(20e-6 * -1e-9, rel=1e-3)


def test_charge_runs_far_off_their_phases_or_garbled_fail(tmp_path):
    phases = characterise.CHARGE_PHASES
    write_run(tmp_path, "late", 8, phases, lambda phase: 12e-6 * phase, shift=10e-12)
    with pytest.raises(characterise.SimulationError):
        characterise.charge_figures(FakeCorner(tmp_path), "late", [8])
    (tmp_path / "bad_c8.dat").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(characterise.SimulationError):
        characterise.charge_figures(FakeCorner(tmp_path), "bad", [8])
    with pytest.raises(characterise.SimulationError):
        characterise.charge_figures(FakeCorner(tmp_path), "missing", [8])


# ONE CHARACTERISATION A CORNER

class SharedCorner:
    name, process, vdd, temp = "tt", "tt", VDD, 27.0

    def __init__(self, tmp_path, bench, netlist_text="* cells\n"):
        self.folder = tmp_path / bench
        self.folder.mkdir(exist_ok=True)
        self.header = tmp_path / "header.spice"
        self.header.write_text("* header\n")
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(netlist_text)


def shared_setup(tmp_path, monkeypatch):
    from karvel.parameters import Parameters
    stored = Parameters.load(Path(__file__).resolve().parent / "cases" / "core.json")
    calls = []

    def fake(corner):
        calls.append(corner.folder.name)
        characterise.DECK_CPU["ring_0"] = 12.0
        return stored, {"f_mid_mhz": 601.5}

    monkeypatch.setattr(characterise, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(characterise, "characterise", fake)
    return stored, calls


def test_shared_characterisation_runs_once_a_corner(tmp_path, monkeypatch):
    stored, calls = shared_setup(tmp_path, monkeypatch)
    first = characterise.shared_characterise(SharedCorner(tmp_path, "loop"))
    second = characterise.shared_characterise(SharedCorner(tmp_path, "model"))
    assert calls == ["loop"]
    assert first[0].to_dict() == second[0].to_dict() == stored.to_dict()
    assert second[1] == {"f_mid_mhz": 601.5}
    assert first[2] == second[2] == str(tmp_path / "loop")
    assert second[3] == {"ring_0": 12.0}
    assert first[4] and not second[4]
    assert "loop" in (tmp_path / "model" / "characterisation.txt").read_text()


def test_shared_characterisation_follows_the_netlist(tmp_path, monkeypatch):
    _, calls = shared_setup(tmp_path, monkeypatch)
    characterise.shared_characterise(SharedCorner(tmp_path, "loop", "xm1 d g s b nfet w=1\n"))
    characterise.shared_characterise(SharedCorner(tmp_path, "model", "xm1 d g s b nfet w=0.5\n"))
    assert calls == ["loop", "model"]


def test_shared_characterisation_fails_on_a_damaged_record(tmp_path, monkeypatch):
    shared_setup(tmp_path, monkeypatch)
    corner = SharedCorner(tmp_path, "loop")
    characterise.shared_characterise(corner)
    for path in (tmp_path / "shared").glob("*_parameters.json"):
        path.write_text("{")
    with pytest.raises(characterise.SimulationError):
        characterise.shared_characterise(SharedCorner(tmp_path, "model"))


def test_shared_characterisation_ignores_comment_lines(tmp_path, monkeypatch):
    _, calls = shared_setup(tmp_path, monkeypatch)
    characterise.shared_characterise(SharedCorner(tmp_path, "loop", "* The cells of bench loop\n.subckt a\n"))
    characterise.shared_characterise(SharedCorner(tmp_path, "model", "* The cells of bench model\n.subckt a\n"))
    assert calls == ["loop"]
