#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


def columns(path, count):
    """Reads a wrdata file whose vectors share one scale, as scale plus values."""
    if not path.is_file():
        sys.exit(f"missing run output {path}: run `make plots`")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count or len(data) < 10:
        sys.exit(f"unexpected shape {data.shape} in {path}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def plot_function(out):
    time, (vout, vin) = columns(RUNS / "artpga.sim.function/spec/function/tt/function.txt", 2)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(time * 1e6, vin, label="VIN pin")
    axis.plot(time * 1e6, vout, label="VOUT")
    for start, label in ((20, "G=1"), (70, "G=2"), (120, "G=4"), (170, "G=8")):
        axis.text(start + 2, 2.75, label, fontsize=8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_ylim(0, 3.0)
    axis.set_title("Power-up and the four gain codes, tt (function bench)", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def plot_loop(out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for gain in (1, 2, 4, 8):
        frequency, (gain_db, phase_deg) = columns(
            RUNS / f"artpga.sim.loop/spec/loop/tt/loop_g{gain}_vout20.txt", 2)
        magnitude.semilogx(frequency, gain_db, label=f"G={gain}")
        phase.semilogx(frequency, phase_deg, label=f"G={gain}")
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_ylim(-40, 110)
    phase.set_ylim(-270, 10)
    magnitude.set_xlim(1, 1e8)
    magnitude.set_title("Broken main loop at VOUT = 2.0 V, tt (loop bench)", fontsize=9)
    magnitude.legend(fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def plot_closed_loop(out):
    sweep = ROOT / "build" / "model" / "sweep_tt.csv"
    if not sweep.is_file():
        sys.exit(f"missing model sweep {sweep}: run `make model-sweep`")
    model = np.genfromtxt(sweep, delimiter=",", names=True)
    if model.size < 10 or "gain_db" not in model.dtype.names:
        sys.exit(f"unexpected content in {sweep}")
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for gain, colour in zip((1, 2, 4, 8), ("C0", "C1", "C2", "C3")):
        path = RUNS / f"artpga.sim.model/spec/model/tt/closed_loop_g{gain}"
        frequency, (real, imaginary) = wrdata(path)
        axis.semilogx(frequency, 20 * np.log10(np.hypot(real, imaginary)), color=colour,
                      label=f"G={gain} extracted")
        points = model[model["gain"] == gain]
        axis.semilogx(points["freq_hz"], points["gain_db"], color=colour, linestyle="--",
                      label=f"G={gain} model")
    axis.set_xlim(1e4, 2e7)
    axis.set_ylim(-20, 25)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT / VIN (dB)")
    axis.set_title("Closed loop at VOUT = 2.0 V, tt (model bench and model sweep)", fontsize=9)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def plot_model_steps(out):
    """The transistors' output steps at each gain beside the model's, from the model_step bench."""
    folder = RUNS / "artpga.sim.model_step/spec/model_step/tt"
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.4), sharex=True, sharey=True)
    for axis, gain in zip(axes.flat, (1, 2, 4, 8)):
        transistors = folder / f"step_g{gain}"
        model = folder / f"model_step_g{gain}.csv"
        for path in (transistors, model):
            if not path.is_file():
                sys.exit(f"missing run output {path}: run `make model-compare`")
        spice = np.loadtxt(transistors)
        replay = np.genfromtxt(model, delimiter=",", skip_header=1)
        if spice.ndim != 2 or replay.ndim != 2 or len(spice) < 10 or len(replay) < 10:
            sys.exit(f"unexpected content in {transistors} or {model}")
        for data, label, style in ((spice, "extracted", "-"), (replay, "model", "--")):
            keep = (data[:, 0] > 1e-6) & (data[:, 0] < 42e-6)
            axis.plot(data[keep, 0] * 1e6, data[keep, 1], style, label=label)
        axis.set_title(f"G={gain}", fontsize=8)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("time (us)")
    for axis in axes[:, 0]:
        axis.set_ylabel("VOUT (V)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("VOUT from 1.35 to 2.55 V and back through 10 kOhm, tt (model_step bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def wrdata(path):
    """Reads a wrdata file of one complex vector: frequency, real, imaginary."""
    if not path.is_file():
        sys.exit(f"missing run output {path}: run `make model-fit`")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        sys.exit(f"unexpected shape {data.shape} in {path}")
    return data[:, 0], (data[:, 1], data[:, 2])


if __name__ == "__main__":
    plot_function(ROOT / "doc" / "function_tt.png")
    plot_loop(ROOT / "doc" / "loop_tt.png")
    plot_closed_loop(ROOT / "doc" / "closed_loop_tt.png")
    plot_model_steps(ROOT / "doc" / "model_steps_tt.png")
