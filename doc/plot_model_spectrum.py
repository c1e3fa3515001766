#!/usr/bin/env python3
"""plot_model_spectrum.py: the spectrum of the model's long record.

Usage: plot_model_spectrum.py RECORD TITLE OUT.png
RECORD is a held-value record (value, track and hold columns in wrdata's form), a whole number
of input periods long; the bins are drawn as tone amplitudes in dBFS against frequency.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FS = 10e6
FULL_SCALE = 0.6  # differential peak at full scale, V


def main() -> int:
    rec, title, out = sys.argv[1:4]
    rows = np.loadtxt(rec, ndmin=2)
    if rows.shape[1] != 6 or not np.all(np.isfinite(rows)):
        print(f"plot_model_spectrum: {rec} is not a held-value record", file=sys.stderr)
        return 1
    v = rows[:, 1]
    n = len(v)
    mag = np.abs(np.fft.rfft(v)) * 2 / n
    mag[0] /= 2
    if n % 2 == 0:
        mag[-1] /= 2
    db = 20 * np.log10(np.maximum(mag, 1e-15) / FULL_SCALE)
    f = np.arange(len(mag)) * FS / n / 1e6
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(f, db, lw=0.6)
    ax.set_ylim(max(db.min() - 5, -220), 5)
    ax.set_xlim(0, FS / 2e6)
    ax.set_xlabel(f"frequency (MHz), {n} held samples at 10 MS/s")
    ax.set_ylabel("dBFS (0.6 V peak)")
    ax.set_title(title, fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
