#!/usr/bin/env python3
# Controller reset test

"""Runs the Icarus reset bench of the controller and prints how many output bits were unknown."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from logic import ROOT, BenchError, default_out_dir, run_bench  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default=os.path.join(ROOT, "benches", "logic", "vga_reset_bench.sv"))
    parser.add_argument("--top", default="vga_reset_bench")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "vga_ctrl.sv"))
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    try:
        unknown = run_bench("reset", args.top, [args.bench, args.rtl], "unknown_outputs",
                            args.out or default_out_dir("reset"))
    except BenchError as error:
        print(f"reset: {error}")
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
