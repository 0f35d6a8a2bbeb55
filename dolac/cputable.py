# ----------------------------------------------------------------------------
# cputable.py  CPU minutes and stage times of a sign-off run
# ----------------------------------------------------------------------------
"""Usage: python3 -m dolac.cputable build/signoff/dolac [build/signoff/divq ...]"""

import json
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


def _add_runs(table, spec: Path, prefix: str = "") -> None:
    for log in sorted(spec.glob("*/*/command.log")):
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        if not found:
            raise ValueError(f"{log}: no cpu_s line")
        table[prefix + log.parent.parent.name][corner_of(log.parent.name)] += float(found[-1])


def collect(folder: Path) -> dict:
    """{bench: {corner: CPU seconds}} from the command logs of one sign-off run.

    The reruns of each fault count under fault:NAME/BENCH. A bench log without
    its cpu_s line is an error, because its time would otherwise be lost.
    """
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec}: no bench runs")
    table = defaultdict(lambda: defaultdict(float))
    _add_runs(table, spec)
    for run in sorted((folder / "faults").glob("*/run/spec")):
        _add_runs(table, run, f"fault:{run.parent.parent.name}/")
    return table


def stages(folder: Path) -> list:
    """(check, status, wall seconds) of every check in the run's report.json."""
    path = Path(folder) / "report.json"
    try:
        checks = json.loads(path.read_text())["checks"]
    except (OSError, ValueError, KeyError) as error:
        raise ValueError(f"{path}: no checks ({error})") from None
    return [(name, check["status"], float(check["seconds"])) for name, check in checks.items()]


def render(name: str, table: dict) -> str:
    columns = sorted({corner for row in table.values() for corner in row},
                     key=lambda c: (CORNERS.index(c) if c in CORNERS else len(CORNERS), c))
    width = max([12] + [len(bench) + 2 for bench in table])
    lines = [f"CPU minutes of ngspice and the flow, {name}",
             f"{'bench':<{width}}" + "".join(f"{c:>10}" for c in columns) + f"{'total':>10}"]
    overall = 0.0
    for bench in sorted(table):
        row = table[bench]
        total = sum(row.values())
        overall += total
        cells = "".join(f"{row[c] / 60:>10.1f}" if c in row else f"{'-':>10}" for c in columns)
        lines.append(f"{bench:<{width}}{cells}{total / 60:>10.1f}")
    lines.append(f"{'all':<{width}}{'':>{10 * len(columns)}}{overall / 60:>10.1f}")
    return "\n".join(lines)


def render_stages(name: str, rows) -> str:
    lines = [f"Wall time of each check, {name}"]
    lines += [f"{check:<12}{status:>8}{seconds / 60:>10.1f} min" for check, status, seconds in rows]
    return "\n".join(lines)


def main(argv) -> int:
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    grand = 0.0
    for folder in argv:
        table = collect(Path(folder))
        print(render(Path(folder).name, table))
        print(render_stages(Path(folder).name, stages(Path(folder))))
        grand += sum(sum(row.values()) for row in table.values())
    print(f"CPU minutes in all: {grand / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
