#!/usr/bin/env python3
"""plot_model_sfdr_amp.py: the model's SFDR against input amplitude at 4.84375 MHz, four corners.

Usage: plot_model_sfdr_amp.py RECORDS TITLE OUT.png
RECORDS is build/records of `make model-records`: CORNER/sfdr_amp.txt (dbfs amp_v sfdr_db
hd2_db hd3_db).
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LIMIT = 62.0  # dBc, whole circuit at full scale


def main() -> int:
    records, title, out = sys.argv[1:4]
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for c in CORNERS:
        rows = np.loadtxt(f"{records}/{c}/sfdr_amp.txt", ndmin=2)
        if rows.shape[1] != 5 or not np.all(np.isfinite(rows)):
            print(f"plot_model_sfdr_amp: {c}/sfdr_amp.txt is not a table of 5 columns", file=sys.stderr)
            return 1
        ax.plot(rows[:, 0], rows[:, 2], "o-", ms=3, lw=1.2, label=f"model, {c}")
    ax.axhline(LIMIT, color="k", ls="--", lw=0.8)
    ax.text(-41.5, LIMIT + 1, "whole-circuit limit 62 dBc", fontsize=8)
    ax.set_xlabel("input amplitude (dBFS, 0 dBFS = 1.2 Vpp differential), 4.84375 MHz")
    ax.set_ylabel("SFDR (dBc)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
