"""Small-signal model of the CG-CS noise-cancelling balun, node by node."""

import json
import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

SECTIONS = {
    "source": ("rs", "c_block", "c_pad"),
    "cg": ("gm", "gds", "r1", "c_out", "i_d", "gm_gate", "c_gs", "c_gd", "c_gate", "d2", "d3"),
    "cascode": ("g_pull", "c_from_gate", "c_from_drain", "c_node"),
    "input": ("g", "c", "d2", "d3", "rd"),
    "cs": ("gm", "f_pole", "r2", "c_out", "c_couple", "rb", "c_gate", "i_d", "a2", "a3"),
    "follower_p": ("gm", "g_out", "c_in", "c_gs", "c_out", "b1", "b2", "b3"),
    "follower_n": ("gm", "g_out", "c_in", "c_gs", "c_out", "b1", "b2", "b3"),
    "load": ("g", "c", "h"),
    "bias": ("g_src", "g_sink_p", "g_sink_n", "cg_gate_g", "cg_gate_c", "cas_gate_g", "cas_gate_c",
             "cs_gate_g", "cs_gate_c"),
}
# Noise: gamma of each transistor group against its own transconductance, over the
# frequency list, and the bias network's open-circuit voltage densities in V^2/Hz
GAMMAS = ("m1", "m3", "cs", "follower_p", "follower_n", "sink_p", "sink_n")
BIAS_NOISE = ("cg_gate", "src_gate", "cs_ref", "cas_gate", "fol_gate")


class ParameterError(Exception):
    pass


def load(path):
    """Read a parameter file written by the model bench, and refuse one that is incomplete."""
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not a parameter file ({error.msg}, line {error.lineno})") from None
    check(params, path)
    return params


def check(params, name="parameters"):
    if not isinstance(params, dict):
        raise ParameterError(f"{name}: not a parameter set")
    for key in ("temp_c", "frequency_hz", "gamma", "bias_noise"):
        if key not in params:
            raise ParameterError(f"{name}: no '{key}'")
    frequency = np.asarray(params["frequency_hz"], dtype=float)
    if frequency.ndim != 1 or len(frequency) < 1 or not np.all(frequency > 0):
        raise ParameterError(f"{name}: frequency_hz must be a list of positive frequencies")
    for section, keys in SECTIONS.items():
        block = params.get(section)
        if not isinstance(block, dict):
            raise ParameterError(f"{name}: no section '{section}'")
        for key in keys:
            value = block.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ParameterError(f"{name}: {section}.{key} is missing or not a number")
    for key in GAMMAS:
        values = params["gamma"].get(key)
        if not isinstance(values, list) or len(values) != len(frequency) or \
                not all(isinstance(v, (int, float)) and math.isfinite(v) and v >= 0 for v in values):
            raise ParameterError(f"{name}: gamma.{key} must hold one value per frequency")
    for key in BIAS_NOISE:
        value = params["bias_noise"].get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ParameterError(f"{name}: bias_noise.{key} is missing or negative")


def gamma(params, key, frequency):
    """A group's gamma at each frequency, interpolated in log frequency."""
    table = np.asarray(params["frequency_hz"], dtype=float)
    values = np.asarray(params["gamma"][key], dtype=float)
    if len(table) == 1:
        return np.full_like(frequency, values[0], dtype=float)
    order = np.argsort(table)
    return np.interp(np.log(frequency), np.log(table[order]), values[order])


# Nodes: x is rf_in, a is out_cg, b is out_cs, g is cs_gate. Every transfer below is per volt
# at x or per ampere of a noise current. The CS side is one-way, because the cascode keeps out_cs
# from reaching back to its gate.

def follower(params, side, frequency):
    """Voltage gain of one follower into its mixer load, and its input admittance."""
    f = params[f"follower_{side}"]
    w = 2 * np.pi * frequency
    y11 = 1j * w * f["c_in"]
    y12 = -1j * w * f["c_gs"]
    y21 = -(f["gm"] + 1j * w * f["c_gs"])
    y22 = f["g_out"] + 1j * w * f["c_out"]
    y_load = load_admittance(params, frequency)
    gain = -y21 / (y22 + y_load)
    y_in = y11 - y12 * y21 / (y22 + y_load)
    return gain, y_in


