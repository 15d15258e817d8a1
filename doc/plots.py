#!/usr/bin/env python3
"""Datasheet curves from signoff run folders."""

import csv
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

DOC = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["typical", "slow_cold", "sf_cold", "fast_hot", "fs_hot"]
# the trim table also runs slow_cold's process and supply at 85 C
TRIM_CORNERS = ["typical", "slow_cold", "slow_hot", "sf_cold", "fast_hot", "fs_hot"]


def rows(folder, row):
    path = os.path.join(folder, "spec", "values.csv")
    with open(path, newline="") as handle:
        found = [line for line in csv.DictReader(handle) if line["row"] == row]
    if not found:
        sys.exit(f"no {row} values in {path}")
    return found


def where_value(where, key):
    match = re.search(rf"{key}=([-0-9.]+)", where)
    return float(match.group(1)) if match else None


def logged(log, name):
    with open(log) as handle:
        return [float(value) for value in re.findall(rf"^{name} = ([-0-9.eE+]+)$", handle.read(), re.M)]


def save(figure, axes, name):
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, name))


def access_plot(folder):
    table = {}
    for log in glob.glob(os.path.join(folder, "**", "spec", "read", "*_trim_*", "run.log"), recursive=True):
        corner, trim = os.path.basename(os.path.dirname(log)).rsplit("_trim_", 1)
        values = logged(log, "access_ns")
        if len(values) > 1:
            sys.exit(f"more than one access_ns in {log}")
        if values and corner in TRIM_CORNERS:
            table.setdefault(corner, {})[int(float(trim))] = values[0]
    if not table:
        sys.exit(f"no read testbench runs with an access_ns under {folder}")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in TRIM_CORNERS:
        codes = sorted(table.get(corner, {}))
        if codes:
            axes.plot(codes, [table[corner][code] for code in codes], marker="o", label=corner)
    axes.axhline(5, color="black", linestyle="--", linewidth=1, label="limit")
    axes.set_xticks([0, 1, 2, 3])
    axes.set_xlabel("trim code")
    axes.set_ylabel("CLK to DOUT (ns)")
    save(figure, axes, "access_trim.png")


def offset_plot(folder):
    samples = {}
    for log in glob.glob(os.path.join(folder, "spec", "offset", "*_sample_*", "run.log")):
        corner = os.path.basename(os.path.dirname(log)).rsplit("_sample_", 1)[0]
        values = logged(log, "offset_mv")
        if len(values) != 1:
            sys.exit(f"no single offset_mv in {log}")
        samples.setdefault(corner, []).append(values[0])
    if set(samples) != set(CORNERS):
        sys.exit(f"offset samples found for {sorted(samples)}")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist([samples[corner] for corner in CORNERS], bins=12, label=CORNERS, stacked=True)
    axes.axvline(-45, color="black", linestyle="--", linewidth=1)
    axes.axvline(45, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    save(figure, axes, "offset_histogram.png")


def sleep_plot(folder):
    points = sorted((where_value(line["where"], "temp"), float(line["value"]))
                    for line in rows(folder, "sleep_current"))
    if len(points) < 2 or any(temp is None for temp, _ in points):
        sys.exit("sleep_current needs two or more temperatures")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot([temp for temp, _ in points], [value for _, value in points], marker="o",
              label="fast_hot process and supply")
    axes.axhline(2.0, color="black", linestyle="--", linewidth=1, label="limit")
    axes.axhline(0.5, color="grey", linestyle=":", linewidth=1, label="stretch")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("sleep current (uA)")
    save(figure, axes, "sleep_temperature.png")


# a folder given as - leaves its curve as it is
if len(sys.argv) != 4:
    sys.exit("usage: plots.py TRIMS_DIR|- OFFSET_DIR|- SLEEP_DIR|-")
for plot, folder in zip([access_plot, offset_plot, sleep_plot], sys.argv[1:]):
    if folder != "-":
        plot(folder)
