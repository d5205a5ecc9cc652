# ----------------------------------------------------------------------------
# test_measure.py
# Tests of mixer.measure: its readers, garbled input and the command line's failures
# ----------------------------------------------------------------------------
"""Tests of mixer.measure: its readers, garbled input and the command line's failures."""

import re
import shlex
from pathlib import Path

import pytest

from measure_cases import run_cli
from mixer.measure import MeasureError, cli, read_values, read_wave, worst_settle


# Garbled inputs

GOOD_HEADER = "time vif vrf\n"


@pytest.mark.parametrize("text, message", [
    ("time vrf\n0 1\n1e-12 2\n", "no column 'vif'"),
    (GOOD_HEADER + "0 1 2\n1e-12 volts 2\n", "not a number"),
    (GOOD_HEADER + "0 1 2\n1e-12 1\n", "header has 3"),
    (GOOD_HEADER + "0 1 2\n", "fewer than 2"),
    (GOOD_HEADER + "0 1 2\n1e-12 nan 2\n", "NaN"),
    (GOOD_HEADER + "0 1 2\n2e-12 1 2\n2e-12 1 2\n", "not strictly increasing"),
])
def test_garbled_wave(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)

    with pytest.raises(MeasureError, match=message):
        read_wave(str(path), ["vif", "vrf"])


def test_garbled_values(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wave(str(tmp_path / "absent.txt"), ["vif"])

    path = tmp_path / "noise.txt"
    path.write_text("onoise_sw = 3e-08\n")
    with pytest.raises(MeasureError, match="onoise_bal"):
        read_values(str(path), ["onoise_sw", "onoise_bal"])

    path.write_text("")
    with pytest.raises(MeasureError, match="no settle values"):
        worst_settle(read_values(str(path)))


def test_cli_missing_file(tmp_path):
    result = run_cli(tmp_path, "gain", "--wave", "absent.txt", "--t-start", "5e-9")

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("measure: error: cannot read")


# Every command line that the project gives mixer.measure

def project_command_lines():
    root = Path(__file__).resolve().parents[1]
    files = [*root.glob("signoff/*.toml"), root / "Makefile", *root.glob("benches/*"),
             *root.glob("tools/*")]
    found = []
    for path in files:
        if path.is_file():
            text = path.read_text(encoding="utf-8", errors="replace")
            found += [(path.name, line) for line in
                      re.findall(r"python3 -m mixer\.measure ([^\"&\n]*)", text)]
    return found


def test_project_command_lines_parse():
    lines = project_command_lines()
    assert len(lines) >= 10
    for name, line in lines:
        arguments = cli.parser().parse_args(shlex.split(line.replace("$(IQ_RUN)", "")))
        assert callable(arguments.function), (name, line)


def test_cli_lists_every_family():
    help_text = cli.parser().format_help()
    for command in ("gain", "mismatch", "noise", "budget", "tones", "spectrum", "iq",
                    "mismatch_iq", "stress", "settle", "gate_levels", "noise_iq"):
        assert command in help_text
