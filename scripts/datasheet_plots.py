"""Draws the datasheet's plots from the run folders that a whole signoff run leaves."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LSB = 31.25e-9
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class PlotError(Exception):
    pass


def figures(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    values = {}
    for line in open(path):
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise PlotError(f"{path}: {line.strip()} is no number")
    return values


def need(values, name, path):
    if name not in values:
        raise PlotError(f"{path}: no {name}")
    return values[name]


def transfer(spec, output):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        folder = os.path.join(spec, "transfer", corner)
        deck = figures(os.path.join(folder, "conversion.txt"))
        post = figures(os.path.join(folder, "post.log"))
        path = os.path.join(folder, "post.log")
        capacitance = need(post, "c_pd_ff", path) * 1e-15
        swing = need(deck, "vrst_cal", folder) - need(deck, "vref", folder)
        delay = need(deck, "td_step", folder)
        currents = [need(deck, f"iph_{k}", folder) for k in range(1, 6)]
        codes = [need(post, f"code_{k}", path) for k in range(5)]
        dense = [min(currents) * (max(currents) / min(currents)) ** (k / 200) for k in range(201)]
        computed = [(capacitance * swing / current + delay) / LSB for current in dense]
        axes.plot([c * 1e9 for c in dense], computed, color=COLOURS[corner], linewidth=1,
                  label=f"{corner}, computed")
        axes.plot([c * 1e9 for c in currents], codes, "o", color=COLOURS[corner],
                  label=f"{corner}, transistors")
    axes.set_xscale("log")
    axes.set_xlabel("photocurrent (nA)")
    axes.set_ylabel("code")
    axes.set_title("Transfer: code against photocurrent (transfer bench)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def delay_table(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    text = open(path).read()
    slopes, delays = {}, {}
    for name, index, value in re.findall(r"\b(DELAY_SLOPE|DELAY)_(\d+)\s*=\s*([-+0-9.eE]+)", text):
        (slopes if name == "DELAY_SLOPE" else delays)[int(index)] = float(value)
    if not slopes or sorted(slopes) != sorted(delays):
        raise PlotError(f"{path}: no delay table")
    return [(slopes[k], delays[k]) for k in sorted(slopes)]


def delay_slope(spec, output):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        table = delay_table(os.path.join(spec, "model", corner, "needle_pixel_params.svh"))
        axes.plot([s for s, _ in table], [d for _, d in table], "o-", color=COLOURS[corner], label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("input slope (V/us)")
    axes.set_ylabel("decision delay (ns)")
    axes.set_title("Decision delay against input slope (model bench)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def supply_current(spec, output):
    path = os.path.join(spec, "midscale", "tt", "supply_current.txt")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    times, analog, counter = [], [], []
    for line in open(path):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            raise PlotError(f"{path}: unparsed line {line.strip()}")
        time = float(fields[0])
        if time < 10e-6:
            continue
        times.append((time - 10e-6) * 1e6)
        analog.append(-(float(fields[1]) + float(fields[3])) * 1e6)
        counter.append(-float(fields[5]) * 1e6)
    if not times:
        raise PlotError(f"{path}: no second frame")
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot(times, analog, linewidth=0.6)
    axes[0].set_ylabel("analog (uA)")
    axes[0].set_title("Supply current over one frame at mid-scale, tt (midscale bench)")
    axes[1].plot(times, counter, linewidth=0.6, color="tab:orange")
    axes[1].set_ylabel("counter (uA)")
    axes[1].set_xlabel("time in frame (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a whole signoff run of needle_pixel")
    parser.add_argument("doc", help="folder for the pictures")
    arguments = parser.parse_args()
    try:
        transfer(arguments.spec, os.path.join(arguments.doc, "plot_transfer.png"))
        delay_slope(arguments.spec, os.path.join(arguments.doc, "plot_delay_slope.png"))
        supply_current(arguments.spec, os.path.join(arguments.doc, "plot_supply_current.png"))
    except (PlotError, ValueError) as error:
        sys.exit(f"datasheet plots: {error}")


if __name__ == "__main__":
    main()
