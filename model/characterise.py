#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COSIM_LEVEL = os.path.join(ROOT, "levels", "controller_cosim.sp")
COSIM_VVP = os.path.join(ROOT, "build", "controller_cosim.vvp")
MODEL_SOURCES = ["model/dahsen.sv", "model/read_tb.sv"]


# sae_go follows wl_en by these amounts in the column run, so that the split at SAE
# runs from a few mV to several hundred
SAE_LAGS_NS = [0.0, 0.05, 0.1, 0.15, 0.25, 0.35]


class SimulationFailed(Exception):
    pass


MACRO_LEVEL = os.path.join(ROOT, "levels", "macro.sp")
ARRAY_LEVEL = os.path.join(ROOT, "levels", "array.sp")
SHARED_NETS = {"vdd", "vddp", "pre_n_p", "header_n", "wl_en"}


def sense_timing(suffix=""):
    # the macro level's own sense timing instance, with any wire loads that it puts on the
    # timing's own nets, so that the model's block runs hold exactly what the macro holds; each
    # net but the supplies, precharge, the header gate and the wordline enable takes the suffix
    text = open(MACRO_LEVEL).read()
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("* sense timing"):
            inside = True
            continue
        if inside and not line.strip():
            break
        if inside and not line.startswith("*"):
            if line.startswith("+"):
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    if not any(line.split()[-1] == "sense_timing" for line in lines):
        raise SimulationFailed("levels/macro.sp holds no sense timing instance")
    own = {net for line in lines for net in line.split()[1:-1]} - SHARED_NETS - \
          {"vss", "sae_go", "sae", "trim0", "trim1"}
    loads = [line for line in text.splitlines()
             if line.lower().startswith("c") and len(line.split()) == 4 and line.split()[1] in own]
    renamed = []
    for line in lines + loads:
        name, *nets, last = line.split()
        nets = ["0" if net == "vss" else net if net in SHARED_NETS else net + suffix for net in nets]
        if last == "vss":
            last = "0"
        renamed.append(" ".join([name + suffix] + nets + [last]))
    return "\n".join(renamed) + "\n"


def replica_host(suffix=""):
    # the array's last column, which holds the replica column in its extraction, with its own
    # column idle: no wordline, no sense enable and no write. Its replica wordlines are wired as
    # the array level wires them
    lines = []
    for line in open(ARRAY_LEVEL).read().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    hosts = [line.split() for line in lines if line.split()[-1] == "edge_column"]
    if len(hosts) != 1:
        raise SimulationFailed("levels/array.sp holds no single edge_column instance")
    replica = [net + suffix for net in hosts[0][-19:-1]]
    idle = " ".join(["0"] * 16)
    return (f"xreplica_host{suffix} idle_bl{suffix} idle_blb{suffix} {idle} pre_n_p 0 0 0 0 idle_q{suffix} "
            f"vdd 0 vddp 0 {' '.join(replica)} edge_column\n")


def stdcells():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")


def cosim_delay_ns():
    text = open(COSIM_LEVEL).read()
    found = re.search(r"d_cosim\b.*\bdelay=([0-9.]+)n", text)
    if not found:
        raise SimulationFailed("no d_cosim delay in levels/controller_cosim.sp")
    return float(found.group(1))


def deck_head(title, cosim=False):
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {stdcells()}"]
    if cosim:
        lines.append(f".include {COSIM_LEVEL}")
    return "\n".join(lines) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")"


def pulses(edges, width_ns, rise_ns=0.1):
    points = [(0.0, 0)]
    for start in edges:
        points += [(start, 0), (start + rise_ns, "{vdd}"),
                   (start + width_ns, "{vdd}"), (start + width_ns + rise_ns, 0)]
    return points


def levels(changes, rise_ns=0.1):
    points = [(0.0, changes[0][1])]
    for time, value in changes[1:]:
        points += [(time, points[-1][1]), (time + rise_ns, value)]
    return [(t, "{vdd}" if v else 0) for t, v in points]


