"""Read and print signoff/pending; a row must belong to a configuration or to surge."""

import re
import sys
from pathlib import Path

KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*/-]+){1,2}$")
OWN = "surge"


class PendingError(Exception):
    pass


def matches(pattern, name):
    """signoff's matching: only * is special."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


# the CI sample file lies beside the configurations but is none
NOT_CONFIGURATIONS = {"sample.toml"}


def configurations(folder):
    """Names of the configurations in a signoff folder (NAME.toml, less the limits and the sample file)."""
    return sorted(path.stem for path in Path(folder).glob("*.toml")
                  if not path.name.endswith(".limits.toml") and path.name not in NOT_CONFIGURATIONS)


def read(path):
    """Rows as (key, reason). A garbled row, a key given twice or a row of no configuration fails."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    names = configurations(path.parent)
    rows = []
    seen = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: not a row (KEY reason): {text}")
        key = parts[0]
        name = key.split(":")[0]
        if name != OWN and not any(matches(name, config) for config in names):
            raise PendingError(
                f"{path}:{number}: {key} names neither {OWN} nor a configuration ({', '.join(names) or 'none found'})"
            )

        # signoff keeps only the last of two equal keys
        if key in seen:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        seen.add(key)

        # signoff strips these from a reason too, and the verdict compares reasons
        rows.append((key, parts[1].strip(" \t\r|#")))
    return rows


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
    return 0


if __name__ == "__main__":
    sys.exit(main())
