# The balun model against cases worked by hand
import json
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import balun  # noqa: E402
import mismatch  # noqa: E402

# 290 K, so that every device noise is against the source's own temperature
T0_C = balun.T0 - 273.15
LOW = np.array([1e3])
# A value large enough to short a node or a coupling, small enough to keep doubles exact
BIG = 1e6


def ideal():
    """A balun at low frequency with ideal parts: Rs 50, gm1 20 mS and R1 200 (CG gain 4),
    gm2 40 mS and R2 100 (CS gain 4, so gm2 R2 = R1 / Rs), unity followers, no capacitance
    but a huge Cc and DC block, and only M1, the CS pair, R1 and R2 making noise."""
    return {
        "corner": "hand", "temp_c": T0_C, "frequency_hz": [1e9],
        "source": {"rs": 50.0, "c_block": BIG, "c_pad": 0.0},
        "cg": {"gm": 0.02, "gds": 0.0, "r1": 200.0, "c_out": 0.0, "i_d": 2e-3, "gm_gate": 0.02,
               "c_gs": 0.0, "c_gd": 0.0, "c_gate": 0.0, "d2": 0.0, "d3": 0.0},
        "cascode": {"g_pull": 0.0, "c_from_gate": 0.0, "c_from_drain": 0.0, "c_node": 0.0},
        "input": {"g": 0.0, "c": 0.0, "d2": 0.0, "d3": 0.0, "rd": 133.0},
        "cs": {"gm": 0.04, "f_pole": 1e15, "r2": 100.0, "c_out": 0.0, "c_couple": BIG, "rb": 1e15,
               "c_gate": 0.0, "i_d": 4e-3, "a2": 0.0, "a3": -0.01},
        "follower_p": {"gm": 0.05, "g_out": 0.05, "c_in": 0.0, "c_gs": 0.0, "c_out": 0.0,
                       "b1": 1.0, "b2": 0.0, "b3": 0.0},
        "follower_n": {"gm": 0.05, "g_out": 0.05, "c_in": 0.0, "c_gs": 0.0, "c_out": 0.0,
                       "b1": 1.0, "b2": 0.0, "b3": 0.0},
        "load": {"g": 0.0, "c": 0.0, "h": 1.0},
        "bias": {"g_src": 1e-3, "g_sink_p": 1e-3, "g_sink_n": 1e-3, "cg_gate_g": BIG, "cg_gate_c": 0.0,
                 "cas_gate_g": BIG, "cas_gate_c": 0.0, "cs_gate_g": 0.0, "cs_gate_c": 0.0},
        "bias_noise": {"cg_gate": 0.0, "src_gate": 0.0, "cs_ref": 0.0, "cas_gate": 0.0, "fol_gate": 0.0},
        "gamma": {"m1": [1.0], "m3": [0.0], "cs": [1.0], "follower_p": [0.0], "follower_n": [0.0],
                  "sink_p": [0.0], "sink_n": [0.0]},
    }


def db(value):
    return 20 * math.log10(abs(value))


