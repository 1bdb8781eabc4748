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
import fit  # noqa: E402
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
               "c_gs": 0.0, "c_gd": 0.0, "c_gate": 0.0, "c_to_in": 0.0, "c_to_out": 0.0},
        "cascode": {"g_pull": 0.0, "c_from_gate": 0.0, "c_from_drain": 0.0, "c_node": 0.0, "c_to_cs_gate": 0.0},
        "input": {"g": 0.0, "c": 0.0, "rd": 133.0},
        "cs": {"gm": 0.04, "f_pole": 1e15, "r2": 100.0, "c_out": 0.0, "c_couple": BIG, "rb": 1e15,
               "c_gate": 0.0, "c_feedback": 0.0, "i_d": 4e-3},
        "follower_p": {"gm": 0.05, "g_out": 0.05, "c_in": 0.0, "c_rc": 0.0, "tau_rc": 0.0, "c_gs": 0.0, "c_forward": 0.0, "c_out": 0.0},
        "follower_n": {"gm": 0.05, "g_out": 0.05, "c_in": 0.0, "c_rc": 0.0, "tau_rc": 0.0, "c_gs": 0.0, "c_forward": 0.0, "c_out": 0.0},
        "load": {"g": 0.0, "c": 0.0, "h": 1.0},
        "bias": {"g_src": 1e-3, "g_sink_p": 1e-3, "g_sink_n": 1e-3, "cg_gate_g": BIG, "cg_gate_c": 0.0,
                 "cas_gate_g": BIG, "cas_gate_c": 0.0, "cs_gate_g": 0.0, "cs_gate_c": 0.0,
                 "fol_gate_g": BIG, "fol_gate_c": 0.0, "c_fol_gate": 0.0, "c_sink_p": 0.0, "c_sink_n": 0.0},
        "bias_noise": {"cg_gate": 0.0, "src_gate": 0.0, "cs_ref": 0.0, "cas_gate": 0.0, "fol_gate": 0.0},
        "gamma": {"m1": [1.0], "m3": [0.0], "cs": [1.0], "follower_p": [0.0], "follower_n": [0.0],
                  "sink_p": [0.0], "sink_n": [0.0]},
        "nonlinear": {node: {order: 0.0 for order in balun.ORDERS} for node in balun.NONLINEAR},
    }


def with_parasitics():
    """The ideal balun with capacitance at every node and a finite bias tree, to compare the
    network with the closed forms away from the trivial case."""
    params = ideal()
    params["source"].update({"c_block": 100e-12, "c_pad": 150e-15})
    params["input"].update({"g": 5e-4, "c": 300e-15})
    params["cg"].update({"gds": 1.4e-3, "c_out": 150e-15, "c_gs": 110e-15, "c_gd": 30e-15, "c_gate": 150e-15,
                         "c_to_in": 60e-15, "c_to_out": 30e-15})
    params["cs"].update({"f_pole": 14e9, "c_out": 340e-15, "c_couple": 4.7e-12, "rb": 8.7e3, "c_gate": 610e-15,
                         "c_feedback": 9e-15})
    params["cascode"].update({"g_pull": 2.8e-3, "c_from_gate": 230e-15, "c_from_drain": 110e-15, "c_node": 280e-15,
                              "c_to_cs_gate": 90e-15})
    for side in ("p", "n"):
        params[f"follower_{side}"].update({"g_out": 0.043, "c_in": 435e-15, "c_rc": 0.0, "tau_rc": 0.0, "c_gs": 350e-15, "c_forward": 270e-15,
                                           "c_out": 700e-15})
    params["load"].update({"g": 5.5e-5, "c": 13e-15, "h": 0.98})
    params["bias"].update({"cg_gate_g": 1.3e-4, "cg_gate_c": 3.7e-12, "cas_gate_g": 4e-5, "cas_gate_c": 1.8e-12,
                           "cs_gate_g": 4e-12, "cs_gate_c": 18e-15})
    return params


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


