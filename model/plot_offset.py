#!/usr/bin/env python3
"""Draws doc/offset_grid.png: predicted |mean| + 3 sigma against cross-coupled length."""

import os
import sys
from dataclasses import replace

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import offset_kcl as model  # noqa: E402

OUT = os.path.join(model.ROOT, "doc", "offset_grid.png")

figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
for corner in ("slow_cold", "typical", "fast_hot"):
    bounds = []
    for length in model.LENGTHS_UM:
        amp = model.Amplifier(corner, replace(model.Sizes(), length_cc=length))
        bounds.append(model.bound(model.monte_carlo(amp, 400, 1, 100e-12, 25e-15)))
    axes.plot(model.LENGTHS_UM, bounds, marker="o", label=corner)
axes.axhline(45, color="black", linestyle="--", linewidth=1, label="limit")
axes.axhline(30, color="grey", linestyle=":", linewidth=1, label="stretch")
axes.axvline(0.5, color="grey", linewidth=0.8)
axes.set_xlabel("cross-coupled length (um)")
axes.set_ylabel("|mean| + 3 sigma (mV)")
axes.set_ylim(0, 50)
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig(OUT)
print(OUT)