def fifteen_columns():
    # gate loads of the other fifteen columns, as seen by the lines that the slice shares
    lines = ["* the other fifteen columns"]
    for row in range(16):
        lines.append(f"xwl_low{row} 0 wl{row} 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15")
        lines.append(f"xwl_high{row} vddp wl{row} vddp 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15")
    lines += [
        "xsae_foot 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15",
        "xsae_iso vddp sae vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 m=30",
        "xsae_latch 0 sae 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=30",
        # the replica's host column brings its own precharge
        "xpre_pair vddp pre_n_p vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 m=28",
        "xpre_equalize vddp pre_n_p vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 m=14",
        "xwr_gates 0 wr_p 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=30",
        "xhold_n 0 hold_en 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15",
        "xhold_p vdd hold_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=15",
        "xhold_gate 0 hold_en 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=15",
        "xhold_keep vdd hold_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=15",
    ]
    return "\n".join(lines) + "\n"


def column_slice():
    rows = " ".join(f"wl{row}" for row in range(16))
    return f"""
* periphery supply
xheader header_n vdd vddp 0 header

* control and data buffers
xprecharge_release pre_n pre_n_p vddp 0 precharge_release
xbuffer_wr wr wr_p vddp 0 ctrl_buffer
xdata0 d0 d_p0 db_p0 vddp 0 data_buffer

* sense timing and row select
{sense_timing()}{replica_host()}xdecoder a0 a1 a2 a3 wl_en {rows} vddp 0 row_decoder
xclamp {rows} clamp 0 wordline_clamp

* one column and its hold latch, with the array's source at ground as the footer holds it awake
xcolumn bl blb {rows} pre_n_p wr_p d_p0 db_p0 sae q vdd 0 vddp 0 column
xisolate sae iso hold_en vdd 0 iso_and
xhold q hold_en dout vdd 0 dout_hold

* pin load on its own supply
vload lsupply 0 {{vdd}}
xpin pin dout lsupply 0 sg13g2_buf_1
cpin pin 0 10f

* estimated wire loads, as in the array and macro levels
cbl bl 0 20f
cblb blb 0 20f
{chr(10).join(f"cwl{row} wl{row} 0 10f" for row in range(16))}
csae sae 0 40f
cpre pre_n_p 0 40f
cwr wr_p 0 40f
chold hold_en 0 30f
cheader header_n 0 20f
csae_go sae_go 0 10f
cwl_en wl_en 0 15f
ca0 a0 0 15f
ca1 a1 0 15f
ca2 a2 0 15f
ca3 a3 0 15f
""" + fifteen_columns()


def supplies():
    return """
* supply through 1 ohm, with the bench capacitor
vsupply supply 0 {vdd}
rsupply supply vdd 1
csupply vdd 0 1n
"""


def trim_sources(trim):
    return f"""
* trim code
vtrim0 trim0_src 0 {{vdd * {trim % 2}}}
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 {{vdd * {trim // 2}}}
rtrim1 trim1_src trim1 1k
"""


def control(saved, stop_ns, cosim=False, step_ns=None):
    ceiling = f" 0 {step_ns}n" if step_ns else ""
    extra = "set xtrtol=7\n" if cosim else ""
    link = f'shell ln -sf "{COSIM_VVP}" controller_cosim.vvp\n' if cosim else ""
    return f"""
.tran 10p {stop_ns}n{ceiling}
.control
set noaskquit
{extra}option klu
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
{link}run
wrdata waves.txt {" ".join(f"v({name})" for name in saved)}
.endc
.end
"""


def driven(name, points):
    # controller outputs leave through a kit buffer, as after the cosimulation bridge
    return f"v{name}_src {name}_src 0 {pwl(points)}\nxdrive_{name} {name} {name}_src vdd 0 sg13g2_buf_2\n"


