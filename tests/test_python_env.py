"""tools/python-env: a Python without the project's packages gets them."""
import os
import stat
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "python-env"

# A stand-in for a system Python that lacks numpy and refuses pip as PEP 668
# says; the real interpreter serves everything else (venv among it).
REFUSING = """#!/bin/sh
case "$*" in
  *"-m pip"*) echo "error: externally-managed-environment" >&2; exit 1 ;;
  *"import numpy"*) echo "ModuleNotFoundError: No module named 'numpy'" >&2; exit 1 ;;
esac
exec {real} "$@"
"""

# One whose pip is broken as well as its packages: nothing can serve it.
BROKEN = """#!/bin/sh
case "$*" in
  *"-m pip"*) exit 1 ;;
  *"-m venv"*) exit 1 ;;
  *"import numpy"*) exit 1 ;;
esac
exec {real} "$@"
"""


def fake_python(folder, text):
    path = folder / "python3"
    path.write_text(text.format(real=sys.executable))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def run(python, venv):
    return subprocess.run([str(SCRIPT), str(python), str(venv)], capture_output=True,
                          text=True, check=False, env={**os.environ, "PIP_NO_INDEX": "1"})


def test_ready_python_is_used_as_it_is(tmp_path):
    result = run(sys.executable, tmp_path / "venv")
    assert result.returncode == 0, result.stderr
    assert Path(result.stdout.strip()).resolve() == Path(sys.executable).resolve()
    assert not (tmp_path / "venv").exists()


def test_refusing_python_gets_a_venv(tmp_path):
    python = fake_python(tmp_path, REFUSING)
    venv = tmp_path / "build" / "venv"
    result = run(python, venv)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"{venv}/bin/python3"
    assert "refuses pip" in result.stderr
    check = subprocess.run([f"{venv}/bin/python3", "-c", "import numpy, pytest, klayout.db"],
                           capture_output=True, text=True, check=False)
    assert check.returncode == 0, check.stderr
    # a second call finds the environment ready
    again = run(python, venv)
    assert again.returncode == 0 and again.stdout.strip() == f"{venv}/bin/python3"


def test_python_that_nothing_serves_fails(tmp_path):
    python = fake_python(tmp_path, BROKEN)
    result = run(python, tmp_path / "venv")
    assert result.returncode != 0
    assert result.stdout.strip() == ""


def test_missing_python_fails(tmp_path):
    result = run(tmp_path / "nopython", tmp_path / "venv")
    assert result.returncode != 0
    assert "no interpreter" in result.stderr
