import errno
import os
from pathlib import Path

from .errors import RecoverfitError

# The largest raw file was 296,967 bytes (edges of sg13g2_sdfbbp_1, Q_N at 2.5074 ns and 0.3 pF in scan mode, run
# raw-size-20261221T220227Z of tests/cases/method/raw_size.py). Over the whole grid of sg13g2_dfrbp_1 (run
# tt-20261221T215410Z) the largest was 2.6% above the largest at the grid's corners, so 305 kB is allowed.
RAW_BYTES = 305_000

# Every cache entry of sg13g2_dfrbp_1 in run tt-20261221T215410Z took one 4 kB block, and the entries filled 257
# folders. A cell is charged as the 27,844 runs whose records the committed library's sg13g2_sdfbbp_1 uses (run
# tt-20261222T233338Z), the most of any cell.
CACHE_BYTES_PER_CELL = (27844 + 257) * 4096

FULL = (errno.ENOSPC, errno.EDQUOT)


class SpaceError(RecoverfitError):
    pass


def _existing(folder):
    folder = Path(folder)
    while not folder.exists() and folder != folder.parent:
        folder = folder.parent
    return folder


def _free(folder):
    """Bytes and inodes free to this user on the device of `folder`, or None where statvfs fails."""
    try:
        stats = os.statvfs(_existing(folder))
    except OSError:
        return None
    # a file system without an inode count (btrfs) reports none in total
    inodes = stats.f_favail if stats.f_files else None
    return stats.f_bavail * stats.f_frsize, inodes


def _size(count):
    return f"{count / 1e3:.0f} kB" if count < 1e6 else f"{count / 1e6:.1f} MB"


def _counted(count, name):
    return f"{count} {name}" + ("s" if count != 1 else "")


def is_full(folder, error=None):
    """Whether a failed write in `folder` ran out of space. The write's own errno decides where it has one, and
    otherwise the device's free space, below one raw file of a run or without a free inode."""
    if error is not None and getattr(error, "errno", None) is not None:
        return error.errno in FULL
    free = _free(folder)
    if free is None:
        return False
    space, inodes = free
    return space < RAW_BYTES or inodes == 0


def space_error(folder, what, error=None):
    """The error for a failed write or a short file in `folder` when its device is full, or None."""
    if not is_full(folder, error):
        return None
    free = _free(folder)
    if error is not None and getattr(error, "errno", None) in FULL:
        reason = error.strerror or os.strerror(error.errno)
    elif free is not None and free[1] == 0:
        reason = "no free inode"
    else:
        reason = f"{_size(free[0])} free"
    return SpaceError(f"no space left on the device of {folder}: {what} ({reason})")


def require_space(build, workers, cells, trials):
    """Refuses a characterisation whose build folder has less space than its runs need: one raw file for each
    trial of a merged deck and one for a single run in every worker's folder, and a cell's cache growth for every
    cell. The cache part is charged in full even for cells already cached."""
    build = Path(build)
    needs = {build / "runs": workers * (trials + 1) * RAW_BYTES, build / "cache": cells * CACHE_BYTES_PER_CELL}

    # folders on one device share its space
    devices = {}
    for folder, need in needs.items():
        device = os.stat(_existing(folder)).st_dev
        if device in devices:
            devices[device][0] = build
        devices.setdefault(device, [folder, 0])[1] += need
    for folder, need in devices.values():
        try:
            stats = os.statvfs(_existing(folder))
        except OSError as error:
            raise SpaceError(f"cannot read the free space of {folder}: {error.strerror or error}") from None
        free = stats.f_bavail * stats.f_frsize
        if free < need:
            raise SpaceError(f"too little space on the device of {folder}: {_size(free)} free, "
                             f"{_size(need)} needed (the cache of {_counted(cells, 'cell')} at "
                             f"{_size(CACHE_BYTES_PER_CELL)} each and {trials + 1} raw files of "
                             f"{_size(RAW_BYTES)} in each of {_counted(workers, 'worker folder')})")
