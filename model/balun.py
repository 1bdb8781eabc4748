"""Small-signal model of the CG-CS noise-cancelling balun, node by node."""

import json
import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

SECTIONS = {
    "source": ("rs", "c_block", "c_pad"),
    "cg": ("gm", "gds", "r1", "c_out", "i_d", "gm_gate", "c_gs", "c_gd", "c_gate", "c_to_in", "c_to_out"),
    "cascode": ("g_pull", "c_from_gate", "c_from_drain", "c_node", "c_to_cs_gate"),
    "input": ("g", "c", "rd"),
    "cs": ("gm", "f_pole", "r2", "c_out", "c_couple", "rb", "c_gate", "c_feedback", "i_d"),
    "follower_p": ("gm", "g_out", "c_in", "c_rc", "tau_rc", "c_gs", "c_forward", "c_out"),
    "follower_n": ("gm", "g_out", "c_in", "c_rc", "tau_rc", "c_gs", "c_forward", "c_out"),
    "load": ("g", "c", "h"),
    "bias": ("g_src", "g_sink_p", "g_sink_n", "cg_gate_g", "cg_gate_c", "cas_gate_g", "cas_gate_c",
             "cs_gate_g", "cs_gate_c", "fol_gate_g", "fol_gate_c", "c_fol_gate", "c_sink_p", "c_sink_n"),
}
# Noise: gamma of each transistor group against its own transconductance, over the
# frequency list, and the bias network's open-circuit voltage densities in V^2/Hz
GAMMAS = ("m1", "m3", "cs", "follower_p", "follower_n", "sink_p", "sink_n")
BIAS_NOISE = ("cg_gate", "src_gate", "cs_ref", "cas_gate", "fol_gate")
# Distortion: the current that leaves each node into its block, as a polynomial in the
# deviations of three node voltages from the operating point, with the coefficient of
# u^i v^j w^k under "ijk"
NODES = ("rf_in", "out_cg", "cs_gate", "out_cs", "cas_gate", "cg_gate", "fol_gate", "out_p", "out_n")
NONLINEAR = {
    "rf_in": ("rf_in", "out_cg", "cg_gate"),
    "out_cg": ("rf_in", "out_cg", "cg_gate"),
    "out_cs": ("cs_gate", "out_cs", "cas_gate"),
    "out_p": ("out_cg", "out_p", "fol_gate"),
    "out_n": ("out_cs", "out_n", "fol_gate"),
}
ORDERS = tuple(f"{i}{j}{total - i - j}" for total in (2, 3) for i in range(total, -1, -1) for j in range(total - i, -1, -1))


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
    for key in ("temp_c", "frequency_hz", "gamma", "bias_noise", "nonlinear"):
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
    for node in NONLINEAR:
        block = params["nonlinear"].get(node) if isinstance(params["nonlinear"], dict) else None
        if not isinstance(block, dict):
            raise ParameterError(f"{name}: no nonlinear.{node}")
        for key in ORDERS:
            value = block.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ParameterError(f"{name}: nonlinear.{node}.{key} is missing or not a number")


def gamma(params, key, frequency):
    """A group's gamma at each frequency, interpolated in log frequency."""
    table = np.asarray(params["frequency_hz"], dtype=float)
    values = np.asarray(params["gamma"][key], dtype=float)
    if len(table) == 1:
        return np.full_like(frequency, values[0], dtype=float)
    order = np.argsort(table)
    return np.interp(np.log(frequency), np.log(table[order]), values[order])


# Nodes: x is rf_in, a is out_cg, b is out_cs, g is cs_gate, c is cas_gate, p and n are the
# followers' outputs. Every transfer below is per volt at x or per ampere of a noise current.
# The cascode keeps out_cs from reaching back to its gate except through a few fF, which
# node_g takes as a Miller load.

