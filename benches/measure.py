#!/usr/bin/env python3
# Bench measurements

"""Loop margins by Tian's method, settling, wake-up, step peak and pulse charge figures from ngspice wrdata files."""

import argparse
import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


# Tables

def read_table(path):
    """Rows of floats from a wrdata file; fails on a missing, empty or garbled file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    width = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                row = [float(word) for word in line.split()]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers") from None
            if width is None:
                width = len(row)
            if len(row) != width or any(math.isnan(value) for value in row):
                raise MeasureError(f"{path}:{number}: garbled row")
            rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return rows


def columns(rows, count):
    """Split wrdata rows of (x, y) pairs into x and count y columns."""
    if len(rows[0]) != 2 * count:
        raise MeasureError(f"expected {count} vectors, found {len(rows[0]) / 2:g}")
    x = [row[0] for row in rows]
    ys = [[row[2 * k + 1] for row in rows] for k in range(count)]
    for row in rows:
        if any(row[2 * k] != row[0] for k in range(count)):
            raise MeasureError("vectors on different axes")
    return x, ys


# Loop gain

def tian_loop_gain(voltage_rows, current_rows):
    """Return ratio T(f) from Tian's two injections at one break.

    voltage_rows: f, v(driver), f, v(load) with the series source on (complex pairs).
    current_rows: f, i(series source) with the shunt current source on.
    The series source runs from the driver node to the load node, the current is
    injected into the load node.
    """
    if len(voltage_rows) != len(current_rows):
        raise MeasureError("the two injections have different frequency grids")
    points = []
    for vrow, irow in zip(voltage_rows, current_rows):
        if len(vrow) != 6 or len(irow) != 3:
            raise MeasureError("loop tables need f re im columns")
        frequency = vrow[0]
        if abs(irow[0] - frequency) > 1e-6 * frequency:
            raise MeasureError("the two injections have different frequency grids")
        driver = complex(vrow[1], vrow[2])
        load = complex(vrow[4], vrow[5])
        current = complex(irow[1], irow[2])
        if load == 0 or current == 1:
            raise MeasureError(f"degenerate injection at {frequency:g} Hz")
        voltage_ratio = -driver / load
        current_ratio = current / (1 - current)
        points.append((frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)))
    return points


def unwrapped_phase(points):
    """Phase in degrees, continuous from the first point."""
    phases = []
    previous = None
    for _, gain in points:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    return phases


def _cross(f1, y1, f2, y2, level):
    # interpolate in log frequency
    share = (level - y1) / (y2 - y1)
    return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))


def margins(points):
    """Crossover, phase margin and gain margin of a return ratio.

    The worst phase margin over every unity-gain crossing is taken. The gain margin
    is read where the phase first reaches -180 degrees above crossover; where it
    never does within the sweep, the margin at the last point is a lower bound.
    """
    if len(points) < 2:
        raise MeasureError("too few points")
    phases = unwrapped_phase(points)
    magnitudes = [20 * math.log10(abs(gain)) for _, gain in points]
    frequencies = [frequency for frequency, _ in points]
    if magnitudes[0] <= 0:
        raise MeasureError("loop gain below unity at the first frequency")

    crossings = []
    for k in range(1, len(points)):
        if magnitudes[k - 1] >= 0 > magnitudes[k]:
            frequency = _cross(frequencies[k - 1], magnitudes[k - 1], frequencies[k], magnitudes[k], 0.0)
            share = (0.0 - magnitudes[k - 1]) / (magnitudes[k] - magnitudes[k - 1])
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            crossings.append((frequency, 180 + phase))
    if not crossings:
        raise MeasureError("no unity-gain crossing in the sweep")
    crossover, phase_margin = min(crossings, key=lambda crossing: crossing[1])
    last_crossover = crossings[-1][0]

    gain_margin = None
    bounded = False
    for k in range(1, len(points)):
        if frequencies[k] <= last_crossover:
            continue
        if phases[k - 1] > -180 >= phases[k]:
            share = (-180 - phases[k - 1]) / (phases[k] - phases[k - 1])
            gain_margin = -(magnitudes[k - 1] + share * (magnitudes[k] - magnitudes[k - 1]))
            break
    if gain_margin is None:
        gain_margin = -magnitudes[-1]
        bounded = True
    return {"crossover_hz": crossover, "phase_margin_deg": phase_margin,
            "gain_margin_db": gain_margin, "gain_margin_bound": bounded}


# Time series

def average(times, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the run")
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right <= left:
            continue
        span = times[k] - times[k - 1]
        at_left = values[k - 1] + (values[k] - values[k - 1]) * (left - times[k - 1]) / span
        at_right = values[k - 1] + (values[k] - values[k - 1]) * (right - times[k - 1]) / span
        total += 0.5 * (at_left + at_right) * (right - left)
    return total / (stop - start)


def last_exit(times, values, start, stop, final, band, half_width=None):
    """Last time in [start, stop] that the value lies outside final +- band*|final|.

    A given half_width replaces band*|final| with a fixed band. Returns start when the
    value never leaves the band.
    """
    if half_width is None:
        if band <= 0 or final == 0:
            raise MeasureError("band needs a non-zero final value and a positive width")
        half_width = band * abs(final)
    elif half_width <= 0:
        raise MeasureError("fixed band needs a positive half width")
    last = None
    for k, time in enumerate(times):
        if start <= time <= stop and abs(values[k] - final) > half_width:
            last = k
    if last is None:
        return start
    if last + 1 == len(times) or times[last + 1] > stop:
        return times[last]

    # interpolate to the band edge
    edge = final + math.copysign(half_width, values[last] - final)
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return times[last] + share * (times[last + 1] - times[last])


def level_at(times, values, time):
    """Value at a time inside the run, interpolated."""
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"time {time:g} s outside the run")
    k = max(1, next(k for k, sample in enumerate(times) if sample >= time))
    span = times[k] - times[k - 1]
    if span == 0:
        return values[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (time - times[k - 1]) / span


def overshoot(times, values, step, stop, final):
    """Peak beyond the final value in the step's direction, as a share of the step."""
    start = level_at(times, values, step)
    size = final - start
    if size == 0:
        raise MeasureError(f"no step at {step:g} s")
    direction = math.copysign(1.0, size)
    beyond = [direction * (values[k] - final) for k, time in enumerate(times) if step <= time <= stop]
    return max(max(beyond), 0.0) / abs(size)