def intercept_dbm(amplitude_x_squared):
    """Available power of a 50 Ohm source whose tones reach x at that amplitude, x at half the source."""
    return 10 * math.log10(4 * amplitude_x_squared / (8 * 50) / 1e-3)


class Linearity(unittest.TestCase):
    def iip3(self, params):
        low, high = balun.iip3_sides(params, LOW, spacing=1e3)
        self.assertAlmostEqual(low[0], high[0], places=6)
        return low[0]

    def test_cs_alone(self):
        # only the CS pair is nonlinear: i = gm2 v + a3 v^3 at the gate, gate at x. Its third
        # order meets the sum of both paths' first order where 3/4 |a3| R2 A^2 = 8,
        # A^2 = 4/3 * 8 / (0.01 * 100)
        params = ideal()
        params["nonlinear"]["out_cs"]["300"] = -0.01
        self.assertAlmostEqual(self.iip3(params), intercept_dbm(4 / 3 * 8 / 1.0), places=6)
        self.assertAlmostEqual(balun.iip3_dbm(params, LOW, spacing=1e3)[0], intercept_dbm(4 / 3 * 8), places=6)

    def test_follower_alone(self):
        # follower N draws c vn^3 from its output, vn = -4 v(x), into its own 0.05 S:
        # output 0.01 * 64 / 0.05 = 12.8 v(x)^3, so 3/4 * 12.8 A^2 = 8
        params = ideal()
        params["nonlinear"]["out_n"]["030"] = 0.01
        self.assertAlmostEqual(self.iip3(params), intercept_dbm(8 / (0.75 * 12.8)), places=6)

    def test_second_order_cascade(self):
        # the CS pair draws a2 vg^2 (a2 = 0.1), which puts -100 a2 v(x)^2 on out_cs at the
        # difference and half that at 2 f1. Follower N draws b2 v(out_cs)^2 (b2 = 0.01), and its
        # cross term with the tone (-4 v(x)) gives b2 * 4 * 100 a2 * (1 + 1/2) = 0.6 v(x)^3 of
        # current, 12 v(x)^3 at the output, so 12 A^2 = 8
        params = ideal()
        params["nonlinear"]["out_cs"]["200"] = 0.1
        params["nonlinear"]["out_n"]["200"] = 0.01
        self.assertAlmostEqual(self.iip3(params), intercept_dbm(8 / 12), places=6)

    def test_sign_of_the_cubic_term(self):
        compressive, expansive = ideal(), ideal()
        compressive["nonlinear"]["out_cs"]["300"] = -0.01
        expansive["nonlinear"]["out_cs"]["300"] = 0.01
        self.assertAlmostEqual(self.iip3(compressive), self.iip3(expansive), places=9)

    def test_linear_has_no_intercept(self):
        with np.errstate(divide="ignore"):
            self.assertTrue(np.isinf(balun.iip3_dbm(ideal(), LOW, spacing=1e3)[0]))


class Network(unittest.TestCase):
    def test_same_as_the_closed_forms(self):
        params = with_parasitics()
        band = np.array([0.4e9, 1e9, 2e9])
        voltages = balun.source_response(params, band)
        x = voltages[:, balun.NODES.index("rf_in")]
        gain_p, gain_n = balun.path_gains(params, band)
        h = params["load"]["h"]
        np.testing.assert_allclose(h * voltages[:, balun.NODES.index("out_p")] / x, gain_p, rtol=1e-9)
        np.testing.assert_allclose(h * voltages[:, balun.NODES.index("out_n")] / x, gain_n, rtol=1e-9)
        np.testing.assert_allclose(voltages[:, balun.NODES.index("out_cg")] / x, balun.cg_gain(params, band),
                                   rtol=1e-9)
        np.testing.assert_allclose(x, balun.source_admittance(params, band) / balun.node_x(params, band), rtol=1e-9)

    def test_miller_load_on_cs_gate(self):
        # out_cs swings -4 times cs_gate, so 9 fF between them loads cs_gate as 4 * 9 fF more
        params = ideal()
        params["cs"]["c_feedback"] = 9e-15
        frequency = np.array([1e9])
        extra = balun.gate_feedback(params, frequency)[0]
        self.assertAlmostEqual(extra.imag / (2 * math.pi * 1e9), 36e-15, delta=1e-20)
        self.assertLess(abs(extra.real), 1e-3 * abs(extra.imag))


