# ----------------------------------------------------------------------------
# test_compression.py
# Tests of the compression search driver's refusals
# ----------------------------------------------------------------------------
"""Tests of the compression search driver's refusals."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "benches" / "compression.py"


def run_driver(environment):
    return subprocess.run([sys.executable, str(DRIVER)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False, timeout=60)


def test_refuses_to_run_outside_signoff():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = run_driver(environment)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr
    assert "=" not in result.stdout


def test_fails_on_a_header_that_ngspice_cannot_read(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n.lib /nonexistent/models.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_VDD": "1.2"}
    result = run_driver(environment)
    assert result.returncode == 1
    assert "compression: error" in result.stderr
    assert "icp1db_mv" not in result.stdout
