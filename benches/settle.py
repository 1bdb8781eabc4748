#!/usr/bin/env python3
# Gain settling and ready timing of each wake in wake.txt

import argparse
import math
import os

import numpy as np

import tones

FILE = "wake.txt"
COLUMNS = {
    "enable": ("v(enable)", "enable"),
    "ready": ("v(ready)", "ready"),
    "fast_charge": ("v(fast_charge)", "fast_charge"),
    "rf_in": ("v(rf_in)", "rf_in"),
    "out": ("v(out)", "out"),
    "out_ref": ("v(out_ref)", "out_ref"),
}

TONE = 1e9
WINDOW = 1e-9
SETTLED_DB = 1.0
END_WINDOWS = 20
END_ERROR_DB = 0.2
# The reference copy must show at least this gain from rf_in, or it is taken as undriven
TONE_FLOOR = 1e-3


def crossings(time, values, level, rising):
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(edges, start, end):
    inside = edges[(edges > start) & (edges < end)]
    return inside[0] - start if len(inside) else None


def judge(number, start, end, limit, time, step, count, data, edges):
    length = end - start
    first = math.ceil((start - time[0]) / step - 1e-6)
    windows = (limit - first) // count
    if windows < END_WINDOWS:
        raise tones.DataError(f"wake {number} holds {windows} whole windows, fewer than {END_WINDOWS}")

    # Gain error of each 1 ns window
    index = first + count * np.arange(windows)[:, None] + np.arange(count)
    times = time[0] + step * index
    level = {key: np.abs(tones.phasor(data[key][index], times, TONE)) for key in ("rf_in", "out", "out_ref")}
    if not np.all(level["rf_in"] > 0):
        raise tones.DataError(f"v(rf_in) carries no {TONE / 1e9:g} GHz tone in wake {number}")
    ref = level["out_ref"]
    if not np.all(ref > TONE_FLOOR * level["rf_in"]):
        raise tones.DataError(f"v(out_ref) carries no {TONE / 1e9:g} GHz tone in wake {number}")
    error_db = 20 * np.log10(np.maximum(level["out"], 1e-12 * ref) / ref)

    # Settling
    outside = np.flatnonzero(np.abs(error_db) > SETTLED_DB)
    if len(outside) == 0:
        settle = 0.0
    elif outside[-1] == windows - 1:
        settle = length
        tones.note(f"wake {number} never settled within {SETTLED_DB:g} dB")
    else:
        settle = (outside[-1] + 1) * WINDOW

    ready = first_after(edges["ready"], start, end)
    if ready is None:
        ready = length
        tones.note(f"ready never rose in wake {number}")
    charge = first_after(edges["fast_charge"], start, end)
    if charge is None:
        charge = length
        tones.note(f"fast_charge never fell in wake {number}")

    # Last 20 ns
    end_error = float(np.mean(np.abs(error_db[-END_WINDOWS:])))
    if end_error > END_ERROR_DB:
        tones.note(f"wake {number} had not settled before the next power-down "
                   f"({end_error:.3g} dB mean error over the last {END_WINDOWS} ns)")
    tail = index[-END_WINDOWS:].ravel()
    out_tail = abs(tones.phasor(data["out"][tail], time[0] + step * tail, TONE))
    rf_tail = abs(tones.phasor(data["rf_in"][tail], time[0] + step * tail, TONE))
    gain = 20 * math.log10(max(out_tail, 1e-12 * rf_tail) / rf_tail)

    return {
        "settle_ns": settle * 1e9,
        "ready_ns": ready * 1e9,
        "ready_margin_ns": (ready - settle) * 1e9,
        "tone_gain_db": gain,
        "end_error_db": end_error,
        "fast_charge_ns": charge * 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description="wake-up settling and ready timing from wake.txt")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="logic high level in V (default $SIGNOFF_VDD)")
    parser.add_argument("--min-wake-ns", type=float, default=400.0,
                        help="shorter wakes are counted as interrupted and not judged")
    args = parser.parse_args()

    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise tones.DataError("no supply: give --vdd or set SIGNOFF_VDD to a number")
    if not vdd > 0:
        raise tones.DataError(f"vdd {vdd:g} V is not positive")
    level = vdd / 2

    path = tones.run_folder(args.folder) / FILE
    time, data = tones.read_wrdata(path, COLUMNS)
    step = tones.uniform_step(time)
    count = tones.window(WINDOW, step, (TONE,))

    # Edges
    enable = data["enable"]
    if not 0.8 * vdd < enable.max() < 1.2 * vdd:
        raise tones.DataError(f"enable swings to {enable.max():.3g} V, not to vdd {vdd:g} V")
    if enable[0] >= level:
        raise tones.DataError("enable is high at the start of the record, so its first wake has no rising edge")
    rises = crossings(time, enable, level, rising=True)
    falls = crossings(time, enable, level, rising=False)
    edges = {
        "ready": crossings(time, data["ready"], level, rising=True),
        "fast_charge": crossings(time, data["fast_charge"], level, rising=False),
    }

    # Wakes
    results = []
    interrupted = 0
    for start in rises:
        if np.interp(start, time, data["ready"]) >= level:
            raise tones.DataError(f"ready is high at the enable edge at {start * 1e9:.3f} ns")
        later = falls[falls > start]
        end = later[0] if len(later) else time[-1]
        if end - start < args.min_wake_ns * 1e-9:
            if not len(later):
                raise tones.DataError(f"the record ends {(end - start) * 1e9:.1f} ns into the wake "
                                      f"at {start * 1e9:.3f} ns, short of {args.min_wake_ns:g} ns")
            interrupted += 1
            continue
        limit = int(np.searchsorted(time, end)) if len(later) else len(time)
        results.append(judge(len(results) + 1, start, end, limit, time, step, count, data, edges))
    if not results:
        raise tones.DataError(f"no wake of at least {args.min_wake_ns:g} ns to judge")

    # Figures
    worst = {
        "settle_ns": max,
        "ready_ns": max,
        "ready_margin_ns": min,
        "tone_gain_db": min,
        "end_error_db": max,
        "fast_charge_ns": max,
    }
    for name, pick in worst.items():
        tones.report(name, pick(result[name] for result in results))
        for number, result in enumerate(results, 1):
            tones.report(f"{name}_wake{number}", result[name])
    tones.report("wakes_judged", len(results))
    tones.report("wakes_interrupted", interrupted)


if __name__ == "__main__":
    tones.run(main)