def follower_two_port(params, side, frequency):
    f = params[f"follower_{side}"]
    w = 2 * np.pi * frequency
    # the N side's tilt network, a series RC beside the input capacitance
    y11 = 1j * w * f["c_in"] + 1j * w * f["c_rc"] / (1 + 1j * w * f["tau_rc"])
    y12 = -1j * w * f["c_gs"]
    y21 = -(f["gm"] + 1j * w * f["c_forward"])
    y22 = f["g_out"] + 1j * w * f["c_out"]
    return y11, y12, y21, y22


def follower(params, side, frequency):
    """Voltage gain of one follower into its mixer load, and its input admittance."""
    y11, y12, y21, y22 = follower_two_port(params, side, frequency)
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


def gate_feedback(params, frequency):
    """What out_cs and the cascode gate put back on cs_gate, per volt there.

    out_cs swings about four times cs_gate in antiphase and reaches it through a few fF of
    layout, and the cascode gate reaches it through M4's Cgs and M2's Cgd. Both load cs_gate
    as a Miller capacitance would.
    """
    cs, cascode = params["cs"], params["cascode"]
    w = 2 * np.pi * frequency
    y_c = bias_port(params, "cas_gate", frequency) + 1j * w * cascode["c_node"]
    gm2, _ = cs_transconductance(params, frequency)
    v_b = -gm2 / node_b_loaded(params, frequency)
    v_c = -(1j * w * cascode["c_from_gate"] - 1j * w * cascode["c_from_drain"] * v_b) / y_c
    return -1j * w * (cs["c_feedback"] * v_b + cascode["c_to_cs_gate"] * v_c)


def node_g(params, frequency):
    """Admittance at cs_gate apart from Cc: Rb, M2's gate, the bias tree's switches and the
    feedback from the CS output."""
    cs = params["cs"]
    return (1 / cs["rb"] + 2j * np.pi * frequency * cs["c_gate"] + bias_port(params, "cs_gate", frequency)
            + gate_feedback(params, frequency))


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

def cg_two_port(params, frequency):
    """M1 between x and a: the currents that leave x and a into it are
    y_xx v(x) + y_xa v(a) and y_ax v(x) + y_aa v(a).

    With cg_gate held, y_ax = -(gm1 + gmb1 + gds1) and y_xa = -gds1, each with the
    capacitance through which x and a reach each other. The gate is held only by the bias
    tree's decoupling, so it follows x through Cgs and a through Cgd, and M1 loses gm_gate
    times that share.
    """
    cg = params["cg"]
    w = 2 * np.pi * frequency
    y_gate = bias_port(params, "cg_gate", frequency) + 1j * w * cg["c_gate"]
    g_in = cg["gm"] + cg["gds"] - cg["gm_gate"] * 1j * w * cg["c_gs"] / y_gate
    g_out = cg["gds"] + cg["gm_gate"] * 1j * w * cg["c_gd"] / y_gate
    return g_in, -(g_out + 1j * w * cg["c_to_in"]), -(g_in + 1j * w * cg["c_to_out"]), g_out


def cg_gain(params, frequency):
    """v(a)/v(x) = -y_ax / (Ya + y_aa)."""
    _, _, y_ax, y_aa = cg_two_port(params, frequency)
    return -y_ax / (node_a(params, frequency) + y_aa)


def cg_admittance(params, frequency):
    """What M1 with its load puts on x."""
    y_xx, y_xa, _, _ = cg_two_port(params, frequency)
    return y_xx + y_xa * cg_gain(params, frequency)


