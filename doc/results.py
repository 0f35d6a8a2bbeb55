#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results.py  datasheet results table from a sign-off run
# ----------------------------------------------------------------------------
"""Usage: results.py RUN_NAME [BUILD_FOLDER]

Reads spec/values.csv of every configuration in signoff/ from BUILD_FOLDER
(default build/signoff) and the rows of the configurations, and writes
doc/results.rst, which the datasheet includes. RUN_NAME names the run in the
table's caption (for example "sign-off run of 1234abc"). A configuration whose
values are missing stops the script with an error.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
MODEL_BENCHES = {"model": "model", "logic": "model (cocotb around the edge model)",
                 "flow": "routed layout"}

# figures that come from one run of their bench; a text that begins with
# "settling run" replaces the bench's cells, because that run holds only some
SETTLING = "settling run, schematic bias, pfd, cp and lpf around a stand-in fitted at the corner"
RUNS = {
    "loop.settle_ns":           SETTLING,
    "loop.step_mismatch_pct":   "model against the " + SETTLING,
    "loop.power_mw":            "ten cycles of the whole transistor deck",
    "loop.lock_count_ok":       "ten cycles of the whole transistor deck",
    "loop.lock_correction_ok":  "ten cycles of the whole transistor deck",
    "jitter.rms_ps":            "estimate from .noise and impulse sensitivity",
}


# ============================================================================
# Configurations
# ============================================================================

def load(path: Path) -> dict:
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include")
    if included:
        base = load(ROOT / included)
        for key in ("spec", "goal", "bench", "cell"):
            config[key] = base.get(key, []) + config.get(key, [])
    return config


def listed(names: list) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def sources(config: dict) -> dict:
    """Bench name to the text that says where its figures come from."""
    library = config.get("library", {})
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    if library.get("layout"):
        drawn |= set(library.get("cells", [])) - {cell["name"] for cell in config.get("cell", [])
                                                   if not cell.get("layout", True)}
    found = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        cells = set(bench.get("cell", []))
        if name in MODEL_BENCHES:
            found[name] = MODEL_BENCHES[name]
        elif cells and cells <= drawn:
            found[name] = "extracted " + listed(sorted(cells))
        elif cells & drawn:
            found[name] = "schematic, with " + listed(sorted(cells & drawn)) + " extracted"
        else:
            found[name] = "schematic"
    return found


# ============================================================================
# Values
# ============================================================================

def read_values(path: Path) -> dict:
    """Row name to a list of (where, value) in file order."""
    if not path.is_file():
        raise SystemExit(f"results: missing {path}")
    rows = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SystemExit(f"results: unreadable value in {path}: {record}") from None
            rows.setdefault(record["row"], []).append((record["where"], value))
    return rows


def margin(spec: dict, value: float) -> float:
    """Distance to the nearer bound, negative outside; infinite for a recorded row."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides) if sides else math.inf


def worst(spec: dict, values: list) -> float:
    return min(values, key=lambda v: margin(spec, v))


def number(value: float) -> str:
    if value == int(value) and abs(value) < 1000:
        return str(int(value))
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def cell(spec: dict, entries: list, corner: str) -> str:
    values = [value for where, value in entries if where.split()[0] == corner]
    if not values:
        return ""
    if "min" in spec or "max" in spec:
        return number(worst(spec, values))
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def limit(spec: dict) -> str:
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return "recorded"


def state(spec: dict, entries: list, pending: set, key: str) -> str:
    if not entries:
        return "not measured, listed" if key in pending else "not measured"
    if "min" not in spec and "max" not in spec:
        return "recorded"
    met = all(margin(spec, value) >= 0 for _, value in entries)
    word = "met" if met else "missed"
    if spec.get("stretch") and not met:
        word = "stretch missed"
    return word + (", listed" if key in pending else "")


# ============================================================================
# Table
# ============================================================================

def pending_keys() -> set:
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def table_rows(build: Path) -> list:
    pending = pending_keys()
    rows = []
    configs = sorted((ROOT / "signoff").glob("*.toml"), key=lambda p: (p.stem != "dolac", p.stem))
    for path in configs:
        if path.name.endswith(".limits.toml"):
            continue
        config = load(path)
        name = path.stem
        values = read_values(build / name / "spec" / "values.csv")
        where = sources(config)
        for spec in config.get("spec", []):
            entries = values.get(spec["name"], [])
            unit = spec.get("unit", "")
            label = spec["name"] + (f", {unit}" if unit else "")
            bench = spec["figure"].split(".")[0]
            source = f"{bench}: {where.get(bench, 'schematic')}"
            run = RUNS.get(spec["figure"], "")
            if run.startswith(("settling run", "model against")):
                source = f"{bench}: {run}"
            elif run:
                source += f" ({run})"
            rows.append([label, limit(spec)] + [cell(spec, entries, c) for c in CORNERS]
                        + [source,
                           state(spec, entries, pending, f"{name}:spec:{spec['name']}")])
        for goal in config.get("goal", []):
            total = 0.0
            parts = [part.strip() for part in goal["value"].split("+")]
            known = True
            for part in parts:
                row = part.split(".", 1)[1]
                found = [value for where_, value in values.get(row, []) if where_.split()[0] == "tt"]
                if not found:
                    known = False
                    break
                total += found[0]
            spec = {k: goal[k] for k in ("min", "max") if k in goal}
            key = f"{name}:goals:{goal['figure']}"
            text = number(total) if known else ""
            rows.append([goal["figure"] + " (goal)", limit(spec), text, "", "",
                         "sum of " + " and ".join(p.split(".")[1] for p in parts),
                         (state(spec, [("tt", total)], pending, key) if known
                          else state(spec, [], pending, key))])
    return rows


def write(run_name: str, build: Path) -> Path:
    header = ["row", "limit", "tt", "slow", "fast", "source", "state"]
    lines = [f".. Generated by doc/results.py from the {run_name}; not edited by hand.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 30 14 12 12 12 24 14", ""]
    for row in [header] + table_rows(build):
        lines.append("   * - " + (row[0] or " "))
        lines += [f"     - {text}" if text else "     -" for text in row[1:]]
    out = ROOT / "doc" / "results.rst"
    out.write_text("\n".join(lines) + "\n")
    return out


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    build = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "build" / "signoff"
    print(write(sys.argv[1], build))
