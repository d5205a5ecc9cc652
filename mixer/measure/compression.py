# ----------------------------------------------------------------------------
# compression.py
# Input 1 dB compression: the search over transient runs, and curve records
# ----------------------------------------------------------------------------
"""Input 1 dB compression: the secant search over transient runs that the
compression benches share, and the figures of a recorded gain curve (the 1 dB
point, IIP3)."""

import math

from mixer.measure.base import MeasureError


def _secant_root(first, second):
    (x_first, y_first), (x_second, y_second) = first, second
    if x_first == x_second:
        raise MeasureError("two gain points at one amplitude; no slope")
    slope = (y_second - y_first) / (x_second - x_first)

    # Compression means gain falls with amplitude.
    if not slope < 0:
        amplitudes = f"{10 ** (x_first / 20) * 1e3:.1f} and {10 ** (x_second / 20) * 1e3:.1f} mV"
        raise MeasureError(f"gain does not fall between {amplitudes}; no 1 dB root")
    return x_first - y_first / slope


def _best_pair(points):
    above = [point for point in points if point[1] > 0]
    below = [point for point in points if point[1] < 0]
    if above and below:
        return min(above, key=lambda point: point[1]), max(below, key=lambda point: point[1])
    nearest = sorted(points, key=lambda point: abs(point[1]))
    return nearest[0], nearest[1]


def compression_search(gain_db_at, a_ref=0.020, a_first=0.100, a_second=0.150,
                       max_runs=4, a_max=0.400):
    """Input 1 dB compression amplitude in volts and the runs made."""
    if not (0 < a_ref < a_max and a_ref < a_first <= a_max and a_ref < a_second <= a_max
            and a_first != a_second):
        raise MeasureError("amplitudes must hold 0 < a_ref < a_first, a_second <= a_max")
    if max_runs < 3:
        raise MeasureError("the search needs at least 3 runs")
    runs = []

    def run(amplitude):
        gain = float(gain_db_at(amplitude))
        if not math.isfinite(gain):
            raise MeasureError(f"gain at {amplitude * 1e3:.1f} mV is not finite")
        runs.append((amplitude, gain))
        return gain

    # x in dBV, y zero at 1 dB below the reference gain
    gain_ref = run(a_ref)
    points = [(20 * math.log10(a_ref), 1.0)]
    for amplitude in (a_first, a_second):
        points.append((20 * math.log10(amplitude), run(amplitude) - gain_ref + 1))

    pair = points[1], points[2]
    while len(runs) < max_runs and all(point[1] != 0 for point in points):
        x_next = _secant_root(*pair)
        amplitude = min(max(10 ** (x_next / 20), a_ref), a_max)
        if any(math.isclose(amplitude, done, rel_tol=1e-9) for done, _ in runs):
            break
        points.append((20 * math.log10(amplitude), run(amplitude) - gain_ref + 1))
        pair = _best_pair(points)

    # Final root from the best pair, not another run
    exact = [point for point in points if point[1] == 0]
    x_root = exact[0][0] if exact else _secant_root(*_best_pair(points))
    estimate = 10 ** (x_root / 20)
    if not a_ref < estimate < 2 * a_max:
        raise MeasureError(
            f"1 dB point estimate {estimate * 1e3:.1f} mV is outside "
            f"{a_ref * 1e3:.1f} to {2 * a_max * 1e3:.1f} mV")
    return estimate, runs


def compression_at_pins(run_at, **search):
    """The 1 dB point at the RF pins, searched on the source amplitude.

    run_at(amplitude) runs the bench at one source amplitude and returns its
    gain in dB and the ratio of the RF at the pins to the source amplitude;
    the search's amplitude is scaled by the mean of those ratios. Returns the
    amplitude at the pins in volts and the runs (amplitude, gain) made.
    """
    ratios = []

    def gain_at(amplitude):
        gain, ratio = run_at(amplitude)
        if not (math.isfinite(ratio) and ratio > 0):
            raise MeasureError(f"RF at the pins over the source is {ratio!r} at "
                               f"{amplitude * 1e3:.1f} mV")
        ratios.append(ratio)
        return gain

    amplitude, runs = compression_search(gain_at, **search)
    return amplitude * sum(ratios) / len(ratios), runs


def weaker_drop(reference, gains):
    """The gain law of several outputs searched at once: the lowest over the
    outputs of each output's gain less its own gain at the reference run
    (dicts of dB by output), so the 1 dB point found is that of the output
    that compresses first; 0 dB at the reference run itself."""
    if not reference or set(gains) != set(reference):
        raise MeasureError(f"outputs {sorted(gains)} differ from the reference run's "
                           f"{sorted(reference)}")
    for name in reference:
        for run, values in (("reference", reference), ("this", gains)):
            if not math.isfinite(values[name]):
                raise MeasureError(f"gain of {name} in the {run} run is {values[name]!r}")
    return min(gains[name] - reference[name] for name in reference)


def with_amplitude(body, line, amplitude, name="arf"):
    """A deck body with its one amplitude line (.param NAME = ...) set to
    amplitude, in volts."""
    if body.count(line) != 1:
        raise MeasureError(f"the deck has no single line '{line}' to set")
    return body.replace(line, f".param {name} = {amplitude:.6e}")


# Records on the model

def compression_point(amplitudes, gains_db):
    """Input amplitude at which the gain is 1 dB under the gain of the
    smallest amplitude, by linear interpolation in dB of amplitude; the
    points may come in any order."""
    points = sorted(zip(amplitudes, gains_db))
    if len(points) < 3:
        raise MeasureError("a compression curve needs at least 3 points")
    for amplitude, gain in points:
        if not (math.isfinite(amplitude) and amplitude > 0 and math.isfinite(gain)):
            raise MeasureError(f"bad compression point ({amplitude!r}, {gain!r})")
    if len({amplitude for amplitude, _ in points}) != len(points):
        raise MeasureError("two compression points at one amplitude")
    target = points[0][1] - 1.0
    for (a_low, g_low), (a_high, g_high) in zip(points, points[1:]):
        if g_low > target >= g_high:
            x_low, x_high = math.log10(a_low), math.log10(a_high)
            return 10 ** (x_low + (target - g_low) * (x_high - x_low) / (g_high - g_low))
    raise MeasureError(f"the gain never falls 1 dB under {points[0][1]:.2f} dB")


def iip3(tone_amplitude, fundamental, intermodulation):
    """Input third-order intercept, as a peak amplitude a tone: the input
    tone times the square root of the output fundamental over its
    third-order product (both at the output, same units)."""
    for name, value in (("input tone", tone_amplitude), ("fundamental", fundamental),
                        ("third-order product", intermodulation)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"IIP3: {name} is {value!r}, not a positive number")
    if intermodulation >= fundamental:
        raise MeasureError("IIP3: the third-order product is not under the fundamental")
    return tone_amplitude * math.sqrt(fundamental / intermodulation)
