# ----------------------------------------------------------------------------
# test_compression_iq.py
# Tests of the compression search over two outputs, at the pins (the
# driver's refusals are in test_compression.py)
# ----------------------------------------------------------------------------
"""Tests of the compression search over two outputs, at the pins; the
quadrature driver's refusals are tested beside the single channel's in
test_compression.py."""

import math

import pytest

from mixer.measure import (MeasureError, compression_at_pins, compression_search, weaker_drop,
                           with_amplitude)


def tanh_gain(amplitude, corner, gain_0):
    ratio = amplitude / corner
    return gain_0 + 20 * math.log10(math.tanh(ratio) / ratio)


def exact_1db(corner, a_ref=0.020):
    # the amplitude where tanh(x)/x falls 1 dB under its value at a_ref
    target = tanh_gain(a_ref, corner, 0.0) - 1
    low, high = a_ref, 5.0
    while high - low > 1e-10:
        middle = (low + high) / 2
        low, high = (middle, high) if tanh_gain(middle, corner, 0.0) > target else (low, middle)
    return (low + high) / 2


def two_outputs(corner_i, corner_q, ratio=0.9):
    """run_at of a bench whose I and Q compress as tanh with their own
    corners (and gains 9 and 6 dB), the pins taking ratio of the source."""
    record = []

    def run_at(amplitude):
        pins = amplitude * ratio
        gains = {"i": tanh_gain(pins, corner_i, 9.0), "q": tanh_gain(pins, corner_q, 6.0)}
        record.append(gains)
        return weaker_drop(record[0], gains), ratio

    return run_at, record


@pytest.mark.parametrize("corner_i, corner_q", [(0.15, 0.25), (0.25, 0.15)])
def test_weaker_output_sets_the_point_either_way(corner_i, corner_q):
    run_at, record = two_outputs(corner_i, corner_q)
    pins, runs = compression_at_pins(run_at)
    # the search runs on the source amplitude, ratio 0.9 under it at the pins;
    # the 20 mV reference is then 18 mV at the pins
    weaker = exact_1db(min(corner_i, corner_q), a_ref=0.018)
    stronger = exact_1db(max(corner_i, corner_q), a_ref=0.018)
    assert pins == pytest.approx(weaker, rel=0.02)
    assert abs(pins - stronger) > 0.2 * weaker
    assert len(runs) <= 4 and runs[0] == (0.020, 0.0)
    assert record[0]["i"] == pytest.approx(tanh_gain(0.018, corner_i, 9.0), abs=1e-12)


def test_pins_scale_the_source_amplitude():
    # one output: the point at the pins is the source's point times the ratio
    for ratio in (0.5, 1.0):
        def run_at(amplitude, ratio=ratio):
            return tanh_gain(amplitude, 0.2, 10.0), ratio
        pins, _ = compression_at_pins(run_at)
        source, _ = compression_search(lambda amplitude: tanh_gain(amplitude, 0.2, 10.0))
        assert pins == pytest.approx(ratio * source, rel=1e-12)


def test_weaker_drop_known_and_refusals():
    reference = {"i": 9.0, "q": 6.0}
    assert weaker_drop(reference, {"i": 8.0, "q": 5.5}) == pytest.approx(-1.0)
    assert weaker_drop(reference, {"i": 8.7, "q": 5.2}) == pytest.approx(-0.8)
    assert weaker_drop(reference, reference) == 0.0
    with pytest.raises(MeasureError, match="differ"):
        weaker_drop(reference, {"i": 8.0})
    with pytest.raises(MeasureError, match="differ"):
        weaker_drop({}, {})
    with pytest.raises(MeasureError, match="nan"):
        weaker_drop(reference, {"i": math.nan, "q": 5.0})


def test_search_at_pins_refuses_bad_ratio_or_gain():
    for ratio in (0.0, -0.9, math.nan):
        with pytest.raises(MeasureError, match="pins"):
            compression_at_pins(lambda amplitude, ratio=ratio: (tanh_gain(amplitude, 0.2, 9.0), ratio))
    with pytest.raises(MeasureError, match="not finite"):
        compression_at_pins(lambda amplitude: (math.nan if amplitude > 0.05 else 9.0, 0.9))
    with pytest.raises(MeasureError, match="does not fall"):
        compression_at_pins(lambda amplitude: (9.0 + amplitude, 0.9))


def test_with_amplitude_sets_the_one_line():
    body = "* deck\n.param arf = 20m\nVrf a 0 SIN(0 {arf} 2.4G)\n"
    assert ".param arf = 1.234000e-01\n" in with_amplitude(body, ".param arf = 20m", 0.1234)
    assert "20m" not in with_amplitude(body, ".param arf = 20m", 0.1234)
    with pytest.raises(MeasureError, match="single line"):
        with_amplitude(body.replace("20m", "30m"), ".param arf = 20m", 0.1)
    with pytest.raises(MeasureError, match="single line"):
        with_amplitude(body * 2, ".param arf = 20m", 0.1)