def controller_deck():
    # reset released before the first edge, wake, then one read; the outputs carry the
    # gate loads of the decoder and sense timing inputs and their wire estimates
    deck = deck_head("controller outputs after the clock", cosim=True) + supplies()
    deck += """
vclk clk_src 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
vreset_n reset_n_src 0 pwl(0 0 4.95n 0 5.05n {vdd})
rreset_n reset_n_src reset_n 1k
vsleep sleep_src 0 0
rsleep sleep_src sleep 1k
ven en_src 0 pwl(0 0 61.95n 0 62.05n {vdd})
ren en_src en 1k
vlow low 0 0
"""
    pins = ["we", "addr0", "addr1", "addr2", "addr3"] + [f"din{bit}" for bit in range(16)]
    deck += "".join(f"r{pin} low {pin} 1k\n" for pin in pins)
    data = " ".join(f"din{bit}" for bit in range(16))
    outputs = " ".join(f"d{bit}" for bit in range(16))
    deck += f"""
xcontroller clk reset_n en we addr0 addr1 addr2 addr3 {data} sleep
+ a0 a1 a2 a3 wl_en pre_n wr {outputs} sae_go clamp iso header_n ready vdd 0 controller_cosim

* decoder and sense timing input stages
xwl_en_n 0 wl_en 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwl_en_p vdd wl_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xwl_en_nand_n 0 wl_en 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
xwl_en_nand_p vdd wl_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsae_go_n 0 sae_go 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
xsae_go_p vdd sae_go vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
cwl_en wl_en 0 15f
csae_go sae_go 0 10f
cheader header_n 0 20f
"""
    deck += control(["clk", "sae_go", "wl_en", "header_n"], 80, cosim=True)
    return deck


def paths_deck():
    # decoder into row 5, and the sense timing with its replica column at every trim, each
    # loaded as in the macro; each trim has its own precharge release on the same pulse
    rows = " ".join(f"wl{row}" for row in range(16))
    deck = deck_head("row decoder and replica sense timing at every trim") + supplies()
    deck += "vperiphery periphery 0 {vdd}\nrperiphery periphery vddp 1\nvheader header_n 0 0\n"
    edge = 5.0
    for pin in ["a0", "a2"]:
        deck += driven(pin, levels([(0, 0), (edge, 1)]))
    for pin in ["a1", "a3"]:
        deck += driven(pin, levels([(0, 0)]))
    deck += driven("wl_en", pulses([edge], 5.0))
    deck += f"""
xdecoder a0 a1 a2 a3 wl_en {rows} vddp 0 row_decoder
vclamp clamp_src 0 0
rclamp clamp_src clamp 1k
xclamp {rows} clamp 0 wordline_clamp
{chr(10).join(f"cwl{row} wl{row} 0 10f" for row in range(16))}
{chr(10).join(f"xwl_low{row} 0 wl{row} 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16" for row in range(16))}
{chr(10).join(f"xwl_high{row} vddp wl{row} vddp 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16" for row in range(16))}
cwl_en wl_en 0 15f
"""
    for trim in range(4):
        suffix = f"_{trim}"
        deck += driven(f"sae_go{suffix}", pulses([edge], 5.0))
        deck += driven(f"wl_en{suffix}", pulses([edge], 5.0))
        deck += driven(f"pre_n{suffix}", pulses([edge], 5.0))
        timing = sense_timing(suffix).replace(" wl_en ", f" wl_en{suffix} ")
        deck += (timing + replica_host(suffix)).replace("pre_n_p", f"pre_n_p{suffix}")
        deck += f"""xprecharge_release{suffix} pre_n{suffix} pre_n_p{suffix} vddp 0 precharge_release
vtrim0{suffix} trim0_src{suffix} 0 {{vdd * {trim % 2}}}
rtrim0{suffix} trim0_src{suffix} trim0{suffix} 1k
vtrim1{suffix} trim1_src{suffix} 0 {{vdd * {trim // 2}}}
rtrim1{suffix} trim1_src{suffix} trim1{suffix} 1k
csae_go{suffix} sae_go{suffix} 0 10f
* each trim's own wl_en, with the decoder's input stage and the wire beside its sense timing
xwl_en_n{suffix} 0 wl_en{suffix} 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwl_en_p{suffix} vdd wl_en{suffix} vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
cwl_en{suffix} wl_en{suffix} 0 15f
csae{suffix} sae{suffix} 0 40f
cpre{suffix} pre_n_p{suffix} 0 40f
* fifteen columns' precharge beside the replica's host column
xpre_pair{suffix} vddp pre_n_p{suffix} vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 m=30
xpre_equalize{suffix} vddp pre_n_p{suffix} vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 m=15
xsae_foot{suffix} 0 sae{suffix} 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=16
xsae_iso{suffix} vddp sae{suffix} vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 m=32
xsae_latch{suffix} 0 sae{suffix} 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=32
xsae_gate{suffix} 0 sae{suffix} 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
"""
    saved = ["wl_en", "wl5"]
    for trim in range(4):
        saved += [f"sae_go_{trim}", f"rwl_base_{trim}", f"xtiming_{trim}.fire", f"sae_{trim}"]
    deck += control(saved, 18)
    return deck