class Balance(unittest.TestCase):
    def test_gains(self):
        params = ideal()
        self.assertAlmostEqual(abs(balun.cg_gain(params, LOW)[0]), 4.0, places=6)
        self.assertAlmostEqual(balun.cs_gain(params, LOW)[0].real, -4.0, places=6)
        # the two paths add: 4 + 4
        self.assertAlmostEqual(abs(balun.differential_gain(params, LOW)[0]), 8.0, places=6)
        # matched input: x sits at half the source voltage
        self.assertAlmostEqual(abs(balun.source_gain(params, LOW)[0]), 4.0, places=6)
        self.assertLess(balun.s11_db(params, LOW)[0], -60)

    def test_m1_noise_vanishes_at_balance(self):
        params = ideal()
        self.assertLess(abs(balun.transfer_m1(params, LOW)[0]), 1e-9)
        # M1 alone would give (R1 Rs / (1 + gm1 Rs)) = 100 V/A at out_cg
        params["cs"]["gm"] = 0.0
        self.assertAlmostEqual(abs(balun.transfer_m1(params, LOW)[0]), 100.0, places=6)

    def test_noise_factor_by_hand(self):
        # F - 1 = R1 / (Rs G^2) + R2 / (Rs G^2) + gamma gm2 R2^2 / (Rs G^2), G = 4 from the source:
        # 200/800 + 100/800 + 0.04*1e4/800 = 0.25 + 0.125 + 0.5
        shares = balun.noise_shares(ideal(), LOW)
        self.assertAlmostEqual(shares["r1"][0], 0.25, places=6)
        self.assertAlmostEqual(shares["r2"][0], 0.125, places=6)
        self.assertAlmostEqual(shares["cs"][0], 0.5, places=6)
        self.assertLess(shares["m1"][0], 1e-12)
        self.assertAlmostEqual(balun.noise_figure_db(ideal(), LOW)[0], 10 * math.log10(1.875), places=6)

    def test_twice_gm2(self):
        params = ideal()
        params["cs"]["gm"] = 0.08
        # gain from x 4 + 8 = 12, up by 20 log(12/8)
        self.assertAlmostEqual(db(balun.differential_gain(params, LOW)[0]), db(8.0) + db(1.5), places=6)
        # M1 no longer cancels: 25 V/A at x times (8 - 4) = 100 V/A, against G = 6 from the source
        # F - 1 = 0.02*1e4/(50*36) + 200/(50*36) + 100/(50*36) + 0.08*1e4/(50*36)
        expected = 1 + (200 + 200 + 100 + 800) / 1800
        self.assertAlmostEqual(balun.noise_figure_db(params, LOW)[0], 10 * math.log10(expected), places=6)

    def test_twice_r1(self):
        params = ideal()
        params["cg"]["r1"] = 400.0
        # gain from x 8 + 4 = 12
        self.assertAlmostEqual(abs(balun.differential_gain(params, LOW)[0]), 12.0, places=6)
        # M1: 25 V/A times (4 - 8), R1: 4kT/400 through 400 Ohm, against G = 6
        expected = 1 + (200 + 400 + 100 + 400) / 1800
        self.assertAlmostEqual(balun.noise_figure_db(params, LOW)[0], 10 * math.log10(expected), places=6)

    def test_cancellation_sign(self):
        # pulling gm2 away from balance either way must raise M1's share by the same amount
        low, high = ideal(), ideal()
        low["cs"]["gm"], high["cs"]["gm"] = 0.03, 0.05
        for params in (low, high):
            v_x = 25.0
            cs_gain = params["cs"]["gm"] * 100
            expected = 0.02 * (v_x * (cs_gain - 4)) ** 2 / (50 * ((4 + cs_gain) / 2) ** 2)
            self.assertAlmostEqual(balun.noise_shares(params, LOW)["m1"][0], expected, places=9)


class Worst(unittest.TestCase):
    def setUp(self):
        self.params = ideal()
        self.params["cg"]["c_out"] = 1e-12
        self.params["cs"]["c_out"] = 0.3e-12

    def test_summary_in_both_orders(self):
        band = np.array([0.4e9, 2.0e9])
        forward = balun.summary(self.params, band)
        backward = balun.summary(self.params, band[::-1])
        self.assertEqual(forward, backward)
        gain = 20 * np.log10(np.abs(balun.differential_gain(self.params, band)))
        self.assertAlmostEqual(forward["gain_min_db"], min(gain))
        self.assertLess(gain[1], gain[0])

    def test_imbalance_either_side(self):
        cg_ahead, cs_ahead = ideal(), ideal()
        cg_ahead["cg"]["r1"] = 250.0
        cs_ahead["cs"]["r2"] = 125.0
        # either path 1.94 dB ahead (20 log 1.25)
        for params in (cg_ahead, cs_ahead):
            self.assertAlmostEqual(balun.imbalance_db(params, LOW)[0], db(1.25), places=6)

    def test_gamma_in_either_order(self):
        # halfway in log frequency between gamma 2 at 1 GHz and 1 at 2 GHz
        params = ideal()
        for table, values in (([1e9, 2e9], [2.0, 1.0]), ([2e9, 1e9], [1.0, 2.0])):
            params["frequency_hz"] = table
            params["gamma"]["cs"] = values
            self.assertAlmostEqual(balun.gamma(params, "cs", np.array([math.sqrt(2) * 1e9]))[0], 1.5, places=9)


