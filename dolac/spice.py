# ----------------------------------------------------------------------------
# spice.py  ngspice runner and raw-file reader
# ----------------------------------------------------------------------------
"""Runs plain ngspice decks against the sign-off header and netlist."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*(?:$|\s)")
ERROR_LINE = re.compile(r"(^|\s)(error|Error|ERROR)\b|simulation interrupted|Timestep too small|"
                        r"doAnalyses: |could not find a valid modelname|singular matrix")
TRANSIENT = re.compile(r"^\s*\.tran\b", re.IGNORECASE | re.MULTILINE)
SAVE_LINE = re.compile(r"^\s*\.save\b", re.IGNORECASE | re.MULTILINE)
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|Transient op failed",
                                    re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vcc: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    folder: Path


@dataclass
class Result:
    name: str
    vectors: dict = field(default_factory=dict)
    measures: dict = field(default_factory=dict)
    log: str = ""

    def __getitem__(self, key):
        return self.vectors[key.lower()]


# ============================================================================
# Corner from the sign-off environment
# ============================================================================

def corner() -> Corner:
    """The corner that the sign-off command set; a bench outside it can't run."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
            "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SpiceError("not run by the sign-off command: " + ", ".join(missing) + " unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"missing {path}")
    vcc = os.environ.get("SIGNOFF_VCC")
    if vcc is None:
        raise SpiceError("SIGNOFF_VCC unset: the corner carries no HBT supply")
    return Corner(name=os.environ["SIGNOFF_CORNER"],
                  process=os.environ.get("SIGNOFF_PROCESS", ""),
                  vdd=float(os.environ["SIGNOFF_VDD"]),
                  vcc=float(vcc),
                  temp=float(os.environ["SIGNOFF_TEMP"]),
                  seed=os.environ.get("SIGNOFF_SEED", ""),
                  header=header, netlist=netlist,
                  folder=Path(os.environ["SIGNOFF_DIR"]))


# ============================================================================
# Start-up file
# ============================================================================

