# ----------------------------------------------------------------------------
# noise.py
# Frozen-LO noise: output noise of frozen states weighted by their time shares
# ----------------------------------------------------------------------------
"""Frozen-LO noise: .noise output densities of frozen LO states, weighted by
the states' time shares in the bench's own transient and referred to the
input by its own conversion gain."""

import math

import numpy as np

from mixer.measure.base import (GRID_STEP, LO_HZ, WINDOW, MeasureError, check_trace,
                                check_window, read_lines, read_values, read_wave, resolve,
                                uniform_grid, window_samples)
from mixer.measure.quadrature import check_iq_tones, iq_balance
from mixer.measure.spectrum import conversion_gain_db

# Switched and balanced output noise closer than this share mean that .noise
# saw one LO state twice.
STATE_SPLIT = 0.05


def read_contributions(path):
    """Return the per-generator output noise of an ngspice `print all` file."""
    values = {}
    for number, line in enumerate(read_lines(path), 1):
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


def band_share(times, values, v_threshold):
    """Time share of piecewise-linear samples where |value| is under the
    threshold, each segment's share solved exactly."""
    start, step = values[:-1], np.diff(values)
    flat = step == 0
    safe_step = np.where(flat, 1.0, step)
    low_cross = (-v_threshold - start) / safe_step
    high_cross = (v_threshold - start) / safe_step
    enter = np.clip(np.minimum(low_cross, high_cross), 0.0, 1.0)
    leave = np.clip(np.maximum(low_cross, high_cross), 0.0, 1.0)
    share = np.where(flat, (np.abs(start) < v_threshold).astype(float), leave - enter)
    return float(np.sum(share * np.diff(times)) / (times[-1] - times[0]))


def balanced_fraction(t, vlo, v_threshold, t_start, window=WINDOW):
    """Time share of the window where |vlo| is below the threshold."""
    t, vlo = check_trace(t, vlo)
    check_window(t, t_start, window)
    if not (math.isfinite(v_threshold) and v_threshold > 0):
        raise MeasureError(f"bad LO threshold {v_threshold!r} V")
    times, values = window_samples(t, vlo, t_start, window)
    return band_share(times, values, v_threshold)


def weighted_density(densities, shares):
    """Root of the share-weighted mean of squared noise densities, V/rtHz:
    densities and shares name the frozen states alike; the shares add to 1."""
    if set(densities) != set(shares) or not densities:
        raise MeasureError(f"noise states {sorted(densities)} and time shares "
                           f"{sorted(shares)} do not match")
    for name, value in densities.items():
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"bad {name} output noise {value!r} V/rtHz")
    for name, value in shares.items():
        if not (math.isfinite(value) and 0 <= value <= 1):
            raise MeasureError(f"time share of {name} {value!r} is outside 0 to 1")
    if abs(sum(shares.values()) - 1) > 1e-9:
        raise MeasureError(f"time shares add to {sum(shares.values())!r}, not 1")
    return math.sqrt(sum(shares[name] * densities[name] ** 2 for name in densities))


def refer_nv(density, gain_db):
    """An output density in V/rtHz referred to the input by gain_db, nV/rtHz."""
    if not math.isfinite(gain_db):
        raise MeasureError(f"conversion gain {gain_db!r} dB is not finite")
    return density / 10 ** (gain_db / 20) * 1e9


def input_noise_nv(onoise_switched, onoise_balanced, frac_balanced, gain_db):
    """Input-referred noise in nV/rtHz from frozen-LO output noise."""
    for name, value in (("switched", onoise_switched), ("balanced", onoise_balanced)):
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"bad {name} output noise {value!r} V/rtHz")
    if not (math.isfinite(frac_balanced) and 0 <= frac_balanced <= 1):
        raise MeasureError(f"balanced fraction {frac_balanced!r} is outside 0 to 1")
    density = weighted_density({"switched": onoise_switched, "balanced": onoise_balanced},
                               {"switched": 1 - frac_balanced, "balanced": frac_balanced})
    return refer_nv(density, gain_db)


