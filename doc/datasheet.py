#!/usr/bin/env python3
"""Datasheet tables and plots from a sign-off run's folders and the model's records."""

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ss_highrc_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red",
           "ss_highrc_hot": "tab:green"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SEQ_CLOCK_NS = 31.25

# label, bench, figure, unit, limit, decimals; every figure is from the whole circuit with the core extracted
ELECTRICAL = [
    ("gain, worst over 0.4 to 2.0 GHz", "ac", "gain_min_db", "dB", "≥ 11", 2),
    ("gain at 1 GHz", "ac", "gain_1g_db", "dB", "", 2),
    ("S11, worst in band", "ac", "s11_max_db", "dB", "≤ -8", 2),
    ("NF, worst in band", "noise", "nf_max_db", "dB", "≤ 5.5", 2),
    ("NF at 1 GHz", "noise", "nf_1g_db", "dB", "≤ 4.3 at tt (stretch)", 2),
    ("CG/CS amplitude error, worst in band", "ac", "imbalance_max_db", "dB", "≤ 0.5", 2),
    ("phase error, worst in band", "ac", "phase_error_max_deg", "°", "≤ 3", 2),
    ("IIP3, tones at 0.9 and 1.0 GHz", "twotone", "iip3_dbm", "dBm", "≥ -8 at tt, own row at every corner", 2),
    ("IIP2 from the product at f2 - f1", "twotone", "iip2_difference_dbm", "dBm", "", 1),
    ("IIP2 from the product at f1 + f2", "twotone", "iip2_sum_dbm", "dBm", "", 1),
    ("supply rejection at the mixer gates, worst 0.1 MHz to 2 GHz", "ac", "supply_rejection_min_db", "dB",
     "≥ 20, own row, open", 1),
    ("supply power, enabled", "supply", "power_mw", "mW", "≤ 29 at tt", 2),
    ("supply current, power-down, clock running", "supply", "ipd_ua", "µA", "≤ 3 at ff_hot", 2),
    ("settling after enable, gain from the source, -30 dBm tone, worst of four wakes", "wake", "settle_ns", "ns",
     "≤ 300", 0),
    ("ready after that settling, smallest margin", "wake", "ready_margin_ns", "ns", "≥ 0", 0),
    ("1 GHz tone gain after wake", "wake", "tone_gain_db", "dB", "≥ 11", 2),
]
MODEL = [
    ("NF at 1 GHz, model", "nf_model_1g_db", 2),
    ("NF at 1 GHz, transistors", "nf_transistor_1g_db", 2),
    ("NF difference", "nf_error_db", 3),
    ("gain at 1 GHz, model", "gain_model_1g_db", 2),
    ("gain at 1 GHz, transistors", "gain_transistor_1g_db", 2),
    ("worst in-band gain, model", "gain_min_db", 2),
    ("worst in-band NF, model", "nf_max_db", 2),
    ("worst amplitude error, model", "imbalance_max_db", 2),
    ("worst amplitude error, transistors", "imbalance_transistor_max_db", 2),
    ("amplitude error difference", "imbalance_error_db", 3),
    ("worst S11, model", "s11_max_db", 2),
    ("worst S11, transistors", "s11_transistor_max_db", 2),
    ("IIP3 at 0.9 and 1.0 GHz, model", "iip3_model_1g_dbm", 2),
    ("IIP3 at 0.9 and 1.0 GHz, transistors", "iip3_transistor_1g_dbm", 2),
    ("IIP3 difference", "iip3_error_db", 2),
    ("IIP3 at 0.4 to 2.0 GHz, worst, model", "iip3_dbm", 1),
]


class DataError(Exception):
    pass


def figures(folder):
    """Every 'name = number' a run printed, from its log and its post script's log."""
    values = {}
    logs = [folder / "run.log", folder / "post.log", folder / "command.log"]
    if not any(log.exists() for log in logs):
        raise DataError(f"no run log in {folder}")
    for log in logs:
        if log.exists():
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return values