def peak_excursion(times, values, start, stop):
    """Largest magnitude in [start, stop]."""
    inside = [abs(values[k]) for k, time in enumerate(times) if start <= time <= stop]
    if not inside:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    return max(inside)


def first_rise(times, values, start, threshold):
    """First time after start that the value rises through threshold."""
    for k in range(1, len(times)):
        if times[k] < start:
            continue
        if values[k - 1] < threshold <= values[k]:
            share = (threshold - values[k - 1]) / (values[k] - values[k - 1])
            return times[k - 1] + share * (times[k] - times[k - 1])
    raise MeasureError(f"no rise through {threshold:g} after {start:g} s")


# Commands

def locate(path):
    """A relative path is taken in the run folder that the sign-off tool names."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def loop_command(arguments):
    worst_phase = None
    worst_gain = None
    for case in arguments.cases:
        voltage_rows = read_table(locate(os.path.join(arguments.folder, f"loop_{case}_v.txt")))
        current_rows = read_table(locate(os.path.join(arguments.folder, f"loop_{case}_i.txt")))
        result = margins(tian_loop_gain(voltage_rows, current_rows))
        bound = " (lower bound)" if result["gain_margin_bound"] else ""
        print(f"loop {case}: crossover {result['crossover_hz'] / 1e6:.3f} MHz, "
              f"phase margin {result['phase_margin_deg']:.1f} deg, "
              f"gain margin {result['gain_margin_db']:.1f} dB{bound}", file=sys.stderr)
        if worst_phase is None or result["phase_margin_deg"] < worst_phase:
            worst_phase = result["phase_margin_deg"]
        if worst_gain is None or result["gain_margin_db"] < worst_gain:
            worst_gain = result["gain_margin_db"]
    print(f"phase_margin_deg = {worst_phase:.3f}")
    print(f"gain_margin_db = {worst_gain:.3f}")


def settle_command(arguments):
    rows = read_table(locate(arguments.file))
    if arguments.input_error:
        times, (values, errors) = columns(rows, 2)
    else:
        times, (values,) = columns(rows, 1)
    if arguments.final_files and len(arguments.final_files) != len(arguments.steps):
        raise MeasureError("give one final file for each step")
    worst = None
    figures = []
    for number, (step, stop) in enumerate(arguments.steps, 1):
        if arguments.final_files:
            final = final_value(locate(arguments.final_files[number - 1]))
        else:
            final = average(times, values, stop - arguments.final_share * (stop - step), stop)
        settled = last_exit(times, values, step, stop, final, arguments.band) - step
        peak = overshoot(times, values, step, stop, final)
        report = f"step at {step * 1e6:.2f} us: final {final:.4g}, settled in {settled * 1e6:.3f} us, overshoot {peak * 100:.2f}%"
        figures.append(f"{arguments.step_prefix}{number}_overshoot_pct = {peak * 100:.4f}")
        if arguments.input_error:
            excursion = peak_excursion(times, errors, step, stop)
            report += f", input excursion {excursion * 1e3:.2f} mV"
            figures.append(f"{arguments.step_prefix}{number}_excursion_mv = {excursion * 1e3:.4f}")
        print(report, file=sys.stderr)
        worst = settled if worst is None else max(worst, settled)
    print(f"{arguments.figure} = {worst * 1e6:.4f}")
    for figure in figures:
        print(figure)


def last_fall(times, values, start, threshold):
    """Last time after start that the value falls through threshold."""
    found = None
    for k in range(1, len(times)):
        if times[k] < start:
            continue
        if values[k - 1] > threshold >= values[k]:
            share = (values[k - 1] - threshold) / (values[k - 1] - values[k])
            found = times[k - 1] + share * (times[k] - times[k - 1])
    if found is None:
        raise MeasureError(f"no fall through {threshold:g} after {start:g} s")
    return found


def value_at(times, values, time):
    """Linear interpolation of the value at one time inside the run."""
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"time {time:g} s outside the run")
    for k in range(1, len(times)):
        if times[k] >= time:
            span = times[k] - times[k - 1]
            if span == 0:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (time - times[k - 1]) / span
    return values[-1]


def final_value(path, allow_zero=False):
    """The static output from the operating point that the deck wrote."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        words = handle.read().split()
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if len(numbers) != 2 or math.isnan(numbers[1]) or (numbers[1] == 0 and not allow_zero):
        raise MeasureError(f"{path}: expected one non-zero value")
    return numbers[1]


