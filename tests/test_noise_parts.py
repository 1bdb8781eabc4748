# Noise factor terms from a noise summary with known contributions

import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_parts.py"
CASES = ROOT / "tests" / "cases"

FOUR_K_T0_RS = 4 * 1.380649e-23 * 290 * 50
GAIN = 2.5

# F - 1 terms of each device, chosen unequal so that a swapped group shows
TERMS = {
    'm.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8': ('cs', 0.50),
    'm.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8': ('cs', 0.02),
    'm.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8': ('m3', 0.40),
    'm.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt': ('m1', 0.06),
    'r.xdut.xcore.xr1a.rbody': ('r1', 0.15),
    'r.xdut.xcore.xr1b.rbody': ('r1', 0.15),
    'r.xdut.xcore.xr2a.rbody': ('r2', 0.03),
    'm.xdut.xfol.xmfp.msky130_fd_pr__nfet_01v8': ('followers', 0.12),
    'm.xdut.xfol.xmsn.msky130_fd_pr__nfet_01v8': ('sinks', 0.07),
    'm.xdut.xbias.xmps.msky130_fd_pr__pfet_01v8': ('bias', 0.01),
    'm.xdut.xcore.xm3r.msky130_fd_pr__nfet_01v8': ('bias', 0.004),
    'r.xdut.xcore.xrd1.rbody': ('rd', 0.09),
    'm.xdut.xbias.xcgm.xmb.msky130_fd_pr__nfet_01v8': ('bias_core', 0.002),
    'r.xrp.rbody': ('load', 0.005),
}

# the core as a cells file gives it, one line per device
CELLS = """* The cells of bench noise
.subckt lna_core vdd vss in out_cg out_cs cg_gate cas_gate src_ref src_gate cs_ref cs_gate
XM1 out_cg cg_gate in in sky130_fd_pr__nfet_01v8_lvt w=115.2 l=0.15 nf=16
XM3 in src_gate deg vss sky130_fd_pr__nfet_01v8 w=67.2 l=0.5 nf=48
XM3r src_ref src_ref deg_r vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 nf=1
XRd1 deg vss vss sky130_fd_pr__res_high_po w=5 l=5
XM2 cs_drain cs_gate vss vss sky130_fd_pr__nfet_01v8 w=390 l=0.15 nf=60
XM4 out_cs cas_gate cs_drain vss
+ sky130_fd_pr__nfet_01v8 w=390 l=0.15 nf=60
XR1a vdd out_cg vss sky130_fd_pr__res_high_po w=5 l=6
XR1b vdd out_cg vss sky130_fd_pr__res_high_po w=5 l=6
XR2a vdd out_cs vss sky130_fd_pr__res_high_po w=5 l=6
.ends lna_core
"""

# the same core after extraction: devices renumbered, drain and source either way round
EXTRACTED = {
    'x7': ('XM2', 'X7 vss cs_gate cs_drain vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15'),
    'x3': ('XM4', 'X3 cs_drain cas_gate out_cs vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15'),
    'x12': ('XM3', 'X12 deg src_gate in vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5'),
    'x0': ('XM1', 'X0 in cg_gate out_cg in sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15'),
    'x21': ('XR1a', 'X21 out_cg vdd vss sky130_fd_pr__res_high_po w=5 l=6'),
    'x22': ('XR1b', 'X22 vdd out_cg vss sky130_fd_pr__res_high_po w=5 l=6'),
    'x9': ('XR2a', 'X9 out_cs vdd vss sky130_fd_pr__res_high_po w=5 l=6'),
    'x5': ('XRd1', 'X5 vss deg vss sky130_fd_pr__res_high_po w=5 l=5'),
    'x30': ('XM3r', 'X30 deg_r src_ref src_ref vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5'),
}


