#!/usr/bin/env python3
# Noise factor terms (F - 1) of each group of devices, from the deck's noise summaries.
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0

# group by instance path; the first match wins
GROUPS = [
    ('cs', r'^xdut\.xcore\.x(m2|m4)\.'),
    ('m3', r'^xdut\.xcore\.xm3\.'),
    ('m1', r'^xdut\.xcore\.xm1\.'),
    ('r1', r'^xdut\.xcore\.xr1'),
    ('r2', r'^xdut\.xcore\.xr2'),
    ('followers', r'^xdut\.xfol\.xmf'),
    ('sinks', r'^xdut\.xfol\.xms'),
    ('bias', r'^xdut\.'),
    ('load', r''),
]
PARTS = re.compile(r'\.(1overf|id|igs|igd|igb|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(1overf|thermal|id|rs)$')


def fail(message):
    sys.stderr.write(f'noise_parts: {message}\n')
    sys.exit(1)


def read_summary(path):
    """Return (output noise, input noise, {device: output noise}) in V/sqrt(Hz)."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f'cannot read {path}: {error.strerror}')
    values = {}
    for line in lines:
        match = re.match(r'^(\S+) = (\S+)$', line.strip())
        if not match:
            fail(f'{path}: unparsed line: {line!r}')
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            fail(f'{path}: not a number: {line!r}')
    for key in ('onoise_spectrum', 'inoise_spectrum'):
        if key not in values:
            fail(f'{path}: no {key}')
    devices = {}
    for key, value in values.items():
        if key in ('frequency', 'onoise_spectrum', 'inoise_spectrum') or PARTS.search(key):
            continue
        name = re.sub(r'^onoise[._](m\.|r\.|d\.)?', '', key)
        devices[name] = value
    if not devices:
        fail(f'{path}: no device contributions')
    return values['onoise_spectrum'], values['inoise_spectrum'], devices


def terms(path):
    output, referred, devices = read_summary(path)
    if referred <= 0:
        fail(f'{path}: input-referred noise is not positive')
    total = sum(value ** 2 for value in devices.values())
    if abs(total - output ** 2) > 0.02 * output ** 2:
        fail(f'{path}: contributions add to {math.sqrt(total):.4e} V/rtHz, the output noise is {output:.4e}')
    gain = output / referred
    source = 4 * BOLTZMANN * T0 * RS * gain ** 2
    result = {name: 0.0 for name, _ in GROUPS}
    for device, value in devices.items():
        group = next(name for name, pattern in GROUPS if re.search(pattern, device))
        result[group] += value ** 2 / source
    return result


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get('SIGNOFF_DIR')
    if not folder:
        fail('no run folder given and SIGNOFF_DIR is not set')
    for tag in ('1g', '2g'):
        for name, value in terms(os.path.join(folder, f'noise_{tag}.txt')).items():
            print(f'f_{name}_{tag} = {value:.4f}')


if __name__ == '__main__':
    main()
