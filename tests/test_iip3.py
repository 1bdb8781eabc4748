# Two-tone IIP3 post script against cubic nonlinearities with known intercepts

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "iip3.py"
CASES = ROOT / "tests" / "cases"

STEP = 10e-12
LOW = 0.9e9
HIGH = 1.0e9

# Linear gain of 4 and an intercept of -4 dBm available, tones 30 dB below it
A1 = 4.0
IIP3_DBM = -4.0
IIP3_AMPLITUDE = math.sqrt(8 * 50 * 1e-3 * 10 ** (IIP3_DBM / 10))
A3 = 4 / 3 * A1 / IIP3_AMPLITUDE ** 2
TONE = IIP3_AMPLITUDE * 10 ** (-30 / 20)
# A second-order term with an intercept of +20 dBm: each product is a2 A_low A_high
IIP2_DBM = 20.0
A2 = A1 / math.sqrt(8 * 50 * 1e-3 * 10 ** (IIP2_DBM / 10))


def write_wrdata(path, time, columns):
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in table:
            handle.write("".join(f" {value: .8e}" for value in row) + "\n")


def two_tone(length=20e-9, low=TONE, high=TONE, a3=A3, a2=A2, lift=None, start=0.0, phases=(0.3, 1.1)):
    time = start + STEP * np.arange(round(length / STEP) + 1)
    source = (low * np.cos(2 * math.pi * LOW * time + phases[0])
              + high * np.cos(2 * math.pi * HIGH * time + phases[1]))
    out = A1 * source + a2 * source ** 2 + a3 * source ** 3
    if lift:
        frequency, amplitude = lift
        out += amplitude * np.cos(2 * math.pi * frequency * time)
    return time, source, out


def expected_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


