# ----------------------------------------------------------------------------
# quadrature.py
# I and Q of the quadrature channel: balance, image rejection, divider start
# ----------------------------------------------------------------------------
"""I and Q of the quadrature channel: gains and their balance, the image
rejection they allow, and the divider's start after its reset."""

import math

import numpy as np

from mixer.measure.base import (IF_HZ, LO_HZ, RF_HZ, WINDOW, MeasureError, check_trace,
                                crossings, read_wave)
from mixer.measure.spectrum import gain_db, lo_leakage_mv, offset_mv, tone

# A divider edge interval within this share of the ideal period counts as one
# period: a missing edge doubles the interval, an extra one halves it.
PERIOD_SLACK = 0.2

# An IF tone under 1/100 of the RF tone (a conversion gain under -40 dB, some
# 50 dB under the channel's) means that output did not mix: no tone to compare.
IQ_TONE_FLOOR = 0.01


def iq_balance(t, vi, vq, vrf, t_start, window=WINDOW):
    """Gains of I and Q, and their balance.

    The I switching wave leads Q's by a quarter LO period; with the RF under
    the LO the IF carries the LO's phase, so Q's IF lags I's by 90 degrees.
    The phase error is Q's phase less I's, plus those 90 degrees, wrapped to
    (-180, 180]: a correct pair gives 0, a swapped pair 180. Returns
    gain_i_db, gain_q_db, phase error (deg, signed), gain error (dB, Q less I).
    """
    rf = abs(tone(t, vrf, RF_HZ, t_start, window))
    tone_i = tone(t, vi, IF_HZ, t_start, window)
    tone_q = tone(t, vq, IF_HZ, t_start, window)
    gain_i = gain_db(abs(tone_i), rf)
    gain_q = gain_db(abs(tone_q), rf)
    error = (np.angle(tone_q, deg=True) - np.angle(tone_i, deg=True) + 90.0) % 360.0
    if error > 180.0:
        error -= 360.0
    return gain_i, gain_q, float(error), gain_q - gain_i


def check_iq_tones(t, vi, vq, vrf, t_start, window=WINDOW):
    """Fail unless both I and Q carry an IF tone of at least IQ_TONE_FLOOR of
    the RF tone: an output that did not mix has no gain or phase to compare."""
    rf = abs(tone(t, vrf, RF_HZ, t_start, window))
    for name, wave in (("vi", vi), ("vq", vq)):
        intermediate = abs(tone(t, wave, IF_HZ, t_start, window))
        if not intermediate >= IQ_TONE_FLOOR * rf:
            raise MeasureError(
                f"no IF tone at {name}: {intermediate * 1e3:.3g} mV against "
                f"{rf * 1e3:.3g} mV of RF")


def image_rejection_db(gain_err_db, phase_err_deg):
    """Image rejection ratio in dB of a quadrature pair whose Q path differs
    from I's by gain_err_db in gain and phase_err_deg from quadrature.

    With g the amplitude ratio of the two paths and phi the phase error,

        IRR = (1 + 2 g cos(phi) + g^2) / (1 - 2 g cos(phi) + g^2),

    the wanted signal's power over the image's after the two paths are
    combined (B. Razavi, RF Microelectronics, 2nd ed., section 4.2.4,
    "Image-Reject Receivers": the Hartley architecture with gain and phase
    mismatch); for small errors it tends to 4 / ((g - 1)^2 + phi^2). It is
    even in the gain error's and the phase error's signs. A swapped pair
    (phi near 180 degrees) gives a large negative figure: it keeps the image
    and rejects the wanted signal.
    """
    for name, value in (("gain error", gain_err_db), ("phase error", phase_err_deg)):
        if not math.isfinite(value):
            raise MeasureError(f"image rejection: {name} {value!r} is not finite")
    g = 10 ** (gain_err_db / 20)
    phi = math.radians(phase_err_deg)
    wanted = 1 + 2 * g * math.cos(phi) + g * g
    image = 1 - 2 * g * math.cos(phi) + g * g
    if not (wanted > 0 and image > 0):
        raise MeasureError(
            f"image rejection unbounded at {gain_err_db:.3g} dB and {phase_err_deg:.3g} deg: "
            "I and Q match exactly or one path is missing")
    return 10 * math.log10(wanted / image)