def cg_nodes(params, frequency, i_x, i_a):
    """Voltages at x and a for currents driven into them."""
    y_xx, y_xa, y_ax, y_aa = cg_two_port(params, frequency)
    y_x = node_x0(params, frequency) + y_xx
    y_a = node_a(params, frequency) + y_aa
    determinant = y_x * y_a - y_xa * y_ax
    return (i_x * y_a - y_xa * i_a) / determinant, (y_x * i_a - y_ax * i_x) / determinant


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

    It lifts x and pulls a down by Yx0/Ya times as much. The CS path sees only x and
    inverts it, so at balance (gm2 R2 = R1/Rs at low frequency) the two outputs move
    together and the differential output is left with nothing.
    """
    v_x, v_a = cg_nodes(params, frequency, 1, -1)
    return output_from_nodes(params, frequency, v_a, v_x)


def transfer_at_a(params, frequency):
    """A noise current into out_cg (R1): M1 carries little of it to x, through its gds."""
    v_x, v_a = cg_nodes(params, frequency, 0, 1)
    return output_from_nodes(params, frequency, v_a, v_x)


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


# Distortion

def network(params, frequency):
    """The small-signal circuit as a nodal admittance matrix over NODES, one per frequency.

    It holds the elements of the closed forms above with cg_gate, cas_gate and fol_gate as
    nodes of their own, because each block's distortion depends on its gate's swing. With
    fol_gate held it gives exactly the closed forms' node voltages. The source drives
    source_admittance into rf_in per volt.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    w = 2 * np.pi * frequency
    source, inp, cg, cs, cascode, bias = (params[key] for key in ("source", "input", "cg", "cs", "cascode", "bias"))
    x, a, g, b, c, k, f, p, n = range(len(NODES))
    y = np.zeros((len(frequency), len(NODES), len(NODES)), dtype=complex)

    y_cc = 1j * w * cs["c_couple"]
    y[:, x, x] = (source_admittance(params, frequency) + 1j * w * (source["c_pad"] + inp["c"]) + inp["g"] + y_cc
                  + cg["gm"] + cg["gds"])
    y[:, x, g] = y[:, g, x] = -y_cc
    y[:, x, a] = -(cg["gds"] + 1j * w * cg["c_to_in"])
    y[:, a, x] = -(cg["gm"] + cg["gds"] + 1j * w * cg["c_to_out"])
    y[:, a, a] = cg["gds"] + 1 / cg["r1"] + 1j * w * cg["c_out"]
    y[:, x, k] = -cg["gm_gate"]
    y[:, a, k] = cg["gm_gate"]
    y[:, k, k] = bias_port(params, "cg_gate", frequency) + 1j * w * cg["c_gate"]
    y[:, k, x] = -1j * w * cg["c_gs"]
    y[:, k, a] = -1j * w * cg["c_gd"]

    y[:, g, g] = 1 / cs["rb"] + 1j * w * cs["c_gate"] + bias_port(params, "cs_gate", frequency) + y_cc
    y[:, g, b] = -1j * w * cs["c_feedback"]
    y[:, g, c] = -1j * w * cascode["c_to_cs_gate"]
    y[:, b, g] = cs["gm"] / (1 + 1j * frequency / cs["f_pole"])
    y[:, b, b] = 1 / cs["r2"] + 1j * w * cs["c_out"]
    y[:, b, c] = cascode["g_pull"]
    y[:, c, c] = bias_port(params, "cas_gate", frequency) + 1j * w * cascode["c_node"]
    y[:, c, g] = 1j * w * cascode["c_from_gate"]
    y[:, c, b] = -1j * w * cascode["c_from_drain"]

    y[:, f, f] = bias_port(params, "fol_gate", frequency) + 1j * w * bias["c_fol_gate"]
    for side, into, out in (("p", a, p), ("n", b, n)):
        y11, y12, y21, y22 = follower_two_port(params, side, frequency)
        y[:, into, into] += y11
        y[:, into, out] = y12
        y[:, out, into] = y21
        y[:, out, out] = y22 + load_admittance(params, frequency)
        y[:, out, f] = bias[f"g_sink_{side}"]
        y[:, f, out] = -1j * w * bias[f"c_sink_{side}"]
    return y


def node_voltages(params, frequency, currents):
    """Voltages at NODES for currents driven into them, one row of currents a frequency."""
    return np.linalg.solve(network(params, frequency), np.asarray(currents, dtype=complex)[..., None])[..., 0]


