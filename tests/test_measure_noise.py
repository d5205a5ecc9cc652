# ----------------------------------------------------------------------------
# test_measure_noise.py
# Tests of mixer.measure.noise: frozen-LO noise of the single channel
# ----------------------------------------------------------------------------
"""Tests of mixer.measure.noise: frozen-LO noise of the single channel."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure_cases import ROOT, T_START, write_wave
from mixer.measure import (MeasureError, balanced_fraction, check_states_differ, input_noise_nv,
                           part_noise, read_contributions, read_values)


# Frozen-LO noise

def test_balanced_fraction_of_trapezoid_lo():
    period, rise, swing, threshold = 400e-12, 40e-12, 0.6, 0.15
    generator = np.random.default_rng(11)
    t = np.concatenate(([0.0], np.cumsum(generator.uniform(1e-12, 5e-12, 10000))))
    corners = [0.0, rise, period / 2, period / 2 + rise, period]
    vlo = np.interp(t % period, corners, [-swing, swing, swing, -swing, -swing])

    # Two edges a period, each inside the band for threshold / swing * rise
    expected = 2 * (threshold / swing * rise) / period

    fraction = balanced_fraction(t, vlo, threshold, T_START)

    assert expected == pytest.approx(0.05)
    assert fraction == pytest.approx(expected, rel=1e-6)


def test_input_noise_hand_case():
    # S = 0.8 * 30^2 + 0.2 * 50^2 = 1220 nV^2/Hz; 12 dB is 3.98107x
    assert input_noise_nv(30e-9, 50e-9, 0.2, 12.0) == pytest.approx(8.773632, rel=1e-5)
    # S = 0.8 * 50^2 + 0.2 * 30^2 = 2180 nV^2/Hz
    assert input_noise_nv(50e-9, 30e-9, 0.2, 12.0) == pytest.approx(11.728221, rel=1e-5)

    with pytest.raises(MeasureError):
        input_noise_nv(-1e-9, 30e-9, 0.2, 12.0)
    with pytest.raises(MeasureError):
        input_noise_nv(30e-9, 50e-9, 1.2, 12.0)
    with pytest.raises(MeasureError):
        input_noise_nv(30e-9, 50e-9, 0.2, math.inf)


# Noise contributions

CONTRIBUTIONS = """frequency = 1.0000000000e+08
onoise_spectrum = 1.0e-08
inoise_spectrum = 2.5e-09
onoise_n.xbody.xrf_input.xrp.nr1 = 3.0e-09
onoise_n.xbody.xrf_input.xrp.nr1_body thermal noise = 2.9e-09
onoise_n.xbody.xrf_input.xrn.nr1 = 4.0e-09
onoise_n.xbody.xrf_input.xrn.nr1_body thermal noise = 3.9e-09
onoise_n.xbody.xcore.xm1.nsg13_lv_nmos = 5.0e-09
onoise_n.xbody.xcore.xm1.nsg13_lv_nmos_idid = 4.0e-09
"""


def test_part_noise_sums_device_totals(tmp_path):
    path = tmp_path / "contrib.txt"
    path.write_text(CONTRIBUTIONS)
    contributions = read_contributions(str(path))
    # totals 3 and 4 nV add to 5 nV; the generator lines below them are not counted again
    assert part_noise(contributions, "xrf_input.") == pytest.approx(5.0e-09, rel=1e-9)
    assert part_noise(contributions, "xcore.xm1") == pytest.approx(5.0e-09, rel=1e-9)
    assert part_noise(contributions, "xrp.|xcore.xm1") == pytest.approx(34e-18 ** 0.5, rel=1e-9)
    with pytest.raises(MeasureError):
        part_noise(contributions, "xif_buffer")


def test_cli_noise_part(tmp_path):
    t = np.arange(0, 30e-9, 2e-12)
    vrf = 0.02 * np.sin(2 * np.pi * 2.4e9 * t)
    vif = 0.04 * np.sin(2 * np.pi * 100e6 * t)
    vlo = np.full_like(t, 0.6)
    write_wave(tmp_path / "wave.txt", t, {"vif": vif, "vrf": vrf, "vlo": vlo})
    (tmp_path / "noise.txt").write_text(
        "onoise_sw = 2e-08\nonoise_bal = 1e-08\nv_threshold = 0.15\n")
    (tmp_path / "contrib.txt").write_text(CONTRIBUTIONS)
    result = subprocess.run(
        [sys.executable, "-m", "mixer.measure", "noise", "--wave", "wave.txt",
         "--noise", "noise.txt", "--t-start", "5e-9",
         "--contrib", "contrib.txt", "--part", "rf_bias=xrf_input."],
        cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    # never balanced, gain 2 (6.02 dB): 20 nV out is 10 nV in, 5 nV of bias
    # network is 2.5 nV in
    assert float(figures["vn_nv"]) == pytest.approx(10.0, rel=1e-3)
    assert float(figures["rf_bias_nv"]) == pytest.approx(2.5, rel=1e-3)


def run_noise_cli(tmp_path, noise_text):
    # LO triangle between -0.6 and +0.6 V, period 400 ps: |vlo| < v for v / 0.6
    # of the time
    t = np.arange(0, 30e-9, 1e-12)
    phase = (t / 400e-12) % 1.0
    vlo = 0.6 * (4 * np.abs(phase - 0.5) - 1)
    vrf = 0.02 * np.sin(2 * np.pi * 2.4e9 * t)
    vif = 0.02 * np.sin(2 * np.pi * 100e6 * t)
    write_wave(tmp_path / "wave.txt", t, {"vif": vif, "vrf": vrf, "vlo": vlo})
    (tmp_path / "noise.txt").write_text(noise_text)
    return subprocess.run(
        [sys.executable, "-m", "mixer.measure", "noise", "--wave", "wave.txt",
         "--noise", "noise.txt", "--t-start", "5e-9"],
        cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True, text=True, check=False)


def test_cli_noise_threshold_from_bench(tmp_path):
    # the threshold comes from the noise file: 0.15 V is a quarter of the time,
    # 0.30 V half of it
    for threshold, expected in ((0.15, 0.25), (0.30, 0.5)):
        result = run_noise_cli(
            tmp_path, f"onoise_sw = 2e-08\nonoise_bal = 1e-08\nv_threshold = {threshold}\n")
        assert result.returncode == 0, result.stderr
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        assert float(figures["frac_balanced"]) == pytest.approx(expected, abs=2e-3)


def test_cli_noise_needs_threshold(tmp_path):
    for text in ("onoise_sw = 2e-08\nonoise_bal = 1e-08\n",
                 "onoise_sw = 2e-08\nonoise_bal = 1e-08\nv_threshold = -0.2\n",
                 "onoise_sw = 2e-08\nonoise_bal = 1e-08\nv_threshold = x\n"):
        result = run_noise_cli(tmp_path, text)
        assert result.returncode != 0
        assert "measure: error" in result.stderr


def test_frozen_states_must_differ():
    # the noise bench's own figures at tt (tests/cases/noise_states_tt.txt)
    values = read_values(str(ROOT / "tests" / "cases" / "noise_states_tt.txt"))
    check_states_differ(values["onoise_sw"], values["onoise_bal"])
    assert values["onoise_sw"] > 1.2 * values["onoise_bal"]
    with pytest.raises(MeasureError, match="not frozen"):
        check_states_differ(7.0e-9, 7.1e-9)
    with pytest.raises(MeasureError, match="not frozen"):
        check_states_differ(7.1e-9, 7.0e-9)