class Iip3Test(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="iip3_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, time, source, out, names=("v(src)", "v(out)"), second=None):
        """The main run, and the second run 6 dB lower (a plain one unless given)."""
        write_wrdata(self.folder / "twotone.txt", time, dict(zip(names, (source, out))))
        time, source, out = second or two_tone(low=TONE / 2, high=TONE / 2)
        write_wrdata(self.folder / "twotone_second.txt", time, {"v(src)": source, "v(out)": out})

    def run_script(self, *arguments, env=None):
        env = {**(os.environ if env is None else env), "OPENBLAS_NUM_THREADS": "1"}
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                              text=True, env=env, cwd=ROOT)

    def figures(self):
        result = self.run_script(str(self.folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {}
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return figures

    def fails(self, message, *arguments, env=None):
        result = self.run_script(*(arguments or (str(self.folder),)), env=env)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertIn(message, result.stderr)

    def use_case(self, name):
        shutil.copy(CASES / name, self.folder / "twotone.txt")

    # Known intercepts

    def test_equal_tones(self):
        self.write(*two_tone())
        figures = self.figures()
        self.assertEqual(set(figures), {"iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "pin_dbm",
                                        "tone_gain_src_db", "iip2_difference_dbm", "iip2_sum_dbm",
                                        "iip2_difference_second_dbm", "iip2_sum_second_dbm", "pin_second_dbm",
                                        "im2_difference_slope", "im2_sum_slope"})
        self.assertAlmostEqual(figures["iip3_dbm"], IIP3_DBM, delta=0.1)
        self.assertAlmostEqual(figures["iip3_low_dbm"], IIP3_DBM, delta=0.1)
        self.assertAlmostEqual(figures["iip3_high_dbm"], IIP3_DBM, delta=0.1)
        self.assertAlmostEqual(figures["pin_dbm"], expected_dbm(TONE), delta=0.01)
        self.assertAlmostEqual(figures["tone_gain_src_db"], 20 * math.log10(A1), delta=0.05)

    def test_negative_cubic_term(self):
        self.write(*two_tone(a3=-A3))
        self.assertAlmostEqual(self.figures()["iip3_dbm"], IIP3_DBM, delta=0.1)

    def test_other_intercept(self):
        self.write(*two_tone(a3=A3 / 10))
        self.assertAlmostEqual(self.figures()["iip3_dbm"], IIP3_DBM + 10, delta=0.1)

    def test_uses_last_ten_ns(self):
        time, source, out = two_tone(length=25e-9, start=3.37e-9)
        early = time < time[-1] - 10.5e-9
        out[early] = A1 * source[early] + 30 * A3 * source[early] ** 3
        self.write(time, source, out)
        self.assertAlmostEqual(self.figures()["iip3_dbm"], IIP3_DBM, delta=0.1)

    def test_names_from_let(self):
        self.write(*two_tone(), names=("src", "out"))
        self.assertAlmostEqual(self.figures()["iip3_dbm"], IIP3_DBM, delta=0.1)

    def test_run_folder_from_environment(self):
        self.write(*two_tone())
        result = self.run_script(env={**os.environ, "SIGNOFF_DIR": str(self.folder)})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("iip3_dbm = ", result.stdout)

    # Second order

    def test_second_order_intercepts(self):
        self.write(*two_tone())
        figures = self.figures()
        for name in ("iip2_difference_dbm", "iip2_sum_dbm", "iip2_difference_second_dbm", "iip2_sum_second_dbm"):
            self.assertAlmostEqual(figures[name], IIP2_DBM, delta=0.05, msg=name)
        self.assertAlmostEqual(figures["pin_second_dbm"], expected_dbm(TONE / 2), delta=0.01)
        self.assertAlmostEqual(figures["im2_difference_slope"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["im2_sum_slope"], 2.0, delta=0.01)

    def test_other_second_order_intercept(self):
        self.write(*two_tone(a2=A2 / 10), second=two_tone(low=TONE / 2, high=TONE / 2, a2=A2 / 10))
        figures = self.figures()
        self.assertAlmostEqual(figures["iip2_difference_dbm"], IIP2_DBM + 20, delta=0.05)
        self.assertAlmostEqual(figures["iip2_sum_second_dbm"], IIP2_DBM + 20, delta=0.05)

    def test_second_order_slope(self):
        # the second run's difference product doubled: it falls 6 dB for 6 dB, a slope of 1
        product = A2 * (TONE / 2) ** 2
        self.write(*two_tone(), second=two_tone(low=TONE / 2, high=TONE / 2, lift=(0.1e9, product), phases=(0, 0)))
        figures = self.figures()
        self.assertAlmostEqual(figures["im2_difference_slope"], 1.0, delta=0.01)
        self.assertAlmostEqual(figures["im2_sum_slope"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["iip2_difference_second_dbm"], IIP2_DBM - 6.02, delta=0.05)

    def test_no_second_order(self):
        self.write(*two_tone(a2=0))
        self.fails("IM2 at 0.1 GHz is below the numerical floor")

    def test_missing_second_run(self):
        write_wrdata(self.folder / "twotone.txt", *two_tone()[:1], dict(zip(("v(src)", "v(out)"), two_tone()[1:])))
        self.fails("twotone_second.txt")

    def test_second_run_at_the_same_level(self):
        self.write(*two_tone(), second=two_tone())
        self.fails("within 1 dB")

    def test_short_second_run(self):
        self.write(*two_tone(), second=two_tone(low=TONE / 2, high=TONE / 2, length=15e-9))
        self.fails("the second-order window needs 20 ns")

    # Unequal sides, each way round

    def test_stronger_low_tone(self):
        self.write(*two_tone(low=2 * TONE, high=TONE))
        figures = self.figures()
        self.assertAlmostEqual(figures["iip3_low_dbm"], IIP3_DBM + 10 * math.log10(2), delta=0.1)
        self.assertAlmostEqual(figures["iip3_high_dbm"], IIP3_DBM - 10 * math.log10(2), delta=0.1)
        self.assertEqual(figures["iip3_dbm"], figures["iip3_high_dbm"])
        self.assertAlmostEqual(figures["pin_dbm"], expected_dbm(2 * TONE), delta=0.01)

    def test_stronger_high_tone(self):
        self.write(*two_tone(low=TONE, high=2 * TONE))
        figures = self.figures()
        self.assertAlmostEqual(figures["iip3_low_dbm"], IIP3_DBM - 10 * math.log10(2), delta=0.1)
        self.assertAlmostEqual(figures["iip3_high_dbm"], IIP3_DBM + 10 * math.log10(2), delta=0.1)
        self.assertEqual(figures["iip3_dbm"], figures["iip3_low_dbm"])

    def test_lifted_low_product(self):
        # In phase with the cubic term's own product, so that product doubles
        self.write(*two_tone(lift=(0.8e9, 0.75 * A3 * TONE ** 3), phases=(0, 0)))
        figures = self.figures()
        self.assertAlmostEqual(figures["iip3_low_dbm"], IIP3_DBM - 3.01, delta=0.1)
        self.assertAlmostEqual(figures["iip3_high_dbm"], IIP3_DBM, delta=0.1)
        self.assertEqual(figures["iip3_dbm"], figures["iip3_low_dbm"])

    def test_lifted_high_product(self):
        self.write(*two_tone(lift=(1.1e9, 0.75 * A3 * TONE ** 3), phases=(0, 0)))
        figures = self.figures()
        self.assertAlmostEqual(figures["iip3_low_dbm"], IIP3_DBM, delta=0.1)
        self.assertAlmostEqual(figures["iip3_high_dbm"], IIP3_DBM - 3.01, delta=0.1)
        self.assertEqual(figures["iip3_dbm"], figures["iip3_high_dbm"])

    # Refused records

    def test_linear_output(self):
        self.write(*two_tone(a3=0))
        self.fails("below the numerical floor")

    def test_missing_tone(self):
        self.write(*two_tone(high=0))
        self.fails("v(src) has no tone at 1 GHz")

    def test_no_run_folder(self):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        self.fails("no run folder", "--", env=env)

    def test_missing_file(self):
        self.fails("cannot read")

    def test_missing_column(self):
        self.write(*two_tone(), names=("v(src)", "v(outp)"))
        self.fails("no column v(out)")

    def test_non_uniform_time(self):
        time, source, out = two_tone()
        time[1000:] += STEP / 2
        self.write(time, source, out)
        self.fails("not uniform")

    def test_short_record(self):
        self.write(*two_tone(length=8e-9))
        self.fails("the window needs 10 ns")

    def test_window_not_whole(self):
        time = 30e-12 * np.arange(700)
        self.write(time, np.cos(2 * math.pi * LOW * time), np.cos(2 * math.pi * HIGH * time))
        self.fails("not a whole number")

    def test_coarse_step(self):
        time = 100e-12 * np.arange(201)
        self.write(time, np.cos(2 * math.pi * LOW * time), np.cos(2 * math.pi * HIGH * time))
        self.fails("too coarse")

    def test_garbled_row(self):
        self.use_case("iip3_garbled_row.txt")
        self.fails("line 4 is not numeric")

    def test_short_row(self):
        self.use_case("iip3_short_row.txt")
        self.fails("line 5 has 2 fields")

    def test_no_header(self):
        self.use_case("iip3_no_header.txt")
        self.fails("no header line")

    def test_separate_time_columns(self):
        self.use_case("iip3_no_singlescale.txt")
        self.fails("wr_singlescale")

    def test_not_a_number(self):
        self.use_case("iip3_nan.txt")
        self.fails("line 3 holds a value that is not finite")


if __name__ == "__main__":
    unittest.main()