def check_states_differ(onoise_switched, onoise_balanced):
    """Fail when the two frozen LO states gave the same output noise."""
    larger = max(abs(onoise_switched), abs(onoise_balanced))
    if larger <= 0 or abs(onoise_switched - onoise_balanced) < STATE_SPLIT * larger:
        raise MeasureError(
            f"switched and balanced output noise agree within {STATE_SPLIT:.0%} "
            f"({onoise_switched:.4g} and {onoise_balanced:.4g} V/rtHz): "
            "the LO was not frozen in two states")


def named_parts(contrib_path, parts, gain):
    """NAME_nv figures: the devices of each NAME=PATTERN in a `print all`
    file, referred to the input by gain (dB)."""
    if parts and not contrib_path:
        raise MeasureError("--part needs --contrib")
    if not contrib_path:
        return []
    contributions = read_contributions(contrib_path)
    figures = []
    for part in parts or ():
        name, equals, pattern = part.partition("=")
        if not equals or not name or not pattern:
            raise MeasureError(f"--part '{part}' is not NAME=PATTERN")
        figures.append((f"{name}_nv", refer_nv(part_noise(contributions, pattern), gain)))
    return figures


# Quadrature channel: four switch gates a side, one on at a time

# A run of one gate on top shorter than this share of its quarter LO period
# is a flicker between two gates at one level (an overlap's flat tops), not
# a phase of its own.
MIN_PHASE_SHARE = 0.25

GATE_NAMES = ("g0", "g90", "g180", "g270")


def _gate_grid(t, gates, t_start, window):
    """The four gate traces on a uniform grid over the window, gate by row."""
    if len(gates) != 4:
        raise MeasureError(f"{len(gates)} gate traces; the four phases of a side expected")
    checked = [check_trace(t, gate) for gate in gates]
    t = checked[0][0]
    check_window(t, t_start, window)
    count = int(math.ceil(window / GRID_STEP - 1e-6))
    grid = uniform_grid(t_start, window, count)
    return grid, np.array([np.interp(grid, t, v) for _, v in checked])


def _phase_runs(grid, levels, quarter):
    """The gate on top as runs (gate, first sample, last sample), flickers
    shorter than MIN_PHASE_SHARE of a quarter period merged into their
    neighbours."""
    top = np.argmax(levels, axis=0)
    edges = np.nonzero(np.diff(top))[0] + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(top)])) - 1
    runs = [[int(top[a]), int(a), int(b)] for a, b in zip(starts, ends)]
    step = grid[1] - grid[0]
    shortest = MIN_PHASE_SHARE * quarter / step
    changed = True
    while changed and len(runs) > 2:
        changed = False
        for index in range(1, len(runs) - 1):
            gate, first, last = runs[index]
            if last - first + 1 < shortest:
                # a flicker joins the neighbour it interrupts
                runs[index - 1][2] = last
                del runs[index]
                changed = True
                break
        merged = [runs[0]]
        for run in runs[1:]:
            if run[0] == merged[-1][0]:
                merged[-1][2] = run[2]
            else:
                merged.append(run)
        runs = merged
    return runs


