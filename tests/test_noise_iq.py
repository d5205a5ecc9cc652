# ----------------------------------------------------------------------------
# test_noise_iq.py
# Tests of the quadrature channel's frozen-state noise: gate levels, hand-off
# share, the weighting of I and Q, and the noise_iq and gate_levels commands
# ----------------------------------------------------------------------------
"""Tests of the quadrature channel's frozen-state noise: gate levels, hand-off
share, the weighting of I and Q, and the noise_iq and gate_levels commands."""

import math

import numpy as np
import pytest

from measure_cases import run_cli, write_wave
from mixer.measure import MeasureError
from mixer.measure.noise import gate_levels, handoff_share, iq_noise_nv

PERIOD = 400e-12          # 2.5 GHz
QUARTER = PERIOD / 4
EDGE = 40e-12             # linear edges, 0 to 100%
ON, OFF = 1.35, 0.35      # lifted gates: 1 V of swing
T_START, WINDOW = 21e-9, 20e-9


def trapezoid_gates(gap=0.0, t_stop=41e-9, step=1e-12, noise=0.0, order=(0, 1, 2, 3)):
    """Four 25% phases of linear edges, each centred on its quarter; gap
    delays every rising edge (a gap between phases where positive, an overlap
    where negative)."""
    t = np.arange(0.0, t_stop, step)
    gates = []
    for k in range(4):
        rise = k * QUARTER - EDGE / 2 + gap
        fall = (k + 1) * QUARTER - EDGE / 2
        corners = np.array([rise, rise + EDGE, fall, fall + EDGE])
        phase = t % PERIOD
        # the pulse of one period, and the same pulse a period early and late
        level = np.zeros_like(t)
        for shift in (-PERIOD, 0.0, PERIOD):
            x = phase - shift
            up = np.clip((x - corners[0]) / EDGE, 0, 1)
            down = np.clip((x - corners[2]) / EDGE, 0, 1)
            level = np.maximum(level, up - down)
        gates.append(OFF + (ON - OFF) * level)
    if noise:
        generator = np.random.default_rng(3)
        gates = [gate + noise * generator.standard_normal(len(t)) for gate in gates]
    return t, [gates[index] for index in order]


# Gate levels

