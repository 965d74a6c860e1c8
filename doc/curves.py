#!/usr/bin/env python3
# Datasheet curves

"""Draw the datasheet's curves from the bench outputs of one sign-off run."""

import argparse
import os
import re
import sys


class CurveError(Exception):
    pass


NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


# Readers

def read_text(path):
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def gain_curve(text):
    """Ratio of output to input against input, for each gain, from the gain bench's log."""
    pattern = re.compile(rf"^curve: gain (\d+), input ({NUMBER}) A, ratio ({NUMBER})$", re.M)
    curves = {}
    for gain, current, ratio in pattern.findall(text):
        curves.setdefault(int(gain), []).append((float(current), float(ratio)))
    if sorted(curves) != [1, 2, 4, 8] or any(len(points) < 2 for points in curves.values()):
        raise CurveError("gain curve: expected at least two points at each of gains 1, 2, 4 and 8")
    return curves


def bandwidth_curve(text):
    """-3 dB bandwidth against input at gain 8, from the bandwidth bench's log."""
    points = [(float(current), float(bandwidth)) for current, bandwidth in
              re.findall(rf"^curve: input ({NUMBER}) A, f3db ({NUMBER}) Hz$", text, re.M)]
    main = re.findall(rf"^f3db_mhz = ({NUMBER})$", text, re.M)
    if len(points) < 2 or len(main) != 1:
        raise CurveError("bandwidth curve: expected the curve lines and one f3db_mhz")
    points.append((10e-6, float(main[0]) * 1e6))
    return sorted(points)


def trim_transfer(text):
    """Input-node error against forced code, from the offset bench's log."""
    points = [(int(code), float(error)) for code, error in
              re.findall(rf"^code (\d+): error ({NUMBER}) V$", text, re.M)]
    if len(points) < 2:
        raise CurveError("trim transfer: expected at least two codes")
    return sorted(points)


def margins(text):
    """Phase margin at 1 uA and at full scale for each gain, from the loop bench's post log."""
    found = re.findall(rf"^loop g(\d+)_(low|full): crossover {NUMBER} MHz, phase margin ({NUMBER}) deg", text, re.M)
    curves = {}
    for gain, level, margin in found:
        current = 1e-6 if level == "low" else 80e-6 / int(gain)
        curves.setdefault(int(gain), []).append((current, float(margin)))
    if sorted(curves) != [1, 2, 4, 8] or any(len(points) != 2 for points in curves.values()):
        raise CurveError("phase margin: expected 1 uA and full scale at each of gains 1, 2, 4 and 8")
    return {gain: sorted(points) for gain, points in curves.items()}


def wake_transient(text):
    """Time, output current, input-node error and ready from the wake bench's wrdata file."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise CurveError(f"wake transient: line {number} is not a row of numbers") from None
        if len(values) != 8:
            raise CurveError(f"wake transient: line {number} has {len(values)} columns, not 8")
        rows.append((values[0], values[1], values[3], values[5]))
    if len(rows) < 2:
        raise CurveError("wake transient: fewer than two rows")
    if max(row[3] for row in rows) <= 0:
        raise CurveError("wake transient: ready never rises")
    return rows


# Drawing

def figure(title, xlabel, ylabel):
    from matplotlib import pyplot
    fig, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=80)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel, fontsize=9)
    axes.set_ylabel(ylabel, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    print(f"curves: wrote {path}")


def draw(spec, corner, out):
    # Read every input first, so a missing one writes nothing.
    gains = gain_curve(read_text(os.path.join(spec, "gain", corner, "run.log")))
    bandwidth = bandwidth_curve(read_text(os.path.join(spec, "bandwidth", corner, "run.log")))
    transfer = trim_transfer(read_text(os.path.join(spec, "offset", corner, "run.log")))
    phase = margins(read_text(os.path.join(spec, "loop", corner, "post.log")))
    wake = wake_transient(read_text(os.path.join(spec, "wake", corner, "wake.txt")))
    import matplotlib
    matplotlib.use("Agg")
    os.makedirs(out, exist_ok=True)

    # Gain error against input
    fig, axes = figure(f"Gain error against input, {corner}", "input current (A)", "gain error (%)")
    for gain, points in sorted(gains.items()):
        axes.semilogx([p[0] for p in points], [100 * (p[1] / gain - 1) for p in points],
                      marker="o", label=f"gain {gain}")
    axes.legend(fontsize=8)
    save(fig, os.path.join(out, "gain.png"))

    # Bandwidth against input
    fig, axes = figure(f"-3 dB bandwidth at gain 8, {corner}", "input current (A)", "bandwidth (MHz)")
    axes.loglog([p[0] for p in bandwidth], [p[1] / 1e6 for p in bandwidth], marker="o")
    save(fig, os.path.join(out, "bandwidth.png"))

    # Trim transfer
    fig, axes = figure(f"Input-node error against trim code, {corner}", "code", "error (mV)")
    axes.plot([p[0] for p in transfer], [p[1] * 1e3 for p in transfer], marker="o")
    save(fig, os.path.join(out, "trim.png"))

    # Phase margin against input
    fig, axes = figure(f"Loop phase margin, {corner}", "input current (A)", "phase margin (deg)")
    for gain, points in sorted(phase.items()):
        axes.semilogx([p[0] for p in points], [p[1] for p in points], marker="o", label=f"gain {gain}")
    axes.axhline(55, color="grey", linestyle="--", linewidth=1)
    axes.legend(fontsize=8)
    save(fig, os.path.join(out, "phase_margin.png"))

    # Wake-up transient
    fig, axes = figure(f"Wake-up at 1 uA, gain 8, {corner}", "time after start (us)", "output (uA)")
    times = [row[0] * 1e6 for row in wake]
    axes.plot(times, [row[1] * 1e6 for row in wake], label="output")
    axes.plot(times, [row[3] / max(r[3] for r in wake) * max(r[1] for r in wake) * 1e6 for row in wake],
              linestyle="--", label="ready (scaled)")
    axes.legend(fontsize=8)
    save(fig, os.path.join(out, "wake.png"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/vga/spec", help="the run's spec folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/curves")
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.spec, arguments.corner, arguments.out)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
