"""Writes doc/notch_sweep.png and doc/calibration.png from a frontend run folder."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from dolmen import spice  # noqa: E402
import frontend  # noqa: E402


def notch_sweep(folder, output):
    frequency, magnitude = spice.read_table(folder / "sweep.txt", 1)
    third = magnitude[2::3, 0]
    fundamental = magnitude[0::3, 0]
    codes = np.arange(64)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(codes, 20 * np.log10(third), label="3 GHz")
    axis.plot(codes, 20 * np.log10(fundamental), label="1 GHz")
    axis.axvline(int(np.argmin(third)), color="grey", linewidth=0.8)
    axis.set_xlabel("bank code")
    axis.set_ylabel("LNTA output, dB(V/V)")
    axis.set_title(f"Detected output over the codes ({folder.name}, extracted core)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def calibration(folder, output):
    time, column = spice.read_columns(folder / "run.txt", frontend.COLUMNS)
    vdd = max(column["done"].max(), 1.0)
    code = sum((column[f"d{bit}"] > vdd / 2).astype(int) << bit for bit in range(6))
    figure, axes = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    axes[0].step(time * 1e9, code, where="post")
    axes[0].set_ylabel("bank code")
    # the LO and the tones start on RUN
    run = time[np.argmax(column["run"] > vdd / 2)]
    axes[0].axvline(run * 1e9, color="grey", linewidth=0.8)
    axes[0].set_title(f"Calibration, then two tones ({folder.name}, extracted core)", fontsize=9)
    axes[1].plot(time * 1e9, column["voutip"] - column["voutin"], linewidth=0.6)
    axes[1].set_ylabel("I output, V")
    axes[1].set_xlabel("time, ns")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    run = Path(sys.argv[1])
    notch_sweep(run, Path("doc/notch_sweep.png"))
    if (run / "run.txt").exists():
        calibration(run, Path("doc/calibration.png"))
