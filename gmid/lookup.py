#!/usr/bin/env python3
"""Look up swept SKY130 device data at a given gm/ID or VGS."""

import argparse
import functools
import math
import sys
from pathlib import Path

import numpy as np

DATA_DIR = Path(__file__).resolve().parent.parent / "build" / "gmid" / "data"
KIT_PREFIX = "sky130_fd_pr__"
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
CORNERS = ("tt", "ss_hot", "ff_hot")

SWEEP_COLUMNS = ("vsb", "vds", "vgs", "id", "gm", "gmb", "gds", "cgg", "cgs", "cgd",
                 "cdd", "cjd", "vth", "vdsat")
NOISE_COLUMNS = ("vsb", "vds", "vgs", "id", "gm", "sid_1g", "sid_2g", "sid_flicker_1g",
                 "sid_thermal_1g", "gamma_1g", "gamma_2g", "gamma_thermal")

UNITS = {
    "ID_W": "A/um",
    "GM_W": "S/um",
    "GDS_W": "S/um",
    "GM_ID": "S/A",
    "GM_GDS": "",
    "GMB_GM": "",
    "FT": "Hz",
    "CGG_W": "F/um",
    "CGS_W": "F/um",
    "CGD_W": "F/um",
    "CDD_W": "F/um",
    "CJD_W": "F/um",
    "VGS": "V",
    "VTH": "V",
    "VOV": "V",
    "VDSAT": "V",
    "GAMMA": "",
    "GAMMA_2G": "",
    "GAMMA_THERMAL": "",
    "FLICKER_1G": "",
}

# Currents and conductances span decades along VGS, so they are interpolated in log.
LOG_QUANTITIES = {"ID_W", "GM_W", "GDS_W"}
NOISE_QUANTITIES = {"GAMMA", "GAMMA_2G", "GAMMA_THERMAL", "FLICKER_1G"}

GRID_TOLERANCE = 1e-6


class GmIdOutOfRange(ValueError):
    """The asked gm/ID lies outside what the sweep reaches."""


def short_name(device):
    name = device[len(KIT_PREFIX):] if device.startswith(KIT_PREFIX) else device
    if name not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    return name


def data_file(device, length, corner, noise=False, data_dir=DATA_DIR):
    suffix = "_noise" if noise else ""
    return Path(data_dir) / f"{short_name(device)}_L{length:g}_{corner}{suffix}.csv"


