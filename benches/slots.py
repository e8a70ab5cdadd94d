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


# Every ngspice run that calib, trim and codestep start takes a slot first, so that with calib
# at three corners and signoff's own benches beside them no more of these runs start than
# the machine has cores: 24 runs at once on 8 cores took 22 % more CPU a run than 8. A slot
# is a flock on an empty file, which the system drops when the process ends.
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
