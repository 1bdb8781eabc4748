# Per-sample table of a mismatch run, from run logs with known figures

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mc_table.py"

# three samples, unequal in every figure and not in sample order, so a swapped column or a
# mean taken over the wrong figure shows
SAMPLES = {
    1: {'gain_min_db': 16.0, 'imbalance_max_db': 0.2, 'cs_line_ua': 130.0, 'mc_pass': 1},
    2: {'gain_min_db': 18.0, 'imbalance_max_db': 0.8, 'cs_line_ua': 140.0, 'mc_pass': 1},
    3: {'gain_min_db': 17.0, 'imbalance_max_db': 1.4, 'cs_line_ua': 120.0, 'mc_pass': 0},
}


class McTableTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix='mc_table_'))
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, samples=SAMPLES, extra=''):
        for number, figures in samples.items():
            run = self.folder / f'ss_cold_vdd_1.62_sample_{number}'
            run.mkdir()
            lines = ['Doing analysis at TEMP = -20.000000'] + [f'{k} = {v}' for k, v in figures.items()]
            (run / 'run.log').write_text('\n'.join(lines) + '\n' + extra)

    def run_script(self):
        return subprocess.run([sys.executable, str(SCRIPT), str(self.folder)], capture_output=True, text=True)

    def test_table_mean_and_sigma(self):
        self.write()
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = {line.split()[0]: [float(x) for x in line.split()[1:]] for line in result.stdout.splitlines()[1:]}
        self.assertEqual(rows['2'], [18.0, 0.8, 140.0, 1.0])
        self.assertEqual(rows['mean'], [17.0, 0.8, 130.0, round(2 / 3, 4)])
        self.assertEqual(rows['sigma'], [1.0, 0.6, 10.0, round(0.57735, 4)])

    def test_missing_figure(self):
        samples = dict(SAMPLES)
        samples[2] = {k: v for k, v in SAMPLES[2].items() if k != 'cs_line_ua'}
        self.write(samples)
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn('no cs_line_ua', result.stderr)

    def test_garbled_value(self):
        self.write(extra='gain_min_db = 1x7\n')
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn('not a number', result.stderr)

    def test_no_samples(self):
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn('no sample folders', result.stderr)


if __name__ == '__main__':
    unittest.main()
