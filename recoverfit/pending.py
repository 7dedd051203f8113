import re

from .errors import RecoverfitError

PROJECT = "recoverfit"

# accuracy checks may never stand on the list of unmet figures
ACCURACY = [
    re.compile(rf"^{PROJECT}:reference(:|$)"),
    re.compile(rf"^{PROJECT}:goals:kit_median"),
    re.compile(rf"^{PROJECT}:arcs:.*/(delay|slew)/"),
    re.compile(r"(held[-_]?out|timed[-_]?path|kit[-_]?median)", re.IGNORECASE),
]

_row = re.compile(r"^(\S+)\s+(\S.*)$")
_key = re.compile(rf"^({PROJECT}(-plan|-miss)?)(:[\w*./-]+)+$")


def read_pending(text, source="signoff/pending"):
    """Rows of the list of unmet figures as (key, reason)."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _row.match(line)
        if not match:
            raise RecoverfitError(f"{source}:{number}: a row needs a key and a reason: {line!r}")
        key, reason = match.groups()
        if not _key.match(key):
            raise RecoverfitError(f"{source}:{number}: {key!r} is not a key of this project")
        rows.append((key, reason.strip()))
    return rows


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if any(pattern.search(key) for pattern in ACCURACY)]
