"""Mismatch draws for the balun model, from the kit's own mismatch expressions and the schematic's sizes."""

import copy
import math
import os
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130A/libs.tech/combined/continuous"
# n UT at room temperature, for the inversion level
SLOPE_UT = 1.3 * 0.0259


class MismatchError(Exception):
    pass


class Kit:
    """The kit's mismatch expressions, evaluated for one device size at a time."""

    def __init__(self, pdk_root=None):
        folder = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
        try:
            globals_text = (folder / "models_global.spice").read_text()
            self.fets = (folder / "models_fet.spice").read_text()
            self.resistors = (folder / "models_resistors.spice").read_text()
        except OSError as error:
            raise MismatchError(f"{error.filename}: {error.strerror}") from None
        self.constants = {name: float(value) for name, value in
                          re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([0-9.eE+-]+)", globals_text, re.M)}
        if not self.constants:
            raise MismatchError(f"{folder / 'models_global.spice'}: no matching constants")

    def evaluate(self, expression, values):
        """An expression of the kit with every corner term at 0 and the mismatch draw at draw."""
        text = expression.replace("AGAUSS(0,1.0,1)", "draw")
        names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"sqrt", "draw"}
        scope = {"sqrt": math.sqrt, "draw": values["draw"]}
        for name in names:
            if name in values:
                scope[name] = values[name]
            elif name in self.constants:
                scope[name] = self.constants[name]
            elif name in ("mismatch_factor", "MC_MM_SWITCH"):
                scope[name] = 1.0
            elif name.startswith("sw_"):
                scope[name] = 0.0
            else:
                raise MismatchError(f"the kit's expression {expression!r} uses {name}")
        return eval(text, {"__builtins__": {}}, scope)

    def sigma_vt(self, kind, width, length):
        """Sigma of the threshold shift (V) of one kit transistor of that size."""
        match = re.search(rf"^\.subckt\s+sky130_fd_pr__{kind}\s.*?(?=^\.model)", self.fets, re.M | re.S)
        if not match:
            raise MismatchError(f"the kit has no subcircuit sky130_fd_pr__{kind}")
        body = match.group(0)
        delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}", body, re.M)
        if not delvto:
            raise MismatchError(f"sky130_fd_pr__{kind}: no delvto")
        swx = re.search(r"^\+\s*swx_vth\s*=\s*\{(.*)\}", body, re.M)

        def shift(draw):
            values = {"l": length, "w": width, "mult": 1.0, "draw": draw}
            if swx:
                values["swx_vth"] = self.evaluate(swx.group(1), values)
            return self.evaluate(delvto.group(1), values)

        return abs(shift(1.0) - shift(0.0))

    def sigma_resistor(self, width, length):
        """Relative sigma of one res_high_po unit's body."""
        match = re.search(r"^\.model rbody_model r\s*\n\+\s*rsh\s*=\s*\{(.*)\}", self.resistors, re.M)
        if not match:
            raise MismatchError("the kit has no res_high_po body model")
        values = {"w": width, "l": length, "mult": 1.0, "sw_sky130_fd_pr__res_high_po_rs": 1.0}
        return abs(self.evaluate(match.group(1), dict(values, draw=1.0)) - self.evaluate(match.group(1), dict(values, draw=0.0)))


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


def units(sizes, pattern):
    """How many instances of one resistor unit a schematic repeats."""
    names = [name for name in sizes if re.fullmatch(pattern, name)]
    if not names:
        raise MismatchError(f"no resistor units {pattern} in the schematics")
    return len(names), names[0]


def exponent(gm_id):
    """d ln(gm) / d ln(ID) at a given gm/ID: 1 in weak inversion, 1/2 in strong."""
    return 1 / (2 - min(gm_id * SLOPE_UT, 0.99))


