#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_transfer.py : plots the trim transfer from a trimdac run
# ---------------------------------------------------------------------------
"""python3 doc/plots/trim_transfer.py RUN OUT.png

RUN is the folder of `signoff sim signoff/fiedux.toml trimdac --corner tt,ss,ff --out RUN`. Each
corner's log holds the thresholds that trimdac printed for codes -16 to +15 on both ports.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CODES = list(range(-16, 16))


def transfer(text):
    """(port A, port B) thresholds in mV, code -16 first, from the log's last thra/thrb table."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.split()[:3] == ["Index", "thra", "thrb"]]
    if not starts:
        raise ValueError("the log holds no thra/thrb table")
    rows = []
    for line in lines[starts[-1] + 1:]:
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            rows.append((float(words[1]), float(words[2])))
        elif rows and len(words) != 3 and not line.startswith("-"):
            break
    if len(rows) != len(CODES):
        raise ValueError(f"the table holds {len(rows)} codes, not {len(CODES)}")
    return [row[0] for row in rows], [row[1] for row in rows]


def log_of(run, corner):
    found = sorted(Path(run).glob(f"spec/trimdac/{corner}*/run.log"))
    if not found:
        raise FileNotFoundError(f"no trimdac log at {corner} under {run}")
    return found[0]


def main(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), sharey=True)
    for corner in CORNERS:
        port_a, port_b = transfer(log_of(run, corner).read_text())
        for axis, values in zip(axes, (port_a, port_b)):
            axis.plot(CODES, values, marker=".", linewidth=1, label=corner)
    for axis, port in zip(axes, "AB"):
        axis.set_title(f"Port {port}")
        axis.set_xlabel("Trim code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Threshold (mV)")
    axes[1].legend()
    figure.suptitle(f"Trim transfer, extracted colrd (make plots: {run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
