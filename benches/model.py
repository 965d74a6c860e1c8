#!/usr/bin/env python3
# Model against the transistors

"""Block simulations at one corner, the real-number model with their figures, and the comparison.

The decks under model/ simulate the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST: the
array's segment ratios with an ideal loop on in (mirror_ratio.sp), M1's drain current against
its gate (m1_sweep.sp), the amplifier's gain from in to its output (amplifier_gain.sp) and the
input-node error at forced trim codes (trim_offset.sp). The comparator's flip error, the hold
amplifier's offset and the wake times keep the model's typical values. Their figures become the model's
parameters, which the model's gain bench runs in Icarus. The transistor circuit's gain at
setting 8 comes from core_gain.sp, and only the comparison uses it.
"""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|transient op|simulation\(s\) aborted|timestep too small",
                     re.IGNORECASE | re.MULTILINE)
BOLTZMANN_OVER_CHARGE = 8.617333e-5
SHUNT_RESISTANCE_OHM = 1.0e6
INPUT_CAPACITANCE_F = 5.02e-12
LOW_CURRENT_A = 1.0e-6
HIGH_CURRENT_A = 10.0e-6
SHUNT_CURRENT_A = 0.3e-6


class ModelError(Exception):
    pass


# Parsing

def read_figures(text, names):
    """Figures printed as 'name = number'; every name must appear exactly once as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise ModelError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{name}: '{word}' is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{name}: {word} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")
    return found


def read_sweep(path):
    """Two columns of floats (gate voltage, drain current) from a wrdata file."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            words = line.split()
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number") from None
            if len(row) != 2:
                raise ModelError(f"{path}:{number}: expected 2 columns, found {len(row)}")
            rows.append(row)
    if len(rows) < 5:
        raise ModelError(f"{path}: only {len(rows)} rows")
    return rows


# Arithmetic

def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_CHARGE * (temperature_c + 273.15)


def gm_over_current(sweep, current):
    """gm/I of M1 at a drain current: the slope of ln(I) against the gate voltage.

    Each pair of neighbouring points gives a slope at their geometric mean current, and the
    slope at the current is interpolated in ln(I) between the two that bracket it.
    """
    slopes = []
    for (gate_low, current_low), (gate_high, current_high) in zip(sweep, sweep[1:]):
        if current_low <= 0 or current_high <= current_low or gate_high <= gate_low:
            raise ModelError("M1's sweep is not rising")
        slopes.append((0.5 * (math.log(current_low) + math.log(current_high)),
                       (math.log(current_high) - math.log(current_low)) / (gate_high - gate_low)))
    level = math.log(current)
    for (level_low, slope_low), (level_high, slope_high) in zip(slopes, slopes[1:]):
        if level_low <= level <= level_high:
            weight = (level - level_low) / (level_high - level_low)
            return slope_low + weight * (slope_high - slope_low)
    raise ModelError(f"M1's sweep does not reach {current:g} A")


def gate_voltage_at(sweep, current):
    """Gate voltage of M1 at a drain current, interpolated in log(I)."""
    for index in range(len(sweep) - 1):
        low, high = sweep[index][1], sweep[index + 1][1]
        if 0 < low <= current <= high:
            weight = (math.log(current) - math.log(low)) / (math.log(high) - math.log(low))
            return sweep[index][0] + weight * (sweep[index + 1][0] - sweep[index][0])
    raise ModelError(f"M1's sweep does not reach {current:g} A")


def fit_ekv(sweep, temperature_c, low_current=0.3e-6, high_current=30e-6, threshold_current=1e-6):
    """Slope factor, specific current and threshold of M1 from its gm/I at two currents.

    In EKV form I = Ispec ln^2(1 + exp((Vg - Vt)/(2 n Ut))), so gm/I = (1 - exp(-q))/(q n Ut)
    with q = sqrt(I/Ispec). The ratio of gm/I at the two currents sets Ispec alone, and either
    point then sets n. The threshold makes the gate voltage at threshold_current match the sweep.
    """
    thermal = thermal_voltage(temperature_c)
    ratio_low = gm_over_current(sweep, low_current)
    ratio_high = gm_over_current(sweep, high_current)
    if not ratio_low > ratio_high > 0:
        raise ModelError(f"gm/I must fall with current: {ratio_low:g} then {ratio_high:g}")
    target = ratio_low / ratio_high

    def shape(current, specific):
        root = math.sqrt(current / specific)
        return -math.expm1(-root) / root

    # bisect in log(Ispec): the ratio falls as Ispec rises
    low, high = math.log(1e-10), math.log(1e-1)
    for _ in range(200):
        middle = 0.5 * (low + high)
        specific = math.exp(middle)
        if shape(low_current, specific) / shape(high_current, specific) > target:
            low = middle
        else:
            high = middle
    specific = math.exp(0.5 * (low + high))
    if abs(shape(low_current, specific) / shape(high_current, specific) / target - 1) > 1e-6:
        raise ModelError("no specific current fits M1's gm/I")
    slope_factor = shape(low_current, specific) / (thermal * ratio_low)
    root = math.sqrt(threshold_current / specific)
    threshold = gate_voltage_at(sweep, threshold_current) - 2.0 * slope_factor * thermal * math.log(math.expm1(root))
    return slope_factor, specific, threshold


