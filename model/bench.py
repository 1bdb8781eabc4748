#!/usr/bin/env python3
"""Model bench: block simulations at one corner, the model's parameters, and its figures against the transistors'."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import balun  # noqa: E402
import fit  # noqa: E402
import mismatch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tones  # noqa: E402

BAND = (0.4e9, 2.0e9, 17)
F_LOW = 1e6
F_MAIN = 1e9
F_HIGH = 2e9
CORE_PORTS = ("in", "out_cg", "out_cs", "cg_gate", "cas_gate", "src_ref", "src_gate", "cs_ref", "cs_gate")
CORE_DRIVEN = ("in", "out_cg", "out_cs", "cg_gate", "cas_gate", "src_gate", "cs_gate")
FOLLOWER_PORTS = ("in_p", "in_n", "out_p", "out_n", "fol_gate")
BIAS_NODES = ("cg_gate", "src_gate", "cs_ref", "cas_gate", "fol_gate")
# bias outputs whose own admittance reaches the signal, each measured through a series source
BIAS_PORTS = ("cg_gate", "cas_gate", "cs_gate", "fol_gate")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Transistors whose saturation bounds each fit, found by their connections in the netlist
# (gate, drain, source), so that no device name or size of a drawn cell is needed
CORE_DEVICES = {"m1": ("cg_gate", "out_cg", None), "m3": ("src_gate", "in", None),
                "m2": ("cs_gate", None, "vss"), "m4": ("cas_gate", "out_cs", None)}
FOLLOWER_DEVICES = {"follower_p": ("in_p", "vdd", None), "sink_p": ("fol_gate", "out_p", None),
                    "follower_n": ("in_n", "vdd", None), "sink_n": ("fol_gate", "out_n", None)}
# each fit: its cell, the three ports swept (as NONLINEAR orders them), the model's nodes
# whose currents are read at which port, and the devices that must stay in saturation
FITS = {
    "input": ("core", ("in", "out_cg", "cg_gate"), {"rf_in": "in", "out_cg": "out_cg"}, ("m1", "m3")),
    "cs": ("core", ("cs_gate", "out_cs", "cas_gate"), {"out_cs": "out_cs"}, ("m2", "m4")),
    "follower_p": ("followers", ("in_p", "out_p", "fol_gate"), {"out_p": "out_p"}, ("follower_p", "sink_p")),
    "follower_n": ("followers", ("in_n", "out_n", "fol_gate"), {"out_n": "out_n"}, ("follower_n", "sink_n")),
}

# Two-tone run of the whole circuit: two levels 6 dB apart on the 3:1 slope. The last 20 ns
# go through a Hann window, because in a plain 10 ns window the settling of the DC block and
# of Cc into Rb leaks into the products' bins at these levels.
TONES = (0.9e9, 1.0e9)
TONE_LEVELS_DBM = (-30.0, -36.0)
TONE_STEP = 10e-12
TONE_STOP = 40e-9
TONE_WINDOW = 20e-9
# the lower level judges the model, and the pair must show a slope this close to 3
SLOPE_TOLERANCE = 0.3
NAMES = {"m1": "M1", "m3": "M3", "m2": "M2", "m4": "M4", "follower_p": "follower P", "sink_p": "sink P",
         "follower_n": "follower N", "sink_n": "sink N"}


class BenchError(Exception):
    pass


# Decks

def preamble(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def supplies():
    return ("vdd vdd 0 {vdd}\nvbench vbench 0 {vdd}\nvmix vmix 0 0.8\nviref vref 0 {vdd}\n"
            "iref vref iref 20u\nvon bias_on 0 {vdd}\nvfast fast_charge 0 0\n")


def top_deck(header, netlist):
    nodes = {"in": "rf_in", "out_p": "out_p", "out_n": "out_n", "vdd": "vdd"}
    nodes.update({port: f"xdut.{port}" for port in CORE_PORTS[1:] + ("fol_gate",)})
    echoes = "".join(f'echo "op_{name} = $&v({node})"\n' for name, node in nodes.items())
    start, stop, count = BAND
    return preamble("model: whole circuit, its operating point and the transistors' own gain and noise",
                    header, netlist) + f"""\
