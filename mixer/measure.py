# ----------------------------------------------------------------------------
# measure.py
# Mixer figures from ngspice waveform dumps
# ----------------------------------------------------------------------------
"""Mixer figures from ngspice waveform dumps."""

import argparse
import math
import os
import re
import sys

import numpy as np

RF_HZ = 2.4e9
LO_HZ = 2.5e9
IF_HZ = 100e6
WINDOW = 20e-9

# Uniform grid step: far below the 40 ps period of the 25 GHz harmonics.
GRID_STEP = 0.5e-12

# An RF tone below 1 uV means the bench drove no RF.
RF_FLOOR = 1e-6

# Window edges may miss the data by this share of the window (print rounding).
EDGE_SLACK = 1e-6

# Switched and balanced output noise closer than this share mean that .noise
# saw one LO state twice.
STATE_SPLIT = 0.05

# Cycles per window this close to a whole number count as coherent.
CYCLE_SLACK = 1e-6


class MeasureError(Exception):
    """A figure cannot be measured from the given data."""


# Readers

def _resolve(path):
    if os.path.isabs(path):
        return path
    base = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return os.path.join(base, path)


def _read_lines(path):
    try:
        with open(_resolve(path), encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None


def read_wave(path, columns, scale="time"):
    """Return the scale (time, or v-sweep or frequency) and the named columns
    of an ngspice wrdata file."""
    lines = [(number, line.split()) for number, line in enumerate(_read_lines(path), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0][1]
    if header[0] != scale:
        raise MeasureError(f"{path}: header must start with '{scale}', found '{header[0]}'")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header")
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column '{name}' (header: {' '.join(header)})")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path} line {number}: {len(fields)} values, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number row") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than 2 data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path}: NaN or infinite value in data row {row + 1}")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        row = int(np.argmax(np.diff(time) <= 0))
        raise MeasureError(f"{path}: {scale} not strictly increasing at data row {row + 2}")
    return time, {name: data[:, header.index(name)] for name in columns}


def read_values(path, keys=None):
    """Return the `name = value` lines of a file as a dict of floats."""
    values = {}
    for number, line in enumerate(_read_lines(path), 1):
        text = line.strip()
        if not text or text.startswith(("#", "*")):
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or not name or len(name.split()) != 1:
            raise MeasureError(f"{path} line {number}: not a 'name = value' line")
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{path} line {number}: value of '{name}' is not a number") from None
        if not math.isfinite(number_value):
            raise MeasureError(f"{path} line {number}: value of '{name}' is not finite")
        if name in values:
            raise MeasureError(f"{path} line {number}: '{name}' given twice")
        values[name] = number_value
    for key in keys or ():
        if key not in values:
            raise MeasureError(f"{path}: no value '{key}'")
    return values


def read_contributions(path):
    """Return the per-generator output noise of an ngspice `print all` file."""
    values = {}
    for number, line in enumerate(_read_lines(path), 1):
        name, equals, value = line.partition("=")
        name = name.strip()
        if not line.strip():
            continue
        if not equals or not name:
            raise MeasureError(f"{path} line {number}: not a 'name = value' line")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path} line {number}: value of '{name}' is not a number") from None
    generators = {name: value for name, value in values.items()
                  if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not generators:
        raise MeasureError(f"{path}: no onoise_ contributions")
    return generators


def part_noise(contributions, pattern):
    """Root-sum-square of the device totals whose names contain pattern, V/rtHz.

    A pattern may hold alternatives separated by '|'.

    ngspice lists each device's total and then its generators as the total's
    name plus a suffix; only the totals are summed.
    """
    totals = [name for name in contributions
              if not any(name != other and name.startswith(other + "_") for other in contributions)]
    alternatives = [text for text in pattern.split("|") if text]
    chosen = [contributions[name] for name in totals
              if any(text in name for text in alternatives)]
    if not chosen:
        raise MeasureError(f"no noise contribution matches '{pattern}'")
    if any(value < 0 or not math.isfinite(value) for value in chosen):
        raise MeasureError(f"a contribution matching '{pattern}' is negative or not finite")
    return math.sqrt(sum(value * value for value in chosen))


# Signal checks

def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if len(t) < 2:
        raise MeasureError("fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite sample")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time not strictly increasing")
    return t, v


def _check_window(t, t_start, window):
    if not (math.isfinite(t_start) and math.isfinite(window) and window > 0):
        raise MeasureError(f"bad window: start {t_start!r} s, length {window!r} s")
    slack = EDGE_SLACK * window
    if t_start < t[0] - slack or t_start + window > t[-1] + slack:
        raise MeasureError(
            f"window {t_start:.4g} s to {t_start + window:.4g} s is outside the data "
            f"({t[0]:.4g} s to {t[-1]:.4g} s)")


def _window_samples(t, v, t_start, window):
    """Samples inside the window with interpolated end points."""
    t_end = t_start + window
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_end, t, v)]))
    return times, values


