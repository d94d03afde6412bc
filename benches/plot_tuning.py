"""Plots f against vtune for every band from a vco bench run's tuning.csv."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title", default="Tuning curves at tt, transistor schematic")
    arguments = parser.parse_args()

    data = np.loadtxt(arguments.csv, delimiter=",", skiprows=1, ndmin=2)
    codes = np.unique(data[:, 0]).astype(int)
    if data.shape[1] != 3 or codes.size < 2:
        raise SystemExit(f"{arguments.csv}: expected code, vtune and f for two or more bands")
    figure, axis = plt.subplots(figsize=(6, 4.5), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, codes.size))
    for code, colour in zip(codes, colours):
        rows = data[data[:, 0] == code]
        rows = rows[np.argsort(rows[:, 1])]
        axis.plot(rows[:, 1], rows[:, 2] / 1e9, marker=".", markersize=3, linewidth=0.7, color=colour)
        axis.annotate(str(code), (rows[-1, 1], rows[-1, 2] / 1e9), xytext=(3, 0), textcoords="offset points",
                      fontsize=5, va="center", color=colour)
    axis.axhline(2.4, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("f (GHz)")
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