def runs(run, bench):
    """{corner: figures} for the corners that the run has for a bench."""
    found = {}
    for corner in CORNERS:
        folder = run / "spec" / bench / corner
        if folder.is_dir():
            found[corner] = figures(folder)
    return found


def netlist(run, bench):
    """'extracted core' where the bench ran lna_core as Magic extracted it, else 'schematic'."""
    for corner in CORNERS:
        cells = run / "spec" / bench / corner / "cells.spice"
        if cells.exists():
            return "extracted core" if "lna_core, extracted by Magic" in cells.read_text(errors="replace")[:2000] \
                else "schematic"
    raise DataError(f"the run has no netlist for {bench}")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def fmt(value, decimals):
    return "" if value is None else f"{value:.{decimals}f}"


def electrical(run):
    rows = []
    for label, bench, name, unit, limit, decimals in ELECTRICAL:
        values = {corner: f[name] for corner, f in runs(run, bench).items() if name in f}
        if not values:
            raise DataError(f"the run has no {bench}.{name}")
        spread = list(values.values())
        if len(values) > 1:
            low, high = min(spread), max(spread)
        else:
            low = high = None
        rows.append([label, fmt(low, decimals), fmt(values.get("tt"), decimals), fmt(high, decimals), unit, limit,
                     f"{bench}, {netlist(run, bench)}, {len(values)} corner{'s' if len(values) > 1 else ''}"])
    return table(["parameter", "min", "typ", "max", "unit", "limit", "run"], rows)


def mismatch_share(run):
    folders = sorted((run / "spec" / "ac").glob("ss_cold_sample_*"))
    if not folders:
        raise DataError("the run has no mismatch samples")
    shares = [figures(folder).get("mc_pass") for folder in folders]
    if None in shares:
        raise DataError("a mismatch sample printed no mc_pass")
    return statistics.mean(shares), len(shares)


def wake_section(run, n_fast, n_ready):
    wake = runs(run, "wake")
    rows = [[corner, fmt(f.get("settle_ns"), 0), fmt(f.get("ready_margin_ns"), 0), fmt(f.get("end_error_db"), 2)]
            for corner, f in wake.items()]
    events = (("bias_on and fast_charge rise", 2), ("fast_charge falls", 2 + n_fast),
              ("ready rises", 2 + n_fast + n_ready), ("all three fall after enable drops", 2))
    sequence = table(["event", "clock edge", "after the enable edge (ns)"],
                     [[name, str(edge), f"{(edge - 1) * SEQ_CLOCK_NS:.2f} to {edge * SEQ_CLOCK_NS:.2f}"]
                      for name, edge in events])
    settling = table(["corner", "settling from the source, -30 dBm tone, worst wake (ns)", "ready margin (ns)",
                      "end error (dB)"], rows)
    return (f"With N_FAST = {n_fast} and N_READY = {n_ready}, as built, the sequence is:\n\n{sequence}\n\n"
            "Edges are counted from the first rising edge of clk after enable moves, which is edge 1. "
            "Because enable is asynchronous, each event comes up to one clock period after that edge's "
            "earliest time. The wake bench runs the whole "
            "circuit with the sequencer in Icarus through d_cosim, four wakes a corner, one of them dropped "
            "during fast-charge:\n\n" + settling)


def yield_section(run, records):
    share, count = mismatch_share(run)
    rows = []
    with open(records / "yield.csv") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in reader:
            rows.append([row["source"], row["samples"], row["gain_mean_db"], row["gain_sigma_db"],
                         row["imbalance_mean_db"], row["imbalance_sigma_db"], row["pass_share"]])
    if not rows:
        raise DataError(f"{records / 'yield.csv'} holds no rows")
    return (f"The sign-off run's {count} transistor samples at ss_cold, 1.62 V, untrimmed, pass at a share of "
            f"{share:.3f} (gain at least 10.5 dB and amplitude error within 1 dB over the band). "
            "`make model` sets the model's draws from the kit's matching constants beside the transistor run "
            "of `make mc`:\n\n" + table(["source", "samples", "gain mean (dB)", "gain sigma (dB)",
                                          "amplitude error mean (dB)", "sigma (dB)", "pass share"], rows))


