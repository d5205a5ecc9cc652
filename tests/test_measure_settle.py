# ----------------------------------------------------------------------------
# test_measure_settle.py
# Tests of mixer.measure.settle: the node furthest from its bias
# ----------------------------------------------------------------------------
"""Tests of mixer.measure.settle: the node furthest from its bias."""

import pytest

from measure_cases import ROOT  # noqa: F401  (puts the project on the path)
from mixer.measure import MeasureError, worst_settle


def test_worst_settle_keeps_sign_and_node():
    assert worst_settle({"outp": -7e-3, "outn": 3e-3}) == ("outp", pytest.approx(7.0))
    assert worst_settle({"outp": 3e-3, "outn": -7e-3}) == ("outn", pytest.approx(7.0))
    assert worst_settle({"outp": 7e-3, "outn": -3e-3}) == ("outp", pytest.approx(7.0))
    with pytest.raises(MeasureError):
        worst_settle({})