# Figures

def tone(t, v, freq, t_start, window=WINDOW):
    """Complex peak amplitude of the tone at freq over a coherent window."""
    t, v = _check_trace(t, v)
    _check_window(t, t_start, window)
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"bad tone frequency {freq!r} Hz")
    cycles = freq * window
    if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_SLACK:
        raise MeasureError(
            f"{freq:.6g} Hz makes {cycles:.6g} periods in {window:.4g} s; "
            "only whole periods are coherent")

    count = max(int(math.ceil(window / GRID_STEP - 1e-6)), 8 * int(round(cycles)))
    grid = t_start + window * np.arange(count) / count
    samples = np.interp(grid, t, v)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid)))


def line_spectrum(t, v, t_start, window=WINDOW, f_max=10e9):
    """Peak amplitudes of every whole-period line up to f_max, by one FFT.

    The lines are 1/window apart (50 MHz in 20 ns); the DC line is the mean.
    """
    t, v = _check_trace(t, v)
    _check_window(t, t_start, window)
    count = int(math.ceil(window / GRID_STEP - 1e-6))
    grid = t_start + window * np.arange(count) / count
    lines = np.fft.rfft(np.interp(grid, t, v)) / count
    amplitudes = np.abs(lines) * 2.0
    amplitudes[0] /= 2.0
    freqs = np.arange(len(lines)) / window
    keep = freqs <= f_max
    return freqs[keep], amplitudes[keep]


def _gain_db(intermediate, rf):
    """Gain in dB between two tone amplitudes, refusing an absent one."""
    if rf < RF_FLOOR:
        raise MeasureError(f"RF tone is absent ({rf:.3g} V peak)")
    if intermediate == 0:
        raise MeasureError("IF tone is zero")
    return 20 * math.log10(intermediate / rf)


def conversion_gain_db(t, vif, vrf, t_start, window=WINDOW, rf_hz=RF_HZ, if_hz=IF_HZ):
    """Gain in dB from the RF tone (2.4 GHz) to the IF tone (100 MHz)."""
    rf = abs(tone(t, vrf, rf_hz, t_start, window))
    return _gain_db(abs(tone(t, vif, if_hz, t_start, window)), rf)


def gain_budget(pin, gate, ifc, out, gm, z_load, r_load=800.0):
    """Conversion gain split into block terms, in dB; the terms add up to total.

    pin, gate: peak RF at the RF pins and at the RF pair's gates; ifc, out:
    peak IF at the IF nodes and at the follower outputs (all differential);
    gm: one RF device's transconductance, S; z_load: |Z| of one IF node at the
    IF, ohm. An ideal double-balanced core gives (2 / pi) gm R from gate to IF
    node; 'switching' is what the commutation and the switch source nodes lose
    against it, 'load' the IF node's impedance against the nominal load R.
    """
    named = {"pin": pin, "gate": gate, "ifc": ifc, "out": out, "gm": gm,
             "z_load": z_load, "r_load": r_load}
    for name, value in named.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"gain budget: {name} is {value!r}, not a positive number")
    ideal = 20 * math.log10(2 / math.pi * gm * r_load)
    load = 20 * math.log10(z_load / r_load)
    core = 20 * math.log10(ifc / gate)
    return [("coupling_db", 20 * math.log10(gate / pin)),
            ("rf_pair_db", ideal),
            ("switching_db", core - ideal - load),
            ("load_db", load),
            ("follower_db", 20 * math.log10(out / ifc)),
            ("total_db", 20 * math.log10(out / pin))]


