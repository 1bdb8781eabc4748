#!/usr/bin/env python3
# Two-tone IIP3 from the last 10 ns of twotone.txt

import argparse
import math

import numpy as np

import tones

FILE = "twotone.txt"
SOURCE = ("v(src)", "src")
OUTPUT = ("v(out)", "out")

WINDOW = 10e-9
LOW = 0.9e9
HIGH = 1.0e9
IM3_LOW = 2 * LOW - HIGH
IM3_HIGH = 2 * HIGH - LOW

# A tone below this share of the record's peak is taken as missing
TONE_FLOOR = 1e-3
# Refuse IM3 under -120 dBc. A product that small can't be told from the
# simulator's tolerances, and would give a meaninglessly high intercept.
IM3_FLOOR = 1e-6


def main():
    parser = argparse.ArgumentParser(description="two-tone IIP3 from twotone.txt")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    path = tones.run_folder(args.folder) / FILE
    time, data = tones.read_wrdata(path, {"src": SOURCE, "out": OUTPUT})
    step = tones.uniform_step(time)
    count = tones.window(WINDOW, step, (IM3_LOW, LOW, HIGH, IM3_HIGH))
    if count > len(time):
        raise tones.DataError(f"{path} holds {(len(time) - 1) * step * 1e9:.3g} ns, "
                              f"the window needs {WINDOW * 1e9:g} ns")

    # Last 10 ns
    index = np.arange(len(time) - count, len(time))
    times = time[0] + step * index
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

    tones.report("iip3_dbm", min(low, high))
    tones.report("iip3_low_dbm", low)
    tones.report("iip3_high_dbm", high)
    tones.report("pin_dbm", max(pin.values()))
    tones.report("tone_gain_src_db", 20 * math.log10(abs(output[HIGH]) / abs(source[HIGH])))


if __name__ == "__main__":
    tones.run(main)
