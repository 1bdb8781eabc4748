#!/usr/bin/env python3
"""Run the nenet_seq d_cosim smoke deck at tt and check the output timing."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "seq_cosim.sp"
VVP = ROOT / "build" / "rtl" / "nenet_seq.vvp"

T_CLK = 31.25e-9
SYNC_LIMIT = 62.5e-9
EDGE_TOLERANCE = 0.3e-9
TOGETHER = 20e-12

# Deck stimulus, in clock edges after the first one
WAKE_A_RISE = 8
WAKE_A_FALL = 48
WAKE_B_RISE = 64
WAKE_B_DROP = 66
WAKE_B_BACK = 67
WAKE_B_FALL = 107

PRESENT = [
    "clk_r1",
    "en_r1", "en_r2", "en_r3", "en_f1", "en_f2", "en_f3",
    "bo_r1", "bo_r2", "bo_r3", "bo_f1", "bo_f2", "bo_f3",
    "fc_r1", "fc_r2", "fc_r3", "fc_f1", "fc_f2", "fc_f3",
    "rd_r1", "rd_r2", "rd_f1", "rd_f2",
]

# A crossing beyond the expected count is a glitch or a spurious wake
ABSENT = ["bo_r4", "bo_f4", "fc_r4", "fc_f4", "rd_r3", "rd_f3"]


def run_deck():
    if shutil.which("ngspice") is None:
        sys.exit("FAIL: ngspice is not on PATH")
    if not DECK.is_file():
        sys.exit(f"FAIL: deck {DECK} is missing")
    if not VVP.is_file():
        sys.exit(f"FAIL: {VVP} is missing, build it with the seq-vvp make target")

    # The deck names the .vvp relative to the checkout root.
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    if "Unable to open input file" in log:
        sys.exit(f"FAIL: Icarus could not open {VVP.relative_to(ROOT)}")
    if result.returncode != 0:
        sys.exit(f"FAIL: ngspice exited with {result.returncode}\n{log}")
    return log


def parse(log):
    counts = re.findall(r"^nenet_seq_cosim N_FAST=(\d+) N_READY=(\d+)$", log, re.M)
    if len(counts) != 1:
        sys.exit("FAIL: the simulation did not report N_FAST and N_READY once")
    n_fast, n_ready = (int(value) for value in counts[0])

    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.M):
        if name in values:
            sys.exit(f"FAIL: measure {name} printed twice")
        values[name] = float(value)
    return n_fast, n_ready, values


def check(n_fast, n_ready, values):
    failures = []

    def expect(condition, message):
        if not condition:
            failures.append(message)

    if n_fast < 1 or n_ready < 1:
        return [f"N_FAST={n_fast} and N_READY={n_ready} must be at least 1"]
    if n_fast < 3:
        return ["the deck drops enable in fast-charge only when N_FAST is at least 3"]
    if WAKE_A_RISE + 2 + n_fast + n_ready + 2 > WAKE_A_FALL:
        return ["N_FAST + N_READY is too long for the deck's first wake"]

    missing = [name for name in PRESENT if name not in values]
    if missing:
        return [f"measure failed: {name}" for name in missing]
    for name in ABSENT:
        expect(name not in values, f"unexpected output edge: {name} = {values.get(name)}")

    def edge(k):
        return values["clk_r1"] + k * T_CLK

    def at_edge(name, k):
        expect(abs(values[name] - edge(k)) < EDGE_TOLERANCE,
               f"{name} at {values[name] * 1e9:.3f} ns, expected clock edge {k}"
               f" at {edge(k) * 1e9:.3f} ns")

    def within(name, start, limit, what):
        delay = values[name] - values[start]
        expect(0 < delay <= limit,
               f"{what}: {name} is {delay * 1e9:.3f} ns after {start}, limit"
               f" {limit * 1e9:.2f} ns")

    def together(first, second):
        expect(abs(values[first] - values[second]) < TOGETHER,
               f"{first} and {second} differ by"
               f" {(values[first] - values[second]) * 1e12:.1f} ps")

    def lasts(start, end, cycles, what):
        span = values[end] - values[start]
        expect(abs(span - cycles * T_CLK) < EDGE_TOLERANCE,
               f"{what}: {end} - {start} = {span * 1e9:.3f} ns,"
               f" expected {cycles} cycles")

    # Cold wake
    for name in ("bo_r1", "fc_r1"):
        within(name, "en_r1", SYNC_LIMIT, "wake after enable")
    together("bo_r1", "fc_r1")
    at_edge("bo_r1", WAKE_A_RISE + 2)
    lasts("fc_r1", "fc_f1", n_fast, "fast_charge width")
    lasts("fc_f1", "rd_r1", n_ready, "ready after fast_charge")
    for name in ("bo_f1", "rd_f1"):
        within(name, "en_f1", SYNC_LIMIT, "power-down after enable")
    together("bo_f1", "rd_f1")
    at_edge("bo_f1", WAKE_A_FALL + 2)

    # Warm wake, dropped for one cycle during fast-charge
    for name in ("bo_r2", "fc_r2"):
        within(name, "en_r2", SYNC_LIMIT, "warm wake after enable")
    together("bo_r2", "fc_r2")
    at_edge("bo_r2", WAKE_B_RISE + 2)
    for name in ("bo_f2", "fc_f2"):
        within(name, "en_f2", SYNC_LIMIT, "drop after enable")
    together("bo_f2", "fc_f2")
    at_edge("bo_f2", WAKE_B_DROP + 2)
    for name in ("bo_r3", "fc_r3"):
        within(name, "en_r3", SYNC_LIMIT, "restart after enable")
    together("bo_r3", "fc_r3")
    at_edge("bo_r3", WAKE_B_BACK + 2)
    lasts("fc_r3", "fc_f3", n_fast, "fast_charge width after restart")
    lasts("fc_f3", "rd_r2", n_ready, "ready after restart")
    for name in ("bo_f3", "rd_f2"):
        within(name, "en_f3", SYNC_LIMIT, "power-down after warm wake")
    together("bo_f3", "rd_f2")
    at_edge("bo_f3", WAKE_B_FALL + 2)

    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", type=pathlib.Path,
                        help="also write the ngspice output here")
    args = parser.parse_args()

    log = run_deck()
    if args.log:
        args.log.parent.mkdir(parents=True, exist_ok=True)
        args.log.write_text(log)

    n_fast, n_ready, values = parse(log)
    failures = check(n_fast, n_ready, values)
    for message in failures:
        print(f"FAIL: {message}")
    if failures:
        return 1

    print(f"nenet_seq d_cosim at tt: N_FAST={n_fast} N_READY={n_ready}")
    for label, start, end in (("bias_on after enable, cold", "en_r1", "bo_r1"),
                              ("bias_on after enable, warm", "en_r2", "bo_r2"),
                              ("bias_on after enable, restart", "en_r3", "bo_r3"),
                              ("fast_charge high", "fc_r1", "fc_f1"),
                              ("ready after fast_charge", "fc_f1", "rd_r1"),
                              ("outputs low after enable", "en_f1", "bo_f1")):
        print(f"  {label:32s} {(values[end] - values[start]) * 1e9:8.3f} ns")
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
