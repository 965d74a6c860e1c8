#!/usr/bin/env python3
# Controller logic bench

"""Compiles a controller bench in Icarus, runs it and prints the count that it ends with."""

import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BenchError(Exception):
    pass


def read_count(text, name):
    """The one 'name = N' line of a log, a count of zero or more; fails when missing or garbled."""
    values = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == name and words[1] == "=":
            values.append(words[2:])
    if not values:
        raise BenchError(f"no '{name} = N' line in the log")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = N' lines in the log, expected one")
    words = values[0]
    if len(words) != 1 or not words[0].isdigit():
        raise BenchError(f"'{name} = {' '.join(words)}' is not a count")
    return int(words[0])


def run_step(command, log_path, label):
    """Run one tool, keep its output in a log, and fail on a non-zero exit."""
    print(f"{label}: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}")
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def run_bench(name, top, sources, count_name, out_dir):
    """Compile and run a bench, pass its progress lines through, and return its count."""
    os.makedirs(out_dir, exist_ok=True)
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{source}: no such file")
    image = os.path.join(out_dir, f"{name}.vvp")

    # compile
    run_step(["iverilog", "-g2012", "-s", top, "-o", image] + sources,
             os.path.join(out_dir, f"{name}_compile.log"), name)

    # simulate
    text = run_step(["vvp", "-n", image], os.path.join(out_dir, f"{name}.log"), name)

    # Pass the bench's own lines through, but not its count, which is printed once below.
    for line in text.splitlines():
        words = line.split()
        if not (len(words) >= 2 and words[0] == count_name and words[1] == "="):
            print(line)
    return read_count(text, count_name)


def default_out_dir(name):
    return os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default=os.path.join(ROOT, "benches", "logic", "vga_logic_bench.sv"))
    parser.add_argument("--top", default="vga_logic_bench")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "vga_ctrl.sv"))
    parser.add_argument("--model", default=os.path.join(ROOT, "model", "vga_model.sv"))
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    try:
        failures = run_bench("logic", args.top, [args.bench, args.rtl, args.model], "failures",
                             args.out or default_out_dir("logic"))
    except BenchError as error:
        print(f"logic: {error}")
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