class Linearity(unittest.TestCase):
    def test_cs_alone(self):
        # only the CS pair is nonlinear: i = gm2 v + a3 v^3 at the gate, x at half the source
        # A(x) = sqrt(4/3 gm2/|a3|) and the CG adds nothing, so the output's intercept at x is
        # where the CS path's third order meets the sum of both paths' first order:
        # A^2 = 4/3 * 8 / (|a3| R2) = 4/3 * 8 / 1.0
        params = ideal()
        amplitude_x = math.sqrt(4 / 3 * 8 / (0.01 * 100))
        expected = 10 * math.log10((2 * amplitude_x) ** 2 / (8 * 50) / 1e-3)
        self.assertAlmostEqual(balun.iip3_dbm(params, LOW)[0], expected, places=6)


class Mismatch(unittest.TestCase):
    def setUp(self):
        self.kit = mismatch.Kit()

    def test_sigma_vt_by_hand(self):
        # the kit's constants over sqrt(W L), nfet_01v8 with its three geometry factors
        nfet = 3.356e-3 / math.sqrt(8) * (0.008 * 8 + 0.992) * (0.035 * 7 / 8 + 0.965) * (0.001 * 56 / 8 + 0.999)
        self.assertAlmostEqual(self.kit.sigma_vt("nfet_01v8", 8, 1), nfet, places=9)
        self.assertAlmostEqual(self.kit.sigma_vt("nfet_01v8_lvt", 115.2, 0.15),
                               5.456e-3 / math.sqrt(115.2 * 0.15), places=9)
        self.assertAlmostEqual(self.kit.sigma_vt("pfet_01v8", 48, 0.75), 5.856e-3 / 6, places=9)
        self.assertAlmostEqual(self.kit.sigma_resistor(5, 6), 2.06e-2 / math.sqrt(30), places=9)

    def test_larger_device_matches_better(self):
        small, large = self.kit.sigma_vt("nfet_01v8", 26, 0.15), self.kit.sigma_vt("nfet_01v8", 390, 0.15)
        self.assertGreater(small, 3 * large)

    def test_exponent(self):
        # strong inversion, gm/ID near 0: gm goes as sqrt(ID); weak, gm/ID = 1/(n UT): gm goes as ID
        self.assertAlmostEqual(mismatch.exponent(1e-6), 0.5, places=6)
        self.assertGreater(mismatch.exponent(1 / mismatch.SLOPE_UT), 0.98)

    def test_no_kit(self):
        with self.assertRaisesRegex(mismatch.MismatchError, "nokit"):
            mismatch.Kit("/nonexistent/nokit")


class Files(unittest.TestCase):
    def test_missing(self):
        with self.assertRaisesRegex(balun.ParameterError, "nothing_here.json"):
            balun.load(CASES / "nothing_here.json")

    def test_garbled(self):
        with self.assertRaisesRegex(balun.ParameterError, "not a parameter file"):
            balun.load(CASES / "model_params_garbled.json")

    def test_missing_section(self):
        with self.assertRaisesRegex(balun.ParameterError, "no section 'cascode'"):
            balun.load(CASES / "model_params_no_cascode.json")

    def test_text_for_a_number(self):
        params = ideal()
        params["cs"]["r2"] = "78"
        with self.assertRaisesRegex(balun.ParameterError, "cs.r2"):
            balun.check(params)

    def test_short_gamma(self):
        params = ideal()
        params["gamma"]["m1"] = []
        with self.assertRaisesRegex(balun.ParameterError, "gamma.m1"):
            balun.check(params)

    def test_round_trip(self):
        path = ROOT / "build" / "test_model_params.json"
        path.parent.mkdir(exist_ok=True)
        path.write_text(json.dumps(ideal()))
        self.assertEqual(balun.load(path)["cs"]["gm"], 0.04)


if __name__ == "__main__":
    unittest.main()
