"""Machine-wide slots for the ngspice runs that the command benches start themselves.

calib at three corners, trim and signoff's other benches run at the same time, and calib and
trim each start several ngspice runs. Each such run takes one of as many slots as the machine
has cores before it starts, so that together they never start more runs than there are cores:
24 runs at once on 8 cores took 22 % more CPU a run than 8 (design notes). A slot is an
exclusive lock (flock) on a file in the system's temporary folder; it holds no data, and the
system drops it when the process ends. Results never depend on which slot a run gets.
"""
import contextlib
import fcntl
import os
import tempfile
import time

import measure

POLL_S = 0.2   # how often a waiting run looks for a free slot


def cores():
    return len(os.sched_getaffinity(0))


def default_folder():
    return os.path.join(tempfile.gettempdir(), f"wien-ngspice-slots-{os.getuid()}")


@contextlib.contextmanager
def slot(n=None, folder=None):
    """Hold one of n slots (the machine's cores by default) while the block runs; wait for
    one while all are taken. Yields the slot's number."""
    n = cores() if n is None else n
    if not isinstance(n, int) or n < 1:
        raise measure.MeasureError(f"slots: {n!r} slots, expected a whole number of 1 or more")
    folder = folder or default_folder()
    os.makedirs(folder, exist_ok=True)
    while True:
        for i in range(n):
            f = open(os.path.join(folder, f"slot{i}"), "a")
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                f.close()
                continue
            try:
                yield i
            finally:
                fcntl.flock(f, fcntl.LOCK_UN)
                f.close()
            return
        time.sleep(POLL_S)