def model_section(run):
    model = runs(run, "model")
    if not model:
        raise DataError("the run has no model bench")
    rows = [[label] + [fmt(model.get(corner, {}).get(name), decimals) for corner in CORNERS]
            for label, name, decimals in MODEL]
    return table(["figure"] + list(CORNERS), rows)


def pending_section():
    rows = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition("  ")
            rows.append([f"`{key.strip()}`", reason.strip()])
    return table(["item", "state"], rows)


# Plots

def read_columns(path):
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise DataError(f"no file {path}") from None
    names = lines[0].split()
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    return {name: data[:, index] for index, name in enumerate(names)}


def read_band(records):
    band = {}
    with open(records / "band.csv") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            entry = band.setdefault(row["corner"], {key: [] for key in row if key != "corner"})
            for key in entry:
                entry[key].append(float(row[key]))
    return band


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def band_caption(band, records):
    """Which corners the model's dashed lines cover: its records hold the corners of the last `make model`."""
    held = [corner for corner in CORNERS if corner in band]
    if not held:
        raise DataError(f"{records / 'band.csv'} holds none of the corners {', '.join(CORNERS)}")
    text = (f"The dashed lines are the Python model (model/balun.py) from its records in {records}, at "
            f"{words(held)}, with its parameters from block simulations at the same corner.")
    missing = [corner for corner in CORNERS if corner not in held]
    if missing:
        text += f" The records hold no {words(missing)}, so the model has no line there."
    return text


