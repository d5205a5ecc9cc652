# ----------------------------------------------------------------------------
# model_fit.py
# The model's parameters from block runs of the transistor circuit
# ----------------------------------------------------------------------------
"""Parameters of model/mixer.va from the block runs of one corner.

benches/model_blocks.sp gives values.txt (operating point and single AC
points), follower.txt (the followers' AC response), transfer.txt (the RF
transfer at a frozen LO state) and steer_p.txt / steer_n.txt (the switch
pair's steering); benches/model_dynamic.sp gives wave.txt (the mixer with the
LO running and a test current into the IF nodes). Each function below turns
one of them into parameters and fails on data it cannot use.
"""

import math
import os

import numpy as np

from mixer import measure
from mixer.measure import MeasureError

RF_HZ = 2.4e9
LO_HZ = 2.5e9
# frequencies of the single AC points in benches/model_blocks.sp
GM_HZ = 10e6
# benches/model_dynamic.sp: test current a side and its frequency
TEST_CURRENT_A = 20e-6
TEST_HZ = 100e6
# the load window of the dynamic run and the LO window at its end
LOAD_START_S = 20e-9
LO_WINDOW_S = 1.6e-9
# the bench's IF load, against which the followers' output pole is fitted
BENCH_LOAD_F = 1e-12
# the bench current that the supply also carries
BENCH_CURRENT_A = 50e-6
# the RF transfer is fitted up to this many times the quad's limit voltage
KNEE_SPAN = 1.5
# the steering is fitted where it is below this share of its plateau
STEER_SPAN = 0.95
# the model's rise/fall blend width and the share of the swing over which a
# rising gate slows (model/mixer.va v_dir, lo_blend)
V_DIR = 5e-3
LO_BLEND = 0.25
# step of the LO buffer's simulation, s
LO_STEP_S = 0.1e-12


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"model fit: {name} is {value!r}, not a positive number")
    return value


def _golden(cost, low, high, steps=80):
    """Minimum of a one-dimensional cost on [low, high] by golden section."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = cost(c), cost(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = cost(d)
    return (a + b) / 2


# Coupling dividers

def coupling(k, y, freq):
    """Series cap, shunt resistance and shunt cap of a coupling divider.

    k: gate over pin voltage; y: pin admittance a side (both complex, at
    freq). The pin sees Z = Z_c + Z_sh and the gate k = Z_sh / Z.
    """
    _positive("coupling frequency", freq)
    if not (k != 0 and y != 0 and math.isfinite(abs(k)) and math.isfinite(abs(y))):
        raise MeasureError(f"model fit: coupling data k={k!r}, y={y!r} unusable")
    omega = 2 * math.pi * freq
    z = 1 / y
    z_c = (1 - k) * z
    y_sh = 1 / (k * z)
    c_c = _positive("coupling cap", -1 / (omega * z_c.imag))
    r_b = _positive("gate bias resistance", 1 / y_sh.real)
    c_g = y_sh.imag / omega
    if c_g < 0:
        raise MeasureError(f"model fit: gate capacitance {c_g:.3g} F is negative")
    return c_c, r_b, c_g


# RF pair and quad

def source_pole(g_low, g_rf, freq=RF_HZ):
    """gm and the switch-source time constant from gm at a low frequency
    and at the RF (complex): |g_rf| = gm / sqrt(1 + (w tau)^2)."""
    gm = _positive("gm", abs(g_low))
    ratio = gm / _positive("gm at the RF", abs(g_rf))
    tau = math.sqrt(max(ratio * ratio - 1, 0.0)) / (2 * math.pi * freq)
    return gm, tau


def limiter(x, sharpness):
    """x / (1 + |x|^sharpness)^(1/sharpness): slope 1 at zero, limits at +-1;
    the larger the sharpness, the harder the limit."""
    x = np.asarray(x, dtype=float)
    return x / (1 + (x * x) ** (sharpness / 2)) ** (1 / sharpness)


def limited_current(v, gm, iq, knee, v_pair=math.inf):
    """The model's RF pair: gm v, softened by the pair's own limit at gm v_pair
    and limited at the quad's 2 iq with the given sharpness."""
    v = np.asarray(v, dtype=float)
    pair = gm * v / np.sqrt(1 + (v / v_pair) ** 2)
    return 2 * iq * limiter(pair / (2 * iq), knee)


# the pair's third-order term is taken from the transfer's odd part up to this
PAIR_SPAN_V = 0.06
# a pair limit further out than this is no limit
PAIR_NONE_V = 10.0


