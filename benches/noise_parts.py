#!/usr/bin/env python3
# Noise factor terms (F - 1) of each group of devices, from the deck's noise summaries.
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0

# Devices of the core are grouped by what they connect to, because an extracted core numbers
# its devices afresh. Everything else is grouped by instance path; the first match wins.
CORE = 'lna_core'
CORE_PATH = re.compile(r'^xdut\.xcore\.([^.]+)\.')
GROUPS = [
    ('cs', None),
    ('m3', None),
    ('rd', None),
    ('m1', None),
    ('r1', None),
    ('r2', None),
    ('followers', r'^xdut\.xfol\.xmf'),
    ('sinks', r'^xdut\.xfol\.xms'),
    ('bias_core', r'^xdut\.xbias\.xcgm\.'),
    ('bias', r'^xdut\.'),
    ('load', r''),
]
PARTS = re.compile(r'\.(1overf|id|igs|igd|igb|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(1overf|thermal|id|rs)$')


def fail(message):
    sys.stderr.write(f'noise_parts: {message}\n')
    sys.exit(1)


def read_core(path):
    """Return {instance: group} for the devices of the core subcircuit in a cells file."""
    try:
        text = open(path).read()
    except OSError as error:
        fail(f'cannot read {path}: {error.strerror}')
    text = re.sub(r'\n\+', ' ', text)
    match = re.search(rf'^\.subckt\s+{CORE}\s+(.*?)^\.ends', text, re.M | re.S | re.I)
    if not match:
        fail(f'{path}: no subcircuit {CORE}')
    devices = []
    for line in match.group(1).lower().splitlines()[1:]:
        words = line.split()
        if not words or not words[0].startswith('x'):
            continue
        model = next((i for i, word in enumerate(words) if word.startswith('sky130_fd_pr__')), None)
        if model is None:
            fail(f'{path}: no model on line {line!r}')
        devices.append((words[0], words[model], words[1:model]))
    # an extracted netlist may give a MOS its drain and source either way round
    mos = [(name, nets) for name, model, nets in devices if re.search(r'__[np]fet', model)]
    degeneration = {net for name, nets in mos if nets[1] == 'src_gate' and 'in' in (nets[0], nets[2])
                    for net in (nets[0], nets[2])} - {'in', 'vss'}
    groups = {}
    for name, model, nets in devices:
        group = 'bias'
        if re.search(r'__[np]fet', model):
            ends, gate = {nets[0], nets[2]}, nets[1]
            if 'out_cg' in ends:
                group = 'm1'
            elif 'in' in ends and gate == 'src_gate':
                group = 'm3'
            elif gate == 'cs_gate' or (gate == 'cas_gate' and 'out_cs' in ends):
                group = 'cs'
        elif '__res' in model:
            ends = set(nets[:2])
            if ends == {'vdd', 'out_cg'}:
                group = 'r1'
            elif ends == {'vdd', 'out_cs'}:
                group = 'r2'
            elif ends & degeneration:
                group = 'rd'
        groups[name] = group
    if not any(group == 'cs' for group in groups.values()):
        fail(f'{path}: no CS device found in {CORE}')
    return groups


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


def group_of(device, core):
    match = CORE_PATH.match(device)
    if match:
        if match.group(1) not in core:
            fail(f'{device}: not a device of {CORE} in the cells file')
        return core[match.group(1)]
    return next(name for name, pattern in GROUPS if pattern is not None and re.search(pattern, device))


def terms(path, core):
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
        result[group_of(device, core)] += value ** 2 / source
    return result


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get('SIGNOFF_DIR')
    if not folder:
        fail('no run folder given and SIGNOFF_DIR is not set')
    core = read_core(os.path.join(folder, 'cells.spice'))
    for tag in ('1g', '2g'):
        for name, value in terms(os.path.join(folder, f'noise_{tag}.txt'), core).items():
            print(f'f_{name}_{tag} = {value:.4f}')


if __name__ == '__main__':
    main()
