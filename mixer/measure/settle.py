# ----------------------------------------------------------------------------
# settle.py
# Settling: the node furthest from its bias when a window opens
# ----------------------------------------------------------------------------
"""Settling: the node furthest from its bias when a window opens."""

import math
import sys

from mixer.measure.base import MeasureError, read_values


def worst_settle(deltas):
    """Node and magnitude in mV of the largest distance from bias."""
    if not deltas:
        raise MeasureError("no settle values")
    for node, value in deltas.items():
        if not math.isfinite(value):
            raise MeasureError(f"settle value of '{node}' is not finite")
    node = max(deltas, key=lambda name: abs(deltas[name]))
    return node, abs(deltas[node]) * 1e3


def _command_settle(arguments):
    node, worst_mv = worst_settle(read_values(arguments.values))
    print(f"measure: worst node {node}", file=sys.stderr)
    return [("settle_mv", worst_mv)]


def add_commands(commands, wave_command):
    settle = commands.add_parser("settle", help="worst distance from bias")
    settle.add_argument("--values", required=True, help="file of node = volts lines")
    settle.set_defaults(function=_command_settle)
