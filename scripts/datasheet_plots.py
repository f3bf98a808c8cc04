#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py : datasheet curves from a sign-off run
# ==============================================================================
# Usage: python3 scripts/datasheet_plots.py RUN OUTPUT
# RUN is the spec folder of a signoff run of signoff/wisp_rail.toml (it holds
# values.csv and one folder per bench and corner), OUTPUT the folder for the
# PNG files. Needs matplotlib.

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
LOADS = [("vout_200u", 0.2), ("vout_1m", 1.0), ("vout_5m", 5.0)]


def fail(message):
    sys.exit("datasheet_plots.py: " + message)


def read_wave(path, columns):
    if not os.path.isfile(path):
        fail("no waveform table " + path)
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in columns if name not in header]
        if missing:
            fail("%s has no column %s" % (path, ", ".join(missing)))
        index = [header.index(name) for name in columns]
        table = {name: [] for name in columns}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                fail("%s line %d has %d fields, not %d" % (path, number, len(fields), len(header)))
            for name, position in zip(columns, index):
                table[name].append(float(fields[position]))
    if not table[columns[0]]:
        fail(path + " holds no rows")
    return table


def read_values(path):
    if not os.path.isfile(path):
        fail("no value table " + path)
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = (float(row["value"]), row["netlist"])
    return values


def window(table, start, stop):
    keep = [i for i, time in enumerate(table["time"]) if start <= time <= stop]
    if len(keep) < 10:
        fail("the window %g to %g s holds %d points" % (start, stop, len(keep)))
    return {name: [column[i] for i in keep] for name, column in table.items()}


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print("wrote " + path)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def load_regulation(values, output):
    figure, axes = plt.subplots(figsize=(5.2, 3.4))
    for corner in CORNERS:
        points = [(load, values[(row, corner)][0]) for row, load in LOADS if (row, corner) in values]
        if len(points) != len(LOADS):
            fail("values.csv lacks a mean VOUT at " + corner)
        axes.plot([p[0] for p in points], [1e3 * p[1] for p in points], "o-",
                  color=COLOURS[corner], label=corner)
    axes.axhspan(885, 915, color="0.92", zorder=0)
    axes.set_xlabel("Load current (mA)")
    axes.set_ylabel("Mean VOUT (mV)")
    axes.set_ylim(880, 920)
    axes.legend(fontsize=8, ncol=2)
    axes.grid(alpha=0.3)
    finish(figure, os.path.join(output, "load_regulation.png"))


def load_step(run, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        table = read_wave(os.path.join(run, "load_step", corner, "wave.txt"), ["time", "vout", "iload"])
        part = window(table, 0.2e-6, 0.6e-6)
        times = [1e6 * t for t in part["time"]]
        top.plot(times, [1e3 * v for v in part["vout"]], color=COLOURS[corner], lw=0.7, label=corner)
        if corner == "tt":
            bottom.plot(times, [1e3 * i for i in part["iload"]], color="black", lw=0.8)
    top.set_ylabel("VOUT (mV)")
    top.legend(fontsize=8, ncol=4)
    top.grid(alpha=0.3)
    bottom.set_ylabel("Load (mA)")
    bottom.set_xlabel("Time (us)")
    bottom.grid(alpha=0.3)
    finish(figure, os.path.join(output, "load_step.png"))


def startup(run, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for corner in CORNERS:
        table = read_wave(os.path.join(run, "regulation", corner, "wave.txt"), ["time", "vout", "code"])
        part = window(table, 0.0, 2.0e-6)
        times = [1e6 * t for t in part["time"]]
        top.plot(times, [1e3 * v for v in part["vout"]], color=COLOURS[corner], lw=0.7, label=corner)
        bottom.plot(times, part["code"], color=COLOURS[corner], lw=0.7)
    top.set_ylabel("VOUT (mV)")
    top.legend(fontsize=8, ncol=4)
    top.grid(alpha=0.3)
    bottom.set_ylabel("Code")
    bottom.set_xlabel("Time (us)")
    bottom.grid(alpha=0.3)
    finish(figure, os.path.join(output, "startup.png"))


def code_trace(run, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.2), sharex=True)
    for corner in CORNERS:
        table = read_wave(os.path.join(run, "regulation", corner, "wave.txt"), ["time", "vout", "code"])
        stop = table["time"][-1]
        part = window(table, stop - 0.2e-6, stop)
        times = [1e9 * (t - part["time"][0]) for t in part["time"]]
        top.plot(times, [1e3 * v for v in part["vout"]], color=COLOURS[corner], lw=0.7, label=corner)
        bottom.step(times, part["code"], where="post", color=COLOURS[corner], lw=0.8)
    top.set_ylabel("VOUT (mV)")
    top.legend(fontsize=8, ncol=4)
    top.grid(alpha=0.3)
    bottom.set_ylabel("Code")
    bottom.set_xlabel("Time in the last 0.2 us at 5 mA (ns)")
    bottom.grid(alpha=0.3)
    finish(figure, os.path.join(output, "code_trace_5m.png"))


def main():
    if len(sys.argv) != 3:
        fail("usage: datasheet_plots.py RUN OUTPUT")
    run, output = sys.argv[1], sys.argv[2]
    os.makedirs(output, exist_ok=True)
    load_regulation(read_values(os.path.join(run, "values.csv")), output)
    load_step(run, output)
    startup(run, output)
    code_trace(run, output)


if __name__ == "__main__":
    main()