def summary(terms=TERMS, output_scale=1.0, extra=()):
    """Lines as ngspice prints them, with each device's parts after its total."""
    source = FOUR_K_T0_RS * GAIN ** 2
    lines = ['frequency = 1.000000e+09']
    total = 0.0
    for device, (_, share) in terms.items():
        output = math.sqrt(share * source)
        total += share * source
        prefix = 'onoise.' if device.startswith('m.') else 'onoise_'
        lines.append(f'{prefix}{device} = {output:.9e}')
        part = '.id' if device.startswith('m.') else '_thermal'
        lines.append(f'{prefix}{device}{part} = {output:.9e}')
    lines.append(f'onoise_spectrum = {math.sqrt(total) * output_scale:.9e}')
    referred = math.sqrt(total) / GAIN
    lines.append(f'inoise_spectrum = {referred:.9e}')
    lines.extend(extra)
    return '\n'.join(lines) + '\n'


class NoisePartsTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix='noise_parts_'))
        self.addCleanup(shutil.rmtree, self.folder)

    def run_script(self):
        return subprocess.run([sys.executable, str(SCRIPT), str(self.folder)],
                              capture_output=True, text=True)

    def write_both(self, text_1g, text_2g=None, cells=CELLS):
        (self.folder / 'cells.spice').write_text(cells)
        (self.folder / 'noise_1g.txt').write_text(text_1g)
        (self.folder / 'noise_2g.txt').write_text(text_2g if text_2g is not None else text_1g)

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        values = {}
        for line in result.stdout.splitlines():
            name, value = line.split(' = ')
            values[name] = float(value)
        return values

    def test_groups_add_up(self):
        self.write_both(summary())
        values = self.figures(self.run_script())
        expected = {}
        for _, (group, share) in TERMS.items():
            expected[group] = expected.get(group, 0.0) + share
        for tag in ('1g', '2g'):
            for group, share in expected.items():
                self.assertAlmostEqual(values[f'f_{group}_{tag}'], share, places=3, msg=group)

    def test_extracted_core_is_grouped_by_its_nets(self):
        renamed = {}
        for device, (group, share) in TERMS.items():
            for new, (old, _) in EXTRACTED.items():
                device = device.replace(f'.xcore.{old.lower()}.', f'.xcore.{new}.')
            renamed[device] = (group, share)
        lines = [line for line in CELLS.splitlines() if not line.startswith(('X', '+'))]
        cells = '\n'.join(lines[:2] + [line for _, line in EXTRACTED.values()] + lines[2:]) + '\n'
        self.write_both(summary(renamed), cells=cells)
        values = self.figures(self.run_script())
        for group, share in (('cs', 0.52), ('m3', 0.40), ('m1', 0.06), ('r1', 0.30), ('r2', 0.03), ('rd', 0.09)):
            self.assertAlmostEqual(values[f'f_{group}_2g'], share, places=3, msg=group)

    def test_device_missing_from_the_cells_file(self):
        self.write_both(summary(), cells=CELLS.replace('XM3 in', 'XM5 in'))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn('not a device of lna_core', result.stderr)

    def test_no_cells_file(self):
        self.write_both(summary())
        (self.folder / 'cells.spice').unlink()
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn('cells.spice', result.stderr)

    def test_two_frequencies_are_kept_apart(self):
        doubled = {device: (group, 2 * share) if group == 'm3' else (group, share)
                   for device, (group, share) in TERMS.items()}
        self.write_both(summary(), summary(doubled))
        values = self.figures(self.run_script())
        self.assertAlmostEqual(values['f_m3_1g'], 0.40, places=3)
        self.assertAlmostEqual(values['f_m3_2g'], 0.80, places=3)

    def test_sum_must_match_the_output_noise(self):
        self.write_both(summary(output_scale=1.2))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn('add to', result.stderr)

    def test_missing_file(self):
        (self.folder / 'cells.spice').write_text(CELLS)
        (self.folder / 'noise_1g.txt').write_text(summary())
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn('noise_2g.txt', result.stderr)

    def test_garbled_line(self):
        self.write_both((CASES / 'noise_parts_garbled.txt').read_text())
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn('unparsed line', result.stderr)

    def test_no_input_noise(self):
        text = '\n'.join(line for line in summary().splitlines() if not line.startswith('inoise'))
        self.write_both(text + '\n')
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn('inoise_spectrum', result.stderr)

    def test_no_folder(self):
        result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                                env={'PATH': '/usr/bin:/bin'})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn('SIGNOFF_DIR', result.stderr)


if __name__ == '__main__':
    unittest.main()
