import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import slots  # noqa: E402


def test_a_third_run_waits_for_one_of_two_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "FOLDER", tmp_path)
    monkeypatch.setattr(slots, "count", lambda: 2)
    monkeypatch.setattr(slots, "POLL", 0.01)
    release = threading.Event()
    held, started = [], []

    def hold():
        with slots.slot() as index:
            held.append(index)
            release.wait(5)

    holders = [threading.Thread(target=hold) for _ in range(2)]
    for thread in holders:
        thread.start()
    while len(held) < 2:
        time.sleep(0.01)

    def third():
        with slots.slot() as index:
            started.append(index)

    waiting = threading.Thread(target=third)
    waiting.start()
    time.sleep(0.2)
    assert sorted(held) == [0, 1] and started == []
    release.set()
    waiting.join(5)
    for thread in holders:
        thread.join(5)
    assert len(started) == 1 and started[0] in (0, 1)


def test_a_slot_is_free_again_after_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "FOLDER", tmp_path)
    monkeypatch.setattr(slots, "count", lambda: 1)
    try:
        with slots.slot():
            raise RuntimeError("run failed")
    except RuntimeError:
        pass
    with slots.slot() as index:
        assert index == 0