def gate_levels(t, gates, t_start, window, lo_hz=LO_HZ):
    """Levels of the four switch gates of a side over a window: the on level
    (median of the highest gate), the off level (median of the other three),
    and the hand-off level, the mean of the levels at which the gate going
    off meets the next one coming on (the last such crossing at each
    hand-off). gates are in the order of their phases (0, 90, 180, 270
    degrees): the highest gate must hand over from each to the next, four
    times an LO period, or the reading fails. Returns a dict of on, off,
    cross (V) and handoffs (count).
    """
    if not (math.isfinite(lo_hz) and lo_hz > 0):
        raise MeasureError(f"bad LO frequency {lo_hz!r} Hz")
    grid, levels = _gate_grid(t, gates, t_start, window)
    quarter = 0.25 / lo_hz
    runs = _phase_runs(grid, levels, quarter)
    expected = 4 * window * lo_hz
    if len(runs) - 1 < expected - 2:
        raise MeasureError(f"{len(runs) - 1} hand-offs between the gates in the window; "
                           f"about {expected:.0f} expected")
    half = int(round(0.5 * quarter / (grid[1] - grid[0])))
    crossings_v = []
    for before, after in zip(runs[:-1], runs[1:]):
        gone, coming = before[0], after[0]
        if coming != (gone + 1) % 4:
            raise MeasureError(
                f"gate {GATE_NAMES[coming]} follows {GATE_NAMES[gone]} at "
                f"{grid[after[1]] * 1e9:.4g} ns; each phase must hand over to the next")
        first = max(after[1] - half, 0)
        last = min(after[1] + half, len(grid) - 1)
        difference = levels[gone, first:last + 1] - levels[coming, first:last + 1]
        down = np.nonzero((difference[:-1] >= 0) & (difference[1:] < 0))[0]
        if len(down) == 0:
            raise MeasureError(f"no crossing of {GATE_NAMES[gone]} and {GATE_NAMES[coming]} "
                               f"near {grid[after[1]] * 1e9:.4g} ns")
        j = down[-1]
        share = difference[j] / (difference[j] - difference[j + 1])
        a = levels[gone, first + j]
        b = levels[gone, first + j + 1]
        crossings_v.append(a + share * (b - a))
    ordered = np.sort(levels, axis=0)
    return {"on": float(np.median(ordered[3])), "off": float(np.median(ordered[:3])),
            "cross": float(np.mean(crossings_v)), "handoffs": len(crossings_v)}


def handoff_share(t, gates, threshold, t_start, window):
    """Time share of the window where the highest of the four gates is
    less than threshold (V) above the second: the hand-off, two switches of
    the side on."""
    if not (math.isfinite(threshold) and threshold > 0):
        raise MeasureError(f"bad hand-off threshold {threshold!r} V")
    grid, levels = _gate_grid(t, gates, t_start, window)
    ordered = np.sort(levels, axis=0)
    return band_share(grid, ordered[3] - ordered[2], threshold)


def iq_noise_nv(densities, share, gain_i_db, gain_q_db):
    """Input-referred noise of I and Q in nV/rtHz from frozen-state output
    densities (V/rtHz) of three states: a (g0 on: I carries the side
    current, Q idle), b (g90 on: Q carries it, I idle) and h (the hand-off,
    g0 and g90 on together). Over an LO period each output carries the
    current in two quarters and idles in two, less the hand-offs' share h:
    a and b each weigh (1 - h) / 2, h weighs h. densities holds i_a, i_b,
    i_h, q_a, q_b, q_h. An output carrying current is noisier than the
    same output idle: where it is not, the states are swapped or not frozen
    and the figure fails. Returns (I, Q) in nV/rtHz.
    """
    names = [f"{output}_{state}" for output in "iq" for state in "abh"]
    missing = [name for name in names if name not in densities]
    if missing:
        raise MeasureError(f"no output noise of state {', '.join(missing)}")
    if not (math.isfinite(share) and 0 <= share <= 1):
        raise MeasureError(f"hand-off share {share!r} is outside 0 to 1")
    weights = {"a": (1 - share) / 2, "b": (1 - share) / 2, "h": share}
    figures = []
    for output, carrying, idle, gain in (("i", "a", "b", gain_i_db), ("q", "b", "a", gain_q_db)):
        loud, quiet = densities[f"{output}_{carrying}"], densities[f"{output}_{idle}"]
        if not loud > (1 + STATE_SPLIT) * quiet:
            raise MeasureError(
                f"{output.upper()} output noise carrying the current ({loud:.4g} V/rtHz) is not "
                f"over its noise idle ({quiet:.4g} V/rtHz) by {STATE_SPLIT:.0%}: the frozen "
                "states are swapped or not frozen")
        density = weighted_density({state: densities[f"{output}_{state}"] for state in weights},
                                   weights)
        figures.append(refer_nv(density, gain))
    return tuple(figures)