def _spiceinit(folder: Path) -> None:
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise SpiceError(f"no compiled device models in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    text = "\n".join(lines) + "\n"

    # Two workers can share a folder, and ngspice that reads a half-written
    # file loads no device models, so the file is left alone when it is
    # already right and is otherwise swapped in whole.
    target = folder / ".spiceinit"
    if target.is_file() and target.read_text() == text:
        return
    partial = folder / f".spiceinit.{os.getpid()}"
    partial.write_text(text)
    os.replace(partial, target)


# ============================================================================
# Raw file reader
# ============================================================================

def read_raw(path: Path) -> dict:
    """Vectors of the first plot of an ngspice raw file, binary or ascii."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SpiceError(f"{path}: {error}") from None
    names, points, count, complex_data = [], 0, 0, False
    position, in_variables, body, binary = 0, False, None, True
    while position < len(data):
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        line = data[position:end].decode("latin-1")
        position = end + 1
        if in_variables and len(names) < count:
            names.append(line.split()[1].lower())
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            complex_data = "complex" in value
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            in_variables = True
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = position
            break
    if not names or body is None or len(names) != count:
        raise SpiceError(f"{path}: no vectors")
    width = len(names)
    if binary:
        dtype = np.complex128 if complex_data else np.float64
        if len(data) - body < points * width * np.dtype(dtype).itemsize:
            raise SpiceError(f"{path}: cut short inside its data")
        array = np.frombuffer(data, dtype=dtype, count=points * width, offset=body)
    else:
        tokens = data[body:].decode("latin-1").split()
        values = []
        for index, token in enumerate(tokens):
            if index % (width + 1) == 0:
                continue
            if complex_data:
                real, imag = token.split(",")
                values.append(complex(float(real), float(imag)))
            else:
                values.append(float(token))
        array = np.array(values)
    if array.size != points * width:
        raise SpiceError(f"{path}: {array.size} values, {points * width} expected")
    array = array.reshape(points, width)
    vectors = {}
    for column, name in enumerate(names):
        vector = array[:, column]
        if complex_data and name == "frequency":
            vector = vector.real
        vectors[name] = np.array(vector)
    return vectors


# ============================================================================
# Runner
# ============================================================================

def run(name: str, body: str, save=(), corner_: Corner | None = None,
        includes=(), options: str = "", klu: bool = False) -> Result:
    """Write NAME.cir around BODY, run ngspice in batch mode, read the raw file and the measures.

    BODY holds the circuit and exactly one analysis line. SAVE names the vectors kept
    (all when empty). klu asks for the KLU solver in a transient. A failed run or an
    ngspice error raises SpiceError.
    """
    corner_ = corner_ or corner()
    folder = corner_.folder
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    raw = folder / f"{name}.raw"
    transient = bool(TRANSIENT.search(body))
    # KLU factors these matrices in about half the time of the default solver (6 %
    # less CPU in the aac bench, figures equal to five digits), and the oscillator
    # and whole-loop transients ask for it. It is no general choice: it found no
    # operating point for the aac ceiling at slow and 125 C, and it took over 15
    # minutes on a spur offset run at fast that the default solver ends in 18 s. A
    # transient whose operating point fails with KLU is run again without it.
    solvers = ("klu ", "") if klu and transient else ("",)
    for solver in solvers:
        if raw.exists():
            raw.unlink()
        lines = [f"* {name}",
                 f".include {corner_.header}",
                 f".include {corner_.netlist}"]
        lines += [f".include {Path(path).resolve()}" for path in includes]
        lines += [".param vcc_corner={}".format(corner_.vcc),
                  ".options method=trap savecurrents=0 " + solver + options]
        # A transient keeps only the vectors it writes, which saves the copy of every
        # node at each time point (11 % of an oscillator run, same waveforms).
        if save and transient and not SAVE_LINE.search(body):
            lines.append(".save " + " ".join(save))
        lines += [body,
                  ".control",
                  "set filetype=binary",
                  "run",
                  f"write {raw.name} {' '.join(save)}",
                  "quit",
                  ".endc",
                  ".end"]
        deck = folder / f"{name}.cir"
        deck.write_text("\n".join(lines) + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                 capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = process.stdout + process.stderr
        (folder / f"{name}.log").write_text(log)
        CPU.add(name, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))
        errors = [line for line in log.splitlines() if ERROR_LINE.search(line)
                  and "warning" not in line.lower()]
        failed = process.returncode != 0 or errors or not raw.exists()
        if not (failed and solver and OPERATING_POINT_FAILED.search(log)):
            break
        print(f"note: {name}: no operating point with KLU, run again with the default solver",
              file=sys.stderr)
    if failed:
        detail = "; ".join(errors[:3]) or f"exit {process.returncode}"
        raise SpiceError(f"{name}: ngspice failed ({detail}); see {folder / (name + '.log')}")
    result = Result(name=name, vectors=read_raw(raw), log=log)
    for line in log.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            result.measures[match.group(1).lower()] = float(match.group(2))
    return result


class _CpuLedger:
    """CPU seconds of every ngspice run of this process."""

    def __init__(self):
        self.runs = {}

    def add(self, name, seconds):
        self.runs[name] = self.runs.get(name, 0.0) + seconds

    @property
    def total(self):
        return sum(self.runs.values())


CPU = _CpuLedger()


def report(figures: dict) -> None:
    """Print figures as sign-off reads them, then the CPU time of the bench.

    The sign-off command names a figure BENCH.NAME itself and reads only plain
    names, so a key given as BENCH.NAME is printed as NAME.
    """
    for key, value in figures.items():
        print(f"{key.split('.', 1)[-1]} = {value:.6g}")
    print(f"cpu_s = {CPU.total:.1f}")


def report_runs(total: bool = True) -> None:
    """CPU seconds of each run on stderr, largest first, and with total the process's own.

    total_cpu_s counts the bench's Python and every child as well, on stdout
    beside the figures.
    """
    for name, seconds in sorted(CPU.runs.items(), key=lambda item: -item[1]):
        print(f"cpu {name}: {seconds:.1f} s", file=sys.stderr)
    if total:
        used = os.times()
        print(f"total_cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")


# ============================================================================
# Parallel workers
# ============================================================================

WORKERS = 4


def _work(task):
    index, function, args, kwargs, corner_ = task
    CPU.runs.clear()
    worker = replace(corner_, folder=corner_.folder / f"worker{index:02d}")
    value = function(*args, corner_=worker, **kwargs)
    return value, dict(CPU.runs)


def pool(function, jobs, corner_: Corner | None = None, workers: int = WORKERS) -> list:
    """function(*args, corner_=..., **kwargs) for each (args, kwargs) of jobs, in worker processes.

    Each job runs in a folder of its own under the corner's folder, one ngspice
    thread each, and the CPU time of its runs joins this process's ledger. The
    results come back in the order of jobs; the first job that raises stops the bench.
    """
    corner_ = corner_ or corner()
    tasks = [(index, function, tuple(args), dict(kwargs), corner_)
             for index, (args, kwargs) in enumerate(jobs)]
    if not tasks:
        return []
    with ProcessPoolExecutor(max_workers=min(workers, len(tasks))) as executor:
        done = list(executor.map(_work, tasks))
    for _, runs in done:
        for name, seconds in runs.items():
            CPU.add(name, seconds)
    return [value for value, _ in done]