def _odd_terms(v, i):
    """a1 and a3 of a1 v + a3 v^3 + a5 v^5 (with an even part) within PAIR_SPAN_V."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    inside = np.abs(v) <= PAIR_SPAN_V * (1 + 1e-9)
    if np.count_nonzero(inside) < 7:
        raise MeasureError("model fit: fewer than 7 points of the RF transfer for its third order")
    v, i = v[inside], i[inside]
    basis = np.stack([v, v ** 3, v ** 5, np.ones_like(v), v ** 2], axis=1)
    coefficients = np.linalg.lstsq(basis, i, rcond=None)[0]
    return _positive("RF transfer slope", float(coefficients[0])), float(coefficients[1])


def pair_scale(v, i):
    """The scale v_pair of gm v / sqrt(1 + (v / v_pair)^2) that has the RF
    transfer's third-order term: an odd polynomial a1 v + a3 v^3 + a5 v^5
    fitted within PAIR_SPAN_V gives a3 / a1 = -1 / (2 v_pair^2)."""
    a1, a3 = _odd_terms(v, i)
    if a3 >= 0:
        return PAIR_NONE_V
    return min(math.sqrt(a1 / (-2 * a3)), PAIR_NONE_V)


def knee_fit(v, i, gm, iq, v_pair=math.inf, low=2.0, high=24.0):
    """The quad limit's sharpness that fits the RF transfer i(v) best, up to
    KNEE_SPAN times the limit voltage 2 iq / gm. The transfer is scaled to
    the slope gm at zero, so a DC sweep serves an AC gm."""
    _positive("gm", gm)
    _positive("quad current", iq)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    inside = np.abs(v) <= KNEE_SPAN * 2 * iq / gm
    if np.count_nonzero(inside) < 5:
        raise MeasureError("model fit: fewer than 5 points of the RF transfer inside the fit span")
    slope = _odd_terms(v, i)[0]
    v, i = v[inside], i[inside]
    # the transfer's offset at zero does not belong to the limit
    i = (i - np.interp(0.0, v, i)) * gm / slope
    return _golden(lambda knee: float(np.sum((limited_current(v, gm, iq, knee, v_pair) - i) ** 2)),
                   low, high)


def steering_fit(v, d_plus, d_minus, low=1.0, high=24.0):
    """The switch pair's steering scale and sharpness from two sweeps.

    d_plus, d_minus: differential quad current against the quad gates'
    differential voltage v at a small positive and negative RF offset; their
    difference, over its value at the sweep's ends, is the pair's steering s,
    fitted by limiter(v / scale, sharpness).
    """
    v = np.asarray(v, dtype=float)
    steer = np.asarray(d_plus, dtype=float) - np.asarray(d_minus, dtype=float)
    top, bottom = steer[np.argmax(v)], steer[np.argmin(v)]
    plateau = (top - bottom) / 2
    if not (math.isfinite(plateau) and plateau > 0):
        raise MeasureError("model fit: the steering sweep does not rise with the LO")
    if len(v) < 11:
        raise MeasureError("model fit: fewer than 11 steering points")
    s = (steer - (top + bottom) / 2) / plateau
    span = float(np.max(np.abs(v)))

    def cost(scale, sharpness):
        # the model's steering, normalised at the sweep's end as the data is
        model = limiter(v / scale, sharpness) / limiter(span / scale, sharpness)
        return float(np.sum((model - s) ** 2))

    def scale_for(sharpness):
        best = _golden(lambda log_scale: cost(math.exp(log_scale), sharpness),
                       math.log(span / 100), math.log(span * 10))
        return math.exp(best)

    sharpness = _golden(lambda q: cost(scale_for(q), q), low, high, steps=40)
    return scale_for(sharpness), sharpness


# IF node and followers

def load(ifc_tone, ref_tone, current=TEST_CURRENT_A, freq=TEST_HZ):
    """rl and cl of one IF node from the test tone.

    ifc_tone: the differential IF node tone; ref_tone: the tone of a unit
    sine in phase with the test current, `current` peak a side.
    """
    if ref_tone == 0 or ifc_tone == 0:
        raise MeasureError("model fit: the load's test tone is absent")
    z_side = ifc_tone / ref_tone / (2 * current)
    y_side = 1 / z_side
    rl = _positive("IF node resistance", 1 / y_side.real)
    cl = y_side.imag / (2 * math.pi * freq)
    if cl < 0:
        raise MeasureError(f"model fit: IF node capacitance {cl:.3g} F is negative")
    return rl, cl


def follower_response(freq, gain, tau_hp, tau_lp):
    """gain x high-pass tau_hp x low-pass tau_lp at freq."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return gain * (s * tau_hp / (1 + s * tau_hp)) / (1 + s * tau_lp)


