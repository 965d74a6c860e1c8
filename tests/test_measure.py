# Tests of the bench measurements

import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


# Synthetic loop

def injections(forward, driver_resistance, load_impedance, frequencies):
    """Tian's two injections on a driver (gain K, output resistance Ro) into a load Zb."""
    voltage_rows, current_rows = [], []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        gain, load = forward(s), load_impedance(s)
        # series source of 1 from driver to load
        load_voltage = 1 / (1 + gain + driver_resistance / load)
        driver_voltage = load_voltage - 1
        # shunt current of 1 into the load node
        node = 1 / ((1 + gain) / driver_resistance + 1 / load)
        driver_current = -(1 + gain) * node / driver_resistance
        source_current = -driver_current
        voltage_rows.append([frequency, driver_voltage.real, driver_voltage.imag,
                             frequency, load_voltage.real, load_voltage.imag])
        current_rows.append([frequency, source_current.real, source_current.imag])
    return voltage_rows, current_rows


def grid(start, stop, per_decade=50):
    count = int(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


UNITY = 2 * math.pi * 1e6
POLE = 4 * UNITY


def integrator_two_poles(s):
    # K = 2 * wu/s / (1 + s/p)^2, halved by Ro = Rb below
    return 2 * UNITY / s / (1 + s / POLE) ** 2


def solve_crossover():
    low, high = 0.1, 10.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if 1 / middle / (1 + (middle * UNITY / POLE) ** 2) > 1:
            low = middle
        else:
            high = middle
    return low


def test_tian_recovers_known_return_ratio():
    frequencies = grid(1e3, 1e9)
    voltage_rows, current_rows = injections(integrator_two_poles, 1e3, lambda s: 1e3, frequencies)
    points = measure.tian_loop_gain(voltage_rows, current_rows)
    for frequency, gain in points[::50]:
        s = 2j * math.pi * frequency
        expected = integrator_two_poles(s) / 2
        assert abs(gain - expected) < 1e-6 * abs(expected)


def test_margins_known_answer():
    frequencies = grid(1e3, 1e9)
    voltage_rows, current_rows = injections(integrator_two_poles, 1e3, lambda s: 1e3, frequencies)
    result = measure.margins(measure.tian_loop_gain(voltage_rows, current_rows))
    x = solve_crossover()
    expected_phase = 90 - 2 * math.degrees(math.atan(x * UNITY / POLE))
    expected_gain = -20 * math.log10(UNITY / POLE / 2)
    assert result["crossover_hz"] == pytest.approx(x * 1e6, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(expected_phase, abs=0.3)
    assert result["gain_margin_db"] == pytest.approx(expected_gain, abs=0.2)
    assert not result["gain_margin_bound"]


def test_margins_with_capacitive_load_and_driver_resistance():
    # the load pole moves into the loop: the margin must drop, not stay at 90
    frequencies = grid(1e3, 1e9)

    def load(s):
        return 1e3 / (1 + s * 1e3 * 50e-12)

    def forward(s):
        return 2 * UNITY / s

    voltage_rows, current_rows = injections(forward, 1e3, load, frequencies)
    points = measure.tian_loop_gain(voltage_rows, current_rows)
    for frequency, gain in points[::40]:
        s = 2j * math.pi * frequency
        expected = forward(s) * load(s) / (1e3 + load(s))
        assert abs(gain - expected) < 1e-6 * abs(expected)
    result = measure.margins(points)
    assert 30 < result["phase_margin_deg"] < 89


def test_gain_margin_bound_when_phase_stays_above():
    frequencies = grid(1e3, 1e9)
    voltage_rows, current_rows = injections(lambda s: 2 * UNITY / s / (1 + s / POLE), 1e3,
                                            lambda s: 1e3, frequencies)
    result = measure.margins(measure.tian_loop_gain(voltage_rows, current_rows))
    assert result["gain_margin_bound"]
    assert result["gain_margin_db"] > 40


def write_rows(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_loop(folder, case, pole):
    frequencies = grid(1e3, 1e9)
    voltage_rows, current_rows = injections(lambda s: 2 * UNITY / s / (1 + s / pole) ** 2, 1e3,
                                            lambda s: 1e3, frequencies)
    write_rows(os.path.join(folder, f"loop_{case}_v.txt"), voltage_rows)
    write_rows(os.path.join(folder, f"loop_{case}_i.txt"), current_rows)


@pytest.mark.parametrize("order", [["good", "poor"], ["poor", "good"]])
def test_loop_command_takes_worst_in_either_order(tmp_path, capsys, order):
    write_loop(tmp_path, "good", 8 * UNITY)
    write_loop(tmp_path, "poor", 2 * UNITY)
    assert measure.main(["loop", "--folder", str(tmp_path)] + order) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    poor = measure.margins(measure.tian_loop_gain(
        measure.read_table(os.path.join(tmp_path, "loop_poor_v.txt")),
        measure.read_table(os.path.join(tmp_path, "loop_poor_i.txt"))))
    assert float(printed["phase_margin_deg"]) == pytest.approx(poor["phase_margin_deg"], abs=1e-3)
    assert float(printed["gain_margin_db"]) == pytest.approx(poor["gain_margin_db"], abs=1e-3)


def test_loop_command_fails_on_missing_file(tmp_path):
    write_loop(tmp_path, "good", 8 * UNITY)
    assert measure.main(["loop", "--folder", str(tmp_path), "good", "absent"]) == 1


def test_loop_command_fails_on_garbled_file(tmp_path):
    write_loop(tmp_path, "good", 8 * UNITY)
    with open(os.path.join(tmp_path, "loop_good_i.txt"), "a") as handle:
        handle.write("1e9 nan 0\n")
    assert measure.main(["loop", "--folder", str(tmp_path), "good"]) == 1
    with open(os.path.join(tmp_path, "loop_good_i.txt"), "w") as handle:
        handle.write("frequency re im\n1 2 3\n")
    assert measure.main(["loop", "--folder", str(tmp_path), "good"]) == 1


def test_no_crossover_fails():
    frequencies = grid(1e3, 1e6)
    voltage_rows, current_rows = injections(lambda s: 2 * UNITY / s, 1e3, lambda s: 1e3, frequencies)
    with pytest.raises(measure.MeasureError):
        measure.margins(measure.tian_loop_gain(voltage_rows, current_rows))


# Synthetic steps

def step_rows(steps, tau, stop, points=4000):
    """Each step settles exponentially from the level before it."""
    rows = []
    for k in range(points + 1):
        time = stop * k / points
        level = steps[0][1]
        for start, target in steps[1:]:
            if time >= start:
                level = target + (level - target) * math.exp(-(time - start) / tau)
        rows.append([time, level])
    return rows


@pytest.mark.parametrize("low, high", [(1.0, 10.0), (10.0, 1.0)])
def test_settle_exponential(tmp_path, capsys, low, high):
    tau = 1e-6
    rows = step_rows([(0, low), (2e-6, high)], tau, 40e-6)
    path = os.path.join(tmp_path, "step.txt")
    write_rows(path, rows)
    assert measure.main(["settle", path, "2e-6,40e-6", "--band", "0.01", "--final-share", "0.2"]) == 0
    printed = capsys.readouterr().out
    settled = float(printed.split("settle_us = ")[1].split()[0])
    # 1% of the final value, starting from a step of |high - low|
    expected = tau * math.log(abs(high - low) / (0.01 * high)) * 1e6
    assert settled == pytest.approx(expected, rel=0.02)


def test_settle_takes_worst_step(tmp_path, capsys):
    rows = step_rows([(0, 1.0), (2e-6, 10.0), (20e-6, 1.0)], 1e-6, 40e-6)
    path = os.path.join(tmp_path, "steps.txt")
    write_rows(path, rows)
    assert measure.main(["settle", path, "20e-6,40e-6", "2e-6,20e-6"]) == 0
    settled = float(capsys.readouterr().out.split("settle_us = ")[1].split()[0])
    # the falling step to 1 needs 9 / 0.01 = 900 times, the rising one 9 / 0.1 = 90
    assert settled == pytest.approx(math.log(900), rel=0.02)


def test_settle_fails_on_missing_file(tmp_path):
    assert measure.main(["settle", os.path.join(tmp_path, "none.txt"), "1e-6,2e-6"]) == 1


# Synthetic wake-up

def wake_rows(ready_at, tau, close_at, close_error, tail_error):
    """Output settling from release at 1 us, cal falling at close_at, ready rising at ready_at."""
    rows = []
    for k in range(8001):
        time = 20e-6 * k / 8000
        output = 10e-6 if time < 1e-6 else 10e-6 * (1 - 0.5 * math.exp(-(time - 1e-6) / tau))
        if time < close_at:
            error = close_error
        else:
            error = tail_error + (close_error - tail_error) * math.exp(-(time - close_at) / 0.5e-6)
        ready = 1.8 if time >= ready_at else 0.0
        cal = 1.8 if 1e-6 <= time < close_at else 0.0
        rows.append([time, output, time, error, time, ready, time, cal])
    return rows


def write_final(path, value):
    with open(path, "w") as handle:
        handle.write(f" 1.8 {value:.10e}\n")


def wake_figures(tmp_path, rows, final=10e-6):
    path = os.path.join(tmp_path, "wake.txt")
    final_path = os.path.join(tmp_path, "final.txt")
    write_rows(path, rows)
    write_final(final_path, final)
    return measure.main(["wake", path, "--final-file", final_path, "--release", "1e-6"])


@pytest.mark.parametrize("close_error, tail_error", [(4e-3, -0.2e-3), (-6e-3, 0.3e-3)])
@pytest.mark.parametrize("ready_at", [6e-6, 13e-6])
def test_wake_figures(tmp_path, capsys, close_error, tail_error, ready_at):
    tau = 1e-6
    assert wake_figures(tmp_path, wake_rows(ready_at, tau, 8e-6, close_error, tail_error)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    settled = tau * math.log(0.5 / 0.01)
    assert float(printed["wake_time_us"]) == pytest.approx(max(settled, ready_at - 1e-6) * 1e6, rel=0.01)
    assert float(printed["ready_margin_us"]) == pytest.approx((ready_at - 1e-6 - settled) * 1e6, abs=0.02)
    assert float(printed["close_error_mv"]) == pytest.approx(abs(close_error) * 1e3, rel=1e-3)
    assert float(printed["tran_error_mv"]) == pytest.approx(abs(tail_error) * 1e3, rel=0.01)


def test_wake_final_from_operating_point(tmp_path, capsys):
    # A final value 2% low puts the settled output outside the band for the whole run.
    assert wake_figures(tmp_path, wake_rows(6e-6, 1e-6, 8e-6, 0, 0), final=9.8e-6) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["wake_time_us"]) == pytest.approx(19.0, abs=0.01)


def test_wake_fails_without_ready(tmp_path):
    assert wake_figures(tmp_path, wake_rows(50e-6, 1e-6, 8e-6, 0, 0)) == 1


def test_wake_fails_without_cal_fall(tmp_path):
    rows = [row[:7] + [0.0] for row in wake_rows(6e-6, 1e-6, 8e-6, 0, 0)]
    assert wake_figures(tmp_path, rows) == 1


def test_wake_fails_on_wrong_vector_count(tmp_path):
    assert wake_figures(tmp_path, [row[:6] for row in wake_rows(6e-6, 1e-6, 8e-6, 0, 0)]) == 1


@pytest.mark.parametrize("text", ["", " 1.8 nan\n", " 1.8 0\n", " 1.8 x\n"])
def test_wake_fails_on_bad_final(tmp_path, text):
    path = os.path.join(tmp_path, "wake.txt")
    final_path = os.path.join(tmp_path, "final.txt")
    write_rows(path, wake_rows(6e-6, 1e-6, 8e-6, 0, 0))
    with open(final_path, "w") as handle:
        handle.write(text)
    assert measure.main(["wake", path, "--final-file", final_path, "--release", "1e-6"]) == 1


def test_wake_fails_on_missing_final(tmp_path):
    path = os.path.join(tmp_path, "wake.txt")
    write_rows(path, wake_rows(6e-6, 1e-6, 8e-6, 0, 0))
    assert measure.main(["wake", path, "--final-file", os.path.join(tmp_path, "none.txt"),
                         "--release", "1e-6"]) == 1


# Overshoot and input excursion

def ringing_rows(steps, stop, zeta=0.5, omega=2e6 * math.pi, bump=(0.0, 0.0), points=8000):
    """Second-order steps, with a half-sine input-error bump of (height, start) per step."""
    root = math.sqrt(1 - zeta * zeta)
    rows = []
    for k in range(points + 1):
        time = stop * k / points
        level = steps[0][1]
        error = 0.0
        for start, target in steps[1:]:
            if time >= start:
                elapsed = time - start
                response = 1 - math.exp(-zeta * omega * elapsed) * (
                    math.cos(omega * root * elapsed) + zeta / root * math.sin(omega * root * elapsed))
                level = level + (target - level) * response
                if elapsed < 1e-6:
                    error = bump[0] * math.sin(math.pi * elapsed / 1e-6)
        rows.append([time, level, time, error])
    return rows


@pytest.mark.parametrize("low, high", [(1.0, 10.0), (10.0, 1.0)])
def test_overshoot_second_order(tmp_path, capsys, low, high):
    path = os.path.join(tmp_path, "step.txt")
    write_rows(path, ringing_rows([(0, low), (2e-6, high)], 20e-6, bump=(-3e-3, 0)))
    assert measure.main(["settle", path, "2e-6,20e-6", "--input-error"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    # damping 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)), 16.3%, in either direction
    assert float(printed["step1_overshoot_pct"]) == pytest.approx(16.30, rel=0.01)
    assert float(printed["step1_excursion_mv"]) == pytest.approx(3.0, rel=0.01)


def test_overshoot_zero_without_ringing(tmp_path, capsys):
    path = os.path.join(tmp_path, "step.txt")
    write_rows(path, step_rows([(0, 1.0), (2e-6, 10.0)], 1e-6, 40e-6))
    assert measure.main(["settle", path, "2e-6,40e-6"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("step1_overshoot_pct = ")[1].split()[0]) == pytest.approx(0.0, abs=1e-9)
    assert "excursion" not in printed


@pytest.mark.parametrize("heights", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_excursion_each_step(tmp_path, capsys, heights):
    first = ringing_rows([(0, 1.0), (2e-6, 10.0)], 20e-6, bump=(heights[0], 0))
    second = ringing_rows([(0, 10.0), (2e-6, 1.0)], 20e-6, bump=(-heights[1], 0))
    rows = first + [[row[0] + 20e-6, row[1], row[2] + 20e-6, row[3]] for row in second[1:]]
    path = os.path.join(tmp_path, "step.txt")
    write_rows(path, rows)
    assert measure.main(["settle", path, "2e-6,20e-6", "22e-6,40e-6", "--input-error"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["step1_excursion_mv"]) == pytest.approx(heights[0] * 1e3, rel=0.01)
    assert float(printed["step2_excursion_mv"]) == pytest.approx(heights[1] * 1e3, rel=0.01)


def test_settle_input_error_needs_two_vectors(tmp_path):
    path = os.path.join(tmp_path, "step.txt")
    write_rows(path, step_rows([(0, 1.0), (2e-6, 10.0)], 1e-6, 40e-6))
    assert measure.main(["settle", path, "2e-6,40e-6", "--input-error"]) == 1


def test_settle_fails_on_garbled_file(tmp_path):
    path = os.path.join(tmp_path, "step.txt")
    with open(path, "w") as handle:
        handle.write("0 1\n1e-6 one\n2e-6 1\n")
    assert measure.main(["settle", path, "1e-6,2e-6"]) == 1


# Settling against static values

def test_settle_against_final_files_in_either_order(tmp_path, capsys):
    # an exponential toward 10 from 1, read against a static 10.2: the band opens later
    path = os.path.join(tmp_path, "step.txt")
    write_rows(path, step_rows([(0, 1.0), (2e-6, 10.0)], 1e-6, 40e-6))
    low, high = os.path.join(tmp_path, "low.txt"), os.path.join(tmp_path, "high.txt")
    write_final(low, 10.0)
    write_final(high, 10.2)
    assert measure.main(["settle", path, "2e-6,40e-6", "--final-files", low]) == 0
    near = float(capsys.readouterr().out.split("settle_us = ")[1].split()[0])
    assert near == pytest.approx(math.log(9.0 / 0.1), rel=0.02)
    assert measure.main(["settle", path, "2e-6,40e-6", "--final-files", high]) == 0
    far = float(capsys.readouterr().out.split("settle_us = ")[1].split()[0])
    # 10.2 +- 1% never holds the value at 10, so the last exit is the end of the level
    assert far == pytest.approx(38.0, abs=0.01)


def test_settle_needs_one_final_file_a_step(tmp_path):
    path = os.path.join(tmp_path, "step.txt")
    write_rows(path, step_rows([(0, 1.0), (2e-6, 10.0)], 1e-6, 40e-6))
    final = os.path.join(tmp_path, "final.txt")
    write_final(final, 10.0)
    assert measure.main(["settle", path, "2e-6,20e-6", "20e-6,40e-6", "--final-files", final]) == 1
    assert measure.main(["settle", path, "2e-6,40e-6", "--final-files",
                         os.path.join(tmp_path, "none.txt")]) == 1


def test_settle_named_figures(tmp_path, capsys):
    path = os.path.join(tmp_path, "step.txt")
    write_rows(path, step_rows([(0, 1.0), (2e-6, 10.0)], 1e-6, 40e-6))
    assert measure.main(["settle", path, "2e-6,40e-6", "--figure", "low_settle_us",
                         "--step-prefix", "low_step"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert "settle_us" not in printed and "step1_overshoot_pct" not in printed
    # a 1 to 10 step with a 1 us time constant enters the 1% band of 10 after ln(90) us
    assert float(printed["low_settle_us"]) == pytest.approx(math.log(90), rel=0.02)
    assert float(printed["low_step1_overshoot_pct"]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name", ["", "1st", "low settle", "low-settle"])
def test_settle_refuses_bad_figure_name(tmp_path, name):
    path = os.path.join(tmp_path, "step.txt")
    write_rows(path, step_rows([(0, 1.0), (2e-6, 10.0)], 1e-6, 40e-6))
    with pytest.raises(SystemExit):
        measure.main(["settle", path, "2e-6,40e-6", "--figure", name])


# Wake with a fixed band, worst of several runs

def dark_rows(ready_at, tau, final, step, close_at=8e-6):
    """Output settling to final from final - step after release at 1 us."""
    rows = []
    for row in wake_rows(ready_at, tau, close_at, 1e-3, 0.1e-3):
        time = row[0]
        row[1] = final if time < 1e-6 else final - step * math.exp(-(time - 1e-6) / tau)
        rows.append(row)
    return rows


def dark_figures(tmp_path, cases, extra=()):
    paths, finals = [], []
    for number, (rows, final) in enumerate(cases):
        path = os.path.join(tmp_path, f"dark_{number}.txt")
        final_path = os.path.join(tmp_path, f"dark_final_{number}.txt")
        write_rows(path, rows)
        write_final(final_path, final)
        paths.append(path)
        finals.append(final_path)
    return measure.main(["wake", *paths, "--final-file", *finals, "--release", "1e-6",
                         "--band-current", "80e-9", "--prefix", "dark_", *extra])


def test_wake_fixed_band_known_answer(tmp_path, capsys):
    # 2 uA from its final value decays into +-80 nA after tau*ln(25)
    tau = 1e-6
    assert dark_figures(tmp_path, [(dark_rows(6e-6, tau, 0.1e-6, 2e-6), 0.1e-6)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    settled = tau * math.log(2e-6 / 80e-9)
    assert float(printed["dark_wake_time_us"]) == pytest.approx(5.0, abs=0.01)
    assert float(printed["dark_ready_margin_us"]) == pytest.approx((5e-6 - settled) * 1e6, abs=0.02)
    assert "wake_time_us" not in printed


def test_wake_fixed_band_takes_zero_final(tmp_path, capsys):
    assert dark_figures(tmp_path, [(dark_rows(6e-6, 1e-6, 0.0, 2e-6), 0.0)]) == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wake_worst_of_runs_in_either_order(tmp_path, capsys, order):
    # the slow run sets the wake time and the margin, whichever comes first
    cases = [(dark_rows(12e-6, 3e-6, 0.1e-6, 2e-6), 0.1e-6), (dark_rows(6e-6, 0.5e-6, 0.2e-6, 2e-6), 0.2e-6)]
    assert dark_figures(tmp_path, [cases[k] for k in order]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    slow = 3e-6 * math.log(2e-6 / 80e-9)
    assert float(printed["dark_wake_time_us"]) == pytest.approx(max(11e-6, slow) * 1e6, abs=0.02)
    assert float(printed["dark_ready_margin_us"]) == pytest.approx((11e-6 - slow) * 1e6, abs=0.02)


def test_wake_needs_a_final_file_a_run(tmp_path):
    rows = dark_rows(6e-6, 1e-6, 0.1e-6, 2e-6)
    path = os.path.join(tmp_path, "dark.txt")
    final_path = os.path.join(tmp_path, "final.txt")
    write_rows(path, rows)
    write_final(final_path, 0.1e-6)
    assert measure.main(["wake", path, path, "--final-file", final_path, "--release", "1e-6"]) == 1


def test_wake_fixed_band_must_be_positive(tmp_path):
    assert dark_figures(tmp_path, [(dark_rows(6e-6, 1e-6, 0.1e-6, 2e-6), 0.1e-6)],
                        extra=["--band-current=-1e-9"]) == 1


def test_wake_fails_on_garbled_second_run(tmp_path):
    path = os.path.join(tmp_path, "dark_1.txt")
    assert dark_figures(tmp_path, [(dark_rows(6e-6, 1e-6, 0.1e-6, 2e-6), 0.1e-6)] * 2) == 0
    with open(path, "w") as handle:
        handle.write("1 2 x\n")
    final = os.path.join(tmp_path, "dark_final_0.txt")
    assert measure.main(["wake", os.path.join(tmp_path, "dark_0.txt"), path, "--final-file", final, final,
                         "--release", "1e-6", "--band-current", "80e-9"]) == 1


# Peaks of large steps

def peak_rows(steps, stop, flags=(), points=8000):
    """Second-order output steps, input node at 0.3 V with a bump after each step, path flags."""
    root = math.sqrt(1 - 0.25)
    omega = 2e6 * math.pi
    rows = []
    for k in range(points + 1):
        time = stop * k / points
        level = steps[0][1]
        node = 0.3
        for start, target, bump in steps[1:]:
            if time >= start:
                elapsed = time - start
                response = 1 - math.exp(-0.5 * omega * elapsed) * (
                    math.cos(omega * root * elapsed) + 0.5 / root * math.sin(omega * root * elapsed))
                level = level + (target - level) * response
                if elapsed < 1e-6:
                    node = 0.3 + bump * math.sin(math.pi * elapsed / 1e-6)
        high = 1.0 if any(begin <= time < end for side, begin, end in flags if side == "high") else 0.0
        low = 1.0 if any(begin <= time < end for side, begin, end in flags if side == "low") else 0.0
        rows.append([time, level, time, node, time, high, time, low])
    return rows


def peak_figures(tmp_path, rows, steps, finals):
    path = os.path.join(tmp_path, "large.txt")
    write_rows(path, rows)
    files = []
    for number, value in enumerate(finals):
        name = os.path.join(tmp_path, f"final{number}.txt")
        write_final(name, value)
        files.append(name)
    return measure.main(["peaks", path] + steps + ["--final-files"] + files)


@pytest.mark.parametrize("order", [(1.0, 10.0, 1.0), (10.0, 1.0, 10.0)])
def test_peaks_worst_overshoot_and_node_extremes(tmp_path, capsys, order):
    first, second, third = order
    steps = [(0, first, 0), (2e-6, second, 0.2 if second > first else -0.15),
             (12e-6, third, 0.2 if third > second else -0.15)]
    rows = peak_rows(steps, 22e-6)
    assert peak_figures(tmp_path, rows, ["2e-6,12e-6", "12e-6,22e-6"], [second, third]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    # damping 0.5 overshoots by 16.3% in either direction; the node swings 0.2 V up and 0.15 V down
    assert float(printed["overshoot_pct"]) == pytest.approx(16.30, rel=0.01)
    assert float(printed["in_max_v"]) == pytest.approx(0.5, abs=1e-3)
    assert float(printed["in_min_v"]) == pytest.approx(0.15, abs=1e-3)
    assert "step1_exit_us" not in printed


def test_peaks_worst_of_unequal_overshoots(tmp_path, capsys):
    # a final value 0.5 short of the level makes that step's overshoot the worst, on either step
    steps = [(0, 1.0, 0), (2e-6, 10.0, 0.1), (12e-6, 1.0, -0.1)]
    rows = peak_rows(steps, 22e-6)
    for finals in ([9.5, 1.0], [10.0, 1.5]):
        assert peak_figures(tmp_path, rows, ["2e-6,12e-6", "12e-6,22e-6"], finals) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
        # peak 9 x 16.3% beyond the level, plus 0.5, over a step of 8.5
        expected = (9 * 0.1630 + 0.5) / 8.5
        assert float(printed["overshoot_pct"]) == pytest.approx(expected * 100, rel=0.01)


def test_peaks_exit_time_and_later_error(tmp_path, capsys):
    # high side on from 2.05 to 2.45 us, low side from 12.05 to 12.8 us
    steps = [(0, 1.0, 0), (2e-6, 10.0, 0.2), (12e-6, 1.0, -0.15)]
    rows = peak_rows(steps, 22e-6, flags=[("high", 2.05e-6, 2.45e-6), ("low", 12.05e-6, 12.8e-6)])
    assert peak_figures(tmp_path, rows, ["2e-6,12e-6", "12e-6,22e-6"], [10.0, 1.0]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["step1_exit_us"]) == pytest.approx(0.45, abs=0.01)
    assert float(printed["step2_exit_us"]) == pytest.approx(0.8, abs=0.01)
    # 1 us after the exit the node's bump is over
    assert float(printed["step1_exit_error_mv"]) == pytest.approx(0.0, abs=1e-6)


def test_peaks_fails_on_three_vectors(tmp_path):
    rows = [row[:6] for row in peak_rows([(0, 1.0, 0), (2e-6, 10.0, 0.1)], 12e-6)]
    assert peak_figures(tmp_path, rows, ["2e-6,12e-6"], [10.0]) == 1


def test_peaks_fails_without_final_for_each_step(tmp_path):
    rows = peak_rows([(0, 1.0, 0), (2e-6, 10.0, 0.1)], 12e-6)
    assert peak_figures(tmp_path, rows, ["2e-6,7e-6", "7e-6,12e-6"], [10.0]) == 1


def test_peaks_fails_on_garbled_file(tmp_path):
    path = os.path.join(tmp_path, "large.txt")
    with open(path, "w") as handle:
        handle.write("0 1 0 0.3 0 0 0 0\n1e-6 1 1e-6 x 1e-6 0 1e-6 0\n")
    final = os.path.join(tmp_path, "final.txt")
    write_final(final, 1.0)
    assert measure.main(["peaks", path, "0,1e-6", "--final-files", final]) == 1


# Charge of light pulses

def pulse_rows(gain, current, dark, lost, node_low=0.25, node_high=0.4, first=5e-6, points=20000):
    """Output of four trapezoid pulses from first, 10 us apart, with a share lost from the second."""
    rows = []
    stop = first + 40e-6
    for k in range(points + 1):
        time = stop * k / points
        light = 0.0
        node = 0.3
        for number in range(4):
            start = first + number * 10e-6
            elapsed = time - start
            share = 1 - lost if number == 1 else 1.0
            if 0 <= elapsed < 0.1e-6:
                light = share * current * elapsed / 0.1e-6
                node = node_high
            elif 0.1e-6 <= elapsed < 2.1e-6:
                light = share * current
            elif 2.1e-6 <= elapsed < 2.2e-6:
                light = share * current * (2.2e-6 - elapsed) / 0.1e-6
                node = node_low
        rows.append([time, dark + gain * light, time, node])
    return rows


def pulse_figures(tmp_path, cases):
    arguments = ["pulse"]
    for number, (rows, gain, current) in enumerate(cases):
        path = os.path.join(tmp_path, f"pulse{number}.txt")
        write_rows(path, rows)
        arguments.append(f"{path}:{gain:g}:{current:g}")
    return measure.main(arguments + ["--first", "5e-6"])


@pytest.mark.parametrize("lost", [0.02, -0.03])
def test_pulse_charge_error_with_dark_output(tmp_path, capsys, lost):
    assert pulse_figures(tmp_path, [(pulse_rows(8, 5e-6, 2.4e-6, lost), 8, 5e-6)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["charge_error_pct"]) == pytest.approx(abs(lost) * 100, rel=0.02)
    assert float(printed["in_max_v"]) == pytest.approx(0.4)
    assert float(printed["in_min_v"]) == pytest.approx(0.25)


def test_pulse_wrong_gain_is_caught(tmp_path, capsys):
    # an output at gain 4 read as gain 8 is half the charge
    assert pulse_figures(tmp_path, [(pulse_rows(4, 5e-6, 0.0, 0.0), 8, 5e-6)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["charge_error_pct"]) == pytest.approx(50.0, rel=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_pulse_worst_of_runs_in_either_order(tmp_path, capsys, order):
    cases = [(pulse_rows(1, 40e-6, 0.3e-6, 0.01, node_low=0.12), 1, 40e-6),
             (pulse_rows(1, 80e-6, 0.3e-6, 0.03, node_high=0.5), 1, 80e-6)]
    if order:
        cases.reverse()
    assert pulse_figures(tmp_path, cases) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["charge_error_pct"]) == pytest.approx(3.0, rel=0.02)
    assert float(printed["in_max_v"]) == pytest.approx(0.5)
    assert float(printed["in_min_v"]) == pytest.approx(0.12)


@pytest.mark.parametrize("case", ["pulse.txt", "pulse.txt:8", "pulse.txt:eight:5e-6", "pulse.txt:8:-5e-6"])
def test_pulse_refuses_bad_case(tmp_path, case):
    with pytest.raises(SystemExit):
        measure.main(["pulse", os.path.join(tmp_path, case), "--first", "5e-6"])


def test_pulse_fails_on_missing_or_short_file(tmp_path):
    assert measure.main(["pulse", os.path.join(tmp_path, "none.txt") + ":8:5e-6", "--first", "5e-6"]) == 1
    rows = [row for row in pulse_rows(8, 5e-6, 0.0, 0.0) if row[0] < 30e-6]
    path = os.path.join(tmp_path, "short.txt")
    write_rows(path, rows)
    assert measure.main(["pulse", path + ":8:5e-6", "--first", "5e-6"]) == 1
