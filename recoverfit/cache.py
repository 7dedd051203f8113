import functools
import hashlib
import json
import os
import re
import subprocess
import tempfile
from pathlib import Path

from .errors import RunError
from .storage import space_error

SCHEMA = 3

_include = re.compile(r"^\s*\.(lib|include|inc)\s+(\S+)", re.IGNORECASE)


def _unquote(name):
    return name.strip("'\"")


def included_files(text, base, search_path=()):
    """Every file a deck reads through .lib and .include, recursively, in order of reading."""
    seen = []
    _walk(text, Path(base), [Path(p) for p in search_path], seen)
    return seen


def _walk(text, base, search_path, seen):
    for line in text.splitlines():
        match = _include.match(line)
        if not match:
            continue
        # a .lib line with one word inside a library file opens a section, not a file
        if match.group(1).lower() == "lib" and len(line.split()) < 3:
            continue
        name = os.path.expandvars(_unquote(match.group(2)))
        path = _resolve(name, base, search_path)
        if path is None:
            raise RunError(f"included file {name} not found from {base}")
        if path in seen:
            continue
        seen.append(path)
        _walk(path.read_text(errors="replace"), path.parent, search_path, seen)


def _resolve(name, base, search_path):
    candidate = Path(name)
    if candidate.is_absolute():
        return candidate.resolve() if candidate.is_file() else None
    for folder in [base, *search_path]:
        if (folder / candidate).is_file():
            return (folder / candidate).resolve()
    return None


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


@functools.lru_cache(maxsize=None)
def ngspice_version(executable="ngspice"):
    try:
        result = subprocess.run([executable, "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError(f"{executable} is not on PATH") from None
    except OSError as error:
        raise RunError(f"cannot run {executable}: {error.strerror or error}") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise RunError(f"cannot read the version of {executable}: {result.stdout!r}")


def kit_digests(kit):
    return "".join(f"\nkit {Path(path).name} {file_digest(path)}" for path in [kit.cdl, kit.spiceinit, *kit.osdi])


def tool_part(kit):
    """The part of a cache key that the machine gives rather than the deck: ngspice's version line and the
    digests of the kit's CDL, .spiceinit and OSDI files."""
    return f"{ngspice_version()}\n{kit_digests(kit)}"


def run_key(deck, base, kit, probes, search_path=()):
    """SHA-256 over the deck, every file it reads, the kit's shared inputs, ngspice and the schema."""
    digest = hashlib.sha256()
    digest.update(f"schema {SCHEMA}\n".encode())
    digest.update(f"{ngspice_version()}\n".encode())
    digest.update(deck.encode())
    for path in included_files(deck, base, search_path):
        digest.update(f"\nfile {path.name} {file_digest(path)}".encode())
    digest.update(kit_digests(kit).encode())
    digest.update(json.dumps(probes, sort_keys=True).encode())
    return digest.hexdigest()


RECORD_PARTS = {"tstop": float, "crossings": dict, "final": dict, "marks": dict, "windows": dict,
                "run_id": str, "cpu_seconds": (int, float)}

# the measuring run and its CPU seconds, kept beside the measurement
PROVENANCE = ("run_id", "cpu_seconds")


def is_record(record):
    """A measurement record of this schema with every part, each of its own type."""
    return (isinstance(record, dict) and record.get("schema") == SCHEMA
            and all(isinstance(record.get(key), kind) for key, kind in RECORD_PARTS.items()))


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _pair(value):
    return isinstance(value, list) and len(value) == 2 and all(map(_number, value))


def _times(value):
    return isinstance(value, list) and all(map(_number, value))


def _table(value, check):
    return isinstance(value, dict) and all(check(item) for item in value.values())


def holds_parts(record, probes=None):
    """Whether a record's inner parts are those the measurements read: for every probed node its crossings at
    each level and edge, its final level, its level at each mark and its extremes in each window, and the charge
    of each probed current in each window. Without the probes only their types are checked."""
    crossings, final, marks, windows = (record[part] for part in ("crossings", "final", "marks", "windows"))
    if not (_table(crossings, lambda node: _table(node, _times)) and _table(final, _number)
            and _table(marks, lambda mark: _table(mark, _number))
            and _table(windows, lambda window: _table(window, lambda value: _number(value) or _pair(value)))):
        return False
    if probes is None:
        return True

    nodes = probes["nodes"]
    names = [f"{edge}{level:g}" for level in probes["levels"] for edge in ("rise", "fall")]
    charges = [f"charge:{source}" for source in probes["currents"]]
    return (all(node in final and node in crossings and all(name in crossings[node] for name in names)
                for node in nodes)
            and all(mark in marks and all(node in marks[mark] for node in nodes) for mark in probes["marks"])
            and all(window in windows and all(_pair(windows[window].get(node)) for node in nodes)
                    and all(_number(windows[window].get(charge)) for charge in charges)
                    for window in probes["windows"]))


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.unreadable = 0

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key, probes=None):
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            record = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError, UnicodeDecodeError):
            record = None
        if not is_record(record) or not holds_parts(record, probes):
            self.unreadable += 1
            return None
        return record

    def put(self, key, record):
        path = self.path(key)
        temporary = None
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            # temporary name and rename, so a cut run leaves no half entry
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".part-")
            with os.fdopen(handle, "w") as stream:
                json.dump(record, stream, separators=(",", ":"))
            os.replace(temporary, path)
        except OSError as error:
            raise (space_error(self.folder, f"cannot write the cache entry {path.name}", error)
                   or RunError(f"cannot write the cache entry {path}: {error.strerror or error}")) from None
        finally:
            if temporary is not None and os.path.exists(temporary):
                try:
                    os.unlink(temporary)
                except OSError:
                    pass
