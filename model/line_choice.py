#!/usr/bin/env python3
"""The balance over the corners with the CG line from an LVT diode, or with an LVT CS pair, from the model."""

import argparse
import copy
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import balun  # noqa: E402


def signed_error_db(params, frequency):
    gain_p, gain_n = balun.path_gains(params, frequency)
    return 20 * np.log10(np.abs(gain_p)) - 20 * np.log10(np.abs(gain_n))


def lvt_cg_line(params, nominal):
    """M1's current from an LVT copy of the core's diode: gm1 goes as 1/R like the core's own
    transconductance, and M1's intrinsic gain stays what it is at the corner."""
    varied = copy.deepcopy(params)
    scale = nominal["cg"]["gm"] * nominal["mirror"]["r_ref"] / params["mirror"]["r_ref"] / params["cg"]["gm"]
    for key in ("gm", "gm_gate", "gds"):
        varied["cg"][key] *= scale
    return varied


def lvt_cs_pair(params, nominal):
    """M2 and M4 of M1's type: gm2 moves from its nominal value as gm1 does."""
    varied = copy.deepcopy(params)
    varied["cs"]["gm"] = nominal["cs"]["gm"] * params["cg"]["gm"] / nominal["cg"]["gm"]
    return varied


def long_m1(params, ro_scale):
    """M1 at a longer L, its output resistance ro_scale times higher at every corner."""
    varied = copy.deepcopy(params)
    varied["cg"]["gds"] /= ro_scale
    return varied


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", type=Path, help="the model bench's params.json, one a corner, tt first")
    parser.add_argument("--ro-scale", type=float, default=3.0, help="M1's ro at L = 0.2 against L = 0.15")
    args = parser.parse_args()
    corners = [json.loads(path.read_text()) for path in args.params]
    nominal = corners[0]
    if nominal["corner"] != "tt":
        sys.exit("line_choice.py: the first parameter file must be tt's")

    frequency = np.linspace(0.4e9, 2.0e9, 17)
    cases = {"as drawn": lambda p: p, "LVT CG line": lambda p: lvt_cg_line(p, nominal),
             "LVT CS pair": lambda p: lvt_cs_pair(p, nominal),
             "LVT CG line, long M1": lambda p: long_m1(lvt_cg_line(p, nominal), args.ro_scale),
             "LVT CS pair, long M1": lambda p: long_m1(lvt_cs_pair(p, nominal), args.ro_scale)}
    print("corner," + ",".join(f"{name} low,{name} high" for name in cases))
    spans = {name: [] for name in cases}
    for params in corners:
        row = [params["corner"]]
        for name, vary in cases.items():
            error = signed_error_db(vary(params), frequency)
            spans[name] += [error.min(), error.max()]
            row += [f"{error.min():.2f}", f"{error.max():.2f}"]
        print(",".join(row))

    # centring removes the mean, so the spread over every corner and frequency is what is left
    for name, values in spans.items():
        print(f"{name}: CG - CS from {min(values):.2f} to {max(values):.2f} dB, "
              f"best centred worst error {(max(values) - min(values)) / 2:.2f} dB")


if __name__ == "__main__":
    main()
