# ----------------------------------------------------------------------------
# test_measure_quadrature.py
# Tests of mixer.measure.quadrature: I/Q balance, image rejection, the divider's start
# ----------------------------------------------------------------------------
"""Tests of mixer.measure.quadrature: I/Q balance, image rejection, the divider's start."""

import math
import subprocess
import sys

import numpy as np
import pytest

from measure_cases import ROOT, run_cli, write_wave
from mixer import measure
from mixer.measure import MeasureError


# Quadrature channel: I and Q balance and the divider's start

RELEASE = 3e-9
DIV_START = 4.1e-9


def synthetic_iq(phase_error_deg=3.0, q_scale=0.8, glitch_at=None):
    generator = np.random.default_rng(11)
    steps = generator.uniform(0.5e-12, 2.5e-12, 22000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    w = 2 * np.pi * 100e6
    vrf = 0.02 * np.sin(2 * np.pi * 2.4e9 * t)
    vi = 0.05 * np.sin(w * t + 0.7)
    vq = q_scale * 0.05 * np.sin(w * t + 0.7 - np.pi / 2 + np.radians(phase_error_deg))
    vrst = np.where(t < RELEASE, 1.2, 0.0)
    vdiv = np.where(t < DIV_START, 0.0,
                    0.6 + 0.6 * np.tanh(20 * np.sin(2 * np.pi * 2.5e9 * (t - DIV_START))))
    if glitch_at is not None:
        vdiv = np.where(np.abs(t - glitch_at) < 100e-12, 0.0, vdiv)
    return t, {"vi": vi, "vq": vq, "vrf": vrf, "vdiv": vdiv, "vrst": vrst}


def test_iq_balance_known_errors():
    t, c = synthetic_iq()
    gain_i, gain_q, phase, gain_error = measure.iq_balance(t, c["vi"], c["vq"], c["vrf"], 10e-9)
    assert gain_i == pytest.approx(20 * math.log10(2.5), abs=0.02)
    assert gain_error == pytest.approx(20 * math.log10(0.8), abs=0.02)
    assert phase == pytest.approx(3.0, abs=0.1)


def test_iq_balance_swapped_pair_shows_180():
    t, c = synthetic_iq()
    _, _, phase, gain_error = measure.iq_balance(t, c["vq"], c["vi"], c["vrf"], 10e-9)
    assert abs(phase) == pytest.approx(177.0, abs=0.1)
    assert gain_error == pytest.approx(-20 * math.log10(0.8), abs=0.02)


def test_divider_start_known_edge():
    t, c = synthetic_iq()
    start = measure.divider_start(t, c["vdiv"], c["vrst"])
    assert start == pytest.approx(DIV_START - RELEASE, abs=5e-12)


def test_divider_start_late_missing_edge_moves_start():
    # a missing edge in mid-run: the start is taken after it
    t, c = synthetic_iq(glitch_at=DIV_START + 10e-9 + 100e-12)
    start = measure.divider_start(t, c["vdiv"], c["vrst"])
    assert start > 10e-9


def test_divider_start_refuses_a_missing_release_or_a_dead_divider():
    t, c = synthetic_iq()
    with pytest.raises(MeasureError, match="never high"):
        measure.divider_start(t, c["vdiv"], np.zeros_like(t))
    with pytest.raises(MeasureError, match="rising edges"):
        measure.divider_start(t, np.where(t < 5e-9, 0.0, 1.2), c["vrst"])


def test_divider_start_refuses_a_missing_edge_at_the_end():
    t, c = synthetic_iq()
    vdiv = np.where(t > t[-1] - 1e-9, 0.0, c["vdiv"])
    with pytest.raises(MeasureError, match="end of the run"):
        measure.divider_start(t, vdiv, c["vrst"])


def write_iq(path, t, c):
    write_wave(path, t, c)


def test_cli_iq(tmp_path):
    t, c = synthetic_iq()
    write_iq(tmp_path / "wave.txt", t, c)
    run = subprocess.run([sys.executable, "-m", "mixer.measure", "iq", "--wave",
                          str(tmp_path / "wave.txt"), "--t-start", "10e-9"],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["gain_min_db"]) == pytest.approx(20 * math.log10(2.0), abs=0.02)
    assert float(figures["iq_phase_err_deg"]) == pytest.approx(3.0, abs=0.1)
    assert float(figures["iq_gain_err_db"]) == pytest.approx(1.94, abs=0.02)
    assert float(figures["div_start_ns"]) == pytest.approx(1.1, abs=0.01)


@pytest.mark.parametrize("case", ["missing_tone", "short_window", "unparsed_line", "no_column"])
def test_cli_iq_bad_input_fails(tmp_path, case):
    t, c = synthetic_iq()
    start = "10e-9"
    if case == "missing_tone":
        c["vq"] = np.zeros_like(t)
    if case == "short_window":
        start = "25e-9"
    if case == "no_column":
        del c["vdiv"]
    write_iq(tmp_path / "wave.txt", t, c)
    if case == "unparsed_line":
        with open(tmp_path / "wave.txt", "a", encoding="utf-8") as handle:
            handle.write("1e-7 0.1 x 0.2 0.3 0.4\n")
    run = subprocess.run([sys.executable, "-m", "mixer.measure", "iq", "--wave",
                          str(tmp_path / "wave.txt"), "--t-start", start],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 1
    assert "measure: error" in run.stderr
    assert run.stdout == ""


# Quadrature channel over mismatch: image rejection, LO leakage and offsets

def test_image_rejection_known_answers():
    # phase error alone: IRR = (1 + cos phi) / (1 - cos phi) = cot^2(phi / 2)
    assert measure.image_rejection_db(0.0, 2.0) == pytest.approx(
        20 * math.log10(1 / math.tan(math.radians(1.0))), abs=1e-9)
    assert measure.image_rejection_db(0.0, 2.0) == pytest.approx(35.1616, abs=1e-3)
    # gain error alone, g = 1.1: IRR = ((1 + g) / (1 - g))^2 = 21^2
    assert measure.image_rejection_db(20 * math.log10(1.1), 0.0) == pytest.approx(
        20 * math.log10(21.0), abs=1e-9)
    # both: 0.5 dB and 3 degrees
    assert measure.image_rejection_db(0.5, 3.0) == pytest.approx(28.1997, abs=1e-3)
    # small errors tend to 4 / (eps^2 + phi^2)
    eps, phi = 10 ** (0.05 / 20) - 1, math.radians(0.3)
    assert measure.image_rejection_db(0.05, 0.3) == pytest.approx(
        10 * math.log10(4 / (eps ** 2 + phi ** 2)), abs=0.05)


def test_image_rejection_even_in_signs_and_falls_with_errors():
    reference = measure.image_rejection_db(0.4, 1.5)
    for gain_error, phase_error in ((-0.4, 1.5), (0.4, -1.5), (-0.4, -1.5)):
        assert measure.image_rejection_db(gain_error, phase_error) == pytest.approx(
            reference, abs=1e-9)
    assert measure.image_rejection_db(0.8, 1.5) < reference
    assert measure.image_rejection_db(0.4, 3.0) < reference
    # a swapped pair keeps the image: far below zero
    assert measure.image_rejection_db(0.0, 178.0) < -30.0


def test_image_rejection_refuses_exact_match_and_bad_input():
    with pytest.raises(MeasureError, match="unbounded"):
        measure.image_rejection_db(0.0, 0.0)
    for gain_error, phase_error in ((math.nan, 1.0), (0.1, math.inf)):
        with pytest.raises(MeasureError, match="not finite"):
            measure.image_rejection_db(gain_error, phase_error)


def synthetic_mismatch_iq(q_scale=0.9, phase_error_deg=2.0, leak_i=0.003, leak_q=0.0015,
                          offset_i=0.004, offset_q=-0.0025):
    generator = np.random.default_rng(5)
    steps = generator.uniform(0.5e-12, 2.5e-12, 22000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    w = 2 * np.pi * 100e6
    lo = 2 * np.pi * 2.5e9
    vrf = 0.02 * np.sin(2 * np.pi * 2.4e9 * t)
    vi = 0.05 * np.sin(w * t + 0.7) + leak_i * np.sin(lo * t + 0.4) + offset_i
    vq = (q_scale * 0.05 * np.sin(w * t + 0.7 - np.pi / 2 + np.radians(phase_error_deg))
          + leak_q * np.sin(lo * t - 1.1) + offset_q)
    return t, {"vi": vi, "vq": vq, "vrf": vrf}


def run_mismatch_iq(tmp_path, t, columns, start="10e-9"):
    write_wave(tmp_path / "wave.txt", t, columns)
    return run_cli(tmp_path, "mismatch_iq", "--wave", "wave.txt", "--t-start", start)


@pytest.mark.parametrize("q_scale, phase_error, gain_error", [
    (0.9, 2.0, 20 * math.log10(0.9)),
    (1 / 0.9, -2.0, -20 * math.log10(0.9)),
])
def test_cli_mismatch_iq_known_figures(tmp_path, q_scale, phase_error, gain_error):
    t, columns = synthetic_mismatch_iq(q_scale, phase_error)
    result = run_mismatch_iq(tmp_path, t, columns)

    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["iq_gain_err_db"] == pytest.approx(gain_error, abs=0.005)
    assert figures["iq_phase_err_deg"] == pytest.approx(phase_error, abs=0.02)
    # g = 0.9 (or 1 / 0.9) and 2 degrees: 25.122 dB either way
    assert figures["irr_db"] == pytest.approx(25.122, abs=0.05)
    assert figures["lo_leak_i_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["lo_leak_q_mv"] == pytest.approx(1.5, rel=0.01)
    assert figures["if_offset_i_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["if_offset_q_mv"] == pytest.approx(-2.5, abs=0.05)


def test_cli_mismatch_iq_keeps_i_and_q_apart(tmp_path):
    # the same leakage and offsets swapped between the outputs swap the figures
    t, columns = synthetic_mismatch_iq(leak_i=0.0015, leak_q=0.003, offset_i=-0.0025,
                                       offset_q=0.004)
    result = run_mismatch_iq(tmp_path, t, columns)

    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["lo_leak_i_mv"] == pytest.approx(1.5, rel=0.01)
    assert figures["lo_leak_q_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["if_offset_i_mv"] == pytest.approx(-2.5, abs=0.05)
    assert figures["if_offset_q_mv"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("case, message", [
    ("no_q_tone", "no IF tone at vq"),
    ("faint_i_tone", "no IF tone at vi"),
    ("no_rf", "RF tone is absent"),
    ("short_window", "outside the data"),
    ("incoherent_window", "whole periods"),
    ("no_column", "no column 'vq'"),
    ("unparsed_line", "not a number row"),
    ("missing_file", "cannot read"),
    ("empty_file", "empty file"),
])
def test_cli_mismatch_iq_bad_input_fails(tmp_path, case, message):
    t, columns = synthetic_mismatch_iq()
    start = "10e-9"
    arguments = []
    if case == "no_q_tone":
        columns["vq"] = 0.0015 * np.sin(2 * np.pi * 2.5e9 * t)
    if case == "faint_i_tone":
        columns["vi"] = columns["vi"] * 1e-3
    if case == "no_rf":
        columns["vrf"] = np.zeros_like(t)
    if case == "short_window":
        start = "25e-9"
    if case == "incoherent_window":
        arguments = ["--window", "13e-9"]
    if case == "no_column":
        del columns["vq"]
    write_wave(tmp_path / "wave.txt", t, columns)
    if case == "unparsed_line":
        with open(tmp_path / "wave.txt", "a", encoding="utf-8") as handle:
            handle.write("1e-7 0.1 x 0.2\n")
    if case == "missing_file":
        (tmp_path / "wave.txt").unlink()
    if case == "empty_file":
        (tmp_path / "wave.txt").write_text("")
    result = run_cli(tmp_path, "mismatch_iq", "--wave", "wave.txt", "--t-start", start,
                     *arguments)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("measure: error: ")
    assert message in result.stderr