NETLIST = """* extracted
.subckt lna_core vdd vss in out_cg out_cs cg_gate cas_gate src_ref src_gate cs_ref cs_gate
X0 vss cs_gate cs_drain vss sky130_fd_pr__nfet_01v8 ad=1.1 pd=6.8 as=1.1 ps=6.8 w=6.5 l=0.15
X1 out_cg cg_gate in in sky130_fd_pr__nfet_01v8_lvt
+ ad=1.2 pd=7.5 as=1.2 ps=7.5 w=7.2 l=0.15
X2 cs_drain cs_gate vss vss sky130_fd_pr__nfet_01v8 ad=1.1 pd=6.8 as=1.1 ps=6.8 w=6.5 l=0.15
X3 vdd out_cg vss sky130_fd_pr__res_high_po w=5 l=6
.ends lna_core
.subckt followers vdd vss in_p in_n out_p out_n fol_gate
XMsp out_p fol_gate vss vss sky130_fd_pr__nfet_01v8 W=150 L=1 nf=60
.ends followers
"""


class Fits(unittest.TestCase):
    def test_window_follows_the_smallest_margin(self):
        self.assertAlmostEqual(fit.window({"M1": 0.33, "M3": 0.052}), fit.SHARE * 0.052, places=12)
        self.assertAlmostEqual(fit.window({"M3": 0.052, "M1": 0.33}), fit.SHARE * 0.052, places=12)
        self.assertEqual(fit.window({"M2": 0.39, "M4": 0.47}), fit.WIDEST)

    def test_out_of_saturation_at_the_operating_point(self):
        with self.assertRaisesRegex(fit.FitError, r"sink N is out of saturation at the operating point \(Vds - Vdsat = -10.0 mV\)"):
            fit.window({"follower N": 1.0, "sink N": -0.01})

    def test_window_too_narrow(self):
        # 0.3 of 12 mV is 3.6 mV, under the 5 mV that the fit needs
        with self.assertRaisesRegex(fit.FitError, "M3 keeps only 12.0 mV of Vds - Vdsat, which leaves a fit window of \+-3.6 mV"):
            fit.window({"M1": 0.3, "M3": 0.012})

    def test_margin_not_a_number(self):
        with self.assertRaisesRegex(fit.FitError, "M1: Vds - Vdsat is nan"):
            fit.window({"M1": float("nan")})

    def test_window_that_leaves_saturation(self):
        margins = {"M1": [0.30, 0.29, 0.28], "M3": [0.020, 0.004, -0.003]}
        axes = {"in": [0.64, 0.66, 0.68], "out_cg": [1.20, 1.21, 1.22]}
        with self.assertRaisesRegex(fit.FitError, "the fit window \+-15.0 mV takes M3 out of saturation "
                                    "\(Vds - Vdsat = -3.0 mV at in = 0.6800 V, out_cg = 1.2200 V\)"):
            fit.check_saturation(margins, axes, 0.015)
        margins["M3"][2] = 0.001
        fit.check_saturation(margins, axes, 0.015)

    def test_no_margins_along_the_sweep(self):
        with self.assertRaisesRegex(fit.FitError, "sink P: no Vds - Vdsat along the sweep"):
            fit.check_saturation({"sink P": []}, {"out_p": []}, 0.02)

    def test_known_polynomial(self):
        # a fourth-order term must not leak into the second- and third-order ones
        grid = np.linspace(-0.02, 0.02, 11)
        u, v, w = (axis.ravel() for axis in np.meshgrid(grid, grid, grid, indexing="ij"))
        current = 0.024 * u + 0.3 * u * v - 0.7 * w ** 2 + 2 * u ** 3 - 0.5 * u * v * w + 3 * v ** 2 * w + 40 * u ** 4
        found = fit.polynomial([u + 0.6, v + 1.2, w + 1.3], current, (0.6, 1.2, 1.3), 0.02)
        expected = dict.fromkeys(fit.ORDERS, 0.0)
        expected.update({"110": 0.3, "002": -0.7, "300": 2.0, "111": -0.5, "021": 3.0})
        for order, value in expected.items():
            self.assertAlmostEqual(found[order], value, places=7, msg=order)

    def test_sweep_that_misses_a_port(self):
        grid = np.linspace(-0.02, 0.02, 11)
        u, v = (axis.ravel() for axis in np.meshgrid(grid, grid, indexing="ij"))
        with self.assertRaisesRegex(fit.FitError, "does not move every port"):
            fit.polynomial([u, v, np.zeros_like(u)], u ** 2, (0, 0, 0), 0.02)

    def test_transistors_by_connection(self):
        core = fit.transistors(NETLIST, "lna_core")
        self.assertEqual([device["name"] for device in core], ["x0", "x1", "x2"])
        # M2 is the finger with its source on vss, before the one drawn the other way round
        self.assertEqual(fit.find(core, "lna_core", "cs_gate", source="vss")["name"], "x2")
        self.assertEqual(fit.find(core[:1], "lna_core", "cs_gate", source="vss")["name"], "x0")
        m1 = fit.find(core, "lna_core", "cg_gate", drain="out_cg")
        self.assertEqual((m1["name"], m1["model"], m1["source"]), ("x1", "sky130_fd_pr__nfet_01v8_lvt", "in"))
        sink = fit.find(fit.transistors(NETLIST, "followers"), "followers", "fol_gate", drain="out_p")
        self.assertEqual(sink["name"], "xmsp")

    def test_missing_transistor(self):
        with self.assertRaisesRegex(fit.FitError, "no transistor in lna_core with its gate on src_gate and its drain on in"):
            fit.find(fit.transistors(NETLIST, "lna_core"), "lna_core", "src_gate", drain="in")
        with self.assertRaisesRegex(fit.FitError, "no transistor in wells"):
            fit.find(fit.transistors(NETLIST, "wells"), "wells", "in", drain="vdd")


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