def amplifier_fit(low_frequency, low_gain, high_frequency, high_gain):
    """Mid-band gain and zero from |A| at two frequencies, with |A|^2 = A_mid^2 (1 + (fz/f)^2)."""
    if not (0 < low_frequency < high_frequency) or not (low_gain > high_gain > 0):
        raise ModelError("amplifier gain must fall between the two frequencies")
    product = (low_gain ** 2 - high_gain ** 2) / (low_frequency ** -2 - high_frequency ** -2)
    midband_squared = high_gain ** 2 - product / high_frequency ** 2
    if midband_squared <= 0:
        raise ModelError("amplifier gain has no flat mid band")
    midband = math.sqrt(midband_squared)
    return midband, math.sqrt(product) / midband


def static_accuracy(dc_gain, gm):
    """M1's share of a change of input current against the photodiode shunt."""
    loop = dc_gain * gm * SHUNT_RESISTANCE_OHM
    if loop <= 0:
        raise ModelError("loop gain at DC must be positive")
    return loop / (1.0 + loop)


def trim_figures(error_0, error_31, error_32, error_63):
    """Pre-trim offset (centre of codes 31 and 32) and step (ends over 63 codes), in V."""
    step = (error_63 - error_0) / 63.0
    if step <= 0:
        raise ModelError(f"trim step {step:g} V: the error must rise with the code")
    return 0.5 * (error_31 + error_32), step


def error_pct(model, transistor):
    if transistor == 0:
        raise ModelError("transistor gain is zero")
    return 100.0 * abs(model / transistor - 1.0)


def parameters_from(figures, sweep, temperature_c, reference_v):
    """Model parameters from the block figures."""
    slope_factor, specific, threshold = fit_ekv(sweep, temperature_c)
    midband, zero = amplifier_fit(20e3, figures["amplifier_gain_20e3"], 1e6, figures["amplifier_gain_1e6"])
    hold_midband, _ = amplifier_fit(20e3, figures["hold_gain_20e3"], 1e6, figures["hold_gain_1e6"])
    gm_low = gm_over_current(sweep, LOW_CURRENT_A + SHUNT_CURRENT_A) * (LOW_CURRENT_A + SHUNT_CURRENT_A)
    offset, step = trim_figures(figures["error_0"], figures["error_31"], figures["error_32"], figures["error_63"])
    parameters = {
        "UNIT_RATIO_0": figures["ratio_0"],
        "UNIT_RATIO_1": figures["ratio_1"],
        "UNIT_RATIO_2": figures["ratio_2"],
        "UNIT_RATIO_3": figures["ratio_3"],
        "LOOP_STATIC_ACCURACY": static_accuracy(figures["amplifier_gain_1"], gm_low),
        "AMPLIFIER_MIDBAND_GAIN": midband,
        "HOLD_MIDBAND_GAIN": hold_midband,
        "M1_SLOPE_FACTOR": slope_factor,
        "M1_SPECIFIC_CURRENT_A": specific,
        "M1_THRESHOLD_V": threshold,
        "TEMPERATURE_C": temperature_c,
        "REFERENCE_V": reference_v,
        "PRE_TRIM_OFFSET_V": offset,
        "TRIM_STEP_V": step,
    }
    return parameters, zero


def write_parameters(parameters, folder):
    """The parameters as 'NAME = value' lines, and as defparams for the Icarus benches."""
    text_path = os.path.join(folder, "model_parameters.txt")
    include_path = os.path.join(folder, "model_parameters.svh")
    with open(text_path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} = {value:.9g}\n")
    with open(include_path, "w") as handle:
        handle.write("// Model parameters, written by benches/model.py\n")
        for name, value in parameters.items():
            handle.write(f"defparam model.{name} = {value:.9g};\n")
    return text_path, include_path


# Runs

def run(command, log_path, cwd=None):
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise ModelError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return log