def read_data(path, columns):
    """Read one look-up CSV into its metadata and one array per column."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no look-up data, run make gmid")
    meta = {}
    header = None
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            if line.startswith("#"):
                for token in line[1:].split():
                    if "=" in token:
                        key, value = token.split("=", 1)
                        meta[key] = value
                continue
            fields = line.split(",")
            if header is None:
                header = fields
                if tuple(header) != columns:
                    raise ValueError(f"{path}:{number}: columns {header} are not {list(columns)}")
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable number in {line!r}") from None
    if header is None or not rows:
        raise ValueError(f"{path}: no data rows")
    for key in ("device", "length_um", "width_um", "corner", "temp_c"):
        if key not in meta:
            raise ValueError(f"{path}: metadata {key} missing")
    table = np.array(rows)
    return meta, {name: table[:, index] for index, name in enumerate(header)}


def to_grid(data):
    """Reshape flat columns onto a (vsb, vds, vgs) grid."""
    axes = []
    for name in ("vsb", "vds", "vgs"):
        values = np.round(data[name] / GRID_TOLERANCE) * GRID_TOLERANCE
        data[name] = values
        axes.append(np.unique(values))
    shape = tuple(len(axis) for axis in axes)
    if math.prod(shape) != len(data["vgs"]):
        raise ValueError(f"data is not a full grid: {len(data['vgs'])} points for axes {shape}")
    order = np.lexsort((data["vgs"], data["vds"], data["vsb"]))
    grid = {name: values[order].reshape(shape) for name, values in data.items()}
    for index, name in enumerate(("vsb", "vds", "vgs")):
        expected = np.expand_dims(axes[index], [axis for axis in range(3) if axis != index])
        if not np.allclose(grid[name], np.broadcast_to(expected, shape)):
            raise ValueError(f"data is not a full grid along {name}")
    return axes, grid


def axis_weights(axis, value, name):
    if value < axis[0] - GRID_TOLERANCE or value > axis[-1] + GRID_TOLERANCE:
        raise ValueError(f"{name} = {value:g} V is outside the swept {axis[0]:g} to {axis[-1]:g} V")
    upper = int(np.searchsorted(axis, value - GRID_TOLERANCE))
    if upper >= len(axis) or abs(axis[upper] - value) <= GRID_TOLERANCE:
        return [(min(upper, len(axis) - 1), 1.0)]
    lower = upper - 1
    fraction = (value - axis[lower]) / (axis[upper] - axis[lower])
    return [(lower, 1.0 - fraction), (upper, fraction)]


def monotonic_branch(gm_id):
    """Start of the stretch, ending at the top of the sweep, where gm/ID falls with VGS."""
    start = len(gm_id) - 1
    while start > 0 and np.isfinite(gm_id[start - 1]) and gm_id[start - 1] > gm_id[start]:
        start -= 1
    return start


def curve_value(vgs_axis, gm_id, values, log, gm_id_target=None, vgs_target=None):
    if gm_id_target is not None:
        start = monotonic_branch(gm_id)
        branch = gm_id[start:]
        if not branch[-1] <= gm_id_target <= branch[0]:
            raise GmIdOutOfRange(f"gm/ID = {gm_id_target:g} S/A is outside the monotonic range "
                             f"{branch[-1]:.3g} to {branch[0]:.3g} S/A")
        vgs_target = float(np.interp(gm_id_target, branch[::-1], vgs_axis[start:][::-1]))
    elif not vgs_axis[0] - GRID_TOLERANCE <= vgs_target <= vgs_axis[-1] + GRID_TOLERANCE:
        raise ValueError(f"VGS = {vgs_target:g} V is outside the swept "
                         f"{vgs_axis[0]:g} to {vgs_axis[-1]:g} V")
    if log:
        positive = values > 0
        logarithm = np.interp(vgs_target, vgs_axis[positive], np.log(values[positive]))
        return float(np.exp(logarithm))
    return float(np.interp(vgs_target, vgs_axis, values))


class Device:
    """Swept data of one device, length and corner. Voltages and currents are magnitudes."""

    def __init__(self, device, length, corner, data_dir=DATA_DIR):
        self.device = short_name(device)
        if corner not in CORNERS:
            raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
        self.length = float(length)
        self.corner = corner

        meta, data = read_data(data_file(device, length, corner, data_dir=data_dir),
                               SWEEP_COLUMNS)
        self.check_meta(meta)
        self.width = float(meta["width_um"])
        self.temp_c = float(meta["temp_c"])
        self.axes, grid = to_grid(data)
        self.quantities = self.derive(grid)

        meta, data = read_data(data_file(device, length, corner, noise=True, data_dir=data_dir),
                               NOISE_COLUMNS)
        self.check_meta(meta)
        self.noise_axes, grid = to_grid(data)
        self.noise = {
            "GM_ID": grid["gm"] / grid["id"],
            "GAMMA": grid["gamma_1g"],
            "GAMMA_2G": grid["gamma_2g"],
            "GAMMA_THERMAL": grid["gamma_thermal"],
            "FLICKER_1G": grid["sid_flicker_1g"] / grid["sid_1g"],
        }

    def check_meta(self, meta):
        if (short_name(meta["device"]) != self.device
                or abs(float(meta["length_um"]) - self.length) > GRID_TOLERANCE
                or meta["corner"] != self.corner):
            raise ValueError(f"data for {meta['device']} L = {meta['length_um']} "
                             f"{meta['corner']} where {self.device} L = {self.length:g} "
                             f"{self.corner} was asked for")

    def derive(self, grid):
        width = self.width
        with np.errstate(divide="ignore", invalid="ignore"):
            return {
                "ID_W": grid["id"] / width,
                "GM_W": grid["gm"] / width,
                "GDS_W": grid["gds"] / width,
                "GM_ID": grid["gm"] / grid["id"],
                "GM_GDS": grid["gm"] / grid["gds"],
                "GMB_GM": grid["gmb"] / grid["gm"],
                "FT": grid["gm"] / (2 * math.pi * grid["cgg"]),
                "CGG_W": grid["cgg"] / width,
                "CGS_W": grid["cgs"] / width,
                "CGD_W": grid["cgd"] / width,
                "CDD_W": grid["cdd"] / width,
                "CJD_W": grid["cjd"] / width,
                "VGS": grid["vgs"],
                "VTH": grid["vth"],
                "VOV": grid["vgs"] - grid["vth"],
                "VDSAT": grid["vdsat"],
            }

    def lookup(self, quantity, gm_id=None, vgs=None, vds=0.6, vsb=0.0):
        """Interpolate one quantity at gm/ID (S/A) or at VGS (V), and at VDS and VSB (V)."""
        if (gm_id is None) == (vgs is None):
            raise ValueError("give exactly one of gm_id and vgs")
        if quantity not in UNITS:
            raise ValueError(f"unknown quantity {quantity!r}, expected one of {', '.join(UNITS)}")

        if quantity in NOISE_QUANTITIES:
            axes, arrays = self.noise_axes, self.noise
        else:
            axes, arrays = self.axes, self.quantities
        values = arrays[quantity]
        gm_id_grid = arrays["GM_ID"]

        total = 0.0
        for vsb_index, vsb_weight in axis_weights(axes[0], vsb, "VSB"):
            for vds_index, vds_weight in axis_weights(axes[1], vds, "VDS"):
                point = curve_value(axes[2], gm_id_grid[vsb_index, vds_index],
                                    values[vsb_index, vds_index], quantity in LOG_QUANTITIES,
                                    gm_id_target=gm_id, vgs_target=vgs)
                total += vsb_weight * vds_weight * point
        return total


@functools.lru_cache(maxsize=None)
def load(device, length, corner, data_dir=DATA_DIR):
    return Device(device, length, corner, data_dir)


def lookup(device, length, corner, quantity, gm_id=None, vgs=None, vds=0.6, vsb=0.0,
           data_dir=DATA_DIR):
    return load(device, float(length), corner, Path(data_dir)).lookup(
        quantity, gm_id=gm_id, vgs=vgs, vds=vds, vsb=vsb)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Query the gm/ID look-up data.")
    parser.add_argument("device", help="nfet_01v8, nfet_01v8_lvt or pfet_01v8")
    parser.add_argument("length", type=float, help="channel length in um")
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("quantity", choices=sorted(UNITS))
    bias = parser.add_mutually_exclusive_group(required=True)
    bias.add_argument("--gm_id", type=float, help="gm/ID in S/A")
    bias.add_argument("--vgs", type=float, help="|VGS| in V")
    parser.add_argument("--vds", type=float, default=0.6, help="|VDS| in V (default 0.6)")
    parser.add_argument("--vsb", type=float, default=0.0, help="|VSB| in V (default 0)")
    parser.add_argument("--data", type=Path, default=DATA_DIR, help="look-up data folder")
    args = parser.parse_args(argv)

    try:
        value = lookup(args.device, args.length, args.corner, args.quantity, gm_id=args.gm_id,
                       vgs=args.vgs, vds=args.vds, vsb=args.vsb, data_dir=args.data)
    except (OSError, ValueError) as error:
        print(f"lookup: {error}", file=sys.stderr)
        return 1
    print(f"{value:.5g} {UNITS[args.quantity]}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
