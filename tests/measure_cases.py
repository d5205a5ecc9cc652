# ----------------------------------------------------------------------------
# measure_cases.py
# Shared cases of the measurement tests: a synthetic mixer output, wave files, the command line
# ----------------------------------------------------------------------------
"""Shared cases of the measurement tests: a synthetic mixer output, wave files, the command line."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

T_START = 5e-9


# Synthetic mixer output

def synthetic_wave():
    generator = np.random.default_rng(7)
    steps = generator.uniform(1e-12, 5e-12, 10000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    vrf = 0.02 * np.sin(2 * np.pi * 2.4e9 * t)
    vif = (0.05 * np.sin(2 * np.pi * 100e6 * t + 0.7)
           + 0.003 * np.sin(2 * np.pi * 2.5e9 * t + 1.9)
           + 0.004)
    return t, vif, vrf


def write_wave(path, t, columns):
    names = " ".join(["time", *columns])
    table = np.column_stack([t, *columns.values()])
    np.savetxt(path, table, fmt="%.12e", header=names, comments="")


# Command line

def run_cli(tmp_path, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "mixer.measure", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