def load_admittance(params, frequency):
    load = params["load"]
    return load["g"] + 2j * np.pi * frequency * load["c"]


def node_a(params, frequency):
    """Admittance at out_cg without M1's own gds: R1, the node's capacitance and follower P."""
    cg = params["cg"]
    _, y_follower = follower(params, "p", frequency)
    return 1 / cg["r1"] + 2j * np.pi * frequency * cg["c_out"] + y_follower


def node_b(params, frequency):
    """Admittance at out_cs: R2, the cascode's output, the node's capacitance and follower N."""
    cs = params["cs"]
    _, y_follower = follower(params, "n", frequency)
    return 1 / cs["r2"] + 2j * np.pi * frequency * cs["c_out"] + y_follower


def bias_port(params, name, frequency):
    """The bias tree's own admittance at one of its outputs."""
    bias = params["bias"]
    return bias[f"{name}_g"] + 2j * np.pi * frequency * bias[f"{name}_c"]


def node_g(params, frequency):
    """Admittance at cs_gate apart from Cc: Rb, M2's gate and the bias tree's switches."""
    cs = params["cs"]
    return 1 / cs["rb"] + 2j * np.pi * frequency * cs["c_gate"] + bias_port(params, "cs_gate", frequency)


def coupling(params, frequency):
    """Share of v(x) that reaches cs_gate, and the admittance that Cc and the gate put on x."""
    y_cc = 2j * np.pi * frequency * params["cs"]["c_couple"]
    y_g = node_g(params, frequency)
    return y_cc / (y_cc + y_g), y_cc * y_g / (y_cc + y_g)


def source_admittance(params, frequency):
    """The 50 Ohm source through its DC block: the Norton admittance that drives x."""
    source = params["source"]
    return 1 / (source["rs"] + 1 / (2j * np.pi * frequency * source["c_block"]))


def node_x0(params, frequency):
    """Everything at x but M1: source, pad, M3 with Rd, the input's capacitance, Cc."""
    source = params["source"]
    inp = params["input"]
    w = 2 * np.pi * frequency
    _, y_coupling = coupling(params, frequency)
    return source_admittance(params, frequency) + 1j * w * source["c_pad"] + inp["g"] + 1j * w * inp["c"] + y_coupling


# Paths

def cg_conductances(params, frequency):
    """M1's drain current is -G_in v(x) + G_out v(a).

    With cg_gate held, G_in = gm1 + gmb1 + gds1 and G_out = gds1. The gate is held only by
    the bias tree's decoupling, so it follows x through Cgs and a through Cgd, and M1 loses
    gm_gate times that share.
    """
    cg = params["cg"]
    w = 2 * np.pi * frequency
    y_gate = bias_port(params, "cg_gate", frequency) + 1j * w * cg["c_gate"]
    g_in = cg["gm"] + cg["gds"] - cg["gm_gate"] * 1j * w * cg["c_gs"] / y_gate
    g_out = cg["gds"] + cg["gm_gate"] * 1j * w * cg["c_gd"] / y_gate
    return g_in, g_out


def cg_gain(params, frequency):
    """v(a)/v(x) = G_in / (Ya + G_out)."""
    g_in, g_out = cg_conductances(params, frequency)
    return g_in / (node_a(params, frequency) + g_out)


def cg_admittance(params, frequency):
    """What M1 with its load puts on x."""
    g_in, g_out = cg_conductances(params, frequency)
    y_a = node_a(params, frequency)
    return g_in * y_a / (y_a + g_out)


def cs_transconductance(params, frequency):
    """M2 through its cascode, with the cascode gate free.

    gm2 has one pole at the cascode node. The cascode gate, decoupled by the bias tree,
    moves against M2's gate through M4's Cgs (y_cg) and with out_cs through its Cgd (y_cb).
    Through g_pull that takes g_pull y_cg / Yc from the transconductance and adds
    -g_pull y_cb / Yc to out_cs.
    """
    cs, cascode = params["cs"], params["cascode"]
    w = 2 * np.pi * frequency
    y_c = bias_port(params, "cas_gate", frequency) + 1j * w * cascode["c_node"]
    y_cg = 1j * w * cascode["c_from_gate"]
    y_cb = -1j * w * cascode["c_from_drain"]
    gm2 = cs["gm"] / (1 + 1j * frequency / cs["f_pole"])
    return gm2 - cascode["g_pull"] * y_cg / y_c, -cascode["g_pull"] * y_cb / y_c


