#!/usr/bin/env python3
"""Input offset of the 7T latch sense amplifier, predicted two ways from its KCL.

The metastable prediction adapts the method of Design Optimization of Sense
Amplifiers using Deeply-scaled FinFET Devices (Sections III.B and III.C).  KCL
at out, outb and the footer node is solved with scipy's root finder, with SAE
high and both bitlines 50 mV below the supply as in the offset testbench, for
each fixed-seed draw of threshold and current-factor shifts scaled from the
kit's mismatch coefficients.  The kit's width and length shifts are folded
into the current factor.  Here the isolating pair is off once SAE is high and
counts only through its leakage, so no bitline difference can bring out and
outb together as in the reference.  The offset of a draw is taken instead as
out minus outb at the metastable point, because the bitlines are sampled onto
out and outb before SAE rises.

The path prediction is a correction to that figure.  It integrates KCL at out,
the bitline and the footer node with scipy from the start of the SAE ramp
along the common-mode path (out equal to outb), and linearises the
differential mode about that path.  A shift is referred to the input by the
difference it has built up at the end of the integration, divided by what a
unit bitline difference at the start has grown to.  The isolating pair's
channel charge, released as SAE turns it off, is shared equally between out
and the bitline.

Every device, the footer included, uses an all-region current of the EKV form
fitted to the kit at each corner.  In weak inversion it reduces to the
subthreshold law of the reference's equation (1) with a DIBL term added.

    python3 model/offset_kcl.py fit                 refit every corner from the kit
    python3 model/offset_kcl.py point --corner typical
    python3 model/offset_kcl.py grid --corner fast_hot
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares, root

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "dahsen.limits.toml")
SWEEP_DECK = os.path.join(ROOT, "model", "iv_sweep.sp")
TABLE = os.path.join(ROOT, "model", "device_fit.csv")
KIT = "ihp-sg13g2"

LENGTHS_UM = [0.13, 0.2, 0.3, 0.4, 0.5, 0.7, 1.0]
SWEEP_VDS = [0.025, 0.1, 0.3, 0.6, 1.32]
BOLTZMANN_OVER_Q = 8.617333e-5


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    """Widths and lengths in um; the cross-coupled pair shares one length."""
    length_cc: float = 0.5
    width_n: float = 2.0
    width_p: float = 0.6
    width_iso: float = 1.0
    width_foot: float = 2.0
    length_short: float = 0.13
    load_ff: float = 2.0


# corners and kit

def corners(kit=KIT, limits=LIMITS):
    if kit != KIT:
        raise ModelError(f"unknown kit {kit!r}: the model is fitted to {KIT} only")
    with open(limits, "rb") as handle:
        spec = tomllib.load(handle)
    if spec.get("kit") != KIT:
        raise ModelError(f"limits file names kit {spec.get('kit')!r}, not {KIT}")
    return {c["name"]: c for c in spec["corner"]}


def corner(name, kit=KIT):
    table = corners(kit)
    if name not in table:
        raise ModelError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return table[name]


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, KIT, "libs.tech", "ngspice", "models")


def kit_mismatch():
    """Pelgrom coefficients of the kit's mismatch library, in V um, 1 um and m."""
    path = os.path.join(kit_models(), "sg13g2_moslv_mismatch.lib")
    found = {}
    with open(path) as handle:
        for line in handle:
            hit = re.match(r"\s*\.param\s+sg13g2_lv_(nmos|pmos)_(\w+)_mm\s*=\s*(\S+)", line)
            if hit:
                found[(hit.group(1), hit.group(2))] = float(hit.group(3))
    result = {}
    for kind in ("nmos", "pmos"):
        try:
            result[kind] = {
                "avt": found[(kind, "delvto")],
                "abeta": found[(kind, "factuo")],
                "dw": found[(kind, "dw")],
                "dl": found[(kind, "dl")],
            }
        except KeyError as missing:
            raise ModelError(f"kit mismatch coefficient {missing} not found in {path}")
    return result


# device current, EKV form

def softplus(x):
    return np.logaddexp(0.0, x)