def source_response(params, frequency):
    """Node voltages per volt of the source's open-circuit voltage."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    drive = np.zeros((len(frequency), len(NODES)), dtype=complex)
    drive[:, NODES.index("rf_in")] = source_admittance(params, frequency)
    return node_voltages(params, frequency, drive)


def tensor(k, order):
    """The symmetric tensor of a block's terms of one order, so that the polynomial's part of
    that order is the tensor applied to the same vector in every slot."""
    count = len(next(iter(NONLINEAR.values())))
    table = np.zeros((count,) * order)
    for slots in np.ndindex(*table.shape):
        powers = [slots.count(axis) for axis in range(count)]
        table[slots] = k["".join(map(str, powers))] * math.prod(map(math.factorial, powers)) / math.factorial(order)
    return table


def quadratic(k, u, v):
    return np.einsum("ij,i...,j...->...", tensor(k, 2), np.asarray(u), np.asarray(v))


def cubic(k, u, v, w):
    return np.einsum("ijl,i...,j...,l...->...", tensor(k, 3), np.asarray(u), np.asarray(v), np.asarray(w))


def third_order(params, strong, weak):
    """Differential output at 2 strong - weak per volt cubed of each tone at the source.

    Harmonic input method on the network: the first-order voltages drive each block's
    second-order current at strong - weak and at 2 strong, the network carries that to
    every node, and the third-order current is the block's cubic term of the tones plus
    its quadratic term mixing the tones with the second-order voltages. Phasors are peak
    amplitudes, so u^2 gives U1 conj(U2) at the difference and U1^2 / 2 at 2 f1, and u^3
    gives 3/4 U1^2 conj(U2) at 2 f1 - f2.
    """
    count = len(strong)
    first_strong = source_response(params, strong)
    first_weak = np.conj(source_response(params, weak))

    def controls(voltages, node):
        return [voltages[:, NODES.index(name)] for name in NONLINEAR[node]]

    def drive(currents):
        vector = np.zeros((count, len(NODES)), dtype=complex)
        for node, current in currents.items():
            vector[:, NODES.index(node)] = -current
        return vector

    blocks = params["nonlinear"]
    difference = node_voltages(params, strong - weak, drive(
        {node: quadratic(k, controls(first_strong, node), controls(first_weak, node)) for node, k in blocks.items()}))
    double = node_voltages(params, 2 * strong, drive(
        {node: quadratic(k, controls(first_strong, node), controls(first_strong, node)) / 2
         for node, k in blocks.items()}))

    third = {}
    for node, k in blocks.items():
        u, v = controls(first_strong, node), controls(first_weak, node)
        third[node] = (3 / 4 * cubic(k, u, u, v) + quadratic(k, u, controls(difference, node))
                       + quadratic(k, v, controls(double, node)))
    product = node_voltages(params, 2 * strong - weak, drive(third))
    return params["load"]["h"] * (product[:, NODES.index("out_p")] - product[:, NODES.index("out_n")])


def iip3_sides(params, frequency, spacing=100e6):
    """Input intercepts in dBm available from the source, for tones at f and f + spacing:
    the product below the tones (2 f1 - f2) against the tone at f1, and the one above."""
    low = np.atleast_1d(np.asarray(frequency, dtype=float))
    high = low + spacing
    rs = params["source"]["rs"]
    sides = []
    for strong, weak in ((low, high), (high, low)):
        first = np.abs(source_gain(params, strong))
        amplitude = first / np.abs(third_order(params, strong, weak))
        sides.append(10 * np.log10(amplitude / (8 * rs) / 1e-3))
    return sides[0], sides[1]


def iip3_dbm(params, frequency, spacing=100e6):
    """The lower of the two intercepts, as the two-tone bench reports it."""
    return np.minimum(*iip3_sides(params, frequency, spacing))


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