class InputNetwork(unittest.TestCase):
    """The N follower's input read back as a capacitance with a series RC beside it."""

    def test_series_rc_recovered(self):
        sys.path.insert(0, str(ROOT / "model"))
        import bench
        c0, cs, rs = 100e-15, 170e-15, 200.0

        def y(frequency):
            w = 2 * math.pi * frequency
            return 1j * w * c0 + 1j * w * cs / (1 + 1j * w * rs * cs)

        found = bench.input_network(y(bench.F_MAIN), y(bench.F_HIGH))
        self.assertAlmostEqual(found["c_in"] / c0, 1, places=6)
        self.assertAlmostEqual(found["c_rc"] / cs, 1, places=6)
        self.assertAlmostEqual(found["tau_rc"] / (rs * cs), 1, places=6)

    def test_plain_capacitance(self):
        sys.path.insert(0, str(ROOT / "model"))
        import bench
        found = bench.input_network(2j * math.pi * 1e9 * 300e-15, 4j * math.pi * 1e9 * 300e-15)
        self.assertEqual((found["c_rc"], found["tau_rc"]), (0.0, 0.0))
        self.assertAlmostEqual(found["c_in"] / 300e-15, 1, places=9)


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

    def test_missing_coefficient(self):
        params = ideal()
        del params["nonlinear"]["out_p"]["111"]
        with self.assertRaisesRegex(balun.ParameterError, "nonlinear.out_p.111"):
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