def node_b_loaded(params, frequency):
    """out_cs with the cascode gate's share."""
    _, y_cascode = cs_transconductance(params, frequency)
    return node_b(params, frequency) + y_cascode


def cs_gain(params, frequency):
    """v(b)/v(x) = -Gm2 Hc / Yb."""
    share, _ = coupling(params, frequency)
    gm2, _ = cs_transconductance(params, frequency)
    return -gm2 * share / node_b_loaded(params, frequency)


def node_x(params, frequency):
    return node_x0(params, frequency) + cg_admittance(params, frequency)


def path_gains(params, frequency):
    """Mixer-gate voltages per volt at x, CG side (P) and CS side (N)."""
    h = params["load"]["h"]
    follower_p, _ = follower(params, "p", frequency)
    follower_n, _ = follower(params, "n", frequency)
    return h * follower_p * cg_gain(params, frequency), h * follower_n * cs_gain(params, frequency)


def differential_gain(params, frequency):
    """v(gate_p) - v(gate_n) per volt at x: the CS path's inversion makes the two add."""
    gain_p, gain_n = path_gains(params, frequency)
    return gain_p - gain_n


def source_gain(params, frequency):
    """v(gate_p) - v(gate_n) per volt of the source's open-circuit voltage."""
    return source_admittance(params, frequency) / node_x(params, frequency) * differential_gain(params, frequency)


def imbalance_db(params, frequency):
    gain_p, gain_n = path_gains(params, frequency)
    return np.abs(20 * np.log10(np.abs(gain_p)) - 20 * np.log10(np.abs(gain_n)))


def s11_db(params, frequency):
    """Reflection at the source resistor, looking through the DC block into pad and circuit."""
    source = params["source"]
    w = 2 * np.pi * frequency
    y_circuit = node_x(params, frequency) - source_admittance(params, frequency)
    z_in = 1 / (1j * w * source["c_block"]) + 1 / y_circuit
    return 20 * np.log10(np.abs((z_in - source["rs"]) / (z_in + source["rs"])))


# Noise transfers, output volts per ampere

def transfer_at_x(params, frequency):
    """A noise current into x (M3 and Rd, the bias line at src_gate)."""
    return differential_gain(params, frequency) / node_x(params, frequency)


def output_from_nodes(params, frequency, v_a, v_x):
    """Differential output for given voltages at out_cg and x: follower P carries out_cg, and
    the CS path carries x inverted, so a source that moves the two together cancels."""
    h = params["load"]["h"]
    follower_p, _ = follower(params, "p", frequency)
    _, gain_n = path_gains(params, frequency)
    return h * follower_p * v_a - gain_n * v_x


def transfer_m1(params, frequency):
    """M1's channel noise, a current from a to x inside the device.

    It lifts x by i / D and pulls a down by Yx0/Ya times that. The CS path sees only x and
    inverts it, so at balance (gm2 R2 = R1/Rs at low frequency) the two outputs move
    together and the differential output is left with nothing.
    """
    g_in, g_out = cg_conductances(params, frequency)
    y_a = node_a(params, frequency)
    y_x0 = node_x0(params, frequency)
    v_x = 1 / (g_in + y_x0 * (1 + g_out / y_a))
    v_a = -y_x0 / y_a * v_x
    return output_from_nodes(params, frequency, v_a, v_x)


def transfer_at_a(params, frequency):
    """A noise current into out_cg (R1): M1 carries little of it to x, through its gds."""
    g_in, g_out = cg_conductances(params, frequency)
    y_a = node_a(params, frequency)
    y_x0 = node_x0(params, frequency)
    share = g_out / (y_x0 + g_in)
    v_a = 1 / (y_a + y_x0 * share)
    return output_from_nodes(params, frequency, v_a, share * v_a)