def lo_leakage_mv(t, vif, t_start, window=WINDOW):
    """Peak 2.5 GHz LO at the IF output in mV."""
    return abs(tone(t, vif, LO_HZ, t_start, window)) * 1e3


def offset_mv(t, vif, t_start, window=WINDOW):
    """Signed time-weighted mean of the IF output in mV."""
    t, vif = _check_trace(t, vif)
    _check_window(t, t_start, window)
    times, values = _window_samples(t, vif, t_start, window)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / window * 1e3


def balanced_fraction(t, vlo, v_threshold, t_start, window=WINDOW):
    """Time share of the window where |vlo| is below the threshold."""
    t, vlo = _check_trace(t, vlo)
    _check_window(t, t_start, window)
    if not (math.isfinite(v_threshold) and v_threshold > 0):
        raise MeasureError(f"bad LO threshold {v_threshold!r} V")
    times, values = _window_samples(t, vlo, t_start, window)

    # Share of each linear segment inside the band, solved exactly
    start, step = values[:-1], np.diff(values)
    flat = step == 0
    safe_step = np.where(flat, 1.0, step)
    low_cross = (-v_threshold - start) / safe_step
    high_cross = (v_threshold - start) / safe_step
    enter = np.clip(np.minimum(low_cross, high_cross), 0.0, 1.0)
    leave = np.clip(np.maximum(low_cross, high_cross), 0.0, 1.0)
    share = np.where(flat, (np.abs(start) < v_threshold).astype(float), leave - enter)

    return float(np.sum(share * np.diff(times)) / window)


def input_noise_nv(onoise_switched, onoise_balanced, frac_balanced, gain_db):
    """Input-referred noise in nV/rtHz from frozen-LO output noise."""
    for name, value in (("switched", onoise_switched), ("balanced", onoise_balanced)):
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"bad {name} output noise {value!r} V/rtHz")
    if not (math.isfinite(frac_balanced) and 0 <= frac_balanced <= 1):
        raise MeasureError(f"balanced fraction {frac_balanced!r} is outside 0 to 1")
    if not math.isfinite(gain_db):
        raise MeasureError(f"conversion gain {gain_db!r} dB is not finite")

    density = ((1 - frac_balanced) * onoise_switched ** 2
               + frac_balanced * onoise_balanced ** 2)
    gain = 10 ** (gain_db / 20)
    return math.sqrt(density) / gain * 1e9


def check_states_differ(onoise_switched, onoise_balanced):
    """Fail when the two frozen LO states gave the same output noise."""
    larger = max(abs(onoise_switched), abs(onoise_balanced))
    if larger <= 0 or abs(onoise_switched - onoise_balanced) < STATE_SPLIT * larger:
        raise MeasureError(
            f"switched and balanced output noise agree within {STATE_SPLIT:.0%} "
            f"({onoise_switched:.4g} and {onoise_balanced:.4g} V/rtHz): "
            "the LO was not frozen in two states")


def worst_settle(deltas):
    """Node and magnitude in mV of the largest distance from bias."""
    if not deltas:
        raise MeasureError("no settle values")
    for node, value in deltas.items():
        if not math.isfinite(value):
            raise MeasureError(f"settle value of '{node}' is not finite")
    node = max(deltas, key=lambda name: abs(deltas[name]))
    return node, abs(deltas[node]) * 1e3


# Quadrature channel

# A divider edge interval within this share of the ideal period counts as one
# period: a missing edge doubles the interval, an extra one halves it.
PERIOD_SLACK = 0.2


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
    gain_i = _gain_db(abs(tone_i), rf)
    gain_q = _gain_db(abs(tone_q), rf)
    error = (np.angle(tone_q, deg=True) - np.angle(tone_i, deg=True) + 90.0) % 360.0
    if error > 180.0:
        error -= 360.0
    return gain_i, gain_q, float(error), gain_q - gain_i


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


