# ----------------------------------------------------------------------------
# test_model_fit.py
# Tests of the model's parameter fit: known answers, both orders, bad input
# ----------------------------------------------------------------------------
"""Tests of mixer/model_fit.py."""

import math

import numpy as np
import pytest

from mixer import model_fit
from mixer.measure import MeasureError

W_RF = 2 * math.pi * 2.4e9


def divider(c_c, r_b, c_g, omega):
    z_c = 1 / (1j * omega * c_c)
    z_sh = 1 / (1 / r_b + 1j * omega * c_g)
    return z_sh / (z_c + z_sh), 1 / (z_c + z_sh)


def test_coupling_gives_back_the_divider():
    k, y = divider(6e-12, 6.4e3, 0.12e-12, W_RF)
    c_c, r_b, c_g = model_fit.coupling(k, y, 2.4e9)
    assert c_c == pytest.approx(6e-12, rel=1e-9)
    assert r_b == pytest.approx(6.4e3, rel=1e-9)
    assert c_g == pytest.approx(0.12e-12, rel=1e-9)


def test_coupling_refuses_absent_data():
    with pytest.raises(MeasureError):
        model_fit.coupling(0, 1e-3, 2.4e9)
    with pytest.raises(MeasureError):
        model_fit.coupling(0.98, complex("nan"), 2.4e9)


def test_source_pole_gives_back_gm_and_tau():
    gm, tau = model_fit.source_pole(8e-3 + 0j, 8e-3 / (1 + 1j * W_RF * 20e-12))
    assert gm == pytest.approx(8e-3)
    assert tau == pytest.approx(20e-12, rel=1e-9)


def test_source_pole_without_loss_is_zero_and_refuses_zero_gm():
    assert model_fit.source_pole(8e-3, 8.1e-3)[1] == 0
    with pytest.raises(MeasureError):
        model_fit.source_pole(0, 8e-3)


def test_limited_current_is_gm_v_small_and_2iq_large():
    assert model_fit.limited_current(1e-4, 8e-3, 0.4e-3, 4) == pytest.approx(8e-7, rel=1e-6)
    assert model_fit.limited_current(10.0, 8e-3, 0.4e-3, 4) == pytest.approx(0.8e-3, rel=1e-3)
    assert model_fit.limited_current(-10.0, 8e-3, 0.4e-3, 4) == pytest.approx(-0.8e-3, rel=1e-3)


@pytest.mark.parametrize("knee", [2.5, 3.0, 6.0])
def test_knee_fit_gives_back_the_sharpness(knee):
    v = np.linspace(-0.4, 0.4, 81)
    i = model_fit.limited_current(v, 8e-3, 0.4e-3, knee, 0.25) + 2e-6   # an offset it removes
    assert model_fit.knee_fit(v, i, 8e-3, 0.4e-3, 0.25) == pytest.approx(knee, rel=0.03)


def test_knee_fit_takes_gm_from_its_argument_not_the_sweep():
    v = np.linspace(-0.4, 0.4, 81)
    i = 0.9 * model_fit.limited_current(v, 8e-3, 0.4e-3, 4.0)   # a DC slope 10% low
    assert model_fit.knee_fit(v, i, 8e-3, 0.4e-3) == pytest.approx(4.0, abs=0.3)


@pytest.mark.parametrize("v_pair", [0.15, 0.4])
def test_pair_scale_gives_back_the_third_order(v_pair):
    v = np.linspace(-0.4, 0.4, 81)
    i = 8e-3 * v / np.sqrt(1 + (v / v_pair) ** 2) + 1e-6
    assert model_fit.pair_scale(v, i) == pytest.approx(v_pair, rel=0.02)


def test_pair_scale_without_curvature_is_no_limit_and_refuses_a_short_sweep():
    v = np.linspace(-0.1, 0.1, 21)
    assert model_fit.pair_scale(v, 8e-3 * v) == model_fit.PAIR_NONE_V
    with pytest.raises(MeasureError):
        model_fit.pair_scale([0.0, 0.01], [0.0, 1e-4])


def test_knee_fit_refuses_a_sweep_too_short():
    with pytest.raises(MeasureError):
        model_fit.knee_fit([0.0, 0.01], [0.0, 1e-5], 8e-3, 0.4e-3)


@pytest.mark.parametrize("scale, sharpness", [(0.1, 2.0), (0.28, 6.0)])
def test_steering_fit_gives_back_scale_and_sharpness(scale, sharpness):
    v = np.linspace(-0.6, 0.6, 121)
    steer = 1e-4 * model_fit.limiter(v / scale, sharpness)
    plus, minus = steer + 3e-5, -steer + 3e-5
    fitted = model_fit.steering_fit(v, plus, minus)
    assert fitted[0] == pytest.approx(scale, rel=0.01)
    assert fitted[1] == pytest.approx(sharpness, rel=0.02)


def test_steering_with_swapped_sweeps_fails():
    v = np.linspace(-0.6, 0.6, 121)
    plus = 1e-4 * np.tanh(v / 0.1)
    with pytest.raises(MeasureError):
        model_fit.steering_fit(v, -plus, plus)


