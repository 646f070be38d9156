#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# read_waveform.py : plots a port A read from an access run
# ---------------------------------------------------------------------------
"""python3 doc/plots/read_waveform.py RUN OUT.png

RUN is the folder of `signoff sim signoff/fiedux.toml access --corner ss --out RUN`. The script runs
that run's deck again in its folder with an ASCII raw file, and plots port A's read of a 1 in cycle 1:
CLKA, sense enable, the critical column's bitlines and DOUTA15.
"""

import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
SIGNALS = {"v(clka)": "CLKA", "v(xm.saea)": "SAEA", "v(xm.bla15)": "BLA15", "v(xm.blba15)": "BLBA15",
           "v(douta15)": "DOUTA15"}
WINDOW_NS = (5.8, 9.0)      # cycle 1, its edge at 6 ns


def read_raw(path):
    """{name: [values]} from an ngspice ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + number].split()[1].lower() for number in range(count)]
    data = lines[lines.index("Values:") + 1:]
    values = {name: [] for name in names}
    words = " ".join(data).split()
    for point in range(len(words) // (count + 1)):
        row = words[point * (count + 1): (point + 1) * (count + 1)]
        for name, word in zip(names, row[1:]):
            values[name].append(float(word.split(",")[0]))
    return values


def main(run, out):
    decks = sorted(Path(run).glob("spec/access/ss*/run.sp"))
    if not decks:
        raise FileNotFoundError(f"no access deck at ss under {run}")
    folder = decks[0].parent
    lines = [f"osdi '{PDK / name}'" for name in OSDI] + ["set num_threads=1", "set filetype=ascii"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    raw = folder / "access.raw"
    subprocess.run(["ngspice", "-b", "-r", raw.name, "run.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    values = read_raw(raw)
    time = [seconds * 1e9 for seconds in values["time"]]
    kept = [index for index, moment in enumerate(time) if WINDOW_NS[0] <= moment <= WINDOW_NS[1]]
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    for name, label in SIGNALS.items():
        axis.plot([time[index] for index in kept], [values[name][index] for index in kept], linewidth=1, label=label)
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    axis.set_title(f"Read of a 1 on port A, ss, 1.08 V, extracted colrd (make plots: {run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