def _crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, interpolated."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def divider_start(t, vdiv, vrst, period=1.0 / LO_HZ, min_periods=20):
    """Time from the release of the divider's reset (vrst falling through half
    its held level) until the divider output toggles once a period, with no
    edge missing or extra to the end of the run.
    """
    t, vdiv = _check_trace(t, vdiv)
    t, vrst = _check_trace(t, vrst)
    held = float(np.max(vrst))
    if held <= 0:
        raise MeasureError("the divider's reset is never high")
    releases = _crossings(t, vrst, 0.5 * held, rising=False)
    if len(releases) != 1:
        raise MeasureError(f"the divider's reset falls {len(releases)} times; one release expected")
    release = releases[0]
    after = t > release
    if np.count_nonzero(after) < 2:
        raise MeasureError("no data after the release")
    swing = vdiv[after]
    level = 0.5 * (float(np.max(swing)) + float(np.min(swing)))
    rises = _crossings(t, vdiv, level, rising=True)
    falls = _crossings(t, vdiv, level, rising=False)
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


# Device voltage bound from a run's node voltages

def read_raw(path):
    """Names, kinds and data (points x variables) of an ngspice binary raw
    file of one real plot."""
    try:
        with open(_resolve(path), "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names, kinds = [], []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"{path}: unparsed variable line '{line.strip()}'")
            names.append(parts[1].lower())
            kinds.append(parts[2].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: unparsed header line '{line.strip()}'")
        if key.strip() == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", "").lower():
        raise MeasureError(f"{path}: complex data; a transient is expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2 or points < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise MeasureError(f"{path}: {data.size} values, header gives {count * points}")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return names, kinds, data


# a MOS device line of ngspice's expanded listing (listing e): line number,
# instance, drain, gate, source, bulk, and the kit's PSP model of the instance
_LISTING_MOS = re.compile(r"^\s*\d+\s*:\s*(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
                          r"(\S+:sg13g2_\w+_(?:nmos|pmos)\w*)\b")


def read_mos_listing(path, prefixes):
    """MOS devices of an expanded ngspice listing whose instance path (less
    the device letter) starts with one of the prefixes: a list of (instance,
    drain, gate, source, bulk), node names lower case."""
    try:
        with open(_resolve(path), encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    devices = []
    for line in lines:
        match = _LISTING_MOS.match(line.lower())
        if match is None:
            # an instance line of a kit MOS model that the pattern missed
            if re.match(r"^\s*\d+\s*:\s*n\S*\s", line.lower()) and re.search(
                    r":sg13g2_\w+_(nmos|pmos)", line.lower()):
                raise MeasureError(f"{path}: unparsed MOS line '{line.strip()[:80]}'")
            continue
        instance = match.group(1)
        path_name = instance.split(".", 1)[1] if "." in instance else instance
        if any(path_name.startswith(prefix.lower()) for prefix in prefixes):
            devices.append((instance,) + tuple(match.group(index) for index in range(2, 6)))
    if not devices:
        raise MeasureError(f"{path}: no MOS device under {', '.join(prefixes)}")
    return devices


def device_voltages(devices, names, kinds, data):
    """Largest |Vgs|, |Vgd|, |Vds| or |Vgb| over the run of any of the devices
    (instance, drain, gate, source, bulk): (volts, instance, pair)."""
    columns = {name.removeprefix("v(").removesuffix(")"): index
               for index, (name, kind) in enumerate(zip(names, kinds)) if kind == "voltage"}
    zero = np.zeros(data.shape[0])

    def wave(node):
        if node in ("0", "gnd"):
            return zero
        if node not in columns:
            raise MeasureError(f"node {node} of a device is not in the run")
        return data[:, columns[node]]

    worst = (-1.0, "", "")
    for instance, drain, gate, source, bulk in devices:
        d, g, s, b = (wave(node) for node in (drain, gate, source, bulk))
        for pair, volts in (("vgs", g - s), ("vgd", g - d), ("vds", d - s), ("vgb", g - b)):
            peak = float(np.max(np.abs(volts)))
            if peak > worst[0]:
                worst = (peak, instance, pair)
    return worst


def voltage_span(names, kinds, data, prefixes):
    """Highest and lowest node voltage over the run among the nodes whose
    names start with one of the prefixes, vdd and ground (0 V) included.

    Every terminal of a device in those blocks is one of those nodes, so no
    device sees more than the span between them across any two terminals.
    """
    chosen = [index for index, (name, kind) in enumerate(zip(names, kinds))
              if kind == "voltage" and (name in ("v(vdd)", "vdd") or any(
                  name.removeprefix("v(").startswith(prefix.lower()) for prefix in prefixes))]
    inside = [names[index] for index in chosen if names[index] not in ("v(vdd)", "vdd")]
    if not inside:
        raise MeasureError(f"no node voltage matches {', '.join(prefixes)}")
    if not any(names[index] in ("v(vdd)", "vdd") for index in chosen):
        raise MeasureError("no vdd node in the run")
    block = data[:, chosen]
    high_index = np.unravel_index(np.argmax(block), block.shape)[1]
    low_index = np.unravel_index(np.argmin(block), block.shape)[1]
    high = float(np.max(block))
    low = min(float(np.min(block)), 0.0)
    return high, low, names[chosen[high_index]], names[chosen[low_index]], len(inside)


# Compression search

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


# Command line

def _command_gain(arguments):
    t, columns = read_wave(arguments.wave, ["vif", "vrf"])
    window = arguments.window
    intermediate = abs(tone(t, columns["vif"], IF_HZ, arguments.t_start, window))
    rf = abs(tone(t, columns["vrf"], RF_HZ, arguments.t_start, window))
    gain = conversion_gain_db(t, columns["vif"], columns["vrf"], arguments.t_start, window)
    return [("gain_db", gain), ("if_mv", intermediate * 1e3), ("rf_mv", rf * 1e3)]


def _parse_tone(text):
    """NAME=COLUMN@HZ, as given to the tones command."""
    name, equals, rest = text.partition("=")
    column, at, freq = rest.partition("@")
    if not (equals and at and name and column and freq) or len(name.split()) != 1:
        raise MeasureError(f"--tone '{text}' is not NAME=COLUMN@HZ")
    try:
        hertz = float(freq)
    except ValueError:
        raise MeasureError(f"--tone '{text}': '{freq}' is not a frequency") from None
    return name, column, hertz


def _command_tones(arguments):
    tones = [_parse_tone(text) for text in arguments.tone or ()]
    if not tones:
        raise MeasureError("no --tone given")
    t, columns = read_wave(arguments.wave, sorted({column for _, column, _ in tones}))
    return [(f"{name}_mv", abs(tone(t, columns[column], freq, arguments.t_start,
                                     arguments.window)) * 1e3)
            for name, column, freq in tones]


def _command_budget(arguments):
    t, columns = read_wave(arguments.wave, ["vpin", "vgate", "vifc", "vout"])
    values = read_values(arguments.values, ["gm_s", "z_load_ohm"])
    amplitude = {name: abs(tone(t, columns[name], freq, arguments.t_start, arguments.window))
                 for name, freq in (("vpin", RF_HZ), ("vgate", RF_HZ),
                                    ("vifc", IF_HZ), ("vout", IF_HZ))}
    return gain_budget(amplitude["vpin"], amplitude["vgate"], amplitude["vifc"],
                       amplitude["vout"], values["gm_s"], values["z_load_ohm"])


def _command_mismatch(arguments):
    t, columns = read_wave(arguments.wave, ["vif"])
    leak = lo_leakage_mv(t, columns["vif"], arguments.t_start, arguments.window)
    offset = offset_mv(t, columns["vif"], arguments.t_start, arguments.window)
    return [("lo_leak_mv", leak), ("if_offset_mv", offset)]


def _command_noise(arguments):
    t, columns = read_wave(arguments.wave, ["vif", "vrf", "vlo"])
    noise = read_values(arguments.noise, ["onoise_sw", "onoise_bal", "v_threshold"])
    check_states_differ(noise["onoise_sw"], noise["onoise_bal"])
    window = arguments.window
    gain = conversion_gain_db(t, columns["vif"], columns["vrf"], arguments.t_start, window)
    fraction = balanced_fraction(t, columns["vlo"], noise["v_threshold"],
                                 arguments.t_start, window)
    noise_nv = input_noise_nv(noise["onoise_sw"], noise["onoise_bal"], fraction, gain)
    figures = [("gain_db", gain), ("frac_balanced", fraction), ("vn_nv", noise_nv)]

    # named parts of the switched-state noise, referred to the input
    if arguments.part and not arguments.contrib:
        raise MeasureError("--part needs --contrib")
    if arguments.contrib:
        contributions = read_contributions(arguments.contrib)
        for part in arguments.part or ():
            name, equals, pattern = part.partition("=")
            if not equals or not name or not pattern:
                raise MeasureError(f"--part '{part}' is not NAME=PATTERN")
            share = part_noise(contributions, pattern) / 10 ** (gain / 20)
            figures.append((f"{name}_nv", share * 1e9))
    return figures


def _command_spectrum(arguments):
    t, columns = read_wave(arguments.wave, [arguments.column])
    freqs, amplitudes = line_spectrum(t, columns[arguments.column], arguments.t_start,
                                      arguments.window)
    order = np.argsort(amplitudes)[::-1][:arguments.lines]
    print(f"{'MHz':>8} {'mV peak':>10} {'dBV':>8}")
    for index in sorted(order):
        amplitude = max(amplitudes[index], 1e-15)
        print(f"{freqs[index] / 1e6:8.0f} {amplitude * 1e3:10.4f} {20 * math.log10(amplitude):8.1f}")
    return []


def _command_iq(arguments):
    t, columns = read_wave(arguments.wave, ["vi", "vq", "vrf", "vdiv", "vrst"])
    gain_i, gain_q, phase_error, gain_error = iq_balance(
        t, columns["vi"], columns["vq"], columns["vrf"], arguments.t_start, arguments.window)
    start = divider_start(t, columns["vdiv"], columns["vrst"])
    return [("gain_i_db", gain_i), ("gain_q_db", gain_q), ("gain_min_db", min(gain_i, gain_q)),
            ("iq_phase_err_deg", abs(phase_error)), ("iq_gain_err_db", abs(gain_error)),
            ("div_start_ns", start * 1e9)]


# An IF tone under 1/100 of the RF tone (a conversion gain under -40 dB, some
# 50 dB under the channel's) means that output did not mix: no tone to compare.
IQ_TONE_FLOOR = 0.01


def _command_mismatch_iq(arguments):
    t, columns = read_wave(arguments.wave, ["vi", "vq", "vrf"])
    start, window = arguments.t_start, arguments.window
    rf = abs(tone(t, columns["vrf"], RF_HZ, start, window))
    for name in ("vi", "vq"):
        intermediate = abs(tone(t, columns[name], IF_HZ, start, window))
        if not intermediate >= IQ_TONE_FLOOR * rf:
            raise MeasureError(
                f"no IF tone at {name}: {intermediate * 1e3:.3g} mV against "
                f"{rf * 1e3:.3g} mV of RF")
    _, _, phase_error, gain_error = iq_balance(
        t, columns["vi"], columns["vq"], columns["vrf"], start, window)
    return [("iq_gain_err_db", gain_error), ("iq_phase_err_deg", phase_error),
            ("irr_db", image_rejection_db(gain_error, phase_error)),
            ("lo_leak_i_mv", lo_leakage_mv(t, columns["vi"], start, window)),
            ("lo_leak_q_mv", lo_leakage_mv(t, columns["vq"], start, window)),
            ("if_offset_i_mv", offset_mv(t, columns["vi"], start, window)),
            ("if_offset_q_mv", offset_mv(t, columns["vq"], start, window))]


def _command_stress(arguments):
    if not arguments.prefix:
        raise MeasureError("no --prefix given")
    names, kinds, data = read_raw(arguments.raw)
    high, low, high_node, low_node, count = voltage_span(names, kinds, data, arguments.prefix)
    print(f"measure: {count} nodes; highest {high_node}, lowest {low_node}", file=sys.stderr)
    figures = [("node_max_v", high), ("node_min_v", low), ("stress_span_v", high - low)]
    if arguments.listing:
        devices = read_mos_listing(arguments.listing, arguments.prefix)
        worst, device, pair = device_voltages(devices, names, kinds, data)
        print(f"measure: {len(devices)} MOS devices; largest |{pair}| {worst:.4f} V at {device}",
              file=sys.stderr)
        figures.append(("stress_max_v", worst))
    return figures


def _command_settle(arguments):
    node, worst_mv = worst_settle(read_values(arguments.values))
    print(f"measure: worst node {node}", file=sys.stderr)
    return [("settle_mv", worst_mv)]


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m mixer.measure",
        description="Mixer figures from ngspice dumps; relative paths are read "
                    "from $SIGNOFF_DIR, else the current folder.")
    commands = parser.add_subparsers(dest="command", required=True)

    def wave_command(name, function, help_text):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("--wave", required=True, help="wrdata file")
        command.add_argument("--t-start", type=float, required=True, help="window start, s")
        command.add_argument("--window", type=float, default=WINDOW, help="window length, s")
        command.set_defaults(function=function)
        return command

    wave_command("gain", _command_gain, "conversion gain, IF and RF amplitudes")
    wave_command("mismatch", _command_mismatch, "LO leakage and IF offset")
    noise = wave_command("noise", _command_noise, "frozen-LO input noise")
    noise.add_argument("--noise", required=True,
                       help="file of onoise_sw, onoise_bal (V/rtHz) and v_threshold, "
                            "the |vlo| in V below which the LO counts as balanced")
    noise.add_argument("--contrib", help="ngspice 'print all' of the switched-state .noise")
    noise.add_argument("--part", action="append",
                       help="NAME=PATTERN: print NAME_nv, the devices matching PATTERN (a|b for either)")

    budget = wave_command("budget", _command_budget, "conversion gain split by block")
    budget.add_argument("--values", required=True, help="file of gm_s and z_load_ohm")

    tones = wave_command("tones", _command_tones, "peak amplitudes of named tones")
    tones.add_argument("--tone", action="append",
                       help="NAME=COLUMN@HZ: print NAME_mv, the peak of COLUMN at HZ")

    spectrum = wave_command("spectrum", _command_spectrum, "strongest lines of one column")
    spectrum.add_argument("--column", default="vif", help="column to analyse")
    spectrum.add_argument("--lines", type=int, default=12, help="how many lines")

    wave_command("iq", _command_iq, "I and Q gains, their balance, the divider's start")
    wave_command("mismatch_iq", _command_mismatch_iq,
                 "one mismatch sample of the quadrature channel: I/Q gain and phase "
                 "errors (signed), image rejection, LO leakage and offsets of I and Q")

    stress = commands.add_parser("stress", help="span of node voltages: a bound on device voltages")
    stress.add_argument("--raw", required=True, help="ngspice binary raw file of a transient")
    stress.add_argument("--prefix", action="append",
                        help="node name prefix of a block instance, e.g. xdiv. (repeat)")
    stress.add_argument("--listing",
                        help="ngspice's expanded listing of the run (listing e): the largest "
                             "terminal voltage of any MOS device under the prefixes, stress_max_v")
    stress.set_defaults(function=_command_stress)

    settle = commands.add_parser("settle", help="worst distance from bias")
    settle.add_argument("--values", required=True, help="file of node = volts lines")
    settle.set_defaults(function=_command_settle)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        figures = arguments.function(arguments)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
