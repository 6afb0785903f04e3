# Usage: python3 doc/plots.py resolve RUN_FOLDER PNG | snr DATA PNG | levels TABLE PNG
# Draws the datasheet's curves from the data files that the benches leave in their run folders.
import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SystemExit(f"{path}: expected {count} time and value pairs a line")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


# COMPARATOR RESOLVE
# comp_step.txt holds v(top) v(dec) v(strobe) v(go) v(gref) v(bot0).
def resolve(folder, png):
    time, (top, dec, strobe, go, gref, bottom) = columns(f"{folder}/comp_step.txt", 6)
    vdd = strobe.max()
    swing = bottom - bottom[0]
    high = (np.abs(swing) > 0.15).astype(int)
    steps = np.flatnonzero(np.diff(high) != 0)
    if len(steps) < 4:
        raise SystemExit(f"{folder}: fewer than four bottom-plate edges")
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.5), sharex="col", dpi=100)
    for column, (hold, step, name) in enumerate(((steps[0], steps[1], "TOP 37 uV below"),
                                                 (steps[2], steps[3], "TOP 37 uV above"))):
        level = top[hold - 5]
        window = (time > time[step] - 0.3e-6) & (time < time[step] + 2.0e-6)
        t = (time[window] - time[step]) * 1e6
        axes[0, column].plot(t, (top[window] - level) * 1e6, color="tab:blue")
        axes[0, column].set_ylim(-120, 120)
        axes[0, column].set_title(name, fontsize=10)
        axes[1, column].plot(t, (go[window] - gref[window]) * 1e3, color="tab:red", label="GO - GREF")
        strobes = np.flatnonzero(np.diff((strobe[window] > vdd / 2).astype(int)) == 1)
        # read 15 ns into each strobe, as the bench does
        latched = [np.interp(time[window][i] + 15e-9, time, dec) > vdd / 2 for i in strobes]
        axes[1, column].scatter(t[strobes], [400 if d else -400 for d in latched], s=8,
                                color="black", label="DEC at each strobe (high up)")
        axes[1, column].set_ylim(-500, 500)
        axes[1, column].set_xlabel("time after the step (us)")
    axes[0, 0].set_ylabel("TOP from its level (uV)")
    axes[1, 0].set_ylabel("GO - GREF (mV)")
    axes[1, 1].legend(loc="center right", fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


# SNR AGAINST LEVEL
# snr_curve.txt is written by tcl/snr_curve.tcl: level_db amplitude_v model_fit_db ideal_fit_db.
def snr(path, png):
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[1] != 4 or len(data) < 2:
        raise SystemExit(f"{path}: expected four columns and at least two levels")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(data[:, 0], data[:, 3], color="grey", linestyle="--", marker=".", label="ideal mu-255 coder")
    axis.plot(data[:, 0], data[:, 2], color="tab:blue", marker="o", markersize=3, label="model")
    axis.set_xlabel("1020 Hz tone peak (dB below 0.3 V)")
    axis.set_ylabel("SNR against a fitted tone (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


# DECISION-LEVEL ERROR
# The table that make levels prints: S L V lower_mv upper_mv step_uv midpoint_mv error, a row a level.
def levels(path, png):
    rows = []
    with open(path) as table:
        for line in table:
            words = line.split()
            if len(words) == 8 and all(w.lstrip("-").isdigit() for w in words[:3]):
                sign, segment, step = (int(w) for w in words[:3])
                index = 128 + 16 * segment + step if sign else 127 - 16 * segment - step
                rows.append((index, float(words[7])))
    if len(rows) != 255:
        raise SystemExit(f"{path}: {len(rows)} levels, not 255")
    rows.sort()
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot([r[0] for r in rows], [r[1] for r in rows], color="tab:blue", marker=".", markersize=3, linewidth=0.8)
    for limit in (-0.5, 0.5):
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    axis.set_xlim(0, 256)
    axis.set_ylim(-0.6, 0.6)
    axis.set_xlabel("code index n (0 most negative, 255 most positive)")
    axis.set_ylabel("error from G.711 (steps)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("resolve", "snr", "levels"):
        raise SystemExit("usage: python3 doc/plots.py resolve RUN_FOLDER PNG | snr DATA PNG | levels TABLE PNG")
    globals()[sys.argv[1]](sys.argv[2], sys.argv[3])
