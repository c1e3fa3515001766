#!/usr/bin/env python3
"""plot_model_sfdr_freq.py: the model's SFDR against input frequency at the four corners, with
the whole circuit's points.

Usage: plot_model_sfdr_freq.py RECORDS POINTS TITLE OUT.png
RECORDS is build/records of `make model-records`: CORNER/sfdr_freq.txt (n bin fin_mhz sfdr_db
hd2_db hd3_db) and CORNER/model.log, whose circuit_sfdr_db is the bench model's own
whole-circuit run at 4.84375 MHz. POINTS is the table of `make th-sfdr-points` (bin fin_mhz
sfdr_db hd2_db hd3_db vgs_max_v), the whole circuit at tt.
"""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLORS = {"tt": "C0", "ss_cold": "C1", "ss_hot": "C2", "ff_hot": "C3"}
LIMIT = 62.0  # dBc, whole circuit


def circuit_sfdr(log: str) -> float:
    with open(log) as fh:
        for line in fh:
            m = re.search(r"circuit_sfdr_db=([-0-9.eE+]+)", line)
            if m:
                return float(m.group(1))
    raise ValueError(f"{log}: no circuit_sfdr_db")


def main() -> int:
    records, points, title, out = sys.argv[1:5]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for c in CORNERS:
        rows = np.loadtxt(f"{records}/{c}/sfdr_freq.txt", ndmin=2)
        if rows.shape[1] != 6 or not np.all(np.isfinite(rows)):
            print(f"plot_model_sfdr_freq: {c}/sfdr_freq.txt is not a table of 6 columns", file=sys.stderr)
            return 1
        grid = rows[rows[:, 0] == 100]
        bins = rows[rows[:, 0] == 64]
        ax.plot(grid[:, 2], grid[:, 3], "-", color=COLORS[c], lw=1.2, label=f"model, {c}")
        ax.plot(bins[:, 2], bins[:, 3], "o", color=COLORS[c], mfc="none", ms=5)
        ax.plot([4.84375], [circuit_sfdr(f"{records}/{c}/model.log")], "s", color=COLORS[c], ms=6)
    pts = np.loadtxt(points, ndmin=2)
    ax.plot(pts[:, 1], pts[:, 2], "kD", ms=6, label="whole circuit, tt")
    ax.plot([], [], "ks", ms=6, label="whole circuit at 4.84 MHz (bench model)")
    ax.plot([], [], "ko", mfc="none", ms=5, label="model, 64-sample bins")
    ax.axhline(LIMIT, color="k", ls="--", lw=0.8)
    ax.text(3.45, LIMIT + 1, "whole-circuit limit 62 dBc", fontsize=8)
    ax.set_xlim(0, 5)
    ax.set_ylim(40, 110)
    ax.set_xlabel("input frequency (MHz), full scale, 10 MS/s")
    ax.set_ylabel("SFDR (dBc)")
    ax.set_title(title, fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
