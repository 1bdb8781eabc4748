#!/usr/bin/env python3
# Two-tone IIP3 from the last 10 ns of twotone.txt, and IIP2 from it and twotone_second.txt

import argparse
import math

import numpy as np

import tones

FILE = "twotone.txt"
SECOND = "twotone_second.txt"
COLUMNS = {"src": ("v(src)", "src"), "out": ("v(out)", "out")}

WINDOW = 10e-9
LOW = 0.9e9
HIGH = 1.0e9
IM3_LOW = 2 * LOW - HIGH
IM3_HIGH = 2 * HIGH - LOW
IM2_DIFFERENCE = HIGH - LOW
IM2_SUM = LOW + HIGH
# The second-order products are read through a Hann window over the last 20 ns, because the
# difference product sits one bin from DC in a plain 10 ns window, where the settling of the
# DC block and of the CS gate coupling leaks in.
IM2_WINDOW = 20e-9

# A tone below this share of the record's peak is taken as missing
TONE_FLOOR = 1e-3
# Refuse IM3 under -120 dBc. A product that small can't be told from the
# simulator's tolerances, and would give a meaninglessly high intercept.
IM3_FLOOR = 1e-6
IM2_FLOOR = 1e-6


def second_order(folder, name):
    """Available power of a tone and the output levels of both tones and both IM2 products."""
    path = folder / name
    data, index, times = tones.last_window(path, COLUMNS, IM2_WINDOW, (IM2_DIFFERENCE, LOW, HIGH, IM2_SUM),
                                           "the second-order window")
    source = tones.hann_phasor(data["src"][index], times, HIGH)
    if abs(source) == 0:
        raise tones.DataError(f"{path}: v(src) has no tone at {HIGH / 1e9:g} GHz")
    output = {f: tones.hann_phasor(data["out"][index], times, f) for f in (IM2_DIFFERENCE, LOW, HIGH, IM2_SUM)}
    tone = math.sqrt(abs(output[LOW]) * abs(output[HIGH]))
    for product in (IM2_DIFFERENCE, IM2_SUM):
        if abs(output[product]) < IM2_FLOOR * tone:
            raise tones.DataError(f"{path}: IM2 at {product / 1e9:g} GHz is below the numerical floor "
                                  f"({20 * math.log10(IM2_FLOOR):g} dBc)")
    return tones.available_dbm(source), 20 * math.log10(tone), \
        {f: 20 * math.log10(abs(output[f])) for f in (IM2_DIFFERENCE, IM2_SUM)}


def main():
    parser = argparse.ArgumentParser(description="two-tone IIP3 from twotone.txt")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    path = tones.run_folder(args.folder) / FILE

    # Last 10 ns
    data, index, times = tones.last_window(path, COLUMNS, WINDOW, (IM3_LOW, LOW, HIGH, IM3_HIGH))
    source = {f: tones.phasor(data["src"][index], times, f) for f in (LOW, HIGH)}
    output = {f: tones.phasor(data["out"][index], times, f) for f in (IM3_LOW, LOW, HIGH, IM3_HIGH)}

    source_peak = np.max(np.abs(data["src"][index]))
    for frequency, value in source.items():
        if abs(value) <= TONE_FLOOR * source_peak:
            raise tones.DataError(f"v(src) has no tone at {frequency / 1e9:g} GHz")
    for tone, product in ((LOW, IM3_LOW), (HIGH, IM3_HIGH)):
        if abs(output[tone]) == 0:
            raise tones.DataError(f"v(out) has no tone at {tone / 1e9:g} GHz")
        if abs(output[product]) < IM3_FLOOR * abs(output[tone]):
            raise tones.DataError(f"IM3 at {product / 1e9:g} GHz is below the numerical floor "
                                  f"({20 * math.log10(IM3_FLOOR):g} dBc): raise the tone level")

    # Intercepts
    pin = {f: tones.available_dbm(source[f]) for f in (LOW, HIGH)}
    level = {f: 20 * math.log10(abs(value)) for f, value in output.items()}
    low = pin[LOW] + (level[LOW] - level[IM3_LOW]) / 2
    high = pin[HIGH] + (level[HIGH] - level[IM3_HIGH]) / 2


    # Differential IIP2 at both levels, and how fast each product falls between them
    levels = [second_order(path.parent, name) for name in (FILE, SECOND)]
    if abs(levels[0][0] - levels[1][0]) < 1:
        raise tones.DataError(f"{SECOND} has its tones within 1 dB of {FILE}'s, so no slope can be read")

    tones.report("iip3_dbm", min(low, high))
    tones.report("iip3_low_dbm", low)
    tones.report("iip3_high_dbm", high)
    tones.report("pin_dbm", max(pin.values()))
    tones.report("tone_gain_src_db", 20 * math.log10(abs(output[HIGH]) / abs(source[HIGH])))
    for suffix, (pin_level, tone, products) in zip(("", "_second"), levels):
        tones.report(f"iip2_difference{suffix}_dbm", pin_level + tone - products[IM2_DIFFERENCE])
        tones.report(f"iip2_sum{suffix}_dbm", pin_level + tone - products[IM2_SUM])
    tones.report("pin_second_dbm", levels[1][0])
    step_db = levels[0][0] - levels[1][0]
    for label, product in (("difference", IM2_DIFFERENCE), ("sum", IM2_SUM)):
        tones.report(f"im2_{label}_slope", (levels[0][2][product] - levels[1][2][product]) / step_db)

if __name__ == "__main__":
    tones.run(main)
