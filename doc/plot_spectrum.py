#!/usr/bin/env python3
"""plot_spectrum.py: the datasheet's spectrum plot of a bench's 64 held samples.

Usage: plot_spectrum.py RUN_DIR/NAME TITLE OUT.png
Reads NAME.spec (ngspice's fft of the record, as written by the bench) and draws the bins in
dBFS against frequency (bin k of 64 at 10 MS/s is k x 156.25 kHz), bin N/2 halved as
meas/gaybo_meas.tcl does. Generated plots are committed under doc/plots with this script as
their generator.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FS = 10e6
N = 64


def main() -> int:
    base, title, out = sys.argv[1:4]
    rows = np.loadtxt(base + ".spec")
    mag = rows[:, 1]
    if len(mag) != N // 2 + 1 or not np.all(np.isfinite(mag)):
        print(f"plot_spectrum: {base}.spec is not a 33-bin spectrum", file=sys.stderr)
        return 1
    # ngspice scales bin N/2 by 2/N like the others, so a tone at fs/2 reads twice its amplitude
    mag = mag.copy()
    mag[-1] /= 2
    full_scale = 0.6  # differential peak at full scale, V
    db = 20 * np.log10(np.maximum(mag, 1e-12) / full_scale)
    f = np.arange(len(mag)) * FS / N / 1e6
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.vlines(f, -160, db, lw=2)
    ax.set_ylim(-140, 5)
    ax.set_xlim(-0.1, 5.1)
    ax.set_xlabel("frequency (MHz), 64 held samples at 10 MS/s")
    ax.set_ylabel("dBFS (0.6 V peak)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
