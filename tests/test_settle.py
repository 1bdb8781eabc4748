# Wake settling post script against synthetic wakes with known gain envelopes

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
SCRIPT = ROOT / "benches" / "settle.py"
CASES = ROOT / "tests" / "cases"

STEP = 50e-12
EDGE = 0.1e-9
VDD = 1.8
TONE = 1e9
RF = 0.01
GAIN_DB = 11.5
NAMES = ("v(enable)", "v(ready)", "v(fast_charge)", "v(rf_in)", "v(out)", "v(out_ref)")


def wake(start, length, tau=50.0, offset_db=10.0, ready=200.0, fast=120.0):
    """A wake in ns: the gain starts offset_db low and closes on its final value with time constant tau."""
    return {"start": start, "length": length, "tau": tau, "offset_db": offset_db, "ready": ready, "fast": fast}


def settle_ns(tau, offset_db=10.0):
    return tau * math.log(offset_db / 1.0)


def ramp(time, at):
    return np.clip((time - at * 1e-9) / EDGE + 0.5, 0, 1)


def wake_record(wakes, stop, ready_hold=2.0, invert=False):
    time = STEP * np.arange(round(stop * 1e-9 / STEP) + 1)
    enable = np.zeros_like(time)
    ready = np.zeros_like(time)
    charge = np.zeros_like(time)
    envelope = np.zeros_like(time)

    for item in wakes:
        start, end = item["start"], item["start"] + item["length"]
        enable += ramp(time, start) - ramp(time, end)
        charge += ramp(time, start) - ramp(time, start + item["fast"])
        if item["ready"] is not None:
            ready += ramp(time, start + item["ready"]) - ramp(time, end + ready_hold)
        inside = (time >= start * 1e-9) & (time < end * 1e-9)
        elapsed = (time[inside] - start * 1e-9) * 1e9
        envelope[inside] = 10 ** (-item["offset_db"] * np.exp(-elapsed / item["tau"]) / 20)

    carrier = RF * np.cos(2 * math.pi * TONE * time + 0.4)
    reference = 10 ** (GAIN_DB / 20) * RF * np.cos(2 * math.pi * TONE * time + 2.1)
    out = envelope * reference
    if invert:
        enable = 1 - enable
    columns = (VDD * enable, VDD * np.clip(ready, 0, 1), VDD * charge, carrier, out, reference)
    return time, dict(zip(NAMES, columns))


def write_wrdata(path, time, columns):
    header = "".join(f" {name:<15}" for name in ("time", *columns))
    np.savetxt(path, np.column_stack([time, *columns.values()]), fmt=" %.8e", delimiter=" ",
               header=header, comments="")


class SettleTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="settle_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, *arguments, drop=None, silence=None, **options):
        time, columns = wake_record(*arguments, **options)
        if drop:
            del columns[drop]
        if silence:
            columns[silence] = np.zeros_like(time)
        write_wrdata(self.folder / "wake.txt", time, columns)

    def run_script(self, *arguments, env=None):
        env = {**(os.environ if env is None else env), "OPENBLAS_NUM_THREADS": "1"}
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                              text=True, env=env, cwd=ROOT)

    def figures(self, *arguments):
        result = self.run_script(str(self.folder), "--vdd", str(VDD), *arguments)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {}
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        self.stderr = result.stderr
        return figures

    def fails(self, message, *arguments, env=None):
        result = self.run_script(*(arguments or (str(self.folder), "--vdd", str(VDD))), env=env)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertIn(message, result.stderr)

    # Judged wakes

    def test_single_wake(self):
        self.write([wake(20.37, 500, tau=50, ready=200, fast=120)], 600)
        figures = self.figures()
        self.assertAlmostEqual(figures["settle_ns"], settle_ns(50), delta=1.0)
        self.assertEqual(figures["settle_ns"], figures["settle_ns_wake1"])
        self.assertAlmostEqual(figures["ready_ns"], 200, delta=0.05)
        self.assertAlmostEqual(figures["ready_margin_ns"], figures["ready_ns"] - figures["settle_ns"], delta=1e-3)
        self.assertAlmostEqual(figures["fast_charge_ns"], 120, delta=0.05)
        self.assertAlmostEqual(figures["tone_gain_db"], GAIN_DB, delta=0.01)
        self.assertLess(figures["end_error_db"], 0.01)
        self.assertEqual(figures["wakes_judged"], 1)
        self.assertEqual(figures["wakes_interrupted"], 0)
        self.assertEqual(self.stderr, "")

    def test_wake_to_end_of_data(self):
        self.write([wake(20.37, 600, tau=80)], 520)
        figures = self.figures()
        self.assertAlmostEqual(figures["settle_ns"], settle_ns(80), delta=1.0)
        self.assertEqual(figures["wakes_judged"], 1)

    def test_settled_from_the_edge(self):
        self.write([wake(20.37, 500, offset_db=0.5)], 600)
        figures = self.figures()
        self.assertEqual(figures["settle_ns"], 0)
        self.assertLess(figures["end_error_db"], 0.01)

    def test_worst_of_several_wakes(self):
        quick = {"tau": 50, "ready": 300}
        slow = {"tau": 80, "ready": 200}
        for first, second in ((quick, slow), (slow, quick)):
            with self.subTest(first=first):
                self.write([wake(20.37, 500, **first), wake(720.81, 500, **second)], 1300)
                figures = self.figures()
                self.assertAlmostEqual(figures["settle_ns"], settle_ns(80), delta=1.0)
                self.assertAlmostEqual(figures["settle_ns_wake1"], settle_ns(first["tau"]), delta=1.0)
                self.assertAlmostEqual(figures["settle_ns_wake2"], settle_ns(second["tau"]), delta=1.0)
                self.assertAlmostEqual(figures["ready_ns"], 300, delta=0.05)
                self.assertAlmostEqual(figures["ready_ns_wake1"], first["ready"], delta=0.05)
                for number in (1, 2):
                    self.assertAlmostEqual(figures[f"ready_margin_ns_wake{number}"],
                                           figures[f"ready_ns_wake{number}"] - figures[f"settle_ns_wake{number}"],
                                           delta=1e-3)
                self.assertAlmostEqual(figures["ready_margin_ns"], 200 - settle_ns(80), delta=1.0)
                self.assertEqual(figures["wakes_judged"], 2)

    def test_ready_before_settling(self):
        self.write([wake(20.37, 500, tau=50, ready=300), wake(720.81, 500, tau=80, ready=150)], 1300)
        figures = self.figures()
        self.assertLess(figures["ready_margin_ns"], 0)
        self.assertEqual(figures["ready_margin_ns"], figures["ready_margin_ns_wake2"])

    def test_interrupted_wake(self):
        # Enable drops for one 32 MHz cycle during fast-charge, then the wake restarts
        wakes = [wake(20.37, 500, tau=50), wake(720.81, 100, ready=None), wake(852.06, 500, tau=80)]
        self.write(wakes, 1400)
        figures = self.figures()
        self.assertEqual(figures["wakes_judged"], 2)
        self.assertEqual(figures["wakes_interrupted"], 1)
        self.assertAlmostEqual(figures["settle_ns_wake2"], settle_ns(80), delta=1.0)
        self.assertAlmostEqual(figures["ready_ns_wake2"], 200, delta=0.05)
        self.assertNotIn("settle_ns_wake3", figures)

    def test_minimum_wake_option(self):
        wakes = [wake(20.37, 500, tau=50), wake(720.81, 100, ready=None), wake(852.06, 500, tau=80)]
        self.write(wakes, 1400)
        figures = self.figures("--min-wake-ns", "50")
        self.assertEqual(figures["wakes_judged"], 3)
        self.assertEqual(figures["wakes_interrupted"], 0)

    # Failures that are printed and judged at sign-off

    def test_never_settles(self):
        self.write([wake(20.37, 500, tau=2000)], 600)
        figures = self.figures()
        self.assertAlmostEqual(figures["settle_ns"], 500, delta=0.05)
        self.assertIn("never settled", self.stderr)
        self.assertLess(figures["ready_margin_ns"], 0)

    def test_late_settling(self):
        self.write([wake(20.37, 500, tau=50), wake(720.81, 500, tau=800, offset_db=0.8)], 1300)
        figures = self.figures()
        self.assertEqual(figures["settle_ns_wake2"], 0)
        self.assertGreater(figures["end_error_db"], 0.2)
        self.assertEqual(figures["end_error_db"], figures["end_error_db_wake2"])
        self.assertIn("wake 2 had not settled", self.stderr)

    def test_ready_never_rises(self):
        self.write([wake(20.37, 500, ready=None)], 600)
        figures = self.figures()
        self.assertAlmostEqual(figures["ready_ns"], 500, delta=0.05)
        self.assertIn("ready never rose in wake 1", self.stderr)

    # Refused records

    def test_inverted_enable(self):
        self.write([wake(20.37, 500)], 600, invert=True)
        self.fails("enable is high at the start")

    def test_ready_high_at_edge(self):
        self.write([wake(20.37, 500), wake(720.81, 500)], 1300, ready_hold=400)
        self.fails("ready is high at the enable edge at 720.8")

    def test_only_interrupted_wakes(self):
        self.write([wake(20.37, 100, ready=None), wake(151.62, 100, ready=None)], 300)
        self.fails("no wake of at least 400 ns")

    def test_reference_not_driven(self):
        self.write([wake(20.37, 500)], 600, silence="v(out_ref)")
        self.fails("v(out_ref) carries no 1 GHz tone in wake 1")

    def test_input_not_driven(self):
        self.write([wake(20.37, 500)], 600, silence="v(rf_in)")
        self.fails("v(rf_in) carries no 1 GHz tone in wake 1")

    def test_record_ends_early(self):
        self.write([wake(20.37, 500), wake(720.81, 500)], 900)
        self.fails("the record ends")

    def test_wrong_supply(self):
        self.write([wake(20.37, 500)], 600)
        self.fails("enable swings to 1.8 V", str(self.folder), "--vdd", "3.3")

    def test_supply_from_environment(self):
        self.write([wake(20.37, 500)], 600)
        result = self.run_script(str(self.folder), env={**os.environ, "SIGNOFF_VDD": str(VDD)})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("settle_ns = ", result.stdout)

    def test_no_supply(self):
        self.write([wake(20.37, 500)], 600)
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
        self.fails("no supply", str(self.folder), env=env)

    def test_missing_file(self):
        self.fails("cannot read")

    def test_missing_column(self):
        self.write([wake(20.37, 500)], 600, drop="v(out_ref)")
        self.fails("no column v(out_ref)")

    def test_garbled_row(self):
        shutil.copy(CASES / "settle_garbled_row.txt", self.folder / "wake.txt")
        self.fails("line 3 is not numeric")

    def test_truncated_row(self):
        shutil.copy(CASES / "settle_truncated_row.txt", self.folder / "wake.txt")
        self.fails("line 4 has 5 fields")


if __name__ == "__main__":
    unittest.main()