def plot_band(run, band, path):
    figure, axes = plt.subplots(3, 1, figsize=(5.5, 7.5), sharex=True)
    for corner in CORNERS:
        ac = read_columns(run / "spec" / "ac" / corner / "ac_band.txt")
        noise = read_columns(run / "spec" / "noise" / corner / "noise_band.txt")
        colour = COLOURS[corner]
        axes[0].plot(ac["frequency"] / 1e9, ac["gain"], color=colour, label=corner)
        axes[1].plot(noise["frequency"] / 1e9, noise["nf"], color=colour)
        axes[2].plot(ac["frequency"] / 1e9, ac["s11"], color=colour)
        # the model's records hold only the corners of the last `make model` run
        if corner in band:
            model = band[corner]
            axes[0].plot(model["frequency_ghz"], model["gain_db"], color=colour, linestyle="--", linewidth=0.8)
            axes[1].plot(model["frequency_ghz"], model["nf_db"], color=colour, linestyle="--", linewidth=0.8)
    for axis, label, limit in zip(axes, ("gain (dB)", "NF (dB)", "S11 (dB)"), (11, 5.5, -8)):
        axis.set_ylabel(label)
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8, ncol=3)
    axes[2].set_xlabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_iip3(run, band, path):
    twotone = runs(run, "twotone")
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        if corner in band:
            axis.plot(band[corner]["frequency_ghz"], band[corner]["iip3_dbm"], color=COLOURS[corner],
                      linestyle="--", label=f"model, {corner}")
    for corner, values in twotone.items():
        axis.plot([0.95], [values["iip3_dbm"]], "o", color=COLOURS[corner], label=f"two-tone, {corner}")
    axis.axhline(-8, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("IIP3 (dBm)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_wake(run, path):
    data = read_columns(run / "spec" / "wake" / "tt" / "wake.txt")
    time = data["time"] * 1e9
    start = time[np.argmax(data["enable"] > 0.9)] - 50
    window = (time >= start) & (time <= start + 500)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time[window], data["out_ref"][window], color="grey", linewidth=0.5, label="biased copy")
    top.plot(time[window], data["out"][window], color="black", linewidth=0.5, label="waking circuit")
    top.set_ylabel("v(gate_p) - v(gate_n) (V)")
    top.legend(fontsize=7, loc="lower right")
    for offset, name in enumerate(("enable", "fast_charge", "ready")):
        level = data[name][window] / max(np.max(data[name]), 1e-9)
        bottom.plot(time[window], level * 0.8 + offset, label=name)
        bottom.text(time[window][0] + 5, offset + 0.2, name, fontsize=7)
    bottom.set_yticks([])
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_yield(records, path):
    rows = {}
    with open(records / "yield_histogram.csv") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            rows.setdefault(row["figure"], []).append((float(row["bin_low"]), int(row["model_count"]),
                                                       int(row["transistor_count"])))
    figure, axes = plt.subplots(1, 2, figsize=(6.5, 2.8))
    for axis, (name, label, limit) in zip(axes, (("gain_db", "worst in-band gain (dB), limit 10.5", 10.5),
                                                 ("imbalance_db", "worst amplitude error (dB)", 1.0))):
        bins = rows[name]
        low = np.array([b[0] for b in bins])
        width = low[1] - low[0]
        model = np.array([b[1] for b in bins], dtype=float)
        transistors = np.array([b[2] for b in bins], dtype=float)
        axis.bar(low, model / max(model.sum(), 1), width=width, align="edge", alpha=0.5, label="model, 2000")
        if transistors.sum():
            axis.step(low + width, transistors / transistors.sum(), color="black", label="transistors, 200")
        if low[0] <= limit <= low[-1] + width:
            axis.axvline(limit, color="grey", linestyle=":")
        axis.set_xlabel(label)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("share of samples")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def sequencer_counts():
    params = ROOT / "build" / "rtl" / "nenet_seq.params"
    try:
        text = params.read_text()
    except OSError:
        raise DataError(f"no {params}; run make rtl") from None
    match = re.match(r"N_FAST=(\d+) N_READY=(\d+)", text)
    if not match:
        raise DataError(f"{params}: unreadable")
    return int(match.group(1)), int(match.group(2))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the sign-off run's folder (build/signoff/nenet_balun)")
    parser.add_argument("--records", required=True, help="the model's records (model/records)")
    parser.add_argument("--out", required=True, help="where datasheet.md and plots/ go (doc)")
    args = parser.parse_args()
    run, records, out = Path(args.run), Path(args.records), Path(args.out)

    try:
        n_fast, n_ready = sequencer_counts()
        band = read_band(records)
        parts = {
            "GENERATED": "<!-- Generated by doc/datasheet.py from doc/datasheet.md.in, the sign-off run "
                         f"in {run} and {records}. Edit those, not this file. -->",
            "ELECTRICAL": electrical(run),
            "WAKE": wake_section(run, n_fast, n_ready),
            "YIELD": yield_section(run, records),
            "MODEL": model_section(run),
            "BAND_MODEL": band_caption(band, records),
            "PENDING": pending_section(),
        }
        (out / "plots").mkdir(parents=True, exist_ok=True)
        plot_band(run, band, out / "plots" / "band.png")
        plot_iip3(run, band, out / "plots" / "iip3.png")
        plot_wake(run, out / "plots" / "wake.png")
        plot_yield(records, out / "plots" / "yield.png")
    except (DataError, OSError, KeyError) as error:
        sys.exit(f"datasheet: {error}")

    text = (out / "datasheet.md.in").read_text()
    for name, value in parts.items():
        if f"@@{name}@@" not in text:
            sys.exit(f"datasheet: the template has no @@{name}@@")
        text = text.replace(f"@@{name}@@", value)
    left = re.findall(r"@@\w+@@", text)
    if left:
        sys.exit(f"datasheet: nothing fills {', '.join(left)}")
    (out / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {out / 'datasheet.md'} and four plots")


if __name__ == "__main__":
    main()