def release_time(t, vrst):
    """The one instant where the divider's reset falls through half its held
    level."""
    t, vrst = check_trace(t, vrst)
    held = float(np.max(vrst))
    if held <= 0:
        raise MeasureError("the divider's reset is never high")
    releases = crossings(t, vrst, 0.5 * held, rising=False)
    if len(releases) != 1:
        raise MeasureError(f"the divider's reset falls {len(releases)} times; one release expected")
    return float(releases[0])


def divider_start(t, vdiv, vrst, period=1.0 / LO_HZ, min_periods=20):
    """Time from the release of the divider's reset (vrst falling through half
    its held level) until the divider output toggles once a period, with no
    edge missing or extra to the end of the run.
    """
    t, vdiv = check_trace(t, vdiv)
    release = release_time(t, vrst)
    after = t > release
    if np.count_nonzero(after) < 2:
        raise MeasureError("no data after the release")
    swing = vdiv[after]
    level = 0.5 * (float(np.max(swing)) + float(np.min(swing)))
    rises = crossings(t, vdiv, level, rising=True)
    falls = crossings(t, vdiv, level, rising=False)
    rises, falls = rises[rises > release], falls[falls > release]
    if len(rises) < min_periods:
        raise MeasureError(f"{len(rises)} divider rising edges after the release; "
                           f"at least {min_periods} needed")
    # every interval between rises one period, and one fall inside each
    good = np.abs(np.diff(rises) - period) <= PERIOD_SLACK * period
    between = np.array([np.count_nonzero((falls > a) & (falls < b)) == 1
                        for a, b in zip(rises[:-1], rises[1:])])
    ok = good & between
    bad = np.nonzero(~ok)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(rises) - first < min_periods:
        raise MeasureError("the divider does not divide by two to the end of the run")
    # the tail after the last rise: no further edge than one fall
    tail_falls = np.count_nonzero(falls > rises[-1])
    if tail_falls > 1 or t[-1] - rises[-1] > 1.5 * period:
        raise MeasureError("the divider output stops or glitches at the end of the run")
    return float(rises[first] - release)


# Commands

def _command_iq(arguments):
    t, columns = read_wave(arguments.wave, ["vi", "vq", "vrf", "vdiv", "vrst"])
    gain_i, gain_q, phase_error, gain_error = iq_balance(
        t, columns["vi"], columns["vq"], columns["vrf"], arguments.t_start, arguments.window)
    start = divider_start(t, columns["vdiv"], columns["vrst"])
    return [("gain_i_db", gain_i), ("gain_q_db", gain_q), ("gain_min_db", min(gain_i, gain_q)),
            ("iq_phase_err_deg", abs(phase_error)), ("iq_gain_err_db", abs(gain_error)),
            ("div_start_ns", start * 1e9)]


def _command_mismatch_iq(arguments):
    t, columns = read_wave(arguments.wave, ["vi", "vq", "vrf"])
    start, window = arguments.t_start, arguments.window
    check_iq_tones(t, columns["vi"], columns["vq"], columns["vrf"], start, window)
    _, _, phase_error, gain_error = iq_balance(
        t, columns["vi"], columns["vq"], columns["vrf"], start, window)
    return [("iq_gain_err_db", gain_error), ("iq_phase_err_deg", phase_error),
            ("irr_db", image_rejection_db(gain_error, phase_error)),
            ("lo_leak_i_mv", lo_leakage_mv(t, columns["vi"], start, window)),
            ("lo_leak_q_mv", lo_leakage_mv(t, columns["vq"], start, window)),
            ("if_offset_i_mv", offset_mv(t, columns["vi"], start, window)),
            ("if_offset_q_mv", offset_mv(t, columns["vq"], start, window))]


def add_commands(commands, wave_command):
    wave_command("iq", _command_iq, "I and Q gains, their balance, the divider's start")
    wave_command("mismatch_iq", _command_mismatch_iq,
                 "one mismatch sample of the quadrature channel: I/Q gain and phase "
                 "errors (signed), image rejection, LO leakage and offsets of I and Q")