def header_deck():
    # rail discharged to 0 V, then the gate released through a kit buffer into 2 pF of periphery
    deck = deck_head("header release") + supplies()
    deck += driven("header_n", levels([(0, 1), (5.0, 0)]))
    deck += """
xheader header_n vdd vddp 0 header
cperiphery vddp 0 2p
.ic v(vddp)=0
"""
    deck += control(["vdd", "header_n", "vddp"], 30)
    return deck


def column_deck():
    # writes row 0 with 0 and row 1 with 1, reads row 1 to set the latches, then reads rows 0
    # and 1 in turn with sae_go launched after wl_en by a growing lag, on a 10 ns cycle
    period, width = 10.0, 4.0
    lags = [SAE_LAGS_NS[-1]] + SAE_LAGS_NS
    starts = [5.0 + period * cycle for cycle in range(2 + len(lags))]
    reads = starts[2:]
    rows = [0, 1, 1] + [cycle % 2 for cycle in range(len(SAE_LAGS_NS))]
    deck = deck_head("column read against sense enable timing") + supplies() + trim_sources(0)
    deck += driven("a0", levels([(0, 0)] + [(start, row) for start, row in zip(starts, rows)]))
    for pin in ["a1", "a2", "a3", "clamp", "iso", "header_n"]:
        deck += driven(pin, levels([(0, 0)]))
    deck += driven("wl_en", pulses(starts, width))
    deck += driven("pre_n", pulses(starts, width))
    deck += driven("wr", pulses(starts[:2], width))
    deck += driven("d0", levels([(0, 0), (starts[1], 1), (starts[2], 0)]))
    deck += driven("sae_go", [(0.0, 0)] + [point for start, lag in zip(reads, lags)
                                          for point in [(start + lag, 0), (start + lag + 0.1, "{vdd}"),
                                                        (start + width, "{vdd}"), (start + width + 0.1, 0)]])
    deck += column_slice()
    saved = ["wl_en", "sae_go", "wl0", "wl1", "sae", "bl", "blb", "xcolumn.out", "xcolumn.outb",
             "q", "dout"]
    deck += control(saved, starts[-1] + period)
    return deck, reads[1:], rows[3:]