.include {ROOT}/circuits/nenet_balun.sp
.include {ROOT}/benches/mixer_load.sp
{supplies()}
* 50 Ohm source without noise of its own, DC block and pad, as in the noise bench
vs src 0 dc 0 ac 2
rs src src_r 50 noisy=0
cblock src_r rf_in 100p
cpad rf_in 0 150f
xdut vdd 0 rf_in out_p out_n iref bias_on fast_charge nenet_balun
xload_p out_p gate_p vbench vmix 0 mixer_load
xload_n out_n gate_n vbench vmix 0 mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{echoes}
ac lin {count} {start} {stop}
let gain = db(v(gate_p) - v(gate_n)) - db(v(rf_in))
let gain_p = db(v(gate_p)) - db(v(rf_in))
let gain_n = db(v(gate_n)) - db(v(rf_in))
let s11 = db(2*v(src_r)/v(src) - 1)
wrdata top_ac.txt gain gain_p gain_n s11
noise v(gate_p, gate_n) vs lin {count} {start} {stop}
setplot previous
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata top_noise.txt nf
.endc
.end
"""


def held_sources(ports, op, prefix="v_"):
    return "".join(f"{prefix}{port} {port} 0 dc {op[port]:.6g} ac 0\n" for port in ports)


def admittance_runs(driven, sensed):
    """Control lines that drive each port alone and echo every sensed port's current."""
    lines = []
    for port in driven:
        lines.append(f"alter @v_{port}[acmag] = 1")
        for tag, frequency in (("low", F_LOW), ("main", F_MAIN), ("high", F_HIGH)):
            lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
            for sense in sensed:
                name = f"y_{sense}__{port}_{tag}"
                lines.append(f"let {name}_re = real(-i(v_{sense}))")
                lines.append(f"let {name}_im = imag(-i(v_{sense}))")
                lines.append(f'echo "{name}_re = $&{name}_re"')
                lines.append(f'echo "{name}_im = $&{name}_im"')
        lines.append(f"alter @v_{port}[acmag] = 0")
    return "\n".join(lines) + "\n"


def noise_block(outputs, source, tag):
    """Short-circuit noise current of each sensed port over the band, one file each."""
    start, stop, count = BAND
    lines = []
    for port in outputs:
        # the spectrum plot is the one before the totals that a noise run leaves current
        lines += [f"noise v(sense_{port}) {source} lin {count} {start} {stop}",
                  "setplot previous",
                  f"wrdata noise_{tag}_{port}.txt onoise_spectrum"]
    return "\n".join(lines) + "\n"


def device_path(instance, device):
    return f"@m.{instance}.{device['name']}.m{device['model']}"


def margin_lines(instance, devices):
    """Vds - Vdsat of each device, either way round and for either polarity."""
    lines = []
    for label, device in devices.items():
        path = device_path(instance, device)
        lines.append(f"let margin_{label} = abs({path}[vds]) - abs({path}[vdsat])")
    return "\n".join(lines) + "\n"


def core_deck(header, netlist, op, devices):
    senses = "".join(f"h_{port} sense_{port} 0 v_{port} 1\n" for port in ("in", "out_cg", "out_cs"))
    margins = margin_lines("xcore", devices)
    echoes = "".join(f'echo "margin_{label} = $&margin_{label}"\n' for label in devices)
    return preamble("model: lna_core with every port held at the whole circuit's operating point",
                    header, netlist) + f"""\
xcore vdd 0 in out_cg out_cs cg_gate cas_gate src_ref src_gate cs_ref cs_gate lna_core
xwells vdd in wells
vdd vdd 0 {{vdd}}
{held_sources(CORE_PORTS, op)}
* noiseless current meters on the signal ports
{senses}
.control
set num_threads=1
set wr_singlescale
op
{margins}{echoes}
{admittance_runs(CORE_DRIVEN, CORE_PORTS)}
* short-circuit noise with everything on, then with M1 off, then with M2 off
{noise_block(("in", "out_cg", "out_cs"), "v_in", "on")}
alter v_cg_gate dc = 0
{noise_block(("in", "out_cg"), "v_in", "m1_off")}
alter v_cg_gate dc = {op["cg_gate"]:.6g}
alter v_cs_gate dc = 0
{noise_block(("out_cs",), "v_in", "m2_off")}
.endc
.end
"""


def follower_deck(header, netlist, op, devices):
    senses = "".join(f"h_{port} sense_{port} 0 v_{port} 1\n" for port in ("out_p", "out_n"))
    margins = margin_lines("xfol", devices)
    echoes = "".join(f'echo "margin_{label} = $&margin_{label}"\n' for label in devices)
    return preamble("model: the followers with every port held at the whole circuit's operating point",
                    header, netlist) + f"""\
xfol vdd 0 in_p in_n out_p out_n fol_gate followers
vdd vdd 0 {{vdd}}
{held_sources(FOLLOWER_PORTS, op)}
{senses}
.control
set num_threads=1
set wr_singlescale
op
{margins}{echoes}echo "i_follower_p = $&@m.xfol.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]"
echo "i_follower_n = $&@m.xfol.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]"
{admittance_runs(FOLLOWER_PORTS, FOLLOWER_PORTS)}
* short-circuit noise at each output: both devices, sinks alone, followers alone
{noise_block(("out_p", "out_n"), "v_in_p", "on")}
alter v_in_p dc = 0
alter v_in_n dc = 0
{noise_block(("out_p", "out_n"), "v_out_p", "sink")}
alter v_in_p dc = {op["in_p"]:.6g}
alter v_in_n dc = {op["in_n"]:.6g}
alter v_fol_gate dc = 0
{noise_block(("out_p", "out_n"), "v_in_p", "follower")}
.endc
.end
"""


