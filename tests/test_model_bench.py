# Tests of the model bench's parsing and arithmetic

import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

THERMAL = model.thermal_voltage(27.0)


def ekv_sweep(slope_factor, specific, threshold, temperature=27.0):
    """M1's drain current against its gate voltage in EKV form, 2 mV steps."""
    thermal = model.thermal_voltage(temperature)
    rows = []
    for step in range(401):
        gate = 0.2 + 0.002 * step
        rows.append([gate, specific * math.log1p(math.exp((gate - threshold) / (2 * slope_factor * thermal))) ** 2])
    return rows


# Figures

def test_figures_read_by_name():
    text = "Note: gmin stepping\nratio_0 = 0.9993\n gain8 = 7.99071 \nother = 3\n"
    assert model.read_figures(text, ["ratio_0", "gain8"]) == {"ratio_0": 0.9993, "gain8": 7.99071}


def test_missing_figure_fails():
    with pytest.raises(model.ModelError, match="missing figures: gain8"):
        model.read_figures("ratio_0 = 1\n", ["ratio_0", "gain8"])


def test_garbled_figure_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_figures("gain8 = 7.99x\n", ["gain8"])
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_figures("gain8 = nan\n", ["gain8"])


def test_figure_printed_twice_fails():
    with pytest.raises(model.ModelError, match="twice"):
        model.read_figures("gain8 = 1\ngain8 = 2\n", ["gain8"])


def test_simulator_error_is_found():
    with open(os.path.join(CASES, "model_deck_error.log")) as handle:
        log = handle.read()
    assert model.FAILURE.search(log).group(0).strip().lower() == "error"
    # figures named error_N are not failures
    assert model.FAILURE.search("error_0 = -0.0169\nerror_63 = 0.0159\n") is None


# M1 sweep

def test_garbled_sweep_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_sweep(os.path.join(CASES, "model_sweep_garbled.txt"))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.read_sweep(str(tmp_path / "none.txt"))


def test_gm_over_current_of_an_exponential():
    # weak inversion: I = I0 exp(Vg / (n Ut)), so gm/I = 1/(n Ut) at every current
    rows = [[0.002 * step, 1e-12 * math.exp(0.002 * step / (1.4 * THERMAL))] for step in range(500)]
    assert model.gm_over_current(rows, 1e-6) == pytest.approx(1 / (1.4 * THERMAL), rel=1e-6)


def test_gm_over_current_out_of_range_fails():
    rows = ekv_sweep(1.5, 40e-6, 0.63)
    with pytest.raises(model.ModelError, match="does not reach"):
        model.gm_over_current(rows, 1.0)


def test_ekv_fit_recovers_its_parameters():
    slope_factor, specific, threshold = model.fit_ekv(ekv_sweep(1.55, 38.8e-6, 0.63), 27.0)
    assert slope_factor == pytest.approx(1.55, rel=2e-3)
    assert specific == pytest.approx(38.8e-6, rel=1e-2)
    assert threshold == pytest.approx(0.63, abs=1e-3)


def test_ekv_fit_at_another_corner():
    slope_factor, specific, threshold = model.fit_ekv(ekv_sweep(1.3, 10e-6, 0.5, 125.0), 125.0)
    assert slope_factor == pytest.approx(1.3, rel=2e-3)
    assert specific == pytest.approx(10e-6, rel=1e-2)
    assert threshold == pytest.approx(0.5, abs=1e-3)


# Amplifier, trim, accuracy

def test_amplifier_fit_known_answer():
    def gain(frequency):
        return 0.21 * math.sqrt(1 + (92e3 / frequency) ** 2)
    midband, zero = model.amplifier_fit(20e3, gain(20e3), 1e6, gain(1e6))
    assert midband == pytest.approx(0.21, rel=1e-9)
    assert zero == pytest.approx(92e3, rel=1e-9)


def test_amplifier_fit_swapped_points_fail():
    with pytest.raises(model.ModelError):
        model.amplifier_fit(1e6, 0.21, 20e3, 1.0)
    with pytest.raises(model.ModelError):
        model.amplifier_fit(20e3, 0.21, 1e6, 1.0)