def reference_deck(trim):
    # reset, wake, write row 10 with 0 and row 5 with 1, read row 10, then the measured read of row 5
    deck = deck_head(f"column slice read at trim {trim}", cosim=True) + supplies() + trim_sources(trim)
    deck += """
* pins through 1 kohm
vclk clk_src 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
vreset_n reset_n_src 0 pwl(0 0 4.95n 0 5.05n {vdd})
rreset_n reset_n_src reset_n 1k
vsleep sleep_src 0 0
rsleep sleep_src sleep 1k
vlow low 0 0
"""
    pins = {"en": [(62.0, 1)], "we": [(62.0, 1), (102.0, 0)],
            "addr0": [(82.0, 1), (102.0, 0), (122.0, 1)], "addr1": [(62.0, 1), (82.0, 0), (102.0, 1), (122.0, 0)],
            "addr2": [(82.0, 1), (102.0, 0), (122.0, 1)], "addr3": [(62.0, 1), (82.0, 0), (102.0, 1), (122.0, 0)],
            "din0": [(82.0, 1), (102.0, 0)]}
    for pin, changes in pins.items():
        deck += f"v{pin} {pin}_src 0 {pwl(levels([(0, 0)] + changes))}\nr{pin} {pin}_src {pin} 1k\n"
    deck += "".join(f"rdin{bit} low din{bit} 1k\n" for bit in range(1, 16))
    data = " ".join(f"din{bit}" for bit in range(16))
    outputs = " ".join(f"d{bit}" for bit in range(16))
    deck += f"""
xcontroller clk reset_n en we addr0 addr1 addr2 addr3 {data} sleep
+ a0 a1 a2 a3 wl_en pre_n wr {outputs} sae_go clamp iso header_n ready vdd 0 controller_cosim
"""
    deck += column_slice()
    deck += pace([(0.0, 12.0), (39.5, 10.0), (50.5, 10.0), (111.5, 3.0), (131.5, 3.0)])
    saved = ["clk", "sae", "wl5", "wl10", "bl", "blb", "q", "dout", "vddp"]
    deck += control(saved, 140, cosim=True, step_ns=1)
    return deck


def pace(windows, spacing_ns=0.05):
    # breakpoints every 50 ps through each (start, span) window in ns, as in the macro testbench:
    # the first clock edge, before which the cosimulated address and data are unknown, the clock
    # gate's falling edge after reset, the rail's return and the clamp's release, and the two
    # reads' latches. With 1 ns steps across these edges the read stopped on a too small timestep
    # (failures: model reference read)
    marks = sorted({round(start + k * spacing_ns, 3) for start, span in windows
                    for k in range(int(round(span / spacing_ns)) + 1)})
    points = " ".join(f"{mark:.3f}n 0" for mark in marks)
    return f"""
* breakpoints only: a zero source whose corners the step must land on
vpace pace 0 pwl(0 0 {points})
rpace pace 0 1meg
"""


def run(name, deck, workdir):
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder)
    log = open(os.path.join(folder, f"{name}.log"), errors="replace").read()
    waves = os.path.join(folder, "waves.txt")
    if result.returncode != 0 or not os.path.exists(waves) or re.search(r"^Error|aborted|simulation interrupted",
                                                                         log, re.M | re.I):
        raise SimulationFailed(f"{name}: ngspice failed, see {os.path.join(folder, name + '.log')}")
    table = np.loadtxt(waves, skiprows=1)
    names = open(waves).readline().split()
    return {column.removeprefix("v(").removesuffix(")"): table[:, index] for index, column in enumerate(names)}


