# ----------------------------------------------------------------------------
# test_measure_compression.py
# Tests of mixer.measure.compression: the 1 dB search and the curve records
# ----------------------------------------------------------------------------
"""Tests of mixer.measure.compression: the 1 dB search and the curve records."""

import math

import numpy as np
import pytest

from measure_cases import ROOT  # noqa: F401  (puts the project on the path)
from mixer import measure
from mixer.measure import MeasureError, compression_search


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
