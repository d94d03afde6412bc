"""Plots the phase error at the PFD inputs, cycle by cycle, from a loop run's phase_error.csv."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title", default="Lock transient at tt, transistor schematic")
    arguments = parser.parse_args()

    data = np.loadtxt(arguments.csv, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise SystemExit(f"{arguments.csv}: too few cycles to plot")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(data[:, 0] * 1e6, data[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.8)
    axis.axhline(20, color="grey", linewidth=0.6, linestyle="--")
    axis.axhline(-20, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("t_div - t_ref (ps)")
    axis.set_title(arguments.title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
