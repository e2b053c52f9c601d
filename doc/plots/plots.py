#!/usr/bin/env python3
"""Datasheet plots in doc/plots/ from its committed tables and doc/mismatch.md."""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
STYLES = {
    "typical": dict(color="black", marker="o"),
    "slow_cold": dict(color="tab:blue", marker="v"),
    "slow_hot": dict(color="tab:red", marker="^"),
    "fast_cold": dict(color="tab:green", marker="s"),
}


class DataError(Exception):
    pass


# committed tables: a comment line naming the generator, then a CSV header
def read_table(path, columns):
    if not os.path.isfile(path):
        raise DataError(f"missing table {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DataError(f"{path}: no generator comment on the first line")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or any(column not in rows[0] for column in columns):
        raise DataError(f"{path}: expected columns {', '.join(columns)}")
    table = {}
    for row in rows:
        try:
            values = [float(row[column]) for column in columns[1:]]
        except ValueError:
            raise DataError(f"{path}: unreadable row {row}")
        table.setdefault(row[columns[0]], []).append(values)
    return table


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def new_axes(rows=1, height=3.2):
    figure, axes = plt.subplots(rows, 1, figsize=(6.0, height), sharex=rows > 1)
    for ax in axes if rows > 1 else [axes]:
        ax.grid(True, which="both", color="0.85", linewidth=0.6)
    return figure, axes


def limit_line(ax, value, label):
    ax.axhline(value, color="0.4", linestyle="--", linewidth=1)
    ax.annotate(label, (1.0, value), xycoords=("axes fraction", "data"), xytext=(-4, 3),
                textcoords="offset points", ha="right", fontsize=8, color="0.3")


def plot_gain(folder):
    table = read_table(os.path.join(folder, "conv_gain.csv"),
                       ["corner", "flo_hz", "gain_db", "gain_q_db", "image_rejection_db"])
    figure, (ax_gain, ax_irr) = new_axes(2, 5.2)
    for corner in CORNERS:
        if corner not in table:
            raise DataError(f"conv_gain.csv: no {corner} rows")
        points = sorted(table[corner])
        frequency = [point[0] / 1e9 for point in points]
        ax_gain.plot(frequency, [point[1] for point in points],
                     label=corner, markersize=4, linewidth=1.2, **STYLES[corner])
        ax_irr.plot(frequency, [point[3] for point in points],
                    label=corner, markersize=4, linewidth=1.2, **STYLES[corner])
    limit_line(ax_gain, 20, "limit 20 dB")
    limit_line(ax_irr, 30, "limit 30 dB")
    ax_gain.set_ylabel("I conversion gain (dB)")
    ax_gain.set_ylim(18, 30)
    ax_gain.legend(fontsize=8, ncol=4, loc="lower left")
    ax_irr.set_ylabel("image rejection (dB)")
    ax_irr.set_xlabel("LO frequency (GHz)")
    ax_irr.set_ylim(20, 100)
    save(figure, os.path.join(folder, "conv_gain.png"))


def plot_lna(folder):
    table = read_table(os.path.join(folder, "lna_nf_s11.csv"), ["corner", "frequency_hz", "nf_db", "s11_db"])
    figure, (ax_nf, ax_s11) = new_axes(2, 4.6)
    for corner in CORNERS:
        if corner not in table:
            raise DataError(f"lna_nf_s11.csv: no {corner} rows")
        points = sorted(table[corner])
        frequency = [point[0] / 1e9 for point in points]
        style = dict(color=STYLES[corner]["color"], linewidth=1.2, label=corner)
        ax_nf.plot(frequency, [point[1] for point in points], **style)
        ax_s11.plot(frequency, [point[2] for point in points], **style)
    limit_line(ax_nf, 5.0, "limit 5.0 dB")
    limit_line(ax_s11, -7, "limit -7 dB")
    ax_nf.set_ylabel("LNA NF (dB)")
    ax_nf.set_ylim(2, 5.5)
    ax_s11.set_ylabel("S11 (dB)")
    ax_s11.set_xlabel("frequency (GHz)")
    ax_nf.legend(fontsize=8, ncol=4, loc="lower left")
    save(figure, os.path.join(folder, "lna_nf_s11.png"))


def plot_loop(folder):
    table = read_table(os.path.join(folder, "tia_loop.csv"), ["corner", "frequency_hz", "gain_db", "phase_deg"])
    figure, (ax_gain, ax_phase) = new_axes(2, 4.6)
    for corner in CORNERS:
        if corner not in table:
            continue
        points = sorted(table[corner])
        frequency = [point[0] for point in points]
        style = dict(color=STYLES[corner]["color"], linewidth=1.2, label=corner)
        ax_gain.semilogx(frequency, [point[1] for point in points], **style)
        ax_phase.semilogx(frequency, [point[2] for point in points], **style)
    ax_gain.axhline(0, color="0.4", linewidth=0.8)
    ax_phase.axhline(-180, color="0.4", linewidth=0.8)
    ax_gain.set_ylabel("loop gain (dB)")
    ax_phase.set_ylabel("phase (deg)")
    ax_phase.set_xlabel("frequency (Hz)")
    ax_gain.legend(fontsize=8)
    save(figure, os.path.join(folder, "tia_loop.png"))


# doc/mismatch.md, the Samples table that runs/report.tcl writes
def plot_offset(folder, mismatch):
    if not os.path.isfile(mismatch):
        raise DataError(f"missing {mismatch}")
    with open(mismatch) as handle:
        text = handle.read()
    seeds, before, after = [], [], []
    for seed, first, second in re.findall(r"^\| (\d+) \| (-?[\d.]+) \| (-?[\d.]+) \|", text, re.MULTILINE):
        seeds.append(int(seed))
        before.append(float(first))
        after.append(float(second))
    if len(seeds) < 3:
        raise DataError(f"{mismatch}: fewer than three samples in its table")
    figure, ax = new_axes()
    index = range(len(seeds))
    ax.plot(index, before, "o", color="0.5", markersize=5, label="before trim (code 1000000)")
    ax.plot(index, after, "o", color="black", markersize=5, label="after trim")
    ax.axhspan(-12, 12, color="tab:green", alpha=0.12, label="limit, within 12 mV")
    ax.set_xticks(list(index))
    ax.set_xticklabels([str(seed) for seed in seeds], rotation=90, fontsize=7)
    ax.set_xlabel("mismatch seed, slow_cold")
    ax.set_ylabel("output offset (mV)")
    ax.legend(fontsize=8, loc="lower left")
    save(figure, os.path.join(folder, "offset_trim.png"))


def plot_twotone(folder):
    path = os.path.join(folder, "twotone.csv")
    table = read_table(path, ["frequency_hz", "output_dbv"])
    points = sorted((float(frequency), values[0][0]) for frequency, values in table.items())
    floor = min(point[1] for point in points) - 10
    figure, ax = new_axes()
    ax.vlines([point[0] / 1e6 for point in points], floor, [point[1] for point in points],
              color="black", linewidth=1.5)
    ax.set_ylim(floor, max(point[1] for point in points) + 10)
    ax.set_xlabel("output frequency (MHz)")
    ax.set_ylabel("differential output (dBV)")
    save(figure, os.path.join(folder, "twotone.png"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="folder of the tables, where the plots go")
    parser.add_argument("--mismatch", default="doc/mismatch.md")
    options = parser.parse_args()
    try:
        plot_gain(options.folder)
        plot_lna(options.folder)
        plot_loop(options.folder)
        plot_offset(options.folder, options.mismatch)
        plot_twotone(options.folder)
    except DataError as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