def _follower_gain(freq, h, tau_hp, tau_lp):
    shape = follower_response(freq, 1.0, tau_hp, tau_lp)
    gain = float(np.real(np.sum(np.conj(shape) * h)) / np.sum(np.abs(shape) ** 2))
    return gain, float(np.sum(np.abs(gain * shape - h) ** 2))


def follower_fit(freq, h):
    """Mid-band gain, high-pass and low-pass time constants of the
    followers from their complex response h at freq (a log grid, narrowed
    four times around its best point; the gain is linear least squares)."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if len(freq) < 6 or not np.all(np.isfinite(freq)) or not np.all(np.isfinite(h)) \
            or np.any(freq <= 0):
        raise MeasureError("model fit: the followers' response has too few or bad points")
    w_low, w_high = 2 * np.pi * freq.min(), 2 * np.pi * freq.max()
    span_hp = [math.log(1 / w_high), math.log(10 / w_low)]
    span_lp = [math.log(0.1 / w_high), math.log(1 / w_low)]
    best = None
    for _ in range(5):
        for tau_hp in np.exp(np.linspace(*span_hp, 41)):
            for tau_lp in np.exp(np.linspace(*span_lp, 41)):
                if tau_lp >= tau_hp:
                    continue
                gain, cost = _follower_gain(freq, h, tau_hp, tau_lp)
                if best is None or cost < best[0]:
                    best = (cost, gain, tau_hp, tau_lp)
        if best is None:
            break
        width_hp = (span_hp[1] - span_hp[0]) / 8
        width_lp = (span_lp[1] - span_lp[0]) / 8
        span_hp = [math.log(best[2]) - width_hp, math.log(best[2]) + width_hp]
        span_lp = [math.log(best[3]) - width_lp, math.log(best[3]) + width_lp]
    if best is None:
        raise MeasureError("model fit: no follower response fits")
    _cost, gain, tau_hp, tau_lp = best
    _positive("follower gain", gain)
    return gain, tau_hp, tau_lp


# LO drive at the quad gates

def level_times(t, v, level, rising):
    """Times, by linear interpolation, at which v crosses level upward
    (rising) or downward."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def _edge_times(t, v, low, high, rising):
    """10-90% times of every whole edge of v between the levels low and high."""
    starts = level_times(t, v, low if rising else high, rising)
    ends = level_times(t, v, high if rising else low, rising)
    times = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            times.append(later[0] - start)
    return times


def lo_figures(t, qp, qn):
    """Single-ended swing, 10-90% rise and fall and the crossing level (in
    percent of the swing) of two complementary quad gate waves."""
    figures = {"swing": [], "rise": [], "fall": []}
    for v in (qp, qn):
        v = np.asarray(v, dtype=float)
        top, bottom = float(np.max(v)), float(np.min(v))
        swing = top - bottom
        if not swing > 0:
            raise MeasureError("model fit: a quad gate does not swing")
        rise = _edge_times(t, v, bottom + 0.1 * swing, bottom + 0.9 * swing, True)
        fall = _edge_times(t, v, bottom + 0.1 * swing, bottom + 0.9 * swing, False)
        if not rise or not fall:
            raise MeasureError("model fit: no whole LO edge in the window")
        figures["swing"].append(swing)
        figures["rise"].append(float(np.mean(rise)))
        figures["fall"].append(float(np.mean(fall)))
    d = np.asarray(qp, dtype=float) - np.asarray(qn, dtype=float)
    levels = []
    for rising in (True, False):
        for when in level_times(t, d, 0.0, rising):
            level = np.interp(when, t, qp)
            levels.append(100 * (level - np.min(qp)) / (np.max(qp) - np.min(qp)))
    if not levels:
        raise MeasureError("model fit: the quad gates never cross")
    return {"swing": float(np.mean(figures["swing"])), "rise": float(np.mean(figures["rise"])),
            "fall": float(np.mean(figures["fall"])), "cross_pct": float(np.mean(levels))}


