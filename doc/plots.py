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


def trim_plot(folder):
    table = {}
    for corner in CORNERS:
        log = os.path.join(folder, "spec", "sense", corner, "run.log")
        if not os.path.exists(log):
            sys.exit(f"no sense testbench run at {corner} under {folder}")
        for code in range(4):
            split = logged(log, f"split_trim{code}_mv")
            access = logged(log, f"access_trim{code}_ns")
            if len(split) != 1 or len(access) != 1:
                sys.exit(f"no single split and access at code {code} in {log}")
            table.setdefault(corner, {})[code] = (split[0], access[0])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5), dpi=100, sharex=True)
    for corner in CORNERS:
        codes = sorted(table[corner])
        upper.plot(codes, [table[corner][code][0] for code in codes], marker="o", label=corner)
        lower.plot(codes, [table[corner][code][1] for code in codes], marker="o", label=corner)
    upper.axhline(70, color="black", linestyle="--", linewidth=1, label="limit")
    lower.axhline(5, color="black", linestyle="--", linewidth=1, label="limit")
    upper.set_ylabel("split at SAE (mV)")
    lower.set_ylabel("CLK to DOUT (ns)")
    lower.set_xticks([0, 1, 2, 3])
    lower.set_xlabel("trim code")
    save(figure, upper, "trim.png")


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
    sys.exit("usage: plots.py SIGNOFF_DIR|- OFFSET_DIR|- SLEEP_DIR|-")
for plot, folder in zip([trim_plot, offset_plot, sleep_plot], sys.argv[1:]):
    if folder != "-":
        plot(folder)
