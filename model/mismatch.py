"""Mismatch draws for the balun model, from the kit's Pelgrom coefficients and the schematic's sizes.

Each device gets sigma(dVt) = A_vt / sqrt(W L) and sigma(dbeta/beta) = A_tox / sqrt(W L), and each
resistor unit sigma(dR/R) = A_r / sqrt(W L), as the kit's models draw them. A mirror's ratio
then moves by gm/ID times the difference of its two devices' dVt.
"""

import math
import os
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT_GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
# slope of an inversion-coefficient model, n UT at 300 K
SLOPE_UT = 1.3 * 0.0259


class MismatchError(Exception):
    pass


def kit_coefficients(pdk_root=None):
    """The kit's matching constants: Vt per device kind (V um), tox and res_high_po (um)."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk_root / KIT_GLOBALS
    try:
        text = path.read_text()
    except OSError as error:
        raise MismatchError(f"{path}: {error.strerror}") from None
    values = {}
    for name in ("sw_mm_vth0_sky130_fd_pr__nfet_01v8", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
                 "sw_mm_vth0_sky130_fd_pr__pfet_01v8", "sw_mm_sky130_fd_pr__res_high_po"):
        match = re.search(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not match:
            raise MismatchError(f"{path}: no {name}")
        values[name] = float(match.group(1))
    # the oxide's constant is written relative to its nominal thickness
    match = re.search(r"^\+\s*sw_mm_tox_lv\s*=\s*\{([0-9.eE+-]+)\*sw_tox_lv_nom\}", text, re.M)
    if not match:
        raise MismatchError(f"{path}: no sw_mm_tox_lv")
    return {
        "vt": {kind: values[f"sw_mm_vth0_sky130_fd_pr__{kind}"] for kind in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")},
        "tox": float(match.group(1)),
        "res": values["sw_mm_sky130_fd_pr__res_high_po"],
    }


def devices(path):
    """{instance: (kind, W, L)} of a schematic's kit devices, names in lower case."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(X\w+)\s.*?sky130_fd_pr__(\w+)\s+W=([0-9.]+)\s+L=([0-9.]+)", line)
        if match:
            found[match.group(1).lower()] = (match.group(2), float(match.group(3)), float(match.group(4)))
    return found


def exponent(gm_id):
    """d ln(gm) / d ln(ID) at a given gm/ID: 1 in weak inversion, 1/2 in strong."""
    return 1 / (2 - min(gm_id * SLOPE_UT, 0.99))


class Draws:
    """Relative changes of the model's parameters, one row per sample."""

    def __init__(self, params, circuits=ROOT / "circuits", pdk_root=None):
        self.params = params
        self.coefficients = kit_coefficients(pdk_root)
        self.sizes = {}
        for cell in ("lna_core", "bias_tree", "followers"):
            self.sizes.update(devices(Path(circuits) / f"{cell}.sp"))
        for name in ("xm1", "xm2", "xm2r", "xm3", "xm3r", "xmgp", "xmpc", "xmps", "xmfp", "xmfn", "xmsp", "xmsn",
                     "xr1a", "xr2a", "xrd1", "xrdr1"):
            if name not in self.sizes:
                raise MismatchError(f"no device {name} in the schematics")

    def vt(self, rng, name, count):
        kind, width, length = self.sizes[name]
        return rng.standard_normal(count) * self.coefficients["vt"][kind] / math.sqrt(width * length)

    def beta(self, rng, name, count):
        _, width, length = self.sizes[name]
        return -rng.standard_normal(count) * self.coefficients["tox"] / math.sqrt(width * length)

    def resistor(self, rng, unit, units, count, parallel):
        """Relative change of units equal units in series or in parallel."""
        _, width, length = self.sizes[unit]
        sigma = self.coefficients["res"] / math.sqrt(width * length) / math.sqrt(units)
        return rng.standard_normal(count) * sigma

    def sample(self, count, seed):
        p = self.params
        rng = np.random.default_rng(seed)
        mirror = p["mirror"]
        pfet_gm_id = mirror["gm_master_gm"] / abs(mirror["gm_master_id"])
        cs_line_gm_id = mirror["cs_line_gm"] / abs(mirror["cs_line_id"])
        src_line_gm_id = mirror["src_line_gm"] / abs(mirror["src_line_id"])

        # gm master, common to every line
        master = pfet_gm_id * self.vt(rng, "xmgp", count)

        # CS: line pfet, then the M2r to M2 ratio, then gm2 from its current and its own beta
        cs_line = (1 + master) * (1 - cs_line_gm_id * self.vt(rng, "xmpc", count) + self.beta(rng, "xmpc", count)) - 1
        gm2_id = p["cs"]["gm"] / p["cs"]["i_d"]
        m2 = gm2_id * (self.vt(rng, "xm2r", count) - self.vt(rng, "xm2", count))
        i_m2 = (1 + cs_line) * (1 + m2 + self.beta(rng, "xm2", count) - self.beta(rng, "xm2r", count)) - 1
        n2 = exponent(gm2_id)
        gm2 = (1 + i_m2) ** n2 * (1 + self.beta(rng, "xm2", count)) ** (1 - n2) - 1

        # CG: src line, then M3r to M3 with their degeneration (G3 = gm3 / (1 + gm3 Rd))
        src_line = (1 + master) * (1 - src_line_gm_id * self.vt(rng, "xmps", count) + self.beta(rng, "xmps", count)) - 1
        g3_id = p["bias"]["g_src"] / p["cg"]["i_d"]
        g3_rd = p["bias"]["g_src"] * p["input"]["rd"]
        m3 = g3_id * (self.vt(rng, "xm3r", count) - self.vt(rng, "xm3", count)) \
            - g3_rd * (self.resistor(rng, "xrd1", 3, count, True) - self.resistor(rng, "xrdr1", 16, count, False))
        i_m1 = (1 + src_line) * (1 + m3) - 1
        gm1_id = p["cg"]["gm"] / p["cg"]["i_d"]
        n1 = exponent(gm1_id)
        gm1 = (1 + i_m1) ** n1 * (1 + self.beta(rng, "xm1", count)) ** (1 - n1) - 1

        # followers: each sink sets its follower's current
        followers = {}
        for side, sink, device in (("p", "xmsp", "xmfp"), ("n", "xmsn", "xmfn")):
            follower = p[f"follower_{side}"]
            sink_gm_id = p["bias"][f"g_sink_{side}"] / follower["i_d"]
            current = -sink_gm_id * self.vt(rng, sink, count)
            nf = exponent(follower["gm"] / follower["i_d"])
            followers[side] = (1 + current) ** nf * (1 + self.beta(rng, device, count)) ** (1 - nf) - 1

        return {
            "gm1": gm1, "gm2": gm2,
            "r1": self.resistor(rng, "xr1a", 2, count, True),
            "r2": self.resistor(rng, "xr2a", 6, count, True),
            "follower_p": followers["p"], "follower_n": followers["n"],
        }

def apply(params, draws, index):
    """A copy of params with sample index's relative changes."""
    import copy
    sample = copy.deepcopy(params)
    sample["cg"]["gm"] *= 1 + draws["gm1"][index]
    sample["cs"]["gm"] *= 1 + draws["gm2"][index]
    sample["cg"]["r1"] *= 1 + draws["r1"][index]
    sample["cs"]["r2"] *= 1 + draws["r2"][index]
    for side in ("p", "n"):
        sample[f"follower_{side}"]["gm"] *= 1 + draws[f"follower_{side}"][index]
    return sample
