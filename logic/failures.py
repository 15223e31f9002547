"""Sum the failed-check counts of the logic benches' logs."""

import re
import sys
from pathlib import Path

COUNT = re.compile(r"failures = (0|[1-9][0-9]*)")


def count(path):
    """The N of the log's one 'failures = N' line."""
    lines = Path(path).read_text(errors="replace").splitlines()
    found = []
    for number, line in enumerate(lines, start=1):
        if not line.lstrip().lower().startswith("failures"):
            continue
        match = COUNT.fullmatch(line.rstrip())
        if match is None:
            raise ValueError(f"{path}:{number}: unreadable count line {line!r}")
        found.append(int(match.group(1)))
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} count lines, expected one")
    return found[0]


def main(paths):
    if not paths:
        print("usage: failures.py LOG ...", file=sys.stderr)
        return 2
    total = 0
    for path in paths:
        try:
            failed = count(path)
        except (OSError, ValueError) as error:
            print(f"failures.py: {error}", file=sys.stderr)
            return 1
        print(f"{Path(path).name}: {failed} failed checks")
        total += failed
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