def sweep_deck(header, netlist, op, name, devices, half):
    """One block with every port held and three of them swept over a cube, for the
    polynomials of its port currents, with each bounding device's margin at every point."""
    cell, (first, second, third), currents, bound = FITS[name]
    if cell == "core":
        body = ("xcore vdd 0 in out_cg out_cs cg_gate cas_gate src_ref src_gate cs_ref cs_gate lna_core\n"
                "xwells vdd in wells\n" + held_sources(CORE_PORTS, op))
        instance = "xcore"
    else:
        body = "xfol vdd 0 in_p in_n out_p out_n fol_gate followers\n" + held_sources(FOLLOWER_PORTS, op)
        instance = "xfol"
    chosen = {label: devices[label] for label in bound}
    saves = " ".join(f"{device_path(instance, device)}[{key}]" for device in chosen.values() for key in ("vds", "vdsat"))
    columns = (" ".join(f"v({port})" for port in (first, second, third)) + " "
               + " ".join(f"current_{node}" for node in currents) + " "
               + " ".join(f"margin_{label}" for label in chosen))
    lets = "".join(f"let current_{node} = -i(v_{port})\n" for node, port in currents.items())
    step = 2 * half / (fit.POINTS - 1)
    ranges = " ".join(f"v_{port} {op[port] - half:.9g} {op[port] + half + step / 4:.9g} {step:.9g}"
                      for port in (first, second))
    slices = "".join(f"alter v_{third} dc = {op[third] - half + index * step:.9g}\ndc {ranges}\n{lets}"
                     f"{margin_lines(instance, chosen)}wrdata sweep_{name}.txt {columns}\n"
                     for index in range(fit.POINTS))
    return preamble(f"model: {cell} held at the operating point, {first}, {second} and {third} swept "
                    "for the polynomials", header, netlist) + f"""\
vdd vdd 0 {{vdd}}
{body}
.control
set num_threads=1
set wr_singlescale
set appendwrite
* tight tolerances, because the cubic terms are a few ppm of the currents over the window
option reltol=1e-7 vntol=1e-10 abstol=1e-15
save v({first}) v({second}) v({third}) {" ".join(f"i(v_{port})" for port in currents.values())} {saves}
{slices}.endc
.end
"""


def twotone_deck(header, netlist, level_dbm, name):
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    low, high = TONES
    return preamble(f"model: the whole circuit with two tones of {level_dbm:g} dBm at 0.9 and 1.0 GHz",
                    header, netlist) + f"""\
.include {ROOT}/circuits/nenet_balun.sp
.include {ROOT}/benches/mixer_load.sp
{supplies()}
vtone1 src tone2 dc 0 sin(0 {amplitude:.6g} {low:g})
vtone2 tone2 0 dc 0 sin(0 {amplitude:.6g} {high:g})
rs src src_r 50
cblock src_r rf_in 100p
cpad rf_in 0 150f
xdut vdd 0 rf_in out_p out_n iref bias_on fast_charge nenet_balun
xload_p out_p gate_p vbench vmix 0 mixer_load
xload_n out_n gate_n vbench vmix 0 mixer_load
* SPARSE loses its pivots on this netlist in transient, KLU does not
.option klu

.control
set num_threads=1
save v(src) v(gate_p) v(gate_n)
tran {TONE_STEP:g} {TONE_STOP:g} 0 {TONE_STEP:g}
let out = v(gate_p) - v(gate_n)
linearize v(src) out
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {name}.txt v(src) out
.endc
.end
"""


def load_deck(header, netlist, op):
    return preamble("model: one mixer gate as the followers see it", header, netlist) + f"""\
.include {ROOT}/benches/mixer_load.sp
vbench vbench 0 {{vdd}}
vmix vmix 0 0.8
v_in in 0 dc {op["out_p"]:.6g} ac 1
xload in gate vbench vmix 0 mixer_load

.control
set num_threads=1
ac lin 1 {F_MAIN:g} {F_MAIN:g}
let y_re = real(-i(v_in))
let y_im = imag(-i(v_in))
let h = mag(v(gate))
echo "load_y_re = $&y_re"
echo "load_y_im = $&y_im"
echo "load_h = $&h"
.endc
.end
"""


