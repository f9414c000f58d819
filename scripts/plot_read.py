#!/usr/bin/env python3
"""Bit lines, latch clock and DOUT over the first reads after calibration.

    plot_read.py RUN_FOLDER OUTPUT.png [READS]

RUN_FOLDER is a signoff run folder of the read bench at one corner, holding waves.txt.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column_benches import WAVES as SIGNALS  # the read deck writes its columns in this order

PERIOD_NS = 50.0


def read_waves(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2 * len(SIGNALS):
        raise ValueError(f"{path}: {data.shape[1]} columns, {2 * len(SIGNALS)} or more expected")
    time_ns = data[:, 0] * 1e9
    return time_ns, {name: data[:, 2 * k + 1] for k, name in enumerate(SIGNALS)}


def main(folder, output, reads=6):
    time_ns, waves = read_waves(Path(folder) / "waves.txt")
    vdd = waves["clk"].max()
    done = np.flatnonzero(waves["cal_done"] > vdd / 2)
    if done.size == 0:
        sys.exit(f"{folder}: CAL_DONE never rises")
    word_lines = np.max([waves[f"wl{k}"] for k in range(16)], axis=0)
    first = np.flatnonzero((time_ns > time_ns[done[0]]) & (word_lines > vdd / 2))
    if first.size == 0:
        sys.exit(f"{folder}: no word line rises after CAL_DONE")
    start = time_ns[first[0]] - PERIOD_NS / 5
    stop = start + 2 * PERIOD_NS * reads + PERIOD_NS / 2
    window = (time_ns >= start) & (time_ns <= stop)
    time_ns = time_ns[window]

    figure, (lines, logic) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=110, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    lines.plot(time_ns, waves["bla"][window], lw=0.9, label="BLA")
    lines.plot(time_ns, waves["blb"][window], lw=0.9, label="BLB")
    lines.set_ylabel("bit lines (V)")
    lines.legend(fontsize=8, loc="upper right")
    lines.grid(alpha=0.3)

    logic.plot(time_ns, word_lines[window], lw=0.8, color="tab:green", label="WL")
    logic.plot(time_ns, waves["lclk"][window], lw=0.8, color="gray", label="LCLK")
    logic.plot(time_ns, waves["dout"][window], lw=1.2, color="tab:red", label="DOUT")
    logic.set_ylabel("V")
    logic.set_xlabel("time (ns)")
    logic.legend(fontsize=7, loc="upper right", ncol=3)
    logic.grid(alpha=0.3)
    lines.set_title(f"first {reads} reads after CAL_DONE, {Path(folder).name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:]))