@pytest.mark.parametrize("gap, cross", [
    (0.0, 0.85),                 # edges meet at mid swing
    (10e-12, 0.85 - 0.125),      # a 10 ps gap: they meet 10/40 x 1 V / 2 lower
    (-10e-12, 0.85 + 0.125),     # a 10 ps overlap: as much higher
    (-60e-12, ON),               # both at the top for 20 ps: the hand-off is at the top
])
def test_gate_levels_known(gap, cross):
    t, gates = trapezoid_gates(gap)
    levels = gate_levels(t, gates, T_START, WINDOW)
    assert levels["on"] == pytest.approx(ON, abs=1e-6)
    assert levels["off"] == pytest.approx(OFF, abs=1e-6)
    assert levels["cross"] == pytest.approx(cross, abs=2e-3)
    assert levels["handoffs"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("gap, cross", [(0.0, 0.85), (-60e-12, ON)])
def test_gate_levels_under_noise(gap, cross):
    # 1 mV of noise: flickers at the crossings, on the flat tops of an
    # overlap and among the off gates
    t, gates = trapezoid_gates(gap=gap, noise=1e-3)
    levels = gate_levels(t, gates, T_START, WINDOW)
    assert levels["cross"] == pytest.approx(cross, abs=5e-3)
    assert levels["on"] == pytest.approx(ON, abs=2e-3)
    assert levels["handoffs"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("order", [(0, 3, 2, 1), (1, 0, 2, 3), (0, 2, 1, 3)])
def test_gate_levels_refuses_gates_out_of_order(order):
    t, gates = trapezoid_gates(order=order)
    with pytest.raises(MeasureError, match="hand over"):
        gate_levels(t, gates, T_START, WINDOW)


def test_gate_levels_refuses_still_or_missing_gates():
    t, gates = trapezoid_gates()
    still = [np.full_like(t, 1.2), np.full_like(t, 0.1), np.full_like(t, 0.1), np.full_like(t, 0.1)]
    with pytest.raises(MeasureError, match="hand-offs"):
        gate_levels(t, still, T_START, WINDOW)
    with pytest.raises(MeasureError, match="four phases"):
        gate_levels(t, gates[:3], T_START, WINDOW)
    with pytest.raises(MeasureError, match="outside the data"):
        gate_levels(t, gates, 30e-9, WINDOW)
    gates[2] = gates[2].copy()
    gates[2][5000] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        gate_levels(t, gates, T_START, WINDOW)


# Hand-off share

@pytest.mark.parametrize("threshold", [0.1, 0.2])
def test_handoff_share_known(threshold):
    # at each of the four hand-offs a period the gates' difference falls at
    # 2 V / 40 ps through zero and rises again: under threshold for
    # threshold x 40 ps / 1 V
    t, gates = trapezoid_gates()
    expected = 4 * threshold * EDGE / (ON - OFF) / PERIOD
    assert handoff_share(t, gates, threshold, T_START, WINDOW) == pytest.approx(expected, rel=2e-3)


def test_handoff_share_of_a_long_overlap():
    # a 60 ps overlap of 40 ps edges: both gates at the top for 20 ps, and
    # within 0.1 V of each other 4 ps either side: 28 ps a hand-off
    t, gates = trapezoid_gates(gap=-60e-12)
    assert handoff_share(t, gates, 0.1, T_START, WINDOW) == pytest.approx(
        4 * 28e-12 / PERIOD, rel=5e-3)


def test_handoff_share_refuses_bad_threshold():
    t, gates = trapezoid_gates()
    for threshold in (0.0, -0.1, math.nan):
        with pytest.raises(MeasureError, match="threshold"):
            handoff_share(t, gates, threshold, T_START, WINDOW)


# Weighting of the frozen states

DENSITIES = {"i_a": 30e-9, "i_b": 10e-9, "i_h": 20e-9,
             "q_a": 10e-9, "q_b": 40e-9, "q_h": 25e-9}


def test_iq_noise_hand_case():
    # I: 0.4 x 30^2 + 0.4 x 10^2 + 0.2 x 20^2 = 480 nV^2/Hz, over a gain of 2
    # Q: 0.4 x 10^2 + 0.4 x 40^2 + 0.2 x 25^2 = 805 nV^2/Hz, over a gain of 4
    noise_i, noise_q = iq_noise_nv(DENSITIES, 0.2, 20 * math.log10(2), 20 * math.log10(4))
    assert noise_i == pytest.approx(math.sqrt(480) / 2, rel=1e-9)
    assert noise_q == pytest.approx(math.sqrt(805) / 4, rel=1e-9)


def test_iq_noise_refuses_swapped_or_unfrozen_states():
    swapped = dict(DENSITIES, i_a=10e-9, i_b=30e-9)
    with pytest.raises(MeasureError, match="I output"):
        iq_noise_nv(swapped, 0.2, 6.0, 6.0)
    swapped = dict(DENSITIES, q_a=40e-9, q_b=10e-9)
    with pytest.raises(MeasureError, match="Q output"):
        iq_noise_nv(swapped, 0.2, 6.0, 6.0)
    same = dict(DENSITIES, i_b=29e-9)
    with pytest.raises(MeasureError, match="not frozen"):
        iq_noise_nv(same, 0.2, 6.0, 6.0)


def test_iq_noise_refuses_missing_or_bad_input():
    with pytest.raises(MeasureError, match="q_h"):
        iq_noise_nv({k: v for k, v in DENSITIES.items() if k != "q_h"}, 0.2, 6.0, 6.0)
    with pytest.raises(MeasureError, match="outside 0 to 1"):
        iq_noise_nv(DENSITIES, 1.5, 6.0, 6.0)
    with pytest.raises(MeasureError, match="not finite"):
        iq_noise_nv(DENSITIES, 0.2, 6.0, math.nan)
    with pytest.raises(MeasureError, match="output noise"):
        iq_noise_nv(dict(DENSITIES, i_h=-1e-9), 0.2, 6.0, 6.0)


# Commands

def iq_wave(gain_i=2.0, gain_q=4.0, **gate_options):
    t, gates = trapezoid_gates(**gate_options)
    w = 2 * np.pi * 100e6
    vrf = 0.02 * np.sin(2 * np.pi * 2.4e9 * t)
    vi = gain_i * 0.02 * np.sin(w * t + 0.3)
    vq = gain_q * 0.02 * np.sin(w * t + 0.3 - np.pi / 2)
    columns = {"vi": vi, "vq": vq, "vrf": vrf}
    columns.update(zip(("g0", "g90", "g180", "g270"), gates))
    return t, columns


def noise_text(densities, threshold=0.1):
    lines = [f"onoise_{name} = {value:.6e}" for name, value in densities.items()]
    return "\n".join(lines + [f"d_threshold = {threshold}"]) + "\n"


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def run_noise_iq(tmp_path, t, columns, densities, threshold=0.1, start="21e-9"):
    write_wave(tmp_path / "wave.txt", t, columns)
    (tmp_path / "noise.txt").write_text(noise_text(densities, threshold))
    return run_cli(tmp_path, "noise_iq", "--wave", "wave.txt", "--noise", "noise.txt",
                   "--t-start", start)


def test_cli_noise_iq_known_figures(tmp_path):
    t, columns = iq_wave()
    values = figures(run_noise_iq(tmp_path, t, columns, DENSITIES))
    share = 4 * 0.1 * EDGE / (ON - OFF) / PERIOD           # 0.04
    assert values["handoff_share"] == pytest.approx(share, rel=2e-3)
    weights = {"a": (1 - share) / 2, "b": (1 - share) / 2, "h": share}
    noise_i = math.sqrt(sum(w * DENSITIES[f"i_{s}"] ** 2 for s, w in weights.items())) / 2
    noise_q = math.sqrt(sum(w * DENSITIES[f"q_{s}"] ** 2 for s, w in weights.items())) / 4
    assert values["gain_i_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert values["vn_i_nv"] == pytest.approx(noise_i * 1e9, rel=2e-3)
    assert values["vn_q_nv"] == pytest.approx(noise_q * 1e9, rel=2e-3)
    assert values["vn_max_nv"] == pytest.approx(noise_i * 1e9, rel=2e-3)


def test_cli_noise_iq_takes_the_noisier_either_way(tmp_path):
    # I noisier (above), then Q noisier: gains swapped
    t, columns = iq_wave(gain_i=4.0, gain_q=2.0)
    values = figures(run_noise_iq(tmp_path, t, columns, DENSITIES))
    assert values["vn_q_nv"] > values["vn_i_nv"]
    assert values["vn_max_nv"] == values["vn_q_nv"]


@pytest.mark.parametrize("case, message", [
    ("no_gate", "no column 'g270'"),
    ("no_threshold", "no value 'd_threshold'"),
    ("bad_threshold", "threshold"),
    ("no_state", "no value 'onoise_q_b'"),
    ("swapped_states", "swapped"),
    ("no_q_tone", "no IF tone at vq"),
    ("short_window", "outside the data"),
    ("garbled", "not a number"),
])
def test_cli_noise_iq_bad_input_fails(tmp_path, case, message):
    t, columns = iq_wave()
    densities, threshold = dict(DENSITIES), 0.1
    if case == "no_gate":
        del columns["g270"]
    if case == "bad_threshold":
        threshold = -0.1
    if case == "no_state":
        del densities["q_b"]
    if case == "swapped_states":
        densities["i_a"], densities["i_b"] = densities["i_b"], densities["i_a"]
    if case == "no_q_tone":
        columns["vq"] = np.zeros_like(t)
    start = "25e-9" if case == "short_window" else "21e-9"
    write_wave(tmp_path / "wave.txt", t, columns)
    text = noise_text(densities, threshold)
    if case == "no_threshold":
        text = text.replace("d_threshold", "# d_threshold")
    if case == "garbled":
        text = text.replace("onoise_i_h = 2", "onoise_i_h = x2")
    (tmp_path / "noise.txt").write_text(text)
    result = run_cli(tmp_path, "noise_iq", "--wave", "wave.txt", "--noise", "noise.txt",
                     "--t-start", start)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_gate_levels_writes_what_a_deck_loads(tmp_path):
    t, columns = iq_wave(gap=10e-12)
    write_wave(tmp_path / "wave.txt", t, columns)
    values = figures(run_cli(tmp_path, "gate_levels", "--wave", "wave.txt", "--t-start",
                             "21e-9", "--raw", "levels.raw"))
    assert values["gate_cross_v"] == pytest.approx(0.725, abs=2e-3)
    lines = (tmp_path / "levels.raw").read_text().splitlines()
    assert "No. Variables: 4" in lines and "No. Points: 1" in lines
    names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
    numbers = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:]]
    assert names == ["index", "g_on", "g_off", "g_cross"]
    assert numbers == pytest.approx([0.0, ON, OFF, 0.725], abs=2e-3)


def test_cli_gate_levels_fails_on_gates_out_of_order(tmp_path):
    t, columns = iq_wave()
    columns["g90"], columns["g270"] = columns["g270"], columns["g90"]
    write_wave(tmp_path / "wave.txt", t, columns)
    result = run_cli(tmp_path, "gate_levels", "--wave", "wave.txt", "--t-start", "21e-9",
                     "--raw", "levels.raw")
    assert result.returncode == 1 and "hand over" in result.stderr
    assert not (tmp_path / "levels.raw").exists()