class Draws:
    """Relative changes of the model's parameters, one row per sample.

    Each device's threshold shift and each resistor unit's sheet-resistance change is carried
    through the bias chain: the constant-gm core, the gm master, each pfet line and replica,
    then gm1, gm2, R1, R2 and the followers.
    """

    NEEDED = ("xm1", "xm2", "xm2r", "xm3", "xm3r", "xma", "xmb", "xmpa", "xmpb", "xmgn", "xmgp", "xmpc",
              "xmps", "xmfp", "xmfn", "xmsp", "xmsn")

    def __init__(self, params, circuits=ROOT / "circuits", pdk_root=None):
        self.params = params
        self.kit = Kit(pdk_root)
        self.sizes = {}
        for cell in ("lna_core", "bias_tree", "followers"):
            self.sizes.update(devices(Path(circuits) / f"{cell}.sp"))
        missing = [name for name in self.NEEDED if name not in self.sizes]
        if missing:
            raise MismatchError(f"no device {', '.join(missing)} in the schematics")
        self.resistors = {"r1": units(self.sizes, r"xr1[a-z]"), "r2": units(self.sizes, r"xr2[a-z]"),
                          "rd": units(self.sizes, r"xrd\d+"), "rdr": units(self.sizes, r"xrdr\d+"),
                          "ref": units(self.sizes, r"xr\d+"), "gref": units(self.sizes, r"xrg\d+")}

    def vt(self, rng, name, count):
        kind, width, length = self.sizes[name]
        return rng.standard_normal(count) * self.kit.sigma_vt(kind, width, length)

    def resistor(self, rng, key, count):
        """Relative change of a resistor made of equal units, in series or in parallel."""
        number, unit = self.resistors[key]
        _, width, length = self.sizes[unit]
        return rng.standard_normal(count) * self.kit.sigma_resistor(width, length) / math.sqrt(number)

    def sample(self, count, seed):
        p = self.params
        bias, mirror = p["bias"], p["mirror"]
        rng = np.random.default_rng(seed)
        current = mirror["core_id"]

        # constant-gm core: Vgs_a(I) = Vgs_b(I) + I R, with the pfet pair's ratio error on branch a.
        # Mb's source sits at I R, so its body effect adds gmb/gm of R to the loop.
        core_pfet = mirror["core_pfet_gm"] / mirror["core_pfet_id"] * (self.vt(rng, "xmpb", count)
                                                                        - self.vt(rng, "xmpa", count))
        vt_b = self.vt(rng, "xmb", count)
        r_ref = self.resistor(rng, "ref", count)
        r_body = mirror["r_ref"] * (1 + mirror["core_gmb_b"] / mirror["core_gm_b"])
        depth = r_body + 1 / mirror["core_gm_b"] - 1 / mirror["core_gm_a"]
        core = (self.vt(rng, "xma", count) - vt_b + current * core_pfet / mirror["core_gm_a"]
                - current * mirror["r_ref"] * r_ref) / (current * depth)

        # gm master: a copy of the core's wide branch with its own resistor, into the pfet diode
        copy_error = (vt_b - self.vt(rng, "xmgn", count) + current * mirror["r_ref"]
                      * (r_ref - self.resistor(rng, "gref", count))) \
            / (current * (r_body + 1 / mirror["core_gm_b"]))
        pfet_gm_id = mirror["gm_master_gm"] / abs(mirror["gm_master_id"])
        master = core + copy_error + pfet_gm_id * self.vt(rng, "xmgp", count)

        # CS: its line, then the M2r to M2 ratio, then gm2 from its current
        cs_line = master - mirror["cs_line_gm"] / abs(mirror["cs_line_id"]) * self.vt(rng, "xmpc", count)
        gm2_id = p["cs"]["gm"] / p["cs"]["i_d"]
        i_m2 = (1 + cs_line) * (1 + gm2_id * (self.vt(rng, "xm2r", count) - self.vt(rng, "xm2", count))) - 1
        gm2 = (1 + i_m2) ** exponent(gm2_id) - 1

        # CG: its line, then M3r to M3 with their degeneration (G3 = gm3 / (1 + gm3 Rd))
        src_line = master - mirror["src_line_gm"] / abs(mirror["src_line_id"]) * self.vt(rng, "xmps", count)
        g3_id = bias["g_src"] / p["cg"]["i_d"]
        g3_rd = bias["g_src"] * p["input"]["rd"]
        m3 = g3_id * (self.vt(rng, "xm3r", count) - self.vt(rng, "xm3", count)) \
            - g3_rd * (self.resistor(rng, "rd", count) - self.resistor(rng, "rdr", count))
        i_m1 = (1 + src_line) * (1 + m3) - 1
        gm1 = (1 + i_m1) ** exponent(p["cg"]["gm"] / p["cg"]["i_d"]) - 1

        # followers: each sink sets its follower's current
        followers = {}
        for side, sink in (("p", "xmsp"), ("n", "xmsn")):
            follower = p[f"follower_{side}"]
            sink_current = -bias[f"g_sink_{side}"] / follower["i_d"] * self.vt(rng, sink, count)
            followers[side] = (1 + sink_current) ** exponent(follower["gm"] / follower["i_d"]) - 1

        return {
            "gm1": gm1, "gm2": gm2,
            "r1": self.resistor(rng, "r1", count),
            "r2": self.resistor(rng, "r2", count),
            "follower_p": followers["p"], "follower_n": followers["n"],
            "cs_line": cs_line,
        }


def apply(params, draws, index):
    """A copy of params with one sample's relative changes."""
    sample = copy.deepcopy(params)
    sample["cg"]["gm"] *= 1 + draws["gm1"][index]
    sample["cs"]["gm"] *= 1 + draws["gm2"][index]
    sample["cg"]["r1"] *= 1 + draws["r1"][index]
    sample["cs"]["r2"] *= 1 + draws["r2"][index]
    for side in ("p", "n"):
        sample[f"follower_{side}"]["gm"] *= 1 + draws[f"follower_{side}"][index]
    return sample
