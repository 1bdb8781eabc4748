#!/usr/bin/env python3
"""Run the nenet_seq testbench in Icarus for several counts and print the total failures."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "rtl" / "nenet_seq.sv",
    ROOT / "tb" / "nenet_seq_ref.sv",
    ROOT / "tb" / "nenet_seq_tb.sv",
]
TOP = "nenet_seq_tb"

# Counts besides the build's own: longer fast-charge, longer ready wait, and the shortest
OTHER_COUNTS = [(5, 2), (2, 6), (1, 1)]

HEADER = re.compile(r"^nenet_seq_tb N_FAST (\d+) N_READY (\d+) seed (\d+) cycles (\d+)$")
FAILURES = re.compile(r"^failures = (\d+)$")
KNOWN = [
    re.compile(r"^failure at \d+\.\d{3} ns: .+$"),
    re.compile(r"^stimulus: \d+ wakes to ready, drops .+ unsampled pulses$"),
    re.compile(r"^resets: \d+ with clk high, \d+ with clk low, \d+ while awake$"),
    re.compile(r"^\S+: \$finish called at \d+ \(1ps\)$"),
]


def count_from_environment(name):
    text = os.environ.get(name, "3")
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        sys.exit(f"FAIL: {name} is {text!r}, not a count of at least 1")
    return int(text)


def run_once(n_fast, n_ready, seed, cycles, build):
    folder = build / f"n_fast_{n_fast}_n_ready_{n_ready}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Compile
    image = folder / "nenet_seq_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", TOP,
                       "-P", f"{TOP}.N_FAST={n_fast}", "-P", f"{TOP}.N_READY={n_ready}",
                       "-P", f"{TOP}.CYCLES={cycles}", "-o", str(image)]
    compile_command += [str(path) for path in SOURCES]
    result = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True, check=False)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        sys.exit(f"FAIL: iverilog for N_FAST {n_fast} N_READY {n_ready} exited with"
                 f" {result.returncode} or printed warnings\n{result.stdout}{result.stderr}")

    # Simulate
    result = subprocess.run(["vvp", "-n", str(image), f"+seed={seed}"], cwd=folder,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        sys.exit(f"FAIL: vvp for N_FAST {n_fast} N_READY {n_ready} exited with"
                 f" {result.returncode}\n{log}")
    return parse(log, n_fast, n_ready, seed, cycles)


def parse(log, n_fast, n_ready, seed, cycles):
    where = f"N_FAST {n_fast} N_READY {n_ready}"
    headers, failures, shown = [], [], []
    for line in log.splitlines():
        if match := HEADER.match(line):
            headers.append(tuple(int(value) for value in match.groups()))
        elif match := FAILURES.match(line):
            failures.append(int(match.group(1)))
        elif any(pattern.match(line) for pattern in KNOWN):
            if not line.endswith("(1ps)"):
                shown.append(line)
        else:
            sys.exit(f"FAIL: {where}: unexpected line in the bench's log: {line!r}")

    if headers != [(n_fast, n_ready, seed, cycles)]:
        sys.exit(f"FAIL: {where}: the bench did not report its counts, seed and cycles once"
                 f" as run (read {headers})")
    if len(failures) != 1:
        sys.exit(f"FAIL: {where}: {len(failures)} failures lines in the bench's log, not one")
    return failures[0], shown


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cycles", type=int, default=50000)
    parser.add_argument("--check", action="store_true",
                        help="exit with 1 when the bench reports any failure")
    args = parser.parse_args()
    if args.seed < 0 or args.cycles < 1:
        sys.exit("FAIL: the seed must not be negative and the cycle count must be positive")

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"FAIL: {tool} is not on PATH")
    for path in SOURCES:
        if not path.is_file():
            sys.exit(f"FAIL: {path} is missing")

    # Under signoff every run lands in its own folder
    if "SIGNOFF_DIR" in os.environ:
        build = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "seqtb"
    else:
        build = ROOT / "build" / "seqtb"

    counts = [(count_from_environment("N_FAST"), count_from_environment("N_READY"))]
    counts += [pair for pair in OTHER_COUNTS if pair not in counts]

    total = 0
    for n_fast, n_ready in counts:
        failures, shown = run_once(n_fast, n_ready, args.seed, args.cycles, build)
        total += failures
        print(f"N_FAST {n_fast}, N_READY {n_ready}, seed {args.seed}:"
              f" {args.cycles} cycles, {failures} failures")
        for line in shown:
            print(f"  {line}")

    print(f"failures = {total}")
    return 1 if args.check and total else 0


if __name__ == "__main__":
    sys.exit(main())