def resistor_units(cell, pattern):
    """Size and count of one resistor's units in a schematic."""
    sizes = mismatch.devices(ROOT / "circuits" / f"{cell}.sp")
    units = [name for name in sizes if re.fullmatch(pattern, name)]
    if not units:
        raise BenchError(f"no units {pattern} in {cell}'s schematic")
    _, width, length = sizes[units[0]]
    return width, length, len(units)


# Rd in the core, and R_ref in the constant-gm core
RD = ("lna_core", r"xrd\d+")
R_REF = ("bias_tree", r"xr\d+")


def bias_deck(header, netlist, op):
    held = {"in": op["in"], "out_cg": op["out_cg"], "out_cs": op["out_cs"],
            "out_p": op["out_p"], "out_n": op["out_n"]}
    sources = "".join(f"v_{port} {port} 0 dc {value:.6g} ac 0\n" for port, value in held.items())
    # at one frequency a noise run leaves only its spectrum plot
    rd, ref = resistor_units(*RD), resistor_units(*R_REF)
    series = "".join(f"vser_{port} {port}_bias {port} dc 0 ac 0\n" for port in BIAS_PORTS)
    bias_nets = " ".join(f"{port}_bias" if port in BIAS_PORTS else port
                         for port in ("cg_gate", "cas_gate", "src_ref", "src_gate", "cs_ref", "cs_gate", "fol_gate"))
    ports = []
    for port in BIAS_PORTS:
        ports.append(f"alter @vser_{port}[acmag] = 1")
        for tag, frequency in (("low", F_LOW), ("main", F_MAIN)):
            name = f"y_bias_{port}_{tag}"
            ports += [f"ac lin 1 {frequency:g} {frequency:g}",
                      f"let {name} = -i(vser_{port})/v({port}_bias)",
                      f"let {name}_re = real({name})",
                      f"let {name}_im = imag({name})",
                      f'echo "{name}_re = $&{name}_re"',
                      f'echo "{name}_im = $&{name}_im"']
        ports.append(f"alter @vser_{port}[acmag] = 0")
    ports = "\n".join(ports)
    runs = "\n".join(f"noise v({node}) v_in lin 1 {F_MAIN:g} {F_MAIN:g}\n"
                     f"let density = onoise_spectrum^2\n"
                     f'echo "bias_noise_{node} = $&density"' for node in BIAS_NODES)
    return preamble("model: bias tree loaded by the core and the followers, signal ports held", header, netlist) + f"""\
xcore vdd 0 in out_cg out_cs cg_gate cas_gate src_ref src_gate cs_ref cs_gate lna_core
xbias vdd 0 iref bias_on fast_charge {bias_nets} bias_tree
xfol vdd 0 out_cg out_cs out_p out_n fol_gate followers
xwells vdd in wells
{supplies()}
{sources}
* one unit each of Rd and R_ref, for their values
vunit_rd unit_rd 0 dc 1
xunit_rd unit_rd 0 0 sky130_fd_pr__res_high_po W={rd[0]:g} L={rd[1]:g}
vunit_ref unit_ref 0 dc 1
xunit_ref unit_ref 0 0 sky130_fd_pr__res_high_po W={ref[0]:g} L={ref[1]:g}
* the bias tree's outputs reach the core through series sources, to read their own admittance
{series}
.control
set num_threads=1
op
let rd_unit = -1/i(vunit_rd)
let ref_unit = -1/i(vunit_ref)
echo "rd_unit_ohm = $&rd_unit"
echo "ref_unit_ohm = $&ref_unit"
echo "core_id = $&@m.xbias.xcgm.xmb.msky130_fd_pr__nfet_01v8[id]"
echo "core_gm_a = $&@m.xbias.xcgm.xma.msky130_fd_pr__nfet_01v8[gm]"
echo "core_gm_b = $&@m.xbias.xcgm.xmb.msky130_fd_pr__nfet_01v8[gm]"
echo "core_gmb_b = $&@m.xbias.xcgm.xmb.msky130_fd_pr__nfet_01v8[gmbs]"
echo "core_pfet_gm = $&@m.xbias.xcgm.xmpb.msky130_fd_pr__pfet_01v8[gm]"
echo "core_pfet_id = $&@m.xbias.xcgm.xmpb.msky130_fd_pr__pfet_01v8[id]"
echo "gm_master_gm = $&@m.xbias.xmgp.msky130_fd_pr__pfet_01v8[gm]"
echo "gm_master_id = $&@m.xbias.xmgp.msky130_fd_pr__pfet_01v8[id]"
echo "cs_line_gm = $&@m.xbias.xmpc.msky130_fd_pr__pfet_01v8[gm]"
echo "cs_line_id = $&@m.xbias.xmpc.msky130_fd_pr__pfet_01v8[id]"
echo "src_line_gm = $&@m.xbias.xmps.msky130_fd_pr__pfet_01v8[gm]"
echo "src_line_id = $&@m.xbias.xmps.msky130_fd_pr__pfet_01v8[id]"
{ports}
{runs}
.endc
.end
"""


