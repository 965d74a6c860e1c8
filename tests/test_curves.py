# Datasheet curve readers

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import curves  # noqa: E402


def gain_log(gains=(1, 2, 4, 8)):
    lines = []
    for gain in gains:
        for share in (0.1, 1.0):
            current = 80e-6 * share / gain
            lines.append(f"curve: gain {gain}, input {current:g} A, ratio {gain * 0.999:g}")
    return "\n".join(lines) + "\n"


def test_gain_curve_reads_each_gain():
    read = curves.gain_curve(gain_log())
    assert sorted(read) == [1, 2, 4, 8]
    assert read[8][1] == (pytest.approx(10e-6), pytest.approx(7.992))


def test_gain_curve_needs_every_gain():
    with pytest.raises(curves.CurveError):
        curves.gain_curve(gain_log((1, 2, 4)))


def test_bandwidth_curve_adds_the_main_point_in_order():
    text = "curve: input 5e-6 A, f3db 864902 Hz\ncurve: input 1e-6 A, f3db 262206 Hz\nf3db_mhz = 1.5958\n"
    points = curves.bandwidth_curve(text)
    assert [p[0] for p in points] == [1e-6, 5e-6, 10e-6]
    assert points[-1][1] == pytest.approx(1.5958e6)


def test_bandwidth_curve_fails_without_its_figure():
    with pytest.raises(curves.CurveError):
        curves.bandwidth_curve("curve: input 5e-6 A, f3db 864902 Hz\ncurve: input 1e-6 A, f3db 262206 Hz\n")


def test_trim_transfer_keeps_sign_and_order():
    points = curves.trim_transfer("code 63: error 0.0157 V\ncode 0: error -0.0168 V\n")
    assert points == [(0, -0.0168), (63, 0.0157)]


def test_margins_put_full_scale_at_its_current():
    text = "".join(f"loop g{g}_low: crossover 0.215 MHz, phase margin 75.6 deg, gain margin 45 dB\n"
                   f"loop g{g}_full: crossover 5 MHz, phase margin {60 + g} deg, gain margin 18 dB\n"
                   for g in (1, 2, 4, 8))
    read = curves.margins(text)
    assert read[1] == [(1e-6, 75.6), (80e-6, 61.0)]
    assert read[8] == [(1e-6, 75.6), (10e-6, 68.0)]


def test_wake_transient_rejects_garbled_rows():
    with pytest.raises(curves.CurveError):
        curves.wake_transient("0 1 0 2 0 0 0 0\n1e-6 x 1e-6 2 1e-6 1.8 1e-6 0\n")


def test_wake_transient_needs_ready():
    with pytest.raises(curves.CurveError):
        curves.wake_transient("0 1 0 2 0 0 0 0\n1e-6 1 1e-6 2 1e-6 0 1e-6 0\n")


def test_missing_file_fails(tmp_path):
    assert curves.main(["--spec", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
