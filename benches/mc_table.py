#!/usr/bin/env python3
# Per-sample figures of a mismatch run, with their mean and spread.
import math
import re
import statistics
import sys
from pathlib import Path

FIGURES = ('gain_min_db', 'imbalance_max_db', 'cs_line_ua', 'mc_pass')
LINE = re.compile(r'^([A-Za-z_]\w*) = (\S+)$')


def fail(message):
    sys.stderr.write(f'mc_table: {message}\n')
    sys.exit(1)


def read_figures(log):
    values = {}
    try:
        text = log.read_text()
    except OSError as error:
        fail(f'cannot read {log}: {error.strerror}')
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError:
                fail(f'{log}: not a number: {line!r}')
            if not math.isfinite(value):
                fail(f'{log}: not a finite number: {line!r}')
            values[match.group(1)] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        fail(f'{log}: no {", ".join(missing)}')
    return values


def samples(folder):
    found = []
    for path in Path(folder).glob('*_sample_*'):
        match = re.search(r'_sample_(\d+)$', path.name)
        if match and path.is_dir():
            found.append((int(match.group(1)), path))
    if not found:
        fail(f'no sample folders in {folder}')
    return sorted(found)


def main():
    if len(sys.argv) != 2:
        fail('usage: mc_table.py RUN_FOLDER')
    rows = [(number, read_figures(path / 'run.log')) for number, path in samples(sys.argv[1])]
    print('sample ' + ' '.join(f'{name:>16}' for name in FIGURES))
    for number, values in rows:
        print(f'{number:6d} ' + ' '.join(f'{values[name]:16.4f}' for name in FIGURES))
    for label, statistic in (('mean', statistics.mean),
                             ('sigma', lambda xs: statistics.stdev(xs) if len(xs) > 1 else 0.0)):
        print(f'{label:>6} ' + ' '.join(f'{statistic([v[name] for _, v in rows]):16.4f}' for name in FIGURES))


if __name__ == '__main__':
    main()