def wake_case(path, final_path, arguments):
    """Wake time, ready margin and input-node errors of one wake run."""
    rows = read_table(locate(path))
    times, (output, error, ready, cal) = columns(rows, 4)
    fixed = arguments.band_current
    final = final_value(locate(final_path), allow_zero=fixed is not None)
    release = arguments.release

    # settling of the output against its static value
    exit_time = last_exit(times, output, release, times[-1], final, arguments.band, fixed)
    ready_time = first_rise(times, ready, release, arguments.ready_threshold)
    wake = max(exit_time, ready_time) - release

    # input-node error when the loop closes, and over the last window
    close_time = last_fall(times, cal, release, arguments.cal_threshold)
    close_error = value_at(times, error, close_time)
    tail_error = average(times, error, times[-1] - arguments.tail, times[-1])

    print(f"{path}: static output {final * 1e6:.4f} uA; ready at {(ready_time - release) * 1e6:.3f} us, "
          f"output settled at {(exit_time - release) * 1e6:.3f} us after release", file=sys.stderr)
    print(f"{path}: cal falls at {(close_time - release) * 1e6:.3f} us with {close_error * 1e3:.4f} mV at the "
          f"input; last {arguments.tail * 1e6:g} us average {tail_error * 1e3:.4f} mV", file=sys.stderr)
    return {"wake_time_us": wake * 1e6, "ready_margin_us": (ready_time - exit_time) * 1e6,
            "close_error_mv": abs(close_error) * 1e3, "tran_error_mv": abs(tail_error) * 1e3}


