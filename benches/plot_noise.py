"""Plots the estimated phase noise by source from a noise run's phase_noise.csv."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

INPUTS = ["pump", "r1", "r3", "divider", "reference", "detector", "buffer", "supply"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="the command that made the csv, printed under the plot")
    arguments = parser.parse_args()

    with open(arguments.csv) as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise SystemExit(f"{arguments.csv}: too few rows to plot")
    names = [name.removesuffix("_dbc") for name in rows[0][1:]]
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise SystemExit(f"{arguments.csv}: {error}") from error
    columns = dict(zip(names, data[:, 1:].T))
    missing = [name for name in INPUTS + ["vco_free_running", "total"] if name not in columns]
    if missing:
        raise SystemExit(f"{arguments.csv}: no column for {', '.join(missing)}")
    through_top = [name for name in columns if name.startswith("vco_top_")]
    if not through_top:
        raise SystemExit(f"{arguments.csv}: no column of the noise at top")
    f = data[:, 0]

    # the oscillator's groups add up to one closed-loop trace
    vco = 10 * np.log10(sum(10 ** (columns[name] / 10) for name in columns if name.startswith("vco_")
                            and name != "vco_free_running"))
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.semilogx(f, columns["vco_free_running"], color="grey", linestyle="--", linewidth=0.9,
                  label="vco, free-running")
    axis.semilogx(f, vco, linewidth=1.0, label="vco")
    axis.semilogx(f, 10 * np.log10(sum(10 ** (columns[name] / 10) for name in through_top)), linewidth=1.0,
                  linestyle=":", label="vco, through top")
    for name in INPUTS:
        axis.semilogx(f, columns[name], linewidth=1.0, label=name)
    axis.semilogx(f, columns["total"], color="black", linewidth=1.6, label="total")
    axis.axvspan(10e3, 20e6, color="0.93", zorder=0)
    axis.set_ylim(-170, -80)
    axis.set_xlabel("offset from 2.4 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Phase noise by source at tt, estimate on the schematics with the extracted bank", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.text(0.01, 0.01, arguments.run, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
