# ----------------------------------------------------------------------------
# test_measure.py
# Tests of the mixer measurement module
# ----------------------------------------------------------------------------
"""Tests of the mixer measurement module."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from mixer import measure  # noqa: E402
from mixer.measure import (MeasureError, balanced_fraction, gain_budget, compression_search,  # noqa: E402
                           check_states_differ, conversion_gain_db, input_noise_nv, lo_leakage_mv, offset_mv,
                           line_spectrum, part_noise, read_contributions, read_values, read_wave, tone,
                           worst_settle)

T_START = 5e-9


# Synthetic mixer output

def synthetic_wave():
    generator = np.random.default_rng(7)
    steps = generator.uniform(1e-12, 5e-12, 10000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    vrf = 0.02 * np.sin(2 * np.pi * 2.4e9 * t)
    vif = (0.05 * np.sin(2 * np.pi * 100e6 * t + 0.7)
           + 0.003 * np.sin(2 * np.pi * 2.5e9 * t + 1.9)
           + 0.004)
    return t, vif, vrf


def write_wave(path, t, columns):
    names = " ".join(["time", *columns])
    table = np.column_stack([t, *columns.values()])
    np.savetxt(path, table, fmt="%.12e", header=names, comments="")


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


# Compression search

def tanh_gain(amplitude, corner=0.2, gain_0=10.0):
    ratio = amplitude / corner
    return gain_0 + 20 * math.log10(math.tanh(ratio) / ratio)


def exact_compression(law, a_ref=0.020):
    target = law(a_ref) - 1
    low, high = a_ref, 5.0
    while high - low > 1e-9:
        middle = (low + high) / 2
        low, high = (middle, high) if law(middle) > target else (low, middle)
    return (low + high) / 2


def test_compression_search_finds_the_1db_point():
    calls = []

    def counted(amplitude):
        calls.append(amplitude)
        return tanh_gain(amplitude)

    estimate, runs = compression_search(counted)

    assert estimate == pytest.approx(exact_compression(tanh_gain), rel=0.02)
    assert len(calls) <= 4
    assert [amplitude for amplitude, _ in runs] == calls
    assert calls[:3] == [0.020, 0.100, 0.150]


def test_compression_search_refuses_bad_laws():
    with pytest.raises(MeasureError, match="does not fall"):
        compression_search(lambda amplitude: 10 + 20 * amplitude)
    with pytest.raises(MeasureError, match="not finite"):
        compression_search(lambda amplitude: math.nan if amplitude > 0.1 else 10.0)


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


def test_worst_settle_keeps_sign_and_node():
    assert worst_settle({"outp": -7e-3, "outn": 3e-3}) == ("outp", pytest.approx(7.0))
    assert worst_settle({"outp": 3e-3, "outn": -7e-3}) == ("outn", pytest.approx(7.0))
    assert worst_settle({"outp": 7e-3, "outn": -3e-3}) == ("outp", pytest.approx(7.0))
    with pytest.raises(MeasureError):
        worst_settle({})


# Garbled inputs

GOOD_HEADER = "time vif vrf\n"


@pytest.mark.parametrize("text, message", [
    ("time vrf\n0 1\n1e-12 2\n", "no column 'vif'"),
    (GOOD_HEADER + "0 1 2\n1e-12 volts 2\n", "not a number"),
    (GOOD_HEADER + "0 1 2\n1e-12 1\n", "header has 3"),
    (GOOD_HEADER + "0 1 2\n", "fewer than 2"),
    (GOOD_HEADER + "0 1 2\n1e-12 nan 2\n", "NaN"),
    (GOOD_HEADER + "0 1 2\n2e-12 1 2\n2e-12 1 2\n", "not strictly increasing"),
])
def test_garbled_wave(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)

    with pytest.raises(MeasureError, match=message):
        read_wave(str(path), ["vif", "vrf"])


def test_garbled_values(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wave(str(tmp_path / "absent.txt"), ["vif"])

    path = tmp_path / "noise.txt"
    path.write_text("onoise_sw = 3e-08\n")
    with pytest.raises(MeasureError, match="onoise_bal"):
        read_values(str(path), ["onoise_sw", "onoise_bal"])

    path.write_text("")
    with pytest.raises(MeasureError, match="no settle values"):
        worst_settle(read_values(str(path)))


# Command line

def run_cli(tmp_path, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "mixer.measure", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_cli_gain(tmp_path):
    t, vif, vrf = synthetic_wave()
    write_wave(tmp_path / "wave.txt", t, {"vif": vif, "vrf": vrf})

    result = run_cli(tmp_path, "gain", "--wave", "wave.txt", "--t-start", str(T_START))

    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(2.5), abs=0.05)
    assert float(figures["if_mv"]) == pytest.approx(50.0, rel=0.01)


def test_cli_missing_file(tmp_path):
    result = run_cli(tmp_path, "gain", "--wave", "absent.txt", "--t-start", "5e-9")

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("measure: error: cannot read")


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


def test_line_spectrum_matches_tone():
    t, vif, _ = synthetic_wave()
    freqs, amplitudes = line_spectrum(t, vif, T_START)
    assert freqs[1] == pytest.approx(50e6)
    assert amplitudes[0] == pytest.approx(0.004, abs=1e-4)
    assert amplitudes[np.argmin(abs(freqs - 100e6))] == pytest.approx(0.05, rel=1e-3)
    assert amplitudes[np.argmin(abs(freqs - 2.5e9))] == pytest.approx(0.003, rel=2e-2)
    assert amplitudes[np.argmin(abs(freqs - 1.0e9))] < 1e-5


def test_frozen_states_must_differ():
    # the noise bench's own figures at tt (tests/cases/noise_states_tt.txt)
    values = read_values(str(ROOT / "tests" / "cases" / "noise_states_tt.txt"))
    check_states_differ(values["onoise_sw"], values["onoise_bal"])
    assert values["onoise_sw"] > 1.2 * values["onoise_bal"]
    with pytest.raises(MeasureError, match="not frozen"):
        check_states_differ(7.0e-9, 7.1e-9)
    with pytest.raises(MeasureError, match="not frozen"):
        check_states_differ(7.1e-9, 7.0e-9)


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


# Records on the model: compression point and IIP3

def test_compression_point_interpolates_in_either_order():
    amplitudes = [0.01, 0.1, 0.2]
    gains = [6.0, 5.5, 4.5]
    assert measure.compression_point(amplitudes, gains) == pytest.approx(0.1 * 2 ** 0.5)
    # 1 dB under 6 dB a third of the way (in dB of amplitude) from 0.1 to 0.2
    gains = [6.0, 5.5, 4.0]
    expected = 10 ** (math.log10(0.1) + (math.log10(0.2) - math.log10(0.1)) / 3)
    assert measure.compression_point(amplitudes, gains) == pytest.approx(expected)
    assert measure.compression_point(amplitudes[::-1], gains[::-1]) == pytest.approx(expected)


def test_compression_point_refuses_a_flat_or_garbled_curve():
    with pytest.raises(measure.MeasureError):
        measure.compression_point([0.01, 0.1, 0.2], [6.0, 5.9, 5.8])
    with pytest.raises(measure.MeasureError):
        measure.compression_point([0.01, 0.1], [6.0, 4.0])
    with pytest.raises(measure.MeasureError):
        measure.compression_point([0.01, 0.1, float("nan")], [6.0, 5.0, 4.0])


def test_iip3_of_a_cubic():
    # y = x - x^3 / 3 with two 10 mV tones: IIP3 = sqrt(4/3 * 1 / (1/3)) = 2 V
    t = np.arange(4001) * 0.05e-9
    a = 0.01
    x = a * np.sin(2 * np.pi * 95e6 * t) + a * np.sin(2 * np.pi * 105e6 * t)
    y = x - x ** 3 / 3
    fundamental = abs(measure.tone(t, y, 95e6, 0.0, 200e-9))
    im3 = abs(measure.tone(t, y, 85e6, 0.0, 200e-9))
    assert measure.iip3(a, fundamental, im3) == pytest.approx(2.0, rel=0.01)


def test_iip3_refuses_swapped_or_absent_tones():
    with pytest.raises(measure.MeasureError):
        measure.iip3(0.01, 1e-6, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.iip3(0.01, 1e-3, 0.0)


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


# Device voltage bound from a binary raw file

def write_raw(path, names, kinds, data, count=None, tail=b""):
    lines = ["Title: stress case", "Date: Thu Dec 24 12:00:00  2026", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {count or len(names)}", f"No. Points: {data.shape[0]}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    blob = ("\n".join(lines) + "\nBinary:\n").encode("ascii")
    path.write_bytes(blob + np.asarray(data, dtype="<f8").tobytes() + tail)


RAW_NAMES = ["time", "i(vdd)", "v(vdd)", "v(xdiv.a)", "v(xdiv.b)", "v(lop_s)"]
RAW_KINDS = ["time", "current", "voltage", "voltage", "voltage", "voltage"]


def raw_case(a_peak, b_low):
    t = np.linspace(0, 1e-9, 11)
    a = np.full_like(t, 0.6)
    b = np.full_like(t, 0.3)
    a[4] = a_peak
    b[7] = b_low
    return np.column_stack([t, -1e-3 * np.ones_like(t), 1.32 * np.ones_like(t), a, b,
                            -0.2 * np.ones_like(t)])


@pytest.mark.parametrize("a_peak, b_low, high, low", [
    (1.45, -0.06, 1.45, -0.06),      # overshoot on a, undershoot on b
    (1.10, -0.02, 1.32, -0.02),      # vdd the highest
])
def test_stress_span_known(tmp_path, a_peak, b_low, high, low):
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(a_peak, b_low))
    names, kinds, data = measure.read_raw(tmp_path / "s.raw")
    top, bottom, _, _, count = measure.voltage_span(names, kinds, data, ["xdiv."])
    assert (top, bottom, count) == (pytest.approx(high), pytest.approx(low), 2)


def test_stress_span_either_node_order(tmp_path):
    # the same extremes on swapped nodes give the same span
    data = raw_case(1.45, -0.06)
    swapped = data[:, [0, 1, 2, 4, 3, 5]]
    for case in (data, swapped):
        write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, case)
        names, kinds, values = measure.read_raw(tmp_path / "s.raw")
        top, bottom, *_ = measure.voltage_span(names, kinds, values, ["xdiv."])
        assert top - bottom == pytest.approx(1.51)


def test_stress_ignores_nodes_outside_the_blocks(tmp_path):
    # the bench's LO source node at -0.2 V is not a device node of the blocks
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(1.0, 0.1))
    names, kinds, data = measure.read_raw(tmp_path / "s.raw")
    assert measure.voltage_span(names, kinds, data, ["xdiv."])[1] == 0.0


def test_cli_stress_and_bad_raws(tmp_path):
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(1.45, -0.06))
    run = subprocess.run([sys.executable, "-m", "mixer.measure", "stress", "--raw",
                          str(tmp_path / "s.raw"), "--prefix", "xdiv."],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert "stress_span_v = 1.51" in run.stdout

    cases = {
        "no_match": (RAW_NAMES, raw_case(1.4, 0.0), None, b"", "xnothing."),
        "short_data": (RAW_NAMES, raw_case(1.4, 0.0), None, b"\x00" * 8, "xdiv."),
        "bad_count": (RAW_NAMES, raw_case(1.4, 0.0), 9, b"", "xdiv."),
    }
    for name, (names, data, count, tail, prefix) in cases.items():
        write_raw(tmp_path / f"{name}.raw", names, RAW_KINDS, data, count=count, tail=tail)
        run = subprocess.run([sys.executable, "-m", "mixer.measure", "stress", "--raw",
                              str(tmp_path / f"{name}.raw"), "--prefix", prefix],
                             cwd=ROOT, capture_output=True, text=True, check=False)
        assert run.returncode == 1 and "measure: error" in run.stderr, name
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n", encoding="utf-8")
    run = subprocess.run([sys.executable, "-m", "mixer.measure", "stress", "--raw",
                          str(tmp_path / "text.raw"), "--prefix", "xdiv."],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 1 and "not a binary raw file" in run.stderr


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


# Device voltages from an expanded listing and a raw file

LISTING_LINES = [
    "    387 : n.xdiv.xna.nsg13_lv_nmos xdiv.a vdd xdiv.b 0 xdiv.xna:sg13g2_lv_nmos_psp w= 4e-06 l= 1.3e-07",
    "    512 : n.xdiv.xpa.nsg13_lv_pmos xdiv.a xdiv.b vdd vdd xdiv.xpa:sg13g2_lv_pmos_psp w= 1e-06",
    "    306 : n.xdiv.xr.nr1 xdiv.a 0 vdd xdiv.xr:res_rppd l= 1e-05",
    "    387 : n.xsrc.xm.nsg13_lv_nmos lop_s vdd 0 0 xsrc.xm:sg13g2_lv_nmos_psp w= 1e-06",
]


def write_listing(path, lines):
    path.write_text("\t* run at tt\n\n" + "\n".join(lines) + "\n", encoding="utf-8")


def test_listing_reads_mos_devices_under_the_prefix(tmp_path):
    write_listing(tmp_path / "d.txt", LISTING_LINES)
    devices = measure.read_mos_listing(tmp_path / "d.txt", ["xdiv."])
    assert devices == [("n.xdiv.xna.nsg13_lv_nmos", "xdiv.a", "vdd", "xdiv.b", "0"),
                       ("n.xdiv.xpa.nsg13_lv_pmos", "xdiv.a", "xdiv.b", "vdd", "vdd")]


def test_device_voltages_known(tmp_path):
    # a peaks at 1.45 and b dips to -0.06 at other times: the NMOS (drain a,
    # source b) sees |Vds| 1.45 - 0.3 = 1.15 at a's peak and 0.6 + 0.06 at b's
    # dip, its |Vgs| 1.32 + 0.06 = 1.38; the PMOS |Vgs| 1.32 + 0.06 = 1.38 too,
    # its |Vds| (a - vdd) 0.72, its |Vgb| 1.38. The span (1.51) is larger.
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(1.45, -0.06))
    write_listing(tmp_path / "d.txt", LISTING_LINES)
    names, kinds, data = measure.read_raw(tmp_path / "s.raw")
    devices = measure.read_mos_listing(tmp_path / "d.txt", ["xdiv."])
    worst, device, pair = measure.device_voltages(devices, names, kinds, data)
    assert worst == pytest.approx(1.38)
    assert device == "n.xdiv.xna.nsg13_lv_nmos" and pair == "vgs"


def test_device_voltages_either_order(tmp_path):
    # a drain peaking at 1.75 V over a source at 0.3 V: 1.45 V across the
    # NMOS; the diode-connected PMOS from vdd to that source sees 1.02 V. The
    # same worst, whichever of the two devices is listed first
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(1.75, 0.3))
    names, kinds, values = measure.read_raw(tmp_path / "s.raw")
    diode = "    512 : n.xdiv.xpa.nsg13_lv_pmos xdiv.b xdiv.b vdd vdd xdiv.xpa:sg13g2_lv_pmos_psp w= 1e-06"
    for lines in ([LISTING_LINES[0], diode], [diode, LISTING_LINES[0]]):
        write_listing(tmp_path / "d.txt", lines)
        devices = measure.read_mos_listing(tmp_path / "d.txt", ["xdiv."])
        worst, device, pair = measure.device_voltages(devices, names, kinds, values)
        assert (worst, device, pair) == (pytest.approx(1.45), "n.xdiv.xna.nsg13_lv_nmos", "vds")


def test_cli_stress_with_listing_and_bad_listings(tmp_path):
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(1.45, -0.06))
    write_listing(tmp_path / "d.txt", LISTING_LINES)
    run = subprocess.run([sys.executable, "-m", "mixer.measure", "stress", "--raw",
                          str(tmp_path / "s.raw"), "--listing", str(tmp_path / "d.txt"),
                          "--prefix", "xdiv."],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert "stress_span_v = 1.51" in run.stdout and "stress_max_v = 1.38" in run.stdout

    cases = {
        "missing": None,
        "no_device": LISTING_LINES[2:3],
        "garbled": ["    387 : n.xdiv.xna.nsg13_lv_nmos xdiv.a vdd xdiv.xna:sg13g2_lv_nmos_psp w= 4e-06"],
        "node_not_run": [LISTING_LINES[0].replace("xdiv.b", "xdiv.c")],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.txt"
        if lines is not None:
            write_listing(path, lines)
        run = subprocess.run([sys.executable, "-m", "mixer.measure", "stress", "--raw",
                              str(tmp_path / "s.raw"), "--listing", str(path), "--prefix", "xdiv."],
                             cwd=ROOT, capture_output=True, text=True, check=False)
        assert run.returncode == 1 and "measure: error" in run.stderr, name
        assert run.stdout == "", name
