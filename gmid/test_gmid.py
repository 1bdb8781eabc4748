"""Tests of the gm/ID sweep post-processing and look-up."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import generate  # noqa: E402
import lookup  # noqa: E402

# Square-law device: id = K (1 + LAMBDA vds) (vgs - vt)^2 with vt = VT0 + BODY vsb,
# so gm/ID = 2 / (vgs - vt) and every answer below is known in closed form.
K = 2e-4
LAMBDA = 0.2
VT0 = -0.5
BODY = 0.2
CGG = 6e-15


def square_law_data():
    vsb, vds, vgs = np.meshgrid([0.0, 0.5], [0.6, 0.65, 0.9], np.arange(73) * 0.025,
                                indexing="ij")
    vsb, vds, vgs = vsb.ravel(), vds.ravel(), vgs.ravel()
    overdrive = vgs - (VT0 + BODY * vsb)
    scale = K * (1 + LAMBDA * vds)
    return {
        "vsb": vsb, "vds": vds, "vgs": vgs,
        "id": scale * overdrive ** 2,
        "gm": 2 * scale * overdrive,
        "gmb": 0.2 * scale * overdrive,
        "gds": K * LAMBDA * overdrive ** 2,
        "cgg": np.full_like(vgs, CGG),
        "cgs": np.full_like(vgs, 4e-15),
        "cgd": np.full_like(vgs, 1e-15),
        "cdd": np.full_like(vgs, 1.5e-15),
        "cjd": np.full_like(vgs, 2.5e-15),
        "vth": VT0 + BODY * vsb,
        "vdsat": overdrive,
    }


def noise_data():
    vsb, vds, vgs = np.meshgrid([0.0, 0.7], [0.6, 0.9], np.arange(1, 37) * 0.05,
                                indexing="ij")
    vsb, vds, vgs = vsb.ravel(), vds.ravel(), vgs.ravel()
    overdrive = vgs - (VT0 + BODY * vsb)
    gm = 2 * K * overdrive
    four_kt_gm = 4 * generate.BOLTZMANN * 300.15 * gm
    thermal = 1.2 * four_kt_gm
    flicker = 0.3 * four_kt_gm
    return {
        "vsb": vsb, "vds": vds, "vgs": vgs,
        "id": K * overdrive ** 2, "gm": gm,
        "sid_1g": thermal + flicker, "sid_2g": thermal + flicker / 2,
        "sid_flicker_1g": flicker, "sid_thermal_1g": thermal,
        "gamma_1g": np.full_like(vgs, 1.5), "gamma_2g": np.full_like(vgs, 1.35),
        "gamma_thermal": np.full_like(vgs, 1.2),
    }


class LookupTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.data_dir = Path(self.folder.name)
        sweep = generate.Sweep("nfet_01v8", 0.15, "tt")
        generate.write_data(lookup.data_file("nfet_01v8", 0.15, "tt", data_dir=self.data_dir),
                            sweep, lookup.SWEEP_COLUMNS, square_law_data())
        generate.write_data(lookup.data_file("nfet_01v8", 0.15, "tt", noise=True,
                                             data_dir=self.data_dir),
                            sweep, lookup.NOISE_COLUMNS, noise_data())
        self.device = lookup.Device("nfet_01v8", 0.15, "tt", self.data_dir)

    def tearDown(self):
        self.folder.cleanup()

    def test_vgs_at_gm_id(self):
        self.assertAlmostEqual(self.device.lookup("VGS", gm_id=2, vds=0.6), 0.5, places=6)
        self.assertAlmostEqual(self.device.lookup("VGS", gm_id=4, vds=0.6), 0.0, places=6)
        self.assertAlmostEqual(self.device.lookup("VGS", gm_id=2, vds=0.6, vsb=0.25), 0.55,
                               places=6)

    def test_current_per_width(self):
        expected = K * (1 + LAMBDA * 0.625) / generate.WIDTH
        self.assertAlmostEqual(self.device.lookup("ID_W", gm_id=2, vds=0.625) / expected, 1,
                               places=6)
        expected = K * (1 + LAMBDA * 0.6) * 0.75 ** 2 / generate.WIDTH
        self.assertAlmostEqual(self.device.lookup("ID_W", vgs=0.25, vds=0.6) / expected, 1,
                               places=6)

    def test_ratios(self):
        self.assertAlmostEqual(self.device.lookup("GM_GDS", gm_id=2, vds=0.6),
                               2 * (1 + LAMBDA * 0.6) / LAMBDA, places=6)
        self.assertAlmostEqual(self.device.lookup("GMB_GM", gm_id=2, vds=0.6), 0.1, places=6)
        self.assertAlmostEqual(self.device.lookup("FT", gm_id=2, vds=0.6) / 1e9,
                               2 * K * 1.12 / (2 * math.pi * CGG) / 1e9, places=4)
        self.assertAlmostEqual(self.device.lookup("VOV", gm_id=2, vds=0.6), 1.0, places=6)

    def test_noise(self):
        self.assertAlmostEqual(self.device.lookup("GAMMA", gm_id=2, vds=0.7), 1.5, places=6)
        self.assertAlmostEqual(self.device.lookup("GAMMA_THERMAL", gm_id=2), 1.2, places=6)
        self.assertAlmostEqual(self.device.lookup("FLICKER_1G", gm_id=2), 0.2, places=6)
        with self.assertRaises(ValueError):
            self.device.lookup("GAMMA", gm_id=2, vds=1.0)

    def test_out_of_range(self):
        with self.assertRaises(lookup.GmIdOutOfRange):
            self.device.lookup("VGS", gm_id=5, vds=0.6)
        with self.assertRaises(ValueError):
            self.device.lookup("VGS", gm_id=2, vds=0.5)
        with self.assertRaises(ValueError):
            self.device.lookup("VGS", gm_id=2, vgs=0.5)

    def test_command_line(self):
        status = lookup.main(["nfet_01v8", "0.15", "tt", "VGS", "--gm_id", "2",
                              "--data", str(self.data_dir)])
        self.assertEqual(status, 0)
        self.assertEqual(lookup.main(["nfet_01v8", "0.5", "tt", "VGS", "--gm_id", "2",
                                      "--data", str(self.data_dir)]), 1)


class BranchTest(unittest.TestCase):
    def test_hump_is_cut_off(self):
        gm_id = np.array([25, 20, 15, 14, 15, 15.4, 12, 8, 4])
        self.assertEqual(lookup.monotonic_branch(gm_id), 5)
        vgs = np.arange(len(gm_id)) * 0.1
        self.assertAlmostEqual(lookup.curve_value(vgs, gm_id, vgs, False, gm_id_target=10),
                               0.65, places=9)
        with self.assertRaises(lookup.GmIdOutOfRange):
            lookup.curve_value(vgs, gm_id, vgs, False, gm_id_target=16)


class BadInputTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "data.csv"

    def tearDown(self):
        self.folder.cleanup()

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            lookup.read_data(self.path, lookup.SWEEP_COLUMNS)

    def test_garbled_number(self):
        meta = "# device=x length_um=0.15 width_um=5 corner=tt temp_c=27\n"
        self.path.write_text(meta + ",".join(lookup.SWEEP_COLUMNS) + "\n"
                             + ",".join(["1"] * 13 + ["1.0e-3x"]) + "\n")
        with self.assertRaises(ValueError):
            lookup.read_data(self.path, lookup.SWEEP_COLUMNS)

    def test_wrong_columns(self):
        self.path.write_text("vgs,id\n0.1,1e-6\n")
        with self.assertRaises(ValueError):
            lookup.read_data(self.path, lookup.SWEEP_COLUMNS)

    def test_missing_metadata(self):
        self.path.write_text(",".join(lookup.SWEEP_COLUMNS) + "\n" + ",".join(["1"] * 14) + "\n")
        with self.assertRaises(ValueError):
            lookup.read_data(self.path, lookup.SWEEP_COLUMNS)

    def test_short_ngspice_output(self):
        self.path.write_text(" v(g) v(d)\n 0.1 0.6\n")
        with self.assertRaises(RuntimeError):
            generate.read_columns(self.path, 2)
        self.path.write_text("0.1 0.6\n0.2 nonsense\n")
        with self.assertRaises(RuntimeError):
            generate.read_rows(self.path, 2, 2)


class ConversionTest(unittest.TestCase):
    def columns(self, sign):
        return {
            "v(g)": sign * np.array([0.9, 1.8]), "v(d)": sign * np.array([0.6, 0.6]),
            "v(b)": -sign * np.array([0.3, 0.3]),
            "id": np.array([1e-5, 1e-4]), "gm": np.array([1e-4, 5e-4]),
            "gmbs": np.array([2e-5, 1e-4]), "gds": np.array([1e-6, 1e-5]),
            "cgg": np.full(2, 3e-15), "cgs": np.full(2, -2e-15), "cgd": np.full(2, 1e-17),
            "cdd": np.full(2, 1e-18), "cgso": np.full(2, 1e-15), "cgdo": np.full(2, 1e-15),
            "cgbo": np.zeros(2), "capbd": np.full(2, 2e-15),
            "vth": np.full(2, 0.7), "vdsat": np.full(2, 0.1),
        }

    def test_both_polarities_give_magnitudes(self):
        for device, sign in (("nfet_01v8", 1), ("pfet_01v8", -1)):
            data = generate.convert_sweep(generate.Sweep(device, 0.5, "tt"), self.columns(sign))
            np.testing.assert_allclose(data["vgs"], [0.9, 1.8])
            np.testing.assert_allclose(data["vds"], [0.6, 0.6])
            np.testing.assert_allclose(data["vsb"], [0.3, 0.3])

    def test_capacitances_match_ac(self):
        # nfet_01v8, W = 5 um, L = 0.15 um, VGS = 0.8 V, VDS = 0.6 V, tt, 27 C
        totals = generate.total_capacitances(3.70855e-15, -2.70048e-15, 3.54978e-18,
                                             8.47106e-19, 1.23157e-15, 1.23157e-15,
                                             1.30242e-20)
        self.assertAlmostEqual(totals["cgg"] / 6.13948e-15, 1, delta=0.01)
        self.assertAlmostEqual((totals["cdd"] + 2.51317e-15) / 3.74615e-15, 1, delta=0.01)
        self.assertAlmostEqual(totals["cgd"] / 1.229866e-15, 1, delta=0.01)

    def test_capacitance_check_flags_disagreement(self):
        sweep = generate.Sweep("nfet_01v8", 0.15, "tt")
        good = [3.74615e-15, 1.229866e-15, 6.13948e-15, 3.70855e-15, -2.70048e-15,
                3.54978e-18, 8.47106e-19, 1.23157e-15, 1.23157e-15, 1.30242e-20, 2.51317e-15]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "check.dat"
            path.write_text("".join(f"{vgs} " + " ".join(map(str, good)) + "\n"
                                    for vgs in generate.CHECK_VGS))
            self.assertEqual(generate.check_capacitances(sweep, path), [])
            bad = list(good)
            bad[2] *= 1.1
            path.write_text("".join(f"{vgs} " + " ".join(map(str, bad)) + "\n"
                                    for vgs in generate.CHECK_VGS))
            self.assertEqual(len(generate.check_capacitances(sweep, path)), 2)

    def test_calibration_temperature(self):
        room = generate.Sweep("nfet_01v8", 0.15, "tt")
        hot = generate.Sweep("nfet_01v8", 0.15, "ss_hot")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "calibration.dat"
            path.write_text(f"{generate.four_kt_of(room) / generate.CAL_RESISTANCE}\n")
            self.assertEqual(generate.check_calibration(room, path), [])
            self.assertEqual(len(generate.check_calibration(hot, path)), 1)
            path.write_text(f"{generate.four_kt_of(hot) / generate.CAL_RESISTANCE}\n")
            self.assertEqual(generate.check_calibration(hot, path), [])
            self.assertEqual(len(generate.check_calibration(room, path)), 1)


class DeckTest(unittest.TestCase):
    def test_pfet_deck_is_sign_flipped(self):
        deck = generate.render(generate.Sweep("pfet_01v8", 0.5, "ff_hot"))
        self.assertIn("set num_threads=1", deck)
        self.assertIn("dc vg 0 -1.8 -0.025 vd -0.05 -1.8 -0.05", deck)
        self.assertIn("foreach vbulk 0 0.15 0.3 0.5 0.7 1", deck)
        self.assertIn("parameters_fet_ff.spice", deck)
        self.assertIn(".temp 85", deck)
        self.assertNotRegex(deck, r"@[A-Z_]+@")


if __name__ == "__main__":
    unittest.main()