def current(p, vg, vd, vs, width_um):
    """Drain current in A; voltages in V referred to the bulk (PMOS mirrored)."""
    ut = p["ut"]
    vp = (vg - p["vt0"] + p["dibl"] * (vd - vs)) / p["n"]
    forward = softplus((vp - vs) / (2 * ut)) ** 2
    reverse = softplus((vp - vd) / (2 * ut)) ** 2
    overdrive = 2 * ut * softplus((vp - vs) / (2 * ut))
    return (width_um * p["kp"] * (forward - reverse)
            * (1 + p["lam"] * (vd - vs)) / (1 + p["theta"] * overdrive))


# fitting to the kit

def run_sweep(name, workdir):
    c = corner(name)
    models = kit_models()
    process, res = c["process"], {"wcs": "wcs", "bcs": "bcs"}.get(c.get("res", ""), "typ")
    header = [
        "sense amplifier device currents for the offset model",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    with open(SWEEP_DECK) as handle:
        body = handle.read().split("\n", 1)[1]
    with open(os.path.join(workdir, "run.sp"), "w") as handle:
        handle.write("\n".join(header) + "\n" + body)
    shutil.copy(os.path.join(models, "..", ".spiceinit"), workdir)
    with open(os.path.join(workdir, ".spiceinit"), "a") as handle:
        handle.write("set num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, env=env,
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^Error", log, re.M):
        raise ModelError(f"ngspice failed at {name}:\n{log[-2000:]}")
    supply = float(re.search(r"supply = (\S+)", log).group(1))
    caps = [float(x) for x in re.search(r"cap = (\S+) (\S+) (\S+) (\S+)", log).groups()]
    data = {}
    for kind in ("n", "p"):
        for index, vds in enumerate(SWEEP_VDS, start=1):
            rows = np.loadtxt(os.path.join(workdir, f"iv_{kind}_{index}"))
            data[(kind, vds)] = (rows[:, 0], rows[:, 1::2])
    return c, supply, caps, data


def fit_device(vg, vd, current_a, ut):
    keep = (current_a > 1e-13) & (vg > 0.05)
    vg, vd, current_a = vg[keep], vd[keep], current_a[keep]

    def residual(x):
        p = {"vt0": x[0], "n": x[1], "kp": math.exp(x[2]), "theta": x[3], "lam": x[4], "dibl": x[5], "ut": ut}
        model = current(p, vg, vd, 0.0, 1.0)
        return np.log(np.maximum(model, 1e-30)) - np.log(current_a)

    start = [0.4, 1.3, math.log(2e-6), 0.5, 0.1, 0.02]
    fit = least_squares(residual, start, bounds=([-0.2, 1.0, -30, 0, 0, 0], [1.0, 3.0, 0, 10, 2, 0.3]))
    x = fit.x
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    return {"vt0": x[0], "n": x[1], "kp": math.exp(x[2]), "theta": x[3], "lam": x[4], "dibl": x[5],
            "rms_log": rms}


def fit_corner(name):
    with tempfile.TemporaryDirectory(prefix="dahsen_iv_") as workdir:
        c, supply, caps, data = run_sweep(name, workdir)
    ut = BOLTZMANN_OVER_Q * (c["temp"] + 273.15)
    rows = []
    for kind in ("n", "p"):
        for column, length in enumerate(LENGTHS_UM):
            vg_all, vd_all, i_all = [], [], []
            for vds in SWEEP_VDS:
                sweep, currents = data[(kind, vds)]
                if kind == "n":
                    vg = sweep
                else:
                    vg = supply - sweep
                inside = (vg <= supply + 1e-9) & (vg >= 0) & (vds <= supply + 1e-9)
                vg_all.append(vg[inside])
                vd_all.append(np.full(inside.sum(), vds))
                i_all.append(np.abs(currents[inside, column]))
            p = fit_device(np.concatenate(vg_all), np.concatenate(vd_all), np.concatenate(i_all), ut)
            rows.append({"corner": name, "type": kind + "mos", "length_um": length, **p})
    cap = {"corner": name, "cg_n_ff_um2": caps[0] * 1e15, "cj_n_ff_um": caps[1] * 1e15,
           "cg_p_ff_um2": caps[2] * 1e15, "cj_p_ff_um": caps[3] * 1e15}
    return rows, cap


def write_table(rows, caps, path=TABLE):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by model/offset_kcl.py fit from the deck model/iv_sweep.sp; do not edit\n")
        fields = ["corner", "type", "length_um", "vt0", "n", "kp", "theta", "lam", "dibl", "rms_log"]
        writer = csv.DictWriter(handle, fieldnames=fields + ["cg_ff_um2", "cj_ff_um"])
        writer.writeheader()
        for row in rows:
            cap = caps[row["corner"]]
            kind = row["type"][0]
            out = {k: (f"{row[k]:.6g}" if isinstance(row[k], float) else row[k]) for k in fields}
            out["cg_ff_um2"] = f"{cap[f'cg_{kind}_ff_um2']:.4g}"
            out["cj_ff_um"] = f"{cap[f'cj_{kind}_ff_um']:.4g}"
            writer.writerow(out)


def read_table(name, path=TABLE):
    corner(name)
    params = {}
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row["corner"] != name:
            continue
        key = (row["type"], float(row["length_um"]))
        params[key] = {k: float(row[k]) for k in ("vt0", "n", "kp", "theta", "lam", "dibl", "cg_ff_um2", "cj_ff_um")}
    if not params:
        raise ModelError(f"no fitted devices for corner {name!r} in {path}")
    return params


# the amplifier at metastability

DEVICES = ("iso1", "iso4", "pu2", "pu3", "pd5", "pd6", "foot")


class Amplifier:
    def __init__(self, corner_name, sizes=Sizes(), kit=KIT):
        self.corner = corner(corner_name, kit)
        self.vdd = float(self.corner["vdd"])
        self.ut = BOLTZMANN_OVER_Q * (self.corner["temp"] + 273.15)
        self.sizes = sizes
        table = read_table(corner_name)

        def pick(kind, length):
            key = (kind, round(length, 3))
            if key not in table:
                raise ModelError(f"length {length} um of {kind} was not fitted")
            return dict(table[key], ut=self.ut)

        s = sizes
        self.base = {
            "iso1": (pick("pmos", s.length_short), s.width_iso, s.length_short, "pmos"),
            "iso4": (pick("pmos", s.length_short), s.width_iso, s.length_short, "pmos"),
            "pu2": (pick("pmos", s.length_cc), s.width_p, s.length_cc, "pmos"),
            "pu3": (pick("pmos", s.length_cc), s.width_p, s.length_cc, "pmos"),
            "pd5": (pick("nmos", s.length_cc), s.width_n, s.length_cc, "nmos"),
            "pd6": (pick("nmos", s.length_cc), s.width_n, s.length_cc, "nmos"),
            "foot": (pick("nmos", s.length_short), s.width_foot, s.length_short, "nmos"),
        }
        pn, pp = self.base["pd5"][0], self.base["pu2"][0]
        piso = self.base["iso1"][0]
        self.c_out = 1e-15 * (pn["cg_ff_um2"] * s.width_n * s.length_cc
                              + pp["cg_ff_um2"] * s.width_p * s.length_cc
                              + pn["cj_ff_um"] * s.width_n + pp["cj_ff_um"] * s.width_p
                              + piso["cj_ff_um"] * s.width_iso + s.load_ff)

    def device(self, name, shift=None):
        p, width, _, _ = self.base[name]
        p = dict(p)
        if shift:
            p["vt0"] += shift.get("vt", 0.0)
            p["kp"] *= 1 + shift.get("beta", 0.0)
        return p, width

    def kcl(self, x, shifts, vbl, vblb):
        vo, vob, vtail = x
        vdd = self.vdd

        def nmos(name, vg, vd, vs):
            p, w = self.device(name, shifts.get(name))
            return current(p, vg, vd, vs, w)

        def pmos(name, vg, vd, vs):
            p, w = self.device(name, shifts.get(name))
            return current(p, vdd - vg, vdd - vd, vdd - vs, w)

        into_out = pmos("pu2", vob, vo, vdd) + pmos("iso1", vdd, vo, vbl) - nmos("pd5", vob, vo, vtail)
        into_outb = pmos("pu3", vo, vob, vdd) + pmos("iso4", vdd, vob, vblb) - nmos("pd6", vo, vob, vtail)
        into_tail = nmos("pd5", vob, vo, vtail) + nmos("pd6", vo, vob, vtail) - nmos("foot", vdd, vtail, 0.0)
        return np.array([into_out, into_outb, into_tail]) * 1e6

    def metastable(self, shifts=None, vbl=None, vblb=None, guess=None):
        shifts = shifts or {}
        vbl = self.vdd - 0.05 if vbl is None else vbl
        vblb = self.vdd - 0.05 if vblb is None else vblb
        guess = guess if guess is not None else [self.vdd / 2, self.vdd / 2, 0.05]
        solution = root(self.kcl, guess, args=(shifts, vbl, vblb), method="hybr", tol=1e-12)
        if np.max(np.abs(solution.fun)) > 1e-6:
            raise ModelError(f"no metastable point: {solution.message}")
        return solution.x

    def static_offset(self, shifts=None, guess=None):
        """Out minus outb at the metastable point, in V, taken as the input offset."""
        vo, vob, _ = self.metastable(shifts, guess=guess)
        return vo - vob

    def channel_charge(self, name, sae, vbl, vo, shift=None):
        """Inversion charge of an isolating device in C (holes, so positive)."""
        p, width = self.device(name, shift)
        _, _, length, _ = self.base[name]
        vdd, ut = self.vdd, p["ut"]
        vp = ((vdd - sae) - p["vt0"]) / p["n"]
        forward = softplus((vp - (vdd - vbl)) / (2 * ut))
        reverse = softplus((vp - (vdd - vo)) / (2 * ut))
        return 1e-15 * p["cg_ff_um2"] * width * length * p["n"] * ut * (forward + reverse)

    def trajectory_weights(self, rise_s, bitline_f, settle_s=1.5e-9, drain_share=0.5):
        """Input-referred weight of each device parameter along the common-mode path.

        KCL at out, the bitline and the footer node is integrated from the start
        of the SAE edge with out equal to outb, and the differential mode is
        linearised about that path.  Each parameter shift drives the differential
        mode like a current source, so its weight is the differential it has
        built up at the end, divided by what a unit input has grown to.  The
        isolating pair also dumps its channel charge as SAE turns it off, a share
        drain_share of it onto out and the rest onto the bitline.
        """
        vdd = self.vdd
        vcm = vdd - 0.05
        c_out, c_bl = self.c_out, bitline_f
        c_tail = 1e-15 * (self.base["foot"][0]["cj_ff_um"] * self.sizes.width_foot
                          + 2 * self.base["pd5"][0]["cj_ff_um"] * self.sizes.width_n)
        names = [(name, kind) for name in ("iso1", "pu2", "pd5") for kind in ("vt", "beta")]
        delta, h = 1e-3, 1e-4

        def edge(time):
            if time < rise_s:
                return vdd * time / rise_s, vdd / rise_s
            return vdd, 0.0

        def out_node(vo, vob, vbl, vtail, sae, slope, shifts):
            pu, wu = self.device("pu2", shifts.get("pu2"))
            iso, wi = self.device("iso1", shifts.get("iso1"))
            pd, wd = self.device("pd5", shifts.get("pd5"))
            lift = current(pu, vdd - vob, vdd - vo, 0.0, wu)
            through = current(iso, vdd - sae, vdd - vo, vdd - vbl, wi)
            pull = current(pd, vob, vo, vtail, wd)
            # charge released by the gate edge alone
            released = slope * (self.channel_charge("iso1", sae - h / 2, vbl, vo, shifts.get("iso1"))
                                - self.channel_charge("iso1", sae + h / 2, vbl, vo, shifts.get("iso1"))) / h
            into_out = lift + through - pull + drain_share * released
            into_bitline = -through + (1 - drain_share) * released
            return into_out, into_bitline, pull

        def foot_current(vtail, sae):
            p, w = self.device("foot")
            return current(p, sae, vtail, 0.0, w)

        def slope_of(time, state):
            sae, slope = edge(time)
            vc, vb, vt = state[:3]
            sens = state[3:].reshape(1 + len(names), 2)
            into_out, into_bitline, pull = out_node(vc, vc, vb, vt, sae, slope, {})
            plus = out_node(vc + h / 2, vc - h / 2, vb, vt, sae, slope, {})
            minus = out_node(vc - h / 2, vc + h / 2, vb, vt, sae, slope, {})
            bl_plus = out_node(vc, vc, vb + h / 2, vt, sae, slope, {})
            bl_minus = out_node(vc, vc, vb - h / 2, vt, sae, slope, {})
            matrix = np.array([[(plus[0] - minus[0]) / h / c_out, (bl_plus[0] - bl_minus[0]) / h / c_out],
                               [(plus[1] - minus[1]) / h / c_bl, (bl_plus[1] - bl_minus[1]) / h / c_bl]])
            forcing = np.zeros_like(sens)
            for index, (name, kind) in enumerate(names, start=1):
                shifted = out_node(vc, vc, vb, vt, sae, slope, {name: {kind: delta}})
                forcing[index] = [(shifted[0] - into_out) / delta / c_out,
                                  (shifted[1] - into_bitline) / delta / c_bl]
            common = [into_out / c_out, into_bitline / c_bl, (2 * pull - foot_current(vt, sae)) / c_tail]
            return np.concatenate([common, (sens @ matrix.T + forcing).ravel()])

        tail_start = root(lambda v: [current(self.device("pd5")[0], vcm, vcm, v[0], self.sizes.width_n)
                                     - 0.5 * foot_current(v[0], 0.0)], [vcm - 0.4]).x[0]
        sens = np.zeros((1 + len(names), 2))
        sens[0] = [1.0, 1.0]
        state = np.concatenate([[vcm, vcm, tail_start], sens.ravel()])
        # the edge's corner is a kink in SAE, so it is integrated in two spans
        for start, stop in ((0.0, rise_s), (rise_s, rise_s + settle_s)):
            span = solve_ivp(slope_of, (start, stop), state, method="LSODA", rtol=1e-6, atol=1e-9,
                             max_step=rise_s / 20)
            if not span.success:
                raise ModelError(f"path integration failed: {span.message}")
            state = span.y[:, -1]
        sens = state[3:].reshape(1 + len(names), 2)
        gain_in = sens[0, 0]
        weights = {}
        for index, (name, kind) in enumerate(names, start=1):
            partner = {"iso1": "iso4", "pu2": "pu3", "pd5": "pd6"}[name]
            weights[(name, kind)] = -sens[index, 0] / gain_in
            weights[(partner, kind)] = sens[index, 0] / gain_in
        return weights, state[0]


def draw_shifts(amp, samples, seed, mismatch=None, only=None):
    """Per-sample threshold and current-factor shifts from the kit's coefficients."""
    mismatch = mismatch or kit_mismatch()
    rng = np.random.default_rng(seed)
    draws = []
    for _ in range(samples):
        sample = {}
        for name in DEVICES:
            _, width, length, kind = amp.base[name]
            area = width * length
            coeff = mismatch[kind]
            vt = rng.normal(0.0, coeff["avt"] / math.sqrt(area))
            beta = rng.normal(0.0, coeff["abeta"] / math.sqrt(area))
            beta += rng.normal(0.0, coeff["dw"] * 1e6) / width - rng.normal(0.0, coeff["dl"] * 1e6) / length
            if only is None or name in only:
                sample[name] = {"vt": vt, "beta": beta}
        draws.append(sample)
    return draws


def metastable_offsets(amp, samples=1000, seed=1, only=None):
    """Offsets in mV from the KCL solution at metastability, one per sample."""
    nominal = amp.metastable()
    return np.array([1e3 * amp.static_offset(sample, guess=nominal)
                     for sample in draw_shifts(amp, samples, seed, only=only)])


def path_offsets(amp, samples=1000, seed=1, rise_s=100e-12, bitline_f=25e-15, only=None):
    """Offsets in mV from the weights of the path integration, one per sample."""
    weights, _ = amp.trajectory_weights(rise_s, bitline_f)
    offsets = []
    for sample in draw_shifts(amp, samples, seed, only=only):
        total = 0.0
        for name, shift in sample.items():
            for kind in ("vt", "beta"):
                total += weights.get((name, kind), 0.0) * shift[kind]
        offsets.append(1e3 * total)
    return np.array(offsets)


def bound(offsets_mv):
    return abs(float(np.mean(offsets_mv))) + 3 * float(np.std(offsets_mv, ddof=1))


PAIRS = (("pull_down", ["pd5", "pd6"]), ("pull_up", ["pu2", "pu3"]), ("isolating", ["iso1", "iso4"]))


# command line

def command_fit(args):
    names = [args.corner] if args.corner else list(corners())
    rows, caps = [], {}
    for name in names:
        fitted, cap = fit_corner(name)
        rows += fitted
        caps[name] = cap
        worst = max(r["rms_log"] for r in fitted)
        print(f"{name}: {len(fitted)} devices fitted, worst rms log error {worst:.3f}")
    write_table(rows, caps)


def command_grid(args):
    widths = [0.5, 1.0, 2.0, 3.0]
    rise, bitline = args.rise_ps * 1e-12, args.bitline_ff * 1e-15
    print(f"|mean| + 3 sigma in mV at {args.corner}, {args.samples} samples, seed {args.seed}")
    for title, predict in (("metastable", lambda amp: metastable_offsets(amp, args.samples, args.seed)),
                           ("path", lambda amp: path_offsets(amp, args.samples, args.seed, rise, bitline))):
        print(f"{title}\nL_cc um  " + "".join(f"  W_iso {w:<4}" for w in widths))
        for length in LENGTHS_UM:
            cells = []
            for width in widths:
                amp = Amplifier(args.corner, replace(Sizes(), length_cc=length, width_iso=width), args.kit)
                cells.append(bound(predict(amp)))
            print(f"{length:<8.2f}" + "".join(f"  {c:10.1f}" for c in cells))


def command_point(args):
    sizes = replace(Sizes(), length_cc=args.length_cc, width_iso=args.width_iso)
    amp = Amplifier(args.corner, sizes, args.kit)
    rise, bitline = args.rise_ps * 1e-12, args.bitline_ff * 1e-15
    vo, _, vtail = amp.metastable()
    print(f"corner = {args.corner}")
    print(f"metastable_v = {vo:.4f}")
    print(f"tail_v = {vtail:.4f}")
    print(f"c_out_ff = {amp.c_out * 1e15:.2f}")
    for title, predict in (("metastable", lambda only: metastable_offsets(amp, args.samples, args.seed, only)),
                           ("path", lambda only: path_offsets(amp, args.samples, args.seed, rise, bitline, only))):
        offsets = predict(None)
        print(f"{title}_mean_mv = {np.mean(offsets):.3f}")
        print(f"{title}_sigma_mv = {np.std(offsets, ddof=1):.3f}")
        print(f"{title}_bound_mv = {bound(offsets):.2f}")
        for group, members in PAIRS:
            print(f"{title}_sigma_{group}_mv = {np.std(predict(members), ddof=1):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--kit", default=KIT)
    sub = parser.add_subparsers(dest="command", required=True)
    fit = sub.add_parser("fit")
    fit.add_argument("--corner")
    for name in ("grid", "point"):
        p = sub.add_parser(name)
        p.add_argument("--corner", required=True)
        p.add_argument("--samples", type=int, default=2000 if name == "point" else 400)
        p.add_argument("--seed", type=int, default=1)
        p.add_argument("--rise-ps", type=float, default=100.0)
        p.add_argument("--length-cc", type=float, default=Sizes.length_cc)
        p.add_argument("--width-iso", type=float, default=Sizes.width_iso)
        p.add_argument("--bitline-ff", type=float, default=25.0)
    args = parser.parse_args(argv)
    try:
        if args.kit != KIT:
            raise ModelError(f"unknown kit {args.kit!r}: the model is fitted to {KIT} only")
        {"fit": command_fit, "grid": command_grid, "point": command_point}[args.command](args)
    except (ModelError, OSError) as problem:
        print(f"offset_kcl: {problem}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
