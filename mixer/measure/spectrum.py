# ----------------------------------------------------------------------------
# spectrum.py
# Tones over a coherent window: gain, leakage, offset, gain budget
# ----------------------------------------------------------------------------
"""Tones over a coherent window: conversion gain, LO leakage, IF offset, the
gain budget by block, named tones and the strongest lines of a column."""

import math

import numpy as np

from mixer.measure.base import (GRID_STEP, IF_HZ, LO_HZ, RF_HZ, WINDOW, MeasureError,
                                check_trace, check_window, read_values, read_wave,
                                uniform_grid, window_samples)

# An RF tone below 1 uV means the bench drove no RF.
RF_FLOOR = 1e-6

# Cycles per window this close to a whole number count as coherent.
CYCLE_SLACK = 1e-6


def tone(t, v, freq, t_start, window=WINDOW):
    """Complex peak amplitude of the tone at freq over a coherent window."""
    t, v = check_trace(t, v)
    check_window(t, t_start, window)
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"bad tone frequency {freq!r} Hz")
    cycles = freq * window
    if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_SLACK:
        raise MeasureError(
            f"{freq:.6g} Hz makes {cycles:.6g} periods in {window:.4g} s; "
            "only whole periods are coherent")

    count = max(int(math.ceil(window / GRID_STEP - 1e-6)), 8 * int(round(cycles)))
    grid = uniform_grid(t_start, window, count)
    samples = np.interp(grid, t, v)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid)))


def line_spectrum(t, v, t_start, window=WINDOW, f_max=10e9):
    """Peak amplitudes of every whole-period line up to f_max, by one FFT.

    The lines are 1/window apart (50 MHz in 20 ns); the DC line is the mean.
    """
    t, v = check_trace(t, v)
    check_window(t, t_start, window)
    count = int(math.ceil(window / GRID_STEP - 1e-6))
    grid = uniform_grid(t_start, window, count)
    lines = np.fft.rfft(np.interp(grid, t, v)) / count
    amplitudes = np.abs(lines) * 2.0
    amplitudes[0] /= 2.0
    freqs = np.arange(len(lines)) / window
    keep = freqs <= f_max
    return freqs[keep], amplitudes[keep]


def gain_db(intermediate, rf):
    """Gain in dB between two tone amplitudes, refusing an absent one."""
    if rf < RF_FLOOR:
        raise MeasureError(f"RF tone is absent ({rf:.3g} V peak)")
    if intermediate == 0:
        raise MeasureError("IF tone is zero")
    return 20 * math.log10(intermediate / rf)


def conversion_gain_db(t, vif, vrf, t_start, window=WINDOW, rf_hz=RF_HZ, if_hz=IF_HZ):
    """Gain in dB from the RF tone (2.4 GHz) to the IF tone (100 MHz)."""
    rf = abs(tone(t, vrf, rf_hz, t_start, window))
    return gain_db(abs(tone(t, vif, if_hz, t_start, window)), rf)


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
    t, vif = check_trace(t, vif)
    check_window(t, t_start, window)
    times, values = window_samples(t, vif, t_start, window)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / window * 1e3


# Commands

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


def add_commands(commands, wave_command):
    wave_command("gain", _command_gain, "conversion gain, IF and RF amplitudes")
    wave_command("mismatch", _command_mismatch, "LO leakage and IF offset")

    budget = wave_command("budget", _command_budget, "conversion gain split by block")
    budget.add_argument("--values", required=True, help="file of gm_s and z_load_ohm")

    tones = wave_command("tones", _command_tones, "peak amplitudes of named tones")
    tones.add_argument("--tone", action="append",
                       help="NAME=COLUMN@HZ: print NAME_mv, the peak of COLUMN at HZ")

    spectrum = wave_command("spectrum", _command_spectrum, "strongest lines of one column")
    spectrum.add_argument("--column", default="vif", help="column to analyse")
    spectrum.add_argument("--lines", type=int, default=12, help="how many lines")
