# ----------------------------------------------------------------------------
# crossings.py  sign-off configuration of the corner crossings
# ----------------------------------------------------------------------------
"""Usage: python3 -m dolac.crossings [OUT]   (default build/crossings)
       python3 -m dolac.crossings --names"""

import re
import sys
import tomllib
from pathlib import Path

# ============================================================================
# Crossings
# ============================================================================

# name, process, vdd, temp, res, cap, hbt, vcc
CROSSINGS = [
    ("tt",              "tt", 1.2,   27, None,  None,  None,  1.5),
    ("slow_cold",       "ss", 1.14, -40, "wcs", "wcs", "wcs", 1.425),
    ("fast_hot_low",    "ff", 1.14, 125, "bcs", "bcs", "bcs", 1.425),
    ("ss_bcs_passives", "ss", 1.14, 125, "bcs", "bcs", "wcs", 1.425),
    ("ff_wcs_passives", "ff", 1.26, -40, "wcs", "wcs", "bcs", 1.575),
]

# Rows held to one main corner are judged at tt, the one corner that the crossings keep.
MAIN_CORNERS = ("tt", "slow", "fast")

TABLE = re.compile(r"^\s*\[\[?\s*([A-Za-z_.]+)\s*\]?\]\s*(#.*)?$")
CORNERS_LINE = re.compile(r"^(\s*corners\s*=\s*)(\[[^\]]*\])(.*)$")
INCLUDE_LINE = re.compile(r'^(\s*include\s*=\s*)"[^"]*"(.*)$')


def corner_table(crossing) -> str:
    name, process, vdd, temp, res, cap, hbt, vcc = crossing
    lines = ["[[corner]]",
             f'name = "{name}"',
             f'process = "{process}"',
             f"vdd = {vdd}",
             f"temp = {temp}"]
    for key, value in (("res", res), ("cap", cap), ("hbt", hbt)):
        if value is not None:
            lines.append(f'{key} = "{value}"')
    lines.append(f"params = {{vcc = {vcc}}}")
    return "\n".join(lines) + "\n"


def blocks(text: str):
    """Split TOML text into (table name, lines) at every table header; the first block has name None."""
    found = [[None, []]]
    for line in text.splitlines(keepends=True):
        match = TABLE.match(line)
        if match:
            found.append([match.group(1), []])
        found[-1][1].append(line)
    return found


def split_trailer(lines):
    """Comment and blank lines at the end of a table belong to the next one."""
    end = len(lines)
    while end > 1 and (not lines[end - 1].strip() or lines[end - 1].lstrip().startswith("#")):
        end -= 1
    return lines[:end], lines[end:]


def retarget_corners(line: str) -> str:
    match = CORNERS_LINE.match(line)
    if not match:
        return line
    names = tomllib.loads("c = " + match.group(2))["c"]
    crossing_names = [crossing[0] for crossing in CROSSINGS]
    kept = []
    for name in names:
        if name in MAIN_CORNERS:
            name = "tt"
        if name not in crossing_names:
            raise ValueError(f"row names corner {name!r}, which no crossing has")
        if name not in kept:
            kept.append(name)
    listed = ", ".join(f'"{name}"' for name in kept)
    return f"{match.group(1)}[{listed}]{match.group(3)}\n"


# ============================================================================
# Writers
# ============================================================================

def limits_text(locked: str) -> str:
    out = []
    placed = False
    for name, lines in blocks(locked):
        if name == "corner":
            body, trailer = split_trailer(lines)
            if not placed:
                out.append("\n".join(corner_table(crossing) for crossing in CROSSINGS))
                placed = True
            if any(line.strip() for line in trailer):
                out.extend(trailer)
            continue
        if name == "spec":
            lines = [retarget_corners(line) for line in lines]
        out.extend(lines)
    if not placed:
        raise ValueError("the locked limits have no [[corner]] table")
    return "".join(out)


def config_text(config: str, limits_path: str) -> str:
    out = []
    included = False
    for name, lines in blocks(config):
        if name == "fault":
            # the section title above the first fault goes with it
            while out and (not out[-1].strip() or out[-1].lstrip().startswith("#")):
                out.pop()
            out.append("\n")
            continue
        if name is None:
            fixed = []
            for line in lines:
                match = INCLUDE_LINE.match(line)
                if match:
                    line = f'{match.group(1)}"{limits_path}"{match.group(2)}\n'
                    included = True
                fixed.append(line)
            lines = fixed
        out.extend(lines)
    if not included:
        raise ValueError("the configuration has no include line")
    return "".join(out)


def write(root: Path, out: Path) -> tuple:
    root, out = Path(root), Path(out)
    config = (root / "signoff" / "dolac.toml").read_text()
    include = tomllib.loads(config)["include"]
    locked = (root / include).read_text()
    out.mkdir(parents=True, exist_ok=True)
    limits_path = out / "dolac.limits.toml"
    config_path = out / "dolac.toml"
    try:
        relative = limits_path.resolve().relative_to(root.resolve())
    except ValueError:
        relative = limits_path.resolve()
    limits_path.write_text(limits_text(locked))
    config_path.write_text(config_text(config, str(relative)))
    return config_path, limits_path


if __name__ == "__main__":
    if sys.argv[1:] == ["--names"]:
        print(" ".join(crossing[0] for crossing in CROSSINGS))
        sys.exit(0)
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/crossings")
    for path in write(Path("."), target):
        print(path)
