#!/usr/bin/env python3
"""A copy of a drawn cell without Activ's no-fill marking (1/23): unmarked.py IN.gds OUT.gds.

Magic reads that marking as an obstruction and extracts no capacitance to the substrate under it,
so this copy is extracted to see what the marked cell's extraction leaves out.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rules  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: unmarked.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    try:
        layout, cell = rules.read(argv[1])
    except rules.LayoutError as error:
        print(f"unmarked.py: {error}", file=sys.stderr)
        return 1
    index = layout.find_layer(rules.ACTIV[0], rules.NO_FILL)
    if index is None or cell.shapes(index).is_empty():
        print(f"unmarked.py: {argv[1]} has no Activ no-fill marking", file=sys.stderr)
        return 1
    cell.shapes(index).clear()
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    rules.write(layout, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