def transfer_at_b(params, frequency):
    """A noise current into out_cs (R2, M2 and its cascode)."""
    h = params["load"]["h"]
    follower_n, _ = follower(params, "n", frequency)
    return -h * follower_n / node_b_loaded(params, frequency)


def transfer_at_g(params, frequency):
    """A noise current into cs_gate (Rb): it reaches x too, through Cc."""
    cs = params["cs"]
    y_cc = 2j * np.pi * frequency * cs["c_couple"]
    _, y_coupling = coupling(params, frequency)
    y_rest = node_x(params, frequency) - y_coupling
    v_g = 1 / (node_g(params, frequency) + y_cc * y_rest / (y_cc + y_rest))
    v_x = v_g * y_cc / (y_cc + y_rest)
    h = params["load"]["h"]
    follower_n, _ = follower(params, "n", frequency)
    gain_p, _ = path_gains(params, frequency)
    gm2, _ = cs_transconductance(params, frequency)
    return gain_p * v_x + h * follower_n * gm2 * v_g / node_b_loaded(params, frequency)


def transfer_at_output(params, side, frequency):
    """A noise current into a follower's output (the follower or its sink)."""
    f = params[f"follower_{side}"]
    y = f["g_out"] + 2j * np.pi * frequency * f["c_out"] + load_admittance(params, frequency)
    sign = 1 if side == "p" else -1
    return sign * params["load"]["h"] / y


# Noise factor

def noise_shares(params, frequency):
    """Each source's share of F - 1 against a 290 K source, as {name: array}."""
    frequency = np.asarray(frequency, dtype=float)
    kt = BOLTZMANN * (params["temp_c"] + 273.15)
    cg, cs, bias, cascode = params["cg"], params["cs"], params["bias"], params["cascode"]
    noise = params["bias_noise"]
    fp, fn = params["follower_p"], params["follower_n"]
    source = 4 * BOLTZMANN * T0 * params["source"]["rs"] * np.abs(source_gain(params, frequency)) ** 2

    h_m1 = transfer_m1(params, frequency)
    h_x = transfer_at_x(params, frequency)
    h_a = transfer_at_a(params, frequency)
    h_b = transfer_at_b(params, frequency)
    h_g = transfer_at_g(params, frequency)
    h_p = transfer_at_output(params, "p", frequency)
    h_n = transfer_at_output(params, "n", frequency)

    # M3's gamma is taken against its degenerated transconductance from src_gate
    density = {
        "m1": (4 * kt * gamma(params, "m1", frequency) * cg["gm"], h_m1),
        "m3": (4 * kt * gamma(params, "m3", frequency) * bias["g_src"], h_x),
        "r1": (4 * kt / cg["r1"] + 0 * frequency, h_a),
        "cs": (4 * kt * gamma(params, "cs", frequency) * cs["gm"], h_b),
        "r2": (4 * kt / cs["r2"] + 0 * frequency, h_b),
        "rb": (4 * kt / cs["rb"] + 0 * frequency, h_g),
        "follower_p": (4 * kt * gamma(params, "follower_p", frequency) * fp["gm"], h_p),
        "follower_n": (4 * kt * gamma(params, "follower_n", frequency) * fn["gm"], h_n),
        "sink_p": (4 * kt * gamma(params, "sink_p", frequency) * bias["g_sink_p"], h_p),
        "sink_n": (4 * kt * gamma(params, "sink_n", frequency) * bias["g_sink_n"], h_n),
    }
    shares = {name: s * np.abs(h) ** 2 / source for name, (s, h) in density.items()}

    # bias network: noise on cg_gate moves M1's current as its channel noise does, and
    # fol_gate reaches both sinks at once, so it nearly cancels
    sink_common = bias["g_sink_p"] * h_p + bias["g_sink_n"] * h_n
    shares["bias"] = (noise["cg_gate"] * cg["gm_gate"] ** 2 * np.abs(h_m1) ** 2
                      + noise["src_gate"] * bias["g_src"] ** 2 * np.abs(h_x) ** 2
                      + noise["cs_ref"] * np.abs(h_g / cs["rb"]) ** 2
                      + noise["cas_gate"] * cascode["g_pull"] ** 2 * np.abs(h_b) ** 2
                      + noise["fol_gate"] * np.abs(sink_common) ** 2) / source
    return shares