def run_deck(name, substitutions, folder):
    """Fill one deck from model/ and run it in ngspice; return its log."""
    with open(os.path.join(ROOT, "model", f"{name}.sp")) as handle:
        deck = handle.read()
    for key, value in substitutions.items():
        deck = deck.replace(key, value)
    path = os.path.join(folder, f"model_{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    print(f"model: ngspice {name}", file=sys.stderr)
    log = run(["ngspice", "-b", path], path[:-3] + ".log")
    failure = FAILURE.search(log)
    if failure:
        raise ModelError(f"{name}: '{failure.group(0).strip()}' in {path[:-3]}.log")
    return log


def run_model(folder, include_path):
    """Compile and run the model's gain bench with the parameters; return its figures."""
    binary = os.path.join(folder, "model_gain")
    print("model: Icarus gain bench", file=sys.stderr)
    run(["iverilog", "-g2012", "-DMODEL_PARAMETERS", f"-I{os.path.dirname(include_path)}", "-o", binary,
         os.path.join(ROOT, "model", "gain_tb.sv"), os.path.join(ROOT, "model", "vga_model.sv")],
        os.path.join(folder, "model_compile.log"))
    log = run(["vvp", "-n", binary], os.path.join(folder, "model_gain.log"))
    return read_figures(log, ["gain8_model", "pole8_model_mhz"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        folder = os.environ.get("SIGNOFF_DIR")
        temperature = os.environ.get("SIGNOFF_TEMP")
        reference = os.environ.get("SIGNOFF_VREF")
        if not (header and netlist and folder and temperature and reference):
            raise ModelError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP and SIGNOFF_VREF must be set")
        folder = os.path.abspath(folder)
        sweep_path = os.path.join(folder, "model_m1_sweep.txt")
        if os.path.exists(sweep_path):
            os.remove(sweep_path)
        substitutions = {"__HEADER__": os.path.abspath(header), "__NETLIST__": os.path.abspath(netlist),
                         "__ROOT__": ROOT, "__OUTPUT__": sweep_path}

        # simulate the blocks
        figures = {}
        log = run_deck("mirror_ratio", substitutions, folder)
        figures.update(read_figures(log, [f"ratio_{index}" for index in range(5)]))
        run_deck("m1_sweep", substitutions, folder)
        log = run_deck("amplifier_gain", substitutions, folder)
        figures.update(read_figures(log, ["amplifier_gain_1", "amplifier_gain_20e3", "amplifier_gain_1e6",
                                          "hold_gain_20e3", "hold_gain_1e6"]))
        log = run_deck("trim_offset", substitutions, folder)
        figures.update(read_figures(log, ["error_0", "error_31", "error_32", "error_63"]))
        sweep = read_sweep(sweep_path)

        # fit the parameters
        parameters, zero = parameters_from(figures, sweep, float(temperature), float(reference))
        text_path, include_path = write_parameters(parameters, folder)
        ratio_sum = sum(figures[f"ratio_{index}"] for index in range(4))
        print(f"model: segment ratios sum to {ratio_sum:.5f}, all four on {figures['ratio_4']:.5f}", file=sys.stderr)
        print(f"model: amplifier mid band {parameters['AMPLIFIER_MIDBAND_GAIN']:.4f}, zero {zero / 1e3:.1f} kHz, "
              f"hold amplifier mid band {parameters['HOLD_MIDBAND_GAIN']:.4f}, "
              f"M1 n {parameters['M1_SLOPE_FACTOR']:.3f}, Ispec {parameters['M1_SPECIFIC_CURRENT_A'] * 1e6:.3f} uA",
              file=sys.stderr)
        print(f"model: parameters in {text_path}", file=sys.stderr)

        # model, then the transistors
        model = run_model(folder, include_path)
        log = run_deck("core_gain", substitutions, folder)
        transistor = read_figures(log, ["gain8"])["gain8"]
        difference = error_pct(model["gain8_model"], transistor)
    except (ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"gain8_model = {model['gain8_model']:.6f}")
    print(f"gain8_transistor = {transistor:.6f}")
    print(f"gain8_error_pct = {difference:.5f}")
    print(f"pole8_model_mhz = {model['pole8_model_mhz']:.5f}")
    print(f"midband_gain = {parameters['AMPLIFIER_MIDBAND_GAIN']:.5f}")
    print(f"trim_step_mv = {parameters['TRIM_STEP_V'] * 1e3:.5f}")
    print(f"pre_trim_error_mv = {abs(parameters['PRE_TRIM_OFFSET_V']) * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