def simulate_lo(period_input, dt, lo_swing, lo_vlim, tau_rise, tau_fall, periods=8):
    """The model's LO buffer (model/mixer.va) driven by one period of the
    buffer's gate voltage, repeated; returns time and both quad gates over
    the last four periods. Each gate follows its target with tau_fall, and
    with up to tau_rise when it rises in the upper part of its swing, where
    its switch turns on (blends over V_DIR and LO_BLEND of the swing)."""
    target = 0.5 * lo_swing * np.tanh(np.asarray(period_input, dtype=float) / lo_vlim)
    count = len(target)
    state = np.zeros(2)
    kept = []
    for period in range(periods):
        wave = np.empty((count, 2))
        for step in range(count):
            goal = np.array((target[step], -target[step]))
            d = goal - state
            tau = tau_fall + (tau_rise - tau_fall) * 0.25 * (1 + np.tanh(d / V_DIR)) \
                * (1 + np.tanh(state / (LO_BLEND * lo_swing)))
            state = goal - d * np.exp(-dt / tau)
            wave[step] = state
        if period >= periods - 4:
            kept.append(wave)
    wave = np.concatenate(kept)
    return dt * np.arange(len(wave)), wave[:, 0], wave[:, 1]


def lo_fit(t, qp, qn, bd, lo_gain, period=1 / LO_HZ, steps=40):
    """lo_swing, lo_vlim, tau_rise and tau_fall of the model's LO buffer.

    t, qp, qn, bd: the quad gates and the buffer's differential gate voltage
    over whole LO periods; lo_gain: the buffer's small-signal differential
    gain. Fitted so that the model, driven by bd, gives the measured swing,
    rise and fall; the crossing then follows (returned for comparison).
    """
    _positive("LO buffer gain", lo_gain)
    t = np.asarray(t, dtype=float)
    measured = lo_figures(t, qp, qn)
    # one period of the buffer's gate voltage, the mean of the window's periods
    count = int(round(period / LO_STEP_S))
    phase = np.arange(count) * LO_STEP_S
    whole = int((t[-1] - t[0]) / period + 1e-6)
    if whole < 1:
        raise MeasureError("model fit: the LO window holds no whole period")
    start = t[-1] - whole * period
    period_input = np.mean([np.interp(start + k * period + phase, t, bd) for k in range(whole)],
                           axis=0)
    swing, rise, fall = measured["swing"], measured["rise"] / 2.2, measured["fall"] / 2.2
    for _ in range(steps):
        tm, mp, mn = simulate_lo(period_input, LO_STEP_S, swing, swing / lo_gain, rise, fall)
        model = lo_figures(tm, mp, mn)
        errors = (measured["swing"] / model["swing"], measured["rise"] / model["rise"],
                  measured["fall"] / model["fall"])
        swing, rise, fall = swing * errors[0], rise * errors[1], fall * errors[2]
        if max(abs(e - 1) for e in errors) < 1e-3:
            break
    else:
        raise MeasureError("model fit: the LO buffer's fit did not converge")
    tm, mp, mn = simulate_lo(period_input, LO_STEP_S, swing, swing / lo_gain, rise, fall)
    return ({"lo_swing": swing, "lo_vlim": swing / lo_gain, "tau_rise": rise, "tau_fall": fall},
            measured, lo_figures(tm, mp, mn))


# One corner

# the model card's parameters, in model/mixer.va's order, with their units
PARAMETERS = ("rf_cc", "rf_rb", "rf_cg", "rf_vb", "gm", "iq", "v_pair", "knee", "tau_s", "v_sw",
              "sw_knee",
              "lo_cc", "lo_rb", "lo_cg", "lo_vb", "lo_swing", "lo_vlim", "tau_rise",
              "tau_fall", "rl", "cl", "tau_hp", "f_gain", "ro", "vo_dc", "idd")

BLOCK_VALUES = ("iq_a", "vb_rf_v", "vb_lo_v", "vb_q_v", "out_dc_v", "g10_re", "g10_im",
                "grf_re", "grf_im", "rf_k_re", "rf_k_im", "rf_y_re", "rf_y_im", "lo_k_re",
                "lo_k_im", "lo_y_re", "lo_y_im", "lo_gain")