def crossing(time, wave, level, rising, after=0.0):
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = wave[index - 1], wave[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    direction = "rising" if rising else "falling"
    raise SimulationFailed(f"no {direction} crossing of {level:.3f} V after {after * 1e9:.2f} ns")


def value_at(time, wave, at):
    return float(np.interp(at, time, wave))


def measure_controller(waves, vdd):
    time = waves["time"]
    half = vdd / 2
    edge = crossing(time, waves["clk"], half, True, after=69e-9)
    sae_go = crossing(time, waves["sae_go"], half, True, after=edge)
    wl_en = crossing(time, waves["wl_en"], half, True, after=edge)
    return {"controller_ns": (sae_go - edge) * 1e9, "controller_wl_en_ns": (wl_en - edge) * 1e9}


def measure_paths(waves, vdd):
    time = waves["time"]
    half = vdd / 2
    wl_en = crossing(time, waves["wl_en"], half, True)
    wordline = crossing(time, waves["wl5"], half, True)
    figures = {"decoder_ns": (wordline - wl_en) * 1e9}
    wordline_delays, driver_delays = [], []
    for trim in range(4):
        launch = crossing(time, waves[f"sae_go_{trim}"], half, True)
        replica_wordline = crossing(time, waves[f"rwl_base_{trim}"], half, True)
        # the detector's output rises as the replica bitline passes its trip point
        tripped = crossing(time, waves[f"xtiming_{trim}.fire"], half, True)
        fire = crossing(time, waves[f"sae_{trim}"], half, True)
        stop = crossing(time, waves[f"sae_go_{trim}"], half, False)
        drop = crossing(time, waves[f"sae_{trim}"], half, False, after=stop)
        wordline_delays.append((replica_wordline - launch) * 1e9)
        driver_delays.append((fire - tripped) * 1e9)
        figures[f"replica_fall_ns_{trim}"] = (tripped - replica_wordline) * 1e9
        figures[f"sae_fall_ns_{trim}"] = (drop - stop) * 1e9
    # the same replica wordline and driver serve every code; their spread is the solver's
    figures["replica_wordline_ns"] = float(np.mean(wordline_delays))
    figures["sae_driver_ns"] = float(np.mean(driver_delays))
    return figures


def measure_header(waves):
    time = waves["time"]
    supply = value_at(time, waves["vdd"], 4.9e-9)
    gate = crossing(time, waves["header_n"], supply / 2, False)
    settled = crossing(time, waves["vddp"], supply - 0.06, True, after=gate)
    return {"release_ns": (settled - gate) * 1e9}


def measure_column(waves, vdd, reads, rows):
    time = waves["time"]
    half = vdd / 2
    split = waves["bl"] - waves["blb"]
    points = []
    for start, row in zip(reads, rows):
        after = start * 1e-9
        wordline = crossing(time, waves[f"wl{row}"], half, True, after=after)
        sense = crossing(time, waves["sae"], half, True, after=after)
        at_sense = abs(value_at(time, split, sense))
        # resolved once the amplifier outputs are half a supply apart
        amplified = crossing(time, np.abs(waves["xcolumn.out"] - waves["xcolumn.outb"]), half, True, after=sense)
        latched = crossing(time, waves["q"], half, row == 1, after=sense)
        pinned = crossing(time, waves["dout"], half, row == 1, after=sense)
        points.append({"sae_after_wordline_ns": (sense - wordline) * 1e9, "split_mv": at_sense * 1e3,
                       "amplifier_ns": (amplified - sense) * 1e9, "latch_ns": (latched - amplified) * 1e9,
                       "hold_ns": (pinned - latched) * 1e9})
    return points


def fit_column(points, decoder_ns):
    # split = slew x (SAE - wordline - onset): the wordline time is taken where the split
    # starts, the onset after the wordline's half point
    lags = np.array([point["sae_after_wordline_ns"] for point in points])
    splits = np.array([point["split_mv"] for point in points])
    slew, intercept = np.polyfit(lags, splits, 1)
    onset = -intercept / slew

    # amplifier resolution = base + tau ln(100 mV / split), by least squares
    logs = np.array([math.log(100.0 / split) for split in splits])
    times = np.array([point["amplifier_ns"] for point in points])
    tau, base = np.polyfit(logs, times, 1)
    return {"slew_mv_per_ns": float(slew), "onset_ns": float(onset), "wordline_ns": decoder_ns + float(onset),
            "amplifier_base_ns": float(base), "amplifier_tau_ns": float(tau),
            "output_latch_ns": float(np.median([point["latch_ns"] for point in points])),
            "hold_latch_ns": float(np.median([point["hold_ns"] for point in points]))}


def measure_reference(waves, vdd):
    time = waves["time"]
    half = vdd / 2
    edge = crossing(time, waves["clk"], half, True, after=129e-9)
    sense = crossing(time, waves["sae"], half, True, after=edge)
    pinned = crossing(time, waves["dout"], half, True, after=edge)
    return {"transistor_access_ns": (pinned - edge) * 1e9,
            "transistor_split_mv": abs(value_at(time, waves["bl"] - waves["blb"], sense)) * 1e3,
            "transistor_sae_ns": (sense - edge) * 1e9}


def parameters_svh(parameters, source):
    lines = [f"// generated by {source}; do not edit"]
    names = ["controller_ns", "wordline_ns", "replica_wordline_ns"] + \
            [f"replica_fall_ns_{trim}" for trim in range(4)] + ["sae_driver_ns"] + \
            [f"sae_fall_ns_{trim}" for trim in range(4)] + \
            ["slew_mv_per_ns", "amplifier_base_ns", "amplifier_tau_ns", "output_latch_ns", "hold_latch_ns",
             "offset_mv", "release_ns"]
    for name in names:
        lines.append(f"`define DAHSEN_{name.upper()} {parameters[name]:.6g}")
    return "\n".join(lines) + "\n"


def controller_sources():
    # the controller and the kit cells that it needs, as the Makefile lists them
    listed = subprocess.run(["make", "-s", "--no-print-directory", "print-controller-sources"], cwd=ROOT,
                            check=True, capture_output=True, text=True).stdout.split()
    return [os.path.join(ROOT, source) for source in listed]


OFFSET_DECK = os.path.join(ROOT, "benches", "offset.sp")
OFFSET_SAMPLES = 10


def mismatch_header(seed):
    # the corner's own header with the kit's mismatch sections of its mos libraries
    lines = []
    for line in open(os.environ["SIGNOFF_HEADER"]).read().splitlines():
        found = re.match(r"(\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+mos_(tt|ss|ff|sf|fs))\s*$", line, re.I)
        lines.append(found.group(1) + "_mismatch" if found else line)
    if sum(line.endswith("_mismatch") for line in lines) != 2:
        raise SimulationFailed("the corner's header names no mos library to give mismatch")
    # ngspice keeps the first seed it reads, so the header's own seed is replaced
    seeded = [re.sub(r"\bseed=\d+", f"seed={seed}", line) if line.lower().startswith(".option") else line
              for line in lines]
    if seeded == lines:
        seeded.append(f".option seed={seed}")
    return "\n".join(seeded) + "\n"


def offset_deck(seed):
    # the offset testbench itself: its bisection on the column at this corner, with the cells
    # from the bench's netlist in place of its own includes
    body = [line for line in open(OFFSET_DECK).read().splitlines()[1:]
            if not line.lower().startswith(".include")]
    header = mismatch_header(seed) if seed else f".include {os.environ['SIGNOFF_HEADER']}\n"
    return ("sense amplifier offset for the model\n" + header +
            f".include {os.environ['SIGNOFF_NETLIST']}\n" + "\n".join(body) + "\n")


def offset_run(name, deck, workdir):
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder)
    log = open(os.path.join(folder, f"{name}.log"), errors="replace").read()
    found = re.findall(r"^offset_mv = (\S+)$", log, re.M)
    if result.returncode != 0 or len(found) != 1 or re.search(r"^Error|aborted", log, re.M | re.I):
        raise SimulationFailed(f"{name}: the offset bisection failed, see {os.path.join(folder, name + '.log')}")
    return float(found[0])


