# ----------------------------------------------------------------------------
# cputable.py  CPU minutes of each bench and corner of a sign-off run
# ----------------------------------------------------------------------------
"""Usage: python3 -m dolac.cputable build/signoff/dolac [build/signoff/divq ...]"""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)
CORNERS = ("tt", "slow", "fast")


def corner_of(run: str) -> str:
    for corner in CORNERS:
        if run == corner or run.startswith(corner + "_"):
            return corner
    return run


def collect(folder: Path) -> dict:
    """{bench: {corner: CPU seconds}} from the command logs of one sign-off run."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec}: no bench runs")
    table = defaultdict(lambda: defaultdict(float))
    for log in sorted(spec.glob("*/*/command.log")):
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        if found:
            table[log.parent.parent.name][corner_of(log.parent.name)] += float(found[-1])
    return table


def render(name: str, table: dict) -> str:
    columns = sorted({corner for row in table.values() for corner in row},
                     key=lambda c: (CORNERS.index(c) if c in CORNERS else len(CORNERS), c))
    lines = [f"CPU minutes of ngspice, {name}",
             f"{'bench':<12}" + "".join(f"{c:>10}" for c in columns) + f"{'total':>10}"]
    overall = 0.0
    for bench in sorted(table):
        row = table[bench]
        total = sum(row.values())
        overall += total
        cells = "".join(f"{row[c] / 60:>10.1f}" if c in row else f"{'-':>10}" for c in columns)
        lines.append(f"{bench:<12}{cells}{total / 60:>10.1f}")
    lines.append(f"{'all':<12}{'':>{10 * len(columns)}}{overall / 60:>10.1f}")
    return "\n".join(lines)


def main(argv) -> int:
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    for folder in argv:
        print(render(Path(folder).name, collect(Path(folder))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