def wake_command(arguments):
    if len(arguments.final_file) != len(arguments.file):
        raise MeasureError(f"{len(arguments.file)} runs but {len(arguments.final_file)} final files")
    cases = [wake_case(path, final_path, arguments)
             for path, final_path in zip(arguments.file, arguments.final_file)]

    # worst over the runs
    prefix = arguments.prefix
    print(f"{prefix}wake_time_us = {max(case['wake_time_us'] for case in cases):.4f}")
    print(f"{prefix}ready_margin_us = {min(case['ready_margin_us'] for case in cases):.4f}")
    print(f"{prefix}close_error_mv = {max(case['close_error_mv'] for case in cases):.5f}")
    print(f"{prefix}tran_error_mv = {max(case['tran_error_mv'] for case in cases):.5f}")



# Large steps and pulses

def flag_spans(times, flags, threshold=0.5):
    """Start and end times of the spans where any flag lies above threshold."""
    spans = []
    start = None
    for k, time in enumerate(times):
        on = any(flag[k] > threshold for flag in flags)
        if on and start is None:
            start = time
        elif not on and start is not None:
            spans.append((start, time))
            start = None
    if start is not None:
        spans.append((start, times[-1]))
    return spans


def path_exit(times, flags, step, stop):
    """Time after step at which the large-error path last turns off before stop, or None."""
    ends = [end for begin, end in flag_spans(times, flags) if step <= end <= stop and begin < stop]
    return ends[-1] - step if ends else None


def peaks_command(arguments):
    rows = read_table(locate(arguments.file))
    times, (output, node, high, low) = columns(rows, 4)
    if len(arguments.final_files) != len(arguments.steps):
        raise MeasureError("give one final file for each step")

    # input node over the whole run
    print(f"in_max_v = {max(node):.5f}")
    print(f"in_min_v = {min(node):.5f}")

    # output peak and the path's exit after each step
    worst = None
    figures = []
    for number, (step, stop) in enumerate(arguments.steps, 1):
        final = final_value(locate(arguments.final_files[number - 1]))
        peak = overshoot(times, output, step, stop, final)
        report = f"step at {step * 1e6:.2f} us: final {final * 1e6:.4g} uA, overshoot {peak * 100:.2f}%"
        exit_time = path_exit(times, [high, low], step, stop)
        if exit_time is None:
            report += ", path not on"
        else:
            after = step + exit_time + arguments.after
            error = value_at(times, node, min(after, stop)) - arguments.reference
            report += f", path off at {exit_time * 1e6:.3f} us, input error {error * 1e3:.2f} mV 1 us later"
            figures.append(f"step{number}_exit_us = {exit_time * 1e6:.4f}")
            figures.append(f"step{number}_exit_error_mv = {abs(error) * 1e3:.4f}")
        print(report, file=sys.stderr)
        worst = peak if worst is None else max(worst, peak)
    print(f"overshoot_pct = {worst * 100:.4f}")
    for figure in figures:
        print(figure)


def charge(times, values, start, stop):
    """Integral over [start, stop] by the trapezoid rule."""
    return average(times, values, start, stop) * (stop - start)


def pulse_case(text):
    """FILE:GAIN:CURRENT for one run of light pulses."""
    parts = text.split(":")
    if len(parts) != 3:
        raise argparse.ArgumentTypeError(f"not FILE:GAIN:CURRENT: {text!r}")
    try:
        gain, current = float(parts[1]), float(parts[2])
    except ValueError:
        raise argparse.ArgumentTypeError(f"not FILE:GAIN:CURRENT: {text!r}") from None
    if gain <= 0 or current <= 0:
        raise argparse.ArgumentTypeError(f"gain and current must be positive: {text!r}")
    return parts[0], gain, current


def pulse_errors(times, output, first, period, count, width, gain, current, dark_window):
    """Charge error of each period against gain x pulse charge, the dark output's charge removed."""
    dark = average(times, output, first - dark_window, first)
    expected = gain * current * width
    errors = []
    for number in range(count):
        start = first + number * period
        signal = charge(times, output, start, start + period) - dark * period
        errors.append((signal - expected) / expected)
    return dark, expected, errors


