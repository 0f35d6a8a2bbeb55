#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from the last sign-off run
# ----------------------------------------------------------------------------
"""Usage: plots.py [RUN_FOLDER]

Reads the traces that the benches leave in the sign-off run folder (default
build/signoff/dolac/spec) and writes the PNG plots of doc/. Generated files:
doc/lock.png, doc/tuning.png, doc/phase_noise.png. A trace that is missing stops
the script with an error.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = Path(__file__).resolve().parent
DEFAULT_RUN = DOC.parent / "build" / "signoff" / "dolac" / "spec"


def read_csv(path: Path) -> dict:
    if not path.is_file():
        raise SystemExit(f"plots: missing trace {path}")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0:
        raise SystemExit(f"plots: empty trace {path}")
    return {name: np.atleast_1d(data[name]) for name in data.dtype.names}


def find(run: Path, bench: str, corner: str, name: str) -> Path:
    matches = sorted((run / bench / corner).glob(f"**/{name}"))
    if not matches:
        raise SystemExit(f"plots: no {name} under {run / bench / corner}")
    return matches[0]


# ============================================================================
# Lock transient
# ============================================================================

def plot_lock(run: Path) -> None:
    phase = read_csv(find(run, "loop", "tt", "loop_phase.csv"))
    vctrl = read_csv(find(run, "loop", "tt", "loop_vctrl.csv"))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(phase["time_ns"], phase["phase_error_ps"], ".-", markersize=2)
    top.set_ylabel("phase error (ps)")
    top.grid(True)
    bottom.plot(vctrl["time_ns"], vctrl["vctrl_v"])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True)
    top.set_title("Settling run, tt: transistor pfd, cp, lpf and bias around the\n"
                  "fitted oscillator and dividers, reference 200 ps late (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "lock.png", dpi=90)
    plt.close(figure)


# ============================================================================
# Tuning curves
# ============================================================================

def plot_tuning(run: Path) -> None:
    curves = read_csv(find(run, "tuning", "tt", "tuning_curves.csv"))
    figure, axis = plt.subplots(figsize=(6.4, 4.8))
    for band in np.unique(curves["band"]):
        rows = curves["band"] == band
        axis.plot(curves["vctrl_v"][rows], curves["f_ghz"][rows], color="C0", linewidth=0.8)
    axis.axhspan(15.6, 16.4, color="C1", alpha=0.15, label="required 15.6 to 16.4 GHz")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillator tuning, 32 bands, tt (schematic, bias and divq extracted)", fontsize=9)
    axis.legend(loc="lower right")
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(DOC / "tuning.png", dpi=90)
    plt.close(figure)


# ============================================================================
# Phase noise by source
# ============================================================================

def plot_phase_noise(run: Path) -> None:
    sources = read_csv(find(run, "jitter", "tt", "jitter_sources.csv"))
    offset = sources.pop("offset_hz")
    figure, axis = plt.subplots(figsize=(6.4, 4.8))
    for name, values in sources.items():
        axis.semilogx(offset, values, label=name.replace("_", " "))
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 8 GHz (dBc/Hz)")
    axis.set_ylim(bottom=-200)
    axis.set_title("Estimated closed-loop phase noise by source, tt\n(schematic, drawn blocks extracted)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, which="both")
    figure.tight_layout()
    figure.savefig(DOC / "phase_noise.png", dpi=90)
    plt.close(figure)


def main(argv) -> int:
    run = Path(argv[1]) if len(argv) > 1 else DEFAULT_RUN
    plot_lock(run)
    plot_tuning(run)
    plot_phase_noise(run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
