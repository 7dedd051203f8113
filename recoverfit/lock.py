import fcntl
import os
import time
from contextlib import contextmanager
from datetime import datetime, timezone
from pathlib import Path

from .errors import RecoverfitError

_held = []
LOCK_READS = 100


def _close_in_child():
    # A forked worker closes its copy of the lock file, so that a process left behind by a killed run never
    # keeps the build folder locked. The lock belongs to the parent's open file, which this does not release.
    for handle in _held:
        handle.close()
    _held.clear()


os.register_at_fork(after_in_child=_close_in_child)


@contextmanager
def build_lock(build, command):
    """An exclusive hold on a build folder for one simulating command; a second one is refused, naming the
    first."""
    path = Path(build) / "lock"
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle = open(path, "a+")
    except OSError as error:
        raise RecoverfitError(f"cannot write in {path.parent}: {error.strerror or error}") from None
    # the holder writes its name just after it takes the lock, so an empty file is read again a few times
    for attempt in range(LOCK_READS):
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            break
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip()
            if holder or attempt == LOCK_READS - 1:
                handle.close()
                raise RecoverfitError(f"{build} is in use by {holder or 'another process'}; wait for it to finish or "
                                      f"give another --build") from None
            time.sleep(0.01)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    handle.seek(0)
    handle.truncate()
    handle.write(f"process {os.getpid()} ({command}, started {started})\n")
    handle.flush()
    _held.append(handle)
    try:
        yield
    finally:
        _held.remove(handle)
        handle.truncate(0)
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