def test_trim_figures_known_answer():
    offset, step = model.trim_figures(-0.0169264, -0.000739142, -0.000220617, 0.0159632)
    assert offset == pytest.approx(-0.00047988, rel=1e-4)
    assert step == pytest.approx(0.0328896 / 63, rel=1e-6)


def test_trim_falling_with_code_fails():
    with pytest.raises(model.ModelError, match="rise with the code"):
        model.trim_figures(0.0159632, -0.000220617, -0.000739142, -0.0169264)


def test_static_accuracy_known_answer():
    # loop gain 1e4 x 1e-4 S x 1 MOhm = 1e6
    assert model.static_accuracy(1e4, 1e-4) == pytest.approx(1e6 / (1e6 + 1), rel=1e-12)
    with pytest.raises(model.ModelError):
        model.static_accuracy(-1, 1e-4)


def test_error_pct_both_orders():
    assert model.error_pct(8.16, 8.0) == pytest.approx(2.0)
    assert model.error_pct(8.0, 8.16) == pytest.approx(100 * (1 - 8.0 / 8.16))
    assert model.error_pct(4.0, 8.0) == pytest.approx(50.0)
    with pytest.raises(model.ModelError):
        model.error_pct(8.0, 0.0)


def test_bench_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1


# Model in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def compile_and_run(tmp_path, top, sources, defines=(), include=None, plusargs=()):
    binary = str(tmp_path / top)
    command = ["iverilog", "-g2012", "-o", binary] + [f"-D{name}" for name in defines]
    if include:
        command.append(f"-I{include}")
    subprocess.run(command + [os.path.join(ROOT, source) for source in sources], check=True)
    return subprocess.run(["vvp", "-n", binary] + list(plusargs), capture_output=True, text=True, check=True).stdout


@needs_icarus
def test_model_gain_known_answer(tmp_path):
    shutil.copy(os.path.join(CASES, "model_parameters_half.svh"), tmp_path / "model_parameters.svh")
    output = compile_and_run(tmp_path, "gain", ["model/gain_tb.sv", "model/vga_model.sv"],
                             ["MODEL_PARAMETERS"], str(tmp_path))
    figures = model.read_figures(output, ["gain8_model", "pole8_model_mhz"])
    assert figures["gain8_model"] == pytest.approx(3.5, rel=1e-4)


@needs_icarus
def test_controller_finds_the_nearest_code(tmp_path):
    output = compile_and_run(tmp_path, "wake", ["model/wake_tb.sv", "model/vga_model.sv", "rtl/vga_ctrl.sv"],
                             plusargs=[f"+out={tmp_path / 'wake.txt'}"])
    figures = model.read_figures(output, ["wake_failures", "wake_worst_residual_mv"])
    assert figures["wake_failures"] == 0
    # nearest code: within half a step and the comparator's flip error
    assert figures["wake_worst_residual_mv"] < 0.5 * 0.517 + 0.05


@needs_icarus
def test_model_trim_transfer_known_answer(tmp_path):
    # defaults: -0.55472 mV at the centre, 0.517019 mV a step, so code 0 is 31.5 steps below
    path = tmp_path / "trim.txt"
    output = compile_and_run(tmp_path, "trim", ["model/trim_tb.sv", "model/vga_model.sv"],
                             plusargs=[f"+out={path}"])
    assert "nearest code 33" in output
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    errors = {int(code): float(error) for code, error in rows}
    assert len(errors) == 64
    assert errors[0] == pytest.approx(-0.55472 - 31.5 * 0.517019, abs=1e-4)
    assert errors[63] == pytest.approx(-0.55472 + 31.5 * 0.517019, abs=1e-4)


@needs_icarus
def test_unknown_parameter_stops_the_model(tmp_path):
    shutil.copy(os.path.join(CASES, "model_parameters_unknown.svh"), tmp_path / "model_parameters.svh")
    with pytest.raises(model.ModelError, match="iverilog exited"):
        model.run_model(str(tmp_path), str(tmp_path / "model_parameters.svh"))
    assert "UNIT_RATIO_9" in (tmp_path / "model_compile.log").read_text()