# Running

def run(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {name}.sp (exit {result.returncode}), see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise BenchError(f"{name}.sp: {line.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}.sp printed {line.strip()!r}") from None
    return values


def need(values, key, deck):
    if key not in values:
        raise BenchError(f"{deck}: no figure {key}")
    value = values[key]
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {key} is {value}")
    return value


def read_columns(path, count):
    """Rows of a wrdata file with one scale column, and count value columns after it."""
    try:
        lines = path.read_text().split("\n")
    except OSError:
        raise BenchError(f"no file {path.name}") from None
    rows = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if rows:
                raise BenchError(f"{path.name}: unreadable line {line!r}") from None
            continue
        if len(rows[-1]) != count + 1:
            raise BenchError(f"{path.name}: {len(rows[-1])} columns where {count + 1} were expected")
    if not rows:
        raise BenchError(f"{path.name} holds no data")
    return np.array(rows)


def spectrum(folder, tag, port):
    """Noise current density squared, A^2/Hz, at each band frequency."""
    data = read_columns(folder / f"noise_{tag}_{port}.txt", 1)
    if len(data) != BAND[2]:
        raise BenchError(f"noise_{tag}_{port}.txt: {len(data)} frequencies where {BAND[2]} were expected")
    return data[:, 0], data[:, 1] ** 2


def fits(folder, header, netlist, op, devices, margins):
    """The second- and third-order port currents of each block, each from a sweep whose window
    follows the smallest Vds - Vdsat of its transistors at this corner."""
    nonlinear, windows = {}, {}
    for name, (_, ports, currents, bound) in FITS.items():
        half = fit.window({NAMES[label]: margins[label] for label in bound})
        (folder / f"sweep_{name}.txt").unlink(missing_ok=True)
        run(sweep_deck(header, netlist, op, name, devices, half), f"sweep_{name}", folder)
        data = read_columns(folder / f"sweep_{name}.txt", len(ports) + len(currents) + len(bound))[:, 1:]
        if len(data) != fit.POINTS ** len(ports):
            raise BenchError(f"sweep_{name}.txt: {len(data)} points where {fit.POINTS ** len(ports)} were expected")
        axes = [data[:, index] for index in range(len(ports))]
        first = len(ports) + len(currents)
        fit.check_saturation({NAMES[label]: data[:, first + index] for index, label in enumerate(bound)},
                             dict(zip(ports, axes)), half)
        for index, node in enumerate(currents):
            nonlinear[node] = fit.polynomial(axes, data[:, len(ports) + index], [op[port] for port in ports], half)
        windows[name] = half
    return nonlinear, windows


def two_tone(folder, name):
    """Available power of each tone, and the intercepts below and above the tones."""
    low, high = TONES
    products = (2 * low - high, 2 * high - low)
    data, index, times = tones.last_window(folder / f"{name}.txt", {"src": ("v(src)", "src"), "out": ("v(out)", "out")},
                                           TONE_WINDOW, (*products, *TONES))
    source = {f: tones.hann_phasor(data["src"][index], times, f) for f in TONES}
    output = {f: tones.hann_phasor(data["out"][index], times, f) for f in (*products, *TONES)}
    for frequency, value in source.items():
        if abs(value) == 0:
            raise tones.DataError(f"{name}.txt: v(src) has no tone at {frequency / 1e9:g} GHz")
    for frequency, value in output.items():
        if abs(value) == 0:
            raise tones.DataError(f"{name}.txt: no output at {frequency / 1e9:g} GHz")
    pin = tones.available_dbm(source[high])
    level = {f: 20 * math.log10(abs(value)) for f, value in output.items()}
    return {"pin": pin, "product_low": level[products[0]], "product_high": level[products[1]],
            "low": tones.available_dbm(source[low]) + (level[low] - level[products[0]]) / 2,
            "high": pin + (level[high] - level[products[1]]) / 2}


# Parameters

def admittance(values, deck, sense, port, tag):
    key = f"y_{sense}__{port}_{tag}"
    return complex(need(values, key + "_re", deck), need(values, key + "_im", deck))


def input_network(y_main, y_high):
    """A capacitance with a series RC beside it, from the admittance at F_MAIN and F_HIGH.

    The RC's conductance is w^2 Cs tau/(1 + w^2 tau^2). Its ratio between the two frequencies
    gives tau; with no rise steeper than a pure RC allows, the RC is dropped.
    """
    w1, w2 = 2 * math.pi * F_MAIN, 2 * math.pi * F_HIGH
    k = (w2 / w1) ** 2
    ratio = y_high.real / y_main.real if y_main.real > 0 else 0.0
    if not 1 < ratio < k:
        return {"c_in": y_main.imag / w1, "c_rc": 0.0, "tau_rc": 0.0}
    a = (k - ratio) / (k * (ratio - 1))
    tau = math.sqrt(a) / w1
    c_rc = y_main.real * (1 + a) / (w1 ** 2 * tau)
    return {"c_in": y_main.imag / w1 - c_rc / (1 + a), "c_rc": c_rc, "tau_rc": tau}


def parameters(folder, corner, temp_c, top, core, follower, load, bias, nonlinear):
    w = 2 * math.pi * F_MAIN
    kt = balun.BOLTZMANN * (temp_c + 273.15)

    def y_core(sense, port, tag):
        return admittance(core, "core", sense, port, tag)

    def y_fol(sense, port, tag):
        return admittance(follower, "follower", sense, port, tag)

    gds1 = -y_core("in", "out_cg", "low").real
    gm1 = -y_core("out_cg", "in", "low").real - gds1
    r1 = 1 / (y_core("out_cg", "out_cg", "low").real - gds1)
    c_couple = -y_core("cs_gate", "in", "main").imag / w
    gm2_main = y_core("out_cs", "cs_gate", "main")
    gm2 = y_core("out_cs", "cs_gate", "low").real
    f_pole = F_MAIN * gm2_main.real / -gm2_main.imag if gm2_main.imag < 0 else 1e15
    r2 = 1 / y_core("out_cs", "out_cs", "low").real
    g_src = abs(y_core("in", "src_gate", "low").real)

    def follower_side(side):
        return {
            "gm": -y_fol(f"out_{side}", f"in_{side}", "low").real,
            "g_out": y_fol(f"out_{side}", f"out_{side}", "low").real,
            **input_network(y_fol(f"in_{side}", f"in_{side}", "main"), y_fol(f"in_{side}", f"in_{side}", "high")),
            "c_gs": -y_fol(f"in_{side}", f"out_{side}", "main").imag / w,
            "c_forward": -y_fol(f"out_{side}", f"in_{side}", "main").imag / w,
            "c_out": y_fol(f"out_{side}", f"out_{side}", "main").imag / w,
            "i_d": need(follower, f"i_follower_{side}", "follower"),
        }

    params = {
        "corner": corner,
        "temp_c": temp_c,
        "frequency_hz": [],
        "source": {"rs": 50.0, "c_block": 100e-12, "c_pad": 150e-15},
        "cg": {
            "gm": gm1, "gds": gds1, "r1": r1,
            "c_out": y_core("out_cg", "out_cg", "main").imag / w,
            "i_d": (top["op_vdd"] - top["op_out_cg"]) / r1,
            "gm_gate": y_core("out_cg", "cg_gate", "low").real,
            "c_gs": -y_core("cg_gate", "in", "main").imag / w,
            "c_gd": -y_core("cg_gate", "out_cg", "main").imag / w,
            "c_gate": y_core("cg_gate", "cg_gate", "main").imag / w,
            "c_to_in": -y_core("in", "out_cg", "main").imag / w,
            "c_to_out": -y_core("out_cg", "in", "main").imag / w,
        },
        "cascode": {
            "g_pull": y_core("out_cs", "cas_gate", "low").real,
            "c_from_gate": y_core("cas_gate", "cs_gate", "main").imag / w,
            "c_from_drain": -y_core("cas_gate", "out_cs", "main").imag / w,
            "c_node": y_core("cas_gate", "cas_gate", "main").imag / w,
            "c_to_cs_gate": -y_core("cs_gate", "cas_gate", "main").imag / w,
        },
        "input": {
            "g": y_core("in", "in", "low").real - gm1 - gds1,
            "c": y_core("in", "in", "main").imag / w - c_couple,
            "rd": need(bias, "rd_unit_ohm", "bias") / resistor_units(*RD)[2],
        },
        "cs": {
            "gm": gm2, "f_pole": f_pole, "r2": r2,
            "c_out": y_core("out_cs", "out_cs", "main").imag / w,
            "c_couple": c_couple,
            "rb": 1 / y_core("cs_gate", "cs_gate", "low").real,
            "c_gate": y_core("cs_gate", "cs_gate", "main").imag / w - c_couple,
            "c_feedback": -y_core("cs_gate", "out_cs", "main").imag / w,
            "i_d": (top["op_vdd"] - top["op_out_cs"]) / r2,
        },
        "follower_p": follower_side("p"),
        "follower_n": follower_side("n"),
        "load": {
            "g": need(load, "load_y_re", "load"),
            "c": need(load, "load_y_im", "load") / w,
            "h": need(load, "load_h", "load"),
        },
        "bias": {
            "g_src": g_src,
            "g_sink_p": y_fol("out_p", "fol_gate", "low").real,
            "g_sink_n": y_fol("out_n", "fol_gate", "low").real,
            "c_fol_gate": y_fol("fol_gate", "fol_gate", "main").imag / w,
            "c_sink_p": -y_fol("fol_gate", "out_p", "main").imag / w,
            "c_sink_n": -y_fol("fol_gate", "out_n", "main").imag / w,
        },
        "bias_noise": {node: need(bias, f"bias_noise_{node}", "bias") for node in BIAS_NODES},
        "mirror": {key: need(bias, key, "bias") for key in
                   ("gm_master_gm", "gm_master_id", "cs_line_gm", "cs_line_id", "src_line_gm", "src_line_id",
                    "core_id", "core_gm_a", "core_gm_b", "core_gmb_b", "core_pfet_gm", "core_pfet_id")},
        "gamma": {},
        "nonlinear": nonlinear,
    }

    params["mirror"]["r_ref"] = need(bias, "ref_unit_ohm", "bias") * resistor_units(*R_REF)[2]
    params["mirror"]["core_pfet_id"] = abs(params["mirror"]["core_pfet_id"])
    for port in BIAS_PORTS:
        params["bias"][f"{port}_g"] = need(bias, f"y_bias_{port}_low_re", "bias")
        params["bias"][f"{port}_c"] = need(bias, f"y_bias_{port}_main_im", "bias") / w

    # gammas from the short-circuit noise, each group alone where the ports allow
    frequency, s_a_on = spectrum(folder, "on", "out_cg")
    params["frequency_hz"] = frequency.tolist()
    _, s_a_off = spectrum(folder, "m1_off", "out_cg")
    _, s_x_off = spectrum(folder, "m1_off", "in")
    _, s_b_on = spectrum(folder, "on", "out_cs")
    _, s_b_off = spectrum(folder, "m2_off", "out_cs")
    gammas = {
        "m1": (s_a_on - s_a_off) / (4 * kt * gm1),
        "m3": s_x_off / (4 * kt * g_src),
        "cs": (s_b_on - s_b_off) / (4 * kt * gm2),
    }
    for side in ("p", "n"):
        _, s_sink = spectrum(folder, "sink", f"out_{side}")
        _, s_follower = spectrum(folder, "follower", f"out_{side}")
        gammas[f"follower_{side}"] = s_follower / (4 * kt * params[f"follower_{side}"]["gm"])
        gammas[f"sink_{side}"] = s_sink / (4 * kt * params["bias"][f"g_sink_{side}"])
    params["gamma"] = {key: value.tolist() for key, value in gammas.items()}
    # the loads' own noise against 4kT/R, for the record
    params["resistor_noise_ratio"] = {"r1": float(np.mean(s_a_off) / (4 * kt / r1)),
                                      "r2": float(np.mean(s_b_off) / (4 * kt / r2))}
    balun.check(params, "model bench")
    return params


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        sys.exit(f"model bench: {error.args[0]} is not set; run it through signoff")

    try:
        try:
            cells = Path(netlist).read_text()
        except OSError as error:
            raise BenchError(f"{netlist}: {error.strerror}") from None
        devices = {}
        for cell, wanted in (("lna_core", CORE_DEVICES), ("followers", FOLLOWER_DEVICES)):
            found = fit.transistors(cells, cell)
            devices.update({label: fit.find(found, cell, *connections) for label, connections in wanted.items()})

        top = run(top_deck(header, netlist), "top", folder)
        op = {port: need(top, f"op_{port}", "top") for port in CORE_PORTS}
        op.update({"in_p": op["out_cg"], "in_n": op["out_cs"], "out_p": need(top, "op_out_p", "top"),
                   "out_n": need(top, "op_out_n", "top"), "fol_gate": need(top, "op_fol_gate", "top")})
        top["op_vdd"] = need(top, "op_vdd", "top")
        core = run(core_deck(header, netlist, op, {label: devices[label] for label in CORE_DEVICES}), "core", folder)
        follower = run(follower_deck(header, netlist, op, {label: devices[label] for label in FOLLOWER_DEVICES}),
                       "follower", folder)
        margins = {label: need(core if label in CORE_DEVICES else follower, f"margin_{label}", "core or follower")
                   for label in devices}
        nonlinear, windows = fits(folder, header, netlist, op, devices, margins)
        load = run(load_deck(header, netlist, op), "load", folder)
        bias = run(bias_deck(header, netlist, op), "bias", folder)
        params = parameters(folder, corner, temp_c, top, core, follower, load, bias, nonlinear)
        params["fit_windows_v"] = windows
        params["margins_v"] = margins

        ac = read_columns(folder / "top_ac.txt", 4)
        noise = read_columns(folder / "top_noise.txt", 1)
        levels = []
        for number, level in enumerate(TONE_LEVELS_DBM):
            run(twotone_deck(header, netlist, level, f"twotone_{number}"), f"twotone_{number}", folder)
            levels.append(two_tone(folder, f"twotone_{number}"))
    except (BenchError, fit.FitError, tones.DataError) as error:
        sys.exit(f"model bench: {error}")

    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    # IM3 must fall 3 dB for each dB of input between the two levels
    upper, lower = levels
    slopes = [(upper[f"product_{side}"] - lower[f"product_{side}"]) / (upper["pin"] - lower["pin"])
              for side in ("low", "high")]
    if max(abs(slope - 3) for slope in slopes) > SLOPE_TOLERANCE:
        sys.exit(f"model bench: the two-tone products fall {slopes[0]:.2f} and {slopes[1]:.2f} dB/dB between "
                 f"{TONE_LEVELS_DBM[0]:g} and {TONE_LEVELS_DBM[1]:g} dBm, not 3, so the levels are off the "
                 "third-order slope")
    iip3_low, iip3_high = (float(side[0]) for side in balun.iip3_sides(params, TONES[0], TONES[1] - TONES[0]))

    frequency = ac[:, 0]
    main_index = int(np.argmin(np.abs(frequency - F_MAIN)))
    nf_model = float(balun.noise_figure_db(params, np.array([F_MAIN]))[0])
    gain_model = float(20 * np.log10(np.abs(balun.differential_gain(params, np.array([F_MAIN]))[0])))
    imbalance_transistor = float(np.max(np.abs(ac[:, 2] - ac[:, 3])))
    s11_transistor = float(np.max(ac[:, 4]))
    figures = balun.summary(params, frequency)
    figures.update({
        "nf_model_1g_db": nf_model,
        "nf_transistor_1g_db": float(noise[main_index, 1]),
        "nf_error_db": abs(nf_model - float(noise[main_index, 1])),
        "gain_model_1g_db": gain_model,
        "gain_transistor_1g_db": float(ac[main_index, 1]),
        "gain_error_db": abs(gain_model - float(ac[main_index, 1])),
        "nf_transistor_max_db": float(np.max(noise[:, 1])),
        "gain_transistor_min_db": float(np.min(ac[:, 1])),
        "imbalance_transistor_max_db": imbalance_transistor,
        "imbalance_error_db": abs(figures["imbalance_max_db"] - imbalance_transistor),
        "s11_transistor_max_db": s11_transistor,
        "s11_error_db": abs(figures["s11_max_db"] - s11_transistor),
        "iip3_model_low_dbm": iip3_low,
        "iip3_model_high_dbm": iip3_high,
        "iip3_transistor_low_dbm": lower["low"],
        "iip3_transistor_high_dbm": lower["high"],
        "iip3_model_1g_dbm": min(iip3_low, iip3_high),
        "iip3_transistor_1g_dbm": min(lower["low"], lower["high"]),
        "iip3_error_db": abs(min(iip3_low, iip3_high) - min(lower["low"], lower["high"])),
        "iip3_transistor_pin_dbm": lower["pin"],
        "im3_slope_low": slopes[0],
        "im3_slope_high": slopes[1],
    })
    figures.update({f"fit_window_{name}_mv": 1e3 * half for name, half in windows.items()})
    figures.update({f"margin_{label}_mv": 1e3 * margin for label, margin in margins.items()})
    shares = balun.noise_shares(params, np.array([F_MAIN]))
    for name, value in shares.items():
        figures[f"share_{name}_1g"] = float(value[0])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