def pulse_command(arguments):
    worst = None
    highest = None
    lowest = None
    for path, gain, current in arguments.cases:
        times, (output, node) = columns(read_table(locate(path)), 2)
        dark, expected, errors = pulse_errors(times, output, arguments.first, arguments.period, arguments.count,
                                              arguments.width, gain, current, arguments.dark_window)
        print(f"{path}: {current * 1e6:g} uA at gain {gain:g}, dark output {dark * 1e6:.4f} uA, "
              f"pulse charge {expected * 1e12:.3f} pC, errors "
              + ", ".join(f"{error * 100:.3f}%" for error in errors), file=sys.stderr)
        inside = [node[k] for k, time in enumerate(times) if time >= arguments.first]
        worst = max([abs(error) for error in errors] + ([worst] if worst is not None else []))
        highest = max(inside) if highest is None else max(highest, max(inside))
        lowest = min(inside) if lowest is None else min(lowest, min(inside))
    print(f"charge_error_pct = {worst * 100:.4f}")
    print(f"in_max_v = {highest:.5f}")
    print(f"in_min_v = {lowest:.5f}")


def window(text):
    start, stop = (float(word) for word in text.split(","))
    return start, stop


def figure_name(text):
    if not text.replace("_", "").isalnum() or not text[0].isalpha():
        raise argparse.ArgumentTypeError(f"not a figure name: {text!r}")
    return text


def prefix_name(text):
    if text and not figure_name(text.rstrip("_")):
        raise argparse.ArgumentTypeError(f"not a prefix: {text!r}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    loop = commands.add_parser("loop", help="phase and gain margin, worst of the cases")
    loop.add_argument("--folder", default="")
    loop.add_argument("cases", nargs="+")
    loop.set_defaults(run=loop_command)

    settle = commands.add_parser("settle", help="settling time after each step, worst")
    settle.add_argument("file")
    settle.add_argument("steps", nargs="+", type=window, help="step time and end of its level, as t0,t1")
    settle.add_argument("--band", type=float, default=0.01)
    settle.add_argument("--final-share", type=float, default=0.1)
    settle.add_argument("--final-files", nargs="+", help="static value of each step, from an operating point")
    settle.add_argument("--input-error", action="store_true",
                        help="the file's second vector is the input-node error v(in) - v(ref)")
    settle.add_argument("--figure", type=figure_name, default="settle_us", help="name of the worst settling time")
    settle.add_argument("--step-prefix", type=figure_name, default="step", help="name before each step's number")
    settle.set_defaults(run=settle_command)

    wake = commands.add_parser("wake", help="wake time, ready margin and input-node errors, worst of the runs")
    wake.add_argument("file", nargs="+")
    wake.add_argument("--final-file", nargs="+", required=True, help="static output of each run, in order")
    wake.add_argument("--release", type=float, required=True)
    wake.add_argument("--tail", type=float, default=2e-6)
    wake.add_argument("--band", type=float, default=0.01)
    wake.add_argument("--band-current", type=float, help="fixed half width of the band in A, in place of --band")
    wake.add_argument("--prefix", type=prefix_name, default="", help="put before each figure's name")
    wake.add_argument("--ready-threshold", type=float, default=0.8)
    wake.add_argument("--cal-threshold", type=float, default=0.8)
    wake.set_defaults(run=wake_command)

    peaks = commands.add_parser("peaks", help="input node's extremes, output overshoot, large-error path exit")
    peaks.add_argument("file", help="output, input node, and the path's two flags (1 while on)")
    peaks.add_argument("steps", nargs="+", type=window, help="step time and end of its level, as t0,t1")
    peaks.add_argument("--final-files", nargs="+", required=True, help="static output of each step")
    peaks.add_argument("--reference", type=float, default=0.3, help="the input node's reference, V")
    peaks.add_argument("--after", type=float, default=1e-6, help="time after the exit to read the input error")
    peaks.set_defaults(run=peaks_command)

    pulse = commands.add_parser("pulse", help="worst charge error of light pulses against gain x pulse charge")
    pulse.add_argument("cases", nargs="+", type=pulse_case, help="FILE:GAIN:CURRENT, the file holding output and input node")
    pulse.add_argument("--first", type=float, required=True, help="start of the first period, s")
    pulse.add_argument("--period", type=float, default=10e-6)
    pulse.add_argument("--count", type=int, default=4)
    pulse.add_argument("--width", type=float, default=2.1e-6, help="pulse charge over its current: the flat top and one edge, s")
    pulse.add_argument("--dark-window", type=float, default=2e-6, help="dark average before the first period, s")
    pulse.set_defaults(run=pulse_command)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
