import fcntl
import os
import time
from contextlib import contextmanager
from pathlib import Path

FOLDER = Path(__file__).resolve().parents[1] / "build" / "slots"
POLL = 0.2


def count():
    return len(os.sched_getaffinity(0))


@contextmanager
def slot():
    """One of the machine's one-thread ngspice slots, one a core, held while the body runs.

    signoff runs eight benches at once and each may start four simulations, so without the slots the
    machine ran up to 32 of them on 8 cores, and every run took about half as long again in CPU time.
    The locks are flock()s, which the kernel drops with a process that dies."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count()):
            handle = open(FOLDER / f"{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(POLL)
