#!/usr/bin/env python3
"""plot_curves.py: the datasheet's step-settling and calibration curves.

Usage: plot_curves.py STEP_DIR READY_DIR OUT_DIR LABEL
Reads th_step_wave.txt (the held differential output of th_step) from STEP_DIR and
th_ready_code.txt (the trim code and ready through power-up and calibration) from READY_DIR, as
the benches write them, and draws th_step.png and th_ready_code.png in OUT_DIR. LABEL names the
run in the titles. Generated plots are committed under doc/plots with this script as their
generator.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HOLD_START = 2849e-9  # the stretched hold after the step
READ_AT = 2889e-9  # 40 ns into hold
HOLD_END = 3248e-9
SUPPLY_UP = 0.15e-6  # th_ready ramps vdd over the first 100 ns


def step(path, out, label):
    t, vd = np.loadtxt(path, usecols=(0, 1), unpack=True)
    final = np.interp(HOLD_END, t, vd)
    win = (t >= HOLD_START) & (t <= HOLD_START + 100e-9)
    err = np.abs(vd[win] - final) * 1e3
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    a1.plot((t[win] - HOLD_START) * 1e9, vd[win])
    a1.set_ylabel("outp - outn (V)")
    a1.set_title(f"Full-scale step, the hold after it\n({label})", fontsize=10)
    a2.semilogy((t[win] - HOLD_START) * 1e9, np.maximum(err, 1e-4))
    a2.axhline(1.0, color="r", lw=0.8)
    a2.axvline((READ_AT - HOLD_START) * 1e9, color="k", lw=0.8, ls=":")
    a2.set_ylabel("|error| (mV)")
    a2.set_xlabel("time into hold (ns)")
    a2.text(42, 1.3, "1 mV limit at 40 ns", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def code(path, out, label):
    t, c, _, rdy = np.loadtxt(path, usecols=(0, 1, 2, 3), unpack=True)
    up = t >= SUPPLY_UP  # the code reads as a ratio to vdd, meaningless while vdd ramps
    t, c, rdy = t[up], c[up], rdy[up]
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(t * 1e6, c, label="trim code")
    ax.plot(t * 1e6, rdy * 60, label="ready (x60)", lw=0.8)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("code")
    ax.set_ylim(-2, 66)
    ax.set_title(f"Trim code through power-up and calibration\n({label})", fontsize=10)
    ax.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main() -> int:
    step_dir, ready_dir, out_dir, label = sys.argv[1:5]
    step(f"{step_dir}/th_step_wave.txt", f"{out_dir}/th_step_tt.png", label)
    code(f"{ready_dir}/th_ready_code.txt", f"{out_dir}/th_ready_code_tt.png", label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