def write_levels(path, values):
    """A one-point ngspice ASCII raw file of named values, which a deck's
    `load` reads back."""
    names = list(values)
    lines = ["Title: mixer.measure values", "Date: -", "Plotname: levels", "Flags: real",
             f"No. Variables: {len(names) + 1}", "No. Points: 1", "Variables:",
             "\t0\tindex\tnotype"]
    lines += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names, 1)]
    lines += ["Values:", " 0\t0"] + [f"\t{values[name]:.9e}" for name in names]
    try:
        with open(resolve(path), "w", encoding="utf-8") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"cannot write {path}: {error.strerror}") from None


# Commands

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
    return figures + named_parts(arguments.contrib, arguments.part, gain)


def _read_gates(path):
    t, columns = read_wave(path, list(GATE_NAMES))
    return t, [columns[name] for name in GATE_NAMES]


def _command_gate_levels(arguments):
    t, gates = _read_gates(arguments.wave)
    levels = gate_levels(t, gates, arguments.t_start, arguments.window)
    values = {"g_on": levels["on"], "g_off": levels["off"], "g_cross": levels["cross"]}
    write_levels(arguments.raw, values)
    return [("gate_on_v", levels["on"]), ("gate_off_v", levels["off"]),
            ("gate_cross_v", levels["cross"]), ("gate_handoffs", levels["handoffs"])]


def _command_noise_iq(arguments):
    t, columns = read_wave(arguments.wave, ["vi", "vq", "vrf"])
    _, gates = _read_gates(arguments.wave)
    noise = read_values(arguments.noise, [f"onoise_{output}_{state}" for output in "iq"
                                          for state in "abh"] + ["d_threshold"])
    start, window = arguments.t_start, arguments.window
    check_iq_tones(t, columns["vi"], columns["vq"], columns["vrf"], start, window)
    gain_i, gain_q, _, _ = iq_balance(t, columns["vi"], columns["vq"], columns["vrf"],
                                      start, window)
    share = handoff_share(t, gates, noise["d_threshold"], start, window)
    densities = {name.removeprefix("onoise_"): value for name, value in noise.items()
                 if name.startswith("onoise_")}
    noise_i, noise_q = iq_noise_nv(densities, share, gain_i, gain_q)
    return [("gain_i_db", gain_i), ("gain_q_db", gain_q), ("handoff_share", share),
            ("vn_i_nv", noise_i), ("vn_q_nv", noise_q), ("vn_max_nv", max(noise_i, noise_q))]


def add_commands(commands, wave_command):
    noise = wave_command("noise", _command_noise, "frozen-LO input noise")
    noise.add_argument("--noise", required=True,
                       help="file of onoise_sw, onoise_bal (V/rtHz) and v_threshold, "
                            "the |vlo| in V below which the LO counts as balanced")
    noise.add_argument("--contrib", help="ngspice 'print all' of the switched-state .noise")
    noise.add_argument("--part", action="append",
                       help="NAME=PATTERN: print NAME_nv, the devices matching PATTERN (a|b for either)")

    levels = wave_command("gate_levels", _command_gate_levels,
                          "on, off and hand-off levels of the four switch gates of a side "
                          "(columns g0 g90 g180 g270), for the frozen states of noise_iq")
    levels.add_argument("--raw", required=True,
                        help="ngspice ASCII raw file to write g_on, g_off and g_cross in (V)")

    noise_iq = wave_command("noise_iq", _command_noise_iq,
                            "frozen-state input noise of I and Q, the noisier of the two")
    noise_iq.add_argument("--noise", required=True,
                          help="file of onoise_{i,q}_{a,b,h} (V/rtHz: g0 on, g90 on, their "
                               "hand-off) and d_threshold, the gate difference in V under "
                               "which two switches of a side count as on")