# the signed mean from the bisection with mismatch off, sigma from a fixed-seed Monte Carlo
def measure_offset(workdir):
    mean = offset_run("offset_nominal", offset_deck(0), workdir)
    samples = [offset_run(f"offset_sample_{seed}", offset_deck(seed), workdir)
               for seed in range(1, OFFSET_SAMPLES + 1)]
    sigma = float(np.std(samples, ddof=1))
    return {"offset_mean_mv": mean, "offset_sigma_mv": sigma, "offset_samples": len(samples),
            "offset_mv": abs(mean) + 3 * sigma}


def model_read(svh, trim, workdir):
    binary = os.path.join(workdir, "read_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "read_tb", "-o", binary, svh] +
                   [os.path.join(ROOT, source) for source in MODEL_SOURCES] + controller_sources(), check=True)
    result = subprocess.run(["vvp", "-N", binary, f"+trim={trim}"], check=True, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if "model_access_ns" not in figures:
        raise SimulationFailed("the model's read printed no access")
    return figures


def characterise(workdir, corner, vdd):
    parameters = {"cosim_delay_ns": cosim_delay_ns()}
    parameters.update(measure_offset(workdir))
    parameters.update(measure_controller(run("controller", controller_deck(), workdir), vdd))
    parameters.update(measure_paths(run("paths", paths_deck(), workdir), vdd))
    parameters.update(measure_header(run("header", header_deck(), workdir)))
    deck, reads, rows = column_deck()
    points = measure_column(run("column", deck, workdir), vdd, reads, rows)
    parameters.update(fit_column(points, parameters["decoder_ns"]))
    parameters["column_points"] = points
    return parameters


def main():
    parser = argparse.ArgumentParser(description="the model's block runs and its read against the transistors")
    parser.add_argument("action", choices=["bench", "svh"])
    parser.add_argument("--parameters", help="parameters.json of a bench run, for svh")
    parser.add_argument("--source", default="model/characterise.py svh", help="command named in the first line")
    arguments = parser.parse_args()

    if arguments.action == "svh":
        sys.stdout.write(parameters_svh(json.load(open(arguments.parameters)), arguments.source))
        return 0

    workdir = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    trim = int(float(os.environ.get("SIGNOFF_TRIM", "2")))
    try:
        parameters = characterise(workdir, corner, vdd)
        with open(os.path.join(workdir, "parameters.json"), "w") as handle:
            json.dump(parameters, handle, indent=1)
        svh = os.path.join(workdir, "parameters.svh")
        with open(svh, "w") as handle:
            handle.write(parameters_svh(parameters, f"model/characterise.py bench at {corner}"))
        model = model_read(svh, trim, workdir)
        reference = measure_reference(run("reference", reference_deck(trim), workdir), vdd)
    except (SimulationFailed, subprocess.CalledProcessError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1

    for name in ["cosim_delay_ns", "controller_ns", "controller_wl_en_ns", "decoder_ns", "onset_ns", "wordline_ns",
                 "replica_wordline_ns"] + [f"replica_fall_ns_{t}" for t in range(4)] + ["sae_driver_ns"] + \
                [f"sae_fall_ns_{t}" for t in range(4)] + \
                ["slew_mv_per_ns", "amplifier_base_ns", "amplifier_tau_ns", "output_latch_ns", "hold_latch_ns",
                 "offset_mean_mv", "offset_sigma_mv", "offset_samples", "offset_mv", "release_ns"]:
        print(f"{name} = {parameters[name]:.6g}")
    for point in parameters["column_points"]:
        print(f"column point: SAE {point['sae_after_wordline_ns']:.4f} ns after the wordline, "
              f"split {point['split_mv']:.2f} mV, amplifier {point['amplifier_ns']:.4f} ns, "
              f"output latch {point['latch_ns']:.4f} ns, hold {point['hold_ns']:.4f} ns")
    for name, value in model.items():
        print(f"{name} = {value}")
    for name, value in reference.items():
        print(f"{name} = {value:.6g}")
    model_access = float(model["model_access_ns"])
    error = 100.0 * (model_access - reference["transistor_access_ns"]) / reference["transistor_access_ns"]
    print(f"trim = {trim}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"access_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
