# ----------------------------------------------------------------------------
# test_measure_spectrum.py
# Tests of mixer.measure.spectrum: tones, gain, leakage, offset, the gain budget
# ----------------------------------------------------------------------------
"""Tests of mixer.measure.spectrum: tones, gain, leakage, offset, the gain budget."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure_cases import ROOT, T_START, run_cli, synthetic_wave, write_wave
from mixer.measure import (MeasureError, conversion_gain_db, gain_budget, line_spectrum,
                           lo_leakage_mv, offset_mv, tone)


def test_gain_leakage_offset():
    t, vif, vrf = synthetic_wave()

    assert conversion_gain_db(t, vif, vrf, T_START) == pytest.approx(20 * math.log10(2.5), abs=0.05)
    assert lo_leakage_mv(t, vif, T_START) == pytest.approx(3.0, rel=0.02)
    assert offset_mv(t, vif, T_START) == pytest.approx(4.0, abs=0.1)
    assert abs(tone(t, vrf, 2.4e9, T_START)) == pytest.approx(0.02, rel=0.002)


def test_tone_refuses_bad_windows():
    t, vif, _ = synthetic_wave()

    with pytest.raises(MeasureError, match="whole periods"):
        tone(t, vif, 135e6, T_START)
    with pytest.raises(MeasureError, match="outside the data"):
        tone(t, vif, 100e6, t[-1] - 10e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        offset_mv(t, vif, -1e-9)


def test_cli_gain(tmp_path):
    t, vif, vrf = synthetic_wave()
    write_wave(tmp_path / "wave.txt", t, {"vif": vif, "vrf": vrf})

    result = run_cli(tmp_path, "gain", "--wave", "wave.txt", "--t-start", str(T_START))

    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(2.5), abs=0.05)
    assert float(figures["if_mv"]) == pytest.approx(50.0, rel=0.01)


def test_line_spectrum_matches_tone():
    t, vif, _ = synthetic_wave()
    freqs, amplitudes = line_spectrum(t, vif, T_START)
    assert freqs[1] == pytest.approx(50e6)
    assert amplitudes[0] == pytest.approx(0.004, abs=1e-4)
    assert amplitudes[np.argmin(abs(freqs - 100e6))] == pytest.approx(0.05, rel=1e-3)
    assert amplitudes[np.argmin(abs(freqs - 2.5e9))] == pytest.approx(0.003, rel=2e-2)
    assert amplitudes[np.argmin(abs(freqs - 1.0e9))] < 1e-5


def run_tones(tmp_path, *tones):
    t = np.arange(0, 30e-9, 1e-12)
    columns = {"va": 0.030 * np.sin(2 * np.pi * 2.4e9 * t) + 0.010 * np.cos(2 * np.pi * 100e6 * t),
               "vb": 0.002 * np.sin(2 * np.pi * 100e6 * t + 1.0)}
    write_wave(tmp_path / "wave.txt", t, columns)
    return subprocess.run(
        [sys.executable, "-m", "mixer.measure", "tones", "--wave", "wave.txt",
         "--t-start", "5e-9", *[f"--tone={text}" for text in tones]],
        cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True, text=True, check=False)


def test_cli_tones_known_amplitudes(tmp_path):
    result = run_tones(tmp_path, "rf=va@2.4e9", "if_a=va@100e6", "if_b=vb@100e6")
    assert result.returncode == 0, result.stderr
    figures = {k: float(v) for k, v in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["rf_mv"] == pytest.approx(30.0, rel=1e-3)
    assert figures["if_a_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["if_b_mv"] == pytest.approx(2.0, rel=1e-3)


def test_cli_tones_bad_input_fails(tmp_path):
    for tones in (("rf=vc@2.4e9",), ("rf=va",), ("rf=va@fast",), ("=va@2.4e9",),
                  ("rf=va@2.43e9",), ()):
        result = run_tones(tmp_path, *tones)
        assert result.returncode != 0, tones
        assert "measure: error" in result.stderr or "error" in result.stderr


def test_gain_budget_known_terms():
    gm = math.pi / 2 / 800.0          # (2 / pi) gm 800 ohm = 1: an ideal core of 0 dB
    terms = dict(gain_budget(pin=0.02, gate=0.01, ifc=0.005, out=0.0025, gm=gm, z_load=400.0))
    assert terms["coupling_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert terms["rf_pair_db"] == pytest.approx(0.0, abs=1e-9)
    assert terms["load_db"] == pytest.approx(-6.0206, abs=1e-4)
    # core -6.02 dB, of which the load takes -6.02: switching loses nothing
    assert terms["switching_db"] == pytest.approx(0.0, abs=1e-9)
    assert terms["follower_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert terms["total_db"] == pytest.approx(-18.0618, abs=1e-4)
    assert sum(v for k, v in terms.items() if k != "total_db") == pytest.approx(terms["total_db"])


def test_gain_budget_swapped_nodes_show():
    gm = math.pi / 2 / 800.0
    forward = dict(gain_budget(pin=0.02, gate=0.01, ifc=0.005, out=0.0025, gm=gm, z_load=800.0))
    swapped = dict(gain_budget(pin=0.01, gate=0.02, ifc=0.0025, out=0.005, gm=gm, z_load=800.0))
    assert forward["coupling_db"] == pytest.approx(-swapped["coupling_db"])
    assert forward["follower_db"] == pytest.approx(-swapped["follower_db"])
    assert forward["switching_db"] == pytest.approx(-6.0206, abs=1e-4)


def test_gain_budget_bad_input():
    for bad in ({"gm": 0.0}, {"z_load": -1.0}, {"ifc": math.nan}, {"pin": 0.0}):
        arguments = dict(pin=0.02, gate=0.01, ifc=0.005, out=0.0025, gm=1e-3, z_load=800.0)
        arguments.update(bad)
        with pytest.raises(MeasureError):
            gain_budget(**arguments)