def test_load_gives_back_r_and_c():
    z = 1 / (1 / 700 + 2j * math.pi * 100e6 * 0.5e-12)
    ref = 0.3 - 0.4j
    rl, cl = model_fit.load(2 * 20e-6 * z * ref, ref)
    assert rl == pytest.approx(700, rel=1e-9)
    assert cl == pytest.approx(0.5e-12, rel=1e-9)


def test_load_refuses_an_absent_tone():
    with pytest.raises(MeasureError):
        model_fit.load(0j, 1 + 0j)


def test_follower_fit_gives_back_gain_and_poles():
    f = np.logspace(6, math.log10(3e9), 36)
    h = model_fit.follower_response(f, 0.8, 30e-9, 120e-12)
    gain, tau_hp, tau_lp = model_fit.follower_fit(f, h)
    assert gain == pytest.approx(0.8, rel=0.01)
    assert tau_hp == pytest.approx(30e-9, rel=0.02)
    assert tau_lp == pytest.approx(120e-12, rel=0.02)


def test_follower_fit_refuses_garbage():
    with pytest.raises(MeasureError):
        model_fit.follower_fit([1e6, 2e6], [0.5, 0.5])
    f = np.logspace(6, 9, 10)
    with pytest.raises(MeasureError):
        model_fit.follower_fit(f, np.full(10, np.nan))


def exponential_square(rise_tau, fall_tau, period=400e-12, dt=0.1e-12, periods=4):
    """A gate that rises toward +0.3 V with rise_tau and falls toward -0.3 V
    with fall_tau, each half period, in steady state."""
    t = np.arange(int(periods * period / dt)) * dt
    v = np.empty_like(t)
    state = -0.3
    for _ in range(2):                      # the second pass is in steady state
        for n, when in enumerate(t):
            high = (when % period) < period / 2
            goal, tau = (0.3, rise_tau) if high else (-0.3, fall_tau)
            state = goal + (state - goal) * math.exp(-dt / tau)
            v[n] = state
    return t, v


def test_lo_figures_give_the_edges_in_both_orders():
    t, slow_rise = exponential_square(30e-12, 10e-12)
    _, slow_fall = exponential_square(10e-12, 30e-12)
    one = model_fit.lo_figures(t, slow_rise, np.roll(slow_rise, 2000))
    assert one["rise"] == pytest.approx(math.log(9) * 30e-12, rel=0.02)
    assert one["fall"] == pytest.approx(math.log(9) * 10e-12, rel=0.02)
    assert one["swing"] == pytest.approx(0.6, rel=0.01)
    other = model_fit.lo_figures(t, slow_fall, np.roll(slow_fall, 2000))
    assert other["fall"] > other["rise"]
    assert one["rise"] == pytest.approx(other["fall"], rel=0.01)


def test_lo_figures_crossing_is_low_when_the_rise_is_slow():
    t, qp = exponential_square(30e-12, 10e-12)
    qn = np.roll(qp, 2000)                   # the complementary gate, half a period on
    assert model_fit.lo_figures(t, qp, qn)["cross_pct"] < 45
    t, qp = exponential_square(10e-12, 30e-12)
    qn = np.roll(qp, 2000)
    assert model_fit.lo_figures(t, qp, qn)["cross_pct"] > 55


def test_lo_figures_refuse_a_flat_gate():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        model_fit.lo_figures(t, np.zeros(100), np.zeros(100))


def test_lo_fit_gives_back_the_buffer():
    period = 400e-12
    dt = model_fit.LO_STEP_S
    phase = np.arange(int(round(period / dt))) * dt
    bd = 0.35 * np.tanh(3 * np.sin(2 * math.pi * phase / period))
    truth = {"lo_swing": 0.7, "lo_vlim": 0.25, "tau_rise": 50e-12, "tau_fall": 20e-12}
    t, qp, qn = model_fit.simulate_lo(bd, dt, **truth)
    lo, measured, model = model_fit.lo_fit(t, qp, qn, np.tile(bd, 4), 0.7 / 0.25)
    assert lo["lo_swing"] == pytest.approx(0.7, rel=0.01)
    assert lo["tau_rise"] == pytest.approx(50e-12, rel=0.02)
    assert lo["tau_fall"] == pytest.approx(20e-12, rel=0.02)
    assert model["cross_pct"] == pytest.approx(measured["cross_pct"], abs=0.5)


def test_model_card_round_trip_and_refusals(tmp_path):
    parameters = {key: 1.0 + n for n, key in enumerate(model_fit.PARAMETERS)}
    path = tmp_path / "card.inc"
    path.write_text(model_fit.model_card(parameters))
    assert model_fit.read_card(str(path)) == pytest.approx(parameters)
    del parameters["gm"]
    with pytest.raises(MeasureError):
        model_fit.model_card(parameters)
    path.write_text(".model mixer_fit mixer_va\n+ gm=1\n")
    with pytest.raises(MeasureError):
        model_fit.read_card(str(path))


def test_fit_corner_fails_on_missing_block_results(tmp_path):
    (tmp_path / "values.txt").write_text("iq_a = 4e-4\n")
    with pytest.raises(MeasureError):
        model_fit.fit_corner(str(tmp_path), str(tmp_path))
    (tmp_path / "values.txt").write_text("iq_a = garbled\n")
    with pytest.raises(MeasureError):
        model_fit.fit_corner(str(tmp_path), str(tmp_path))
