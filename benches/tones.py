# Shared code for the post scripts: ngspice wrdata files and coherent tones

import math
import os
import sys
from pathlib import Path

import numpy as np

# A tone needs this many samples a period, so that harmonics cannot fold onto a measured bin
SAMPLES_PER_PERIOD = 10


class DataError(Exception):
    pass


def run(main):
    try:
        main()
    except DataError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")


def report(name, value):
    print(f"{name} = {value:.6g}")


def note(message):
    print(f"{Path(sys.argv[0]).name}: {message}", file=sys.stderr)


def run_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("no run folder: give one or set SIGNOFF_DIR")
    return Path(folder)


def read_wrdata(path, columns):
    """Read a file written by wrdata under wr_singlescale and wr_vecnames.

    columns maps a key to the vector names accepted for it. Returns the time
    vector and a dict of the columns by key.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise DataError(f"{path} is empty")

    # Header
    header = [name.lower() for name in lines[0][1]]
    if _is_number(header[0]):
        raise DataError(f"{path} has no header line of vector names (set wr_vecnames)")
    if header[0] != "time":
        raise DataError(f"{path}: first column is {header[0]}, not time")
    if "time" in header[1:]:
        raise DataError(f"{path} has a time column for every vector (set wr_singlescale)")

    picked = {}
    for key, names in columns.items():
        found = [header.index(name.lower()) for name in names if name.lower() in header]
        if not found:
            raise DataError(f"{path} has no column {' or '.join(names)} (columns: {' '.join(header)})")
        picked[key] = found[0]

    # Rows
    rows = lines[1:]
    for number, fields in rows:
        if len(fields) != len(header):
            raise DataError(f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float).reshape(len(rows), len(header))
    except ValueError:
        for number, fields in rows:
            if not all(_is_number(field) for field in fields):
                raise DataError(f"{path} line {number} is not numeric: {' '.join(fields)}")
        raise
    if not np.all(np.isfinite(data)):
        number = rows[int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])][0]
        raise DataError(f"{path} line {number} holds a value that is not finite")
    if len(data) < 2:
        raise DataError(f"{path} holds {len(data)} rows of data")

    return data[:, 0], {key: data[:, index] for key, index in picked.items()}


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def uniform_step(time):
    """Return the time step, refusing a record that was not linearized."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise DataError("time does not increase")

    # wrdata prints nine significant digits unless numdgt asks for more, so each step
    # carries rounding of the largest time
    tolerance = 1e-6 * step + 2e-8 * max(abs(time[0]), abs(time[-1]))
    steps = np.diff(time)
    if np.max(np.abs(steps - step)) > tolerance:
        raise DataError(f"time step is not uniform ({steps.min():.4g} s to {steps.max():.4g} s): "
                        "linearize before wrdata")
    return step


def window(length, step, frequencies):
    """Return the number of samples in a window and check that every tone is coherent in it."""
    count = length / step
    if count < 1 or abs(count - round(count)) > 1e-3:
        raise DataError(f"a {length * 1e9:g} ns window holds {count:.4f} samples of "
                        f"{step * 1e12:.4g} ps, not a whole number")

    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6:
            raise DataError(f"{frequency / 1e9:g} GHz is not coherent in a {length * 1e9:g} ns window")
        if frequency * step * SAMPLES_PER_PERIOD > 1:
            raise DataError(f"time step {step * 1e12:.4g} ps is too coarse for {frequency / 1e9:g} GHz "
                            f"(at least {SAMPLES_PER_PERIOD} samples a period)")
    return round(count)


def last_window(path, columns, length, frequencies, what="the window"):
    """The columns' samples over the record's last `length` seconds, their indices and their times."""
    time, data = read_wrdata(path, columns)
    step = uniform_step(time)
    count = window(length, step, frequencies)
    if count > len(time):
        raise DataError(f"{path} holds {(len(time) - 1) * step * 1e9:.3g} ns, {what} needs {length * 1e9:g} ns")
    index = np.arange(len(time) - count, len(time))
    return data, index, time[0] + step * index


def phasor(values, times, frequency):
    """Complex amplitude of a tone by a single-bin DFT along the last axis."""
    count = values.shape[-1]
    return 2 / count * np.sum(values * np.exp(-2j * math.pi * frequency * times), axis=-1)


def available_dbm(amplitude, ohms=50.0):
    """Available power of a generator of open-circuit peak amplitude behind ohms."""
    return 10 * math.log10(abs(amplitude) ** 2 / (8 * ohms) / 1e-3)


def hann_phasor(values, times, frequency):
    """Complex amplitude of a tone through a Hann window over the record. Tones coherent in
    the record leak only into the next bin either side, and a slow drift hardly at all."""
    count = values.shape[-1]
    weights = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(count) / count)
    return 2 * np.sum(weights * values * np.exp(-2j * math.pi * frequency * times), axis=-1) / np.sum(weights)