def noise_figure_db(params, frequency):
    shares = noise_shares(params, frequency)
    return 10 * np.log10(1 + sum(shares.values()))


# Linearity

def second_order_x(params, frequency):
    """v(x) per v(x)^2 of second-order current, at a difference or sum frequency.

    M1's second-order current flows from a to x like its noise, and M3's is drawn from x.
    """
    cg, inp = params["cg"], params["input"]
    g_in, g_out = cg_conductances(params, frequency)
    y_x0 = node_x0(params, frequency)
    d = g_in + y_x0 * (1 + g_out / node_a(params, frequency))
    return cg["d2"] / d - inp["d2"] / node_x(params, frequency)


def iip3_dbm(params, frequency, spacing=100e6):
    """Input intercept in dBm available from the source, two tones spacing apart near each frequency.

    The CS pair (i = a1 v + a2 v^2 + a3 v^3 into a linear load) and each follower
    (b1 u + b2 u^2 + b3 u^3) form cubic cascades, c3 = b1 k3 + 2 b2 k1 k2 + b3 k1^3. x itself
    carries second-order voltage at the difference and the sum frequency, which each
    second-order coefficient mixes with the tones again. For two tones of amplitude A that
    adds (4/3) a2 [beta(df) + beta(2f)/2] to a3, beta being the second-order voltage at the
    device's gate per v(x)^2. The CG device's coefficients are taken with its drain moving
    as the stage drives it. Its distortion current reaches the outputs as its noise does, so
    it cancels at balance and only its residue is kept. M3's cancels nowhere.
    """
    frequency = np.asarray(frequency, dtype=float)
    cg, inp, cs, fp, fn = params["cg"], params["input"], params["cs"], params["follower_p"], params["follower_n"]
    h = params["load"]["h"]
    share, _ = coupling(params, frequency)
    y_b = node_b_loaded(params, frequency)
    gm2, _ = cs_transconductance(params, frequency)
    follower_p, _ = follower(params, "p", frequency)
    follower_n, _ = follower(params, "n", frequency)

    spacing = np.full_like(frequency, spacing)
    x_difference = second_order_x(params, spacing)
    x_sum = second_order_x(params, 2 * frequency)
    gate_difference = coupling(params, spacing)[0] * x_difference
    gate_sum = coupling(params, 2 * frequency)[0] * x_sum

    a3 = cs["a3"] * share ** 3 + 4 / 3 * cs["a2"] * share * (gate_difference + gate_sum / 2)
    d3_m1 = cg["d3"] + 4 / 3 * cg["d2"] * (x_difference + x_sum / 2)
    d3_m3 = inp["d3"] + 4 / 3 * inp["d2"] * (x_difference + x_sum / 2)

    k1 = -gm2 * share / y_b
    k2 = -cs["a2"] * share ** 2 / y_b
    k3 = -a3 / y_b
    third_n = (fn["b1"] * k3 + 2 * fn["b2"] * k1 * k2 + fn["b3"] * k1 ** 3) * follower_n / fn["b1"]
    third_p = fp["b3"] * cg_gain(params, frequency) ** 3 * follower_p / fp["b1"]

    first = differential_gain(params, frequency)
    third = (h * (third_p - third_n) + d3_m1 * transfer_m1(params, frequency)
             - d3_m3 * transfer_at_x(params, frequency))
    amplitude_x = np.sqrt(4 / 3 * np.abs(first) / np.abs(third))
    amplitude_source = amplitude_x * np.abs(node_x(params, frequency) / source_admittance(params, frequency))
    power = amplitude_source ** 2 / (8 * params["source"]["rs"])
    return 10 * np.log10(power / 1e-3)


def summary(params, frequency):
    """The figures the model prints, worst over the given frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    gain = 20 * np.log10(np.abs(differential_gain(params, frequency)))
    return {
        "gain_min_db": float(np.min(gain)),
        "imbalance_max_db": float(np.max(imbalance_db(params, frequency))),
        "s11_max_db": float(np.max(s11_db(params, frequency))),
        "nf_max_db": float(np.max(noise_figure_db(params, frequency))),
        "iip3_dbm": float(np.min(iip3_dbm(params, frequency))),
    }
