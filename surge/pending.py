"""Print signoff/pending and refuse any accuracy gate on it."""

import re
import sys
from pathlib import Path

KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*/-]+){1,2}$")

# signoff checks and our own checks that measure accuracy
ACCURACY_CHECKS = {"arcs", "reference", "accuracy", "timing_points", "timed_paths", "kit_median"}
ACCURACY_ITEMS = re.compile(r"(wrong_side|height_error|width_error|psi_error|_error|kit_median|timed_path)")


class PendingError(Exception):
    pass


def read(path):
    """Rows as (key, reason); a row without a key and a reason fails."""
    path = Path(path)
    if not path.exists():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: not a row (KEY reason): {text}")
        rows.append((parts[0], parts[1]))
    return rows


def accuracy_rows(rows):
    found = []
    for key, reason in rows:
        parts = key.split(":")
        check = parts[1]
        item = parts[2] if len(parts) > 2 else ""
        if check in ACCURACY_CHECKS or ACCURACY_ITEMS.search(item):
            found.append((key, reason))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m surge.pending signoff/pending", file=sys.stderr)
        return 2
    try:
        rows = read(argv[0])
    except PendingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    bad = accuracy_rows(rows)
    for key, _ in bad:
        print(f"error: accuracy gate on the pending list: {key}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
