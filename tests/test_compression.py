# ----------------------------------------------------------------------------
# test_compression.py
# Tests of the compression search drivers' refusals
# ----------------------------------------------------------------------------
"""Tests of the compression search drivers' refusals: the single channel's
(benches/compression.py) and the quadrature channel's (benches/compression_iq.py)."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# driver, the name it signs its errors with
DRIVERS = [("compression.py", "compression"), ("compression_iq.py", "compression_iq")]


def run_driver(driver, environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / driver)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, check=False,
                          timeout=120)


@pytest.mark.parametrize("driver, name", DRIVERS)
def test_refuses_to_run_outside_signoff(driver, name):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = run_driver(driver, environment)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("driver, name", DRIVERS)
def test_fails_on_a_header_that_ngspice_cannot_read(tmp_path, driver, name):
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n.lib /nonexistent/models.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_VDD": "1.2"}
    result = run_driver(driver, environment)
    assert result.returncode == 1
    assert f"{name}: error" in result.stderr
    assert "icp1db_mv" not in result.stdout
