#!/usr/bin/env python3
"""Draws doc/offset_grid.png: both predictions of |mean| + 3 sigma against cross-coupled length."""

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
for corner, colour in (("slow_cold", "tab:blue"), ("typical", "tab:orange"), ("fast_hot", "tab:red")):
    metastable, path = [], []
    for length in model.LENGTHS_UM:
        amp = model.Amplifier(corner, replace(model.Sizes(), length_cc=length))
        metastable.append(model.bound(model.metastable_offsets(amp, 400, 1)))
        path.append(model.bound(model.path_offsets(amp, 400, 1)))
    axes.plot(model.LENGTHS_UM, metastable, marker="o", color=colour, label=f"{corner}, metastable")
    axes.plot(model.LENGTHS_UM, path, marker="s", color=colour, linestyle="--", label=f"{corner}, path")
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