def fit_corner(blocks, dynamic):
    """The model's parameters and the fit's own figures from the block runs'
    folders of one corner (benches/model_blocks.sp, benches/model_dynamic.sp)."""
    values = measure.read_values(os.path.join(blocks, "values.txt"), BLOCK_VALUES)
    p = {}
    p["rf_cc"], p["rf_rb"], p["rf_cg"] = coupling(
        complex(values["rf_k_re"], values["rf_k_im"]),
        complex(values["rf_y_re"], values["rf_y_im"]), RF_HZ)
    p["lo_cc"], p["lo_rb"], p["lo_cg"] = coupling(
        complex(values["lo_k_re"], values["lo_k_im"]),
        complex(values["lo_y_re"], values["lo_y_im"]), LO_HZ)
    p["rf_vb"], p["lo_vb"] = values["vb_rf_v"], values["vb_lo_v"]

    # RF pair and quad
    p["iq"] = _positive("quad DC current", values["iq_a"])
    p["gm"], p["tau_s"] = source_pole(complex(values["g10_re"], values["g10_im"]),
                                      complex(values["grf_re"], values["grf_im"]))
    v, columns = measure.read_wave(os.path.join(blocks, "transfer.txt"), ["vg", "di"],
                                   scale="v-sweep")
    p["v_pair"] = pair_scale(v, columns["di"])
    p["knee"] = knee_fit(v, columns["di"], p["gm"], p["iq"], p["v_pair"])
    v, plus = measure.read_wave(os.path.join(blocks, "steer_p.txt"), ["vl", "dip"],
                                scale="v-sweep")
    v_minus, minus = measure.read_wave(os.path.join(blocks, "steer_n.txt"), ["vl", "din"],
                                       scale="v-sweep")
    if len(v) != len(v_minus) or not np.allclose(v, v_minus):
        raise MeasureError("model fit: the two steering sweeps differ in their steps")
    p["v_sw"], p["sw_knee"] = steering_fit(v, plus["dip"], minus["din"])

    # followers
    f, columns = measure.read_wave(os.path.join(blocks, "follower.txt"), ["h_re", "h_im"],
                                   scale="frequency")
    p["f_gain"], p["tau_hp"], tau_lp = follower_fit(f, columns["h_re"] + 1j * columns["h_im"])
    p["ro"] = tau_lp / BENCH_LOAD_F

    # the mixer with the LO running: the LO buffer, the IF node's load, supply
    names = ["qp", "qn", "bd", "ifc", "out", "vref", "idd", "vocm"]
    t, w = measure.read_wave(os.path.join(dynamic, "wave.txt"), names)
    window = t[-1] - LOAD_START_S
    ref = measure.tone(t, w["vref"], TEST_HZ, LOAD_START_S, window)
    ifc = measure.tone(t, w["ifc"], TEST_HZ, LOAD_START_S, window)
    out = measure.tone(t, w["out"], TEST_HZ, LOAD_START_S, window)
    p["rl"], p["cl"] = load(ifc, ref)
    last = t >= t[-1] - LO_WINDOW_S
    lo, lo_measured, lo_model = lo_fit(t[last], w["qp"][last], w["qn"][last], w["bd"][last],
                                       values["lo_gain"])
    p.update(lo)
    inside = t >= LOAD_START_S
    p["idd"] = _positive("supply current", float(np.mean(w["idd"][inside])) - BENCH_CURRENT_A)
    p["vo_dc"] = float(np.mean(w["vocm"][inside]))

    figures = {
        "quad_current_ua": 1e6 * p["iq"],
        "gm_ms": 1e3 * p["gm"],
        "pair_limit_mv": 1e3 * p["v_pair"],
        "limit_knee": p["knee"],
        "source_pole_ps": 1e12 * p["tau_s"],
        "steer_scale_mv": 1e3 * p["v_sw"],
        "steer_knee": p["sw_knee"],
        "rf_divider_db": 20 * math.log10(abs(complex(values["rf_k_re"], values["rf_k_im"]))),
        "lo_swing_mv": 1e3 * lo_measured["swing"],
        "lo_rise_ps": 1e12 * lo_measured["rise"],
        "lo_fall_ps": 1e12 * lo_measured["fall"],
        "lo_cross_pct": lo_measured["cross_pct"],
        "model_lo_cross_pct": lo_model["cross_pct"],
        "if_node_ohm": p["rl"],
        "if_node_ff": 1e15 * p["cl"],
        "follower_gain": p["f_gain"],
        "follower_gain_lo_on": abs(out / ifc),
        "follower_pole_mhz": 1e-6 / (2 * math.pi * tau_lp),
        "supply_ma": 1e3 * p["idd"],
    }
    return p, figures


def model_card(parameters, name="mixer_fit"):
    """An ngspice .model card of model/mixer.va's module mixer_va."""
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise MeasureError("model fit: no value for " + ", ".join(missing))
    lines = [f".model {name} mixer_va"]
    for key in PARAMETERS:
        value = parameters[key]
        if not math.isfinite(value):
            raise MeasureError(f"model fit: {key} is {value!r}")
        lines.append(f"+ {key}={value:.6e}")
    return "\n".join(lines) + "\n"


def read_card(path):
    """The parameters of a .model card written by model_card."""
    parameters = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            text = line.strip()
            if text.startswith("+"):
                key, _, value = text[1:].strip().partition("=")
                parameters[key] = float(value)
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise MeasureError(f"{path}: no value for " + ", ".join(missing))
    return parameters
