#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offsets.py : plots offsets before and after trim
# ---------------------------------------------------------------------------
"""python3 doc/plots/offsets.py RUN OUT.png

RUN is the folder of `signoff sim signoff/fiedux.toml trim --corner tt --out RUN`, 30 mismatch
samples of the extracted column.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NAMES = ("offset_raw_mv", "offset_raw_portb_mv", "trimmed_both_a_mv", "trimmed_both_b_mv")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in NAMES:
            found[match[1]] = float(match[2])
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"the log lacks {missing}")
    return found


def main(run, out):
    logs = sorted(Path(run).glob("spec/trim/tt_sample_*/run.log"))
    if not logs:
        raise FileNotFoundError(f"no trim logs under {run}")
    samples = [figures(log.read_text()) for log in logs]
    figure, axis = plt.subplots(figsize=(5.5, 3.0))
    raw = [sample["offset_raw_mv"] for sample in samples] + [sample["offset_raw_portb_mv"] for sample in samples]
    trimmed = [sample["trimmed_both_a_mv"] for sample in samples] + [sample["trimmed_both_b_mv"] for sample in samples]
    bins = [edge * 2.0 for edge in range(-15, 16)]
    axis.hist(raw, bins=bins, alpha=0.6, label=f"before trim ({len(raw)} amplifiers)")
    axis.hist(trimmed, bins=bins, alpha=0.8, label="after trim")
    axis.axvline(-4, color="grey", linestyle="--", linewidth=1)
    axis.axvline(4, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("Offset (mV)")
    axis.set_ylabel("Amplifiers")
    axis.legend(fontsize=8)
    axis.set_title(f"Offset before and after trim, tt, extracted colrd (make plots: {run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
