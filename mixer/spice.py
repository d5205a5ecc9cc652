# ----------------------------------------------------------------------------
# spice.py
# ngspice runs of the command benches, each in a folder of its own
# ----------------------------------------------------------------------------
"""ngspice runs for the command benches (compression, model) and the records."""

import glob
import os
import subprocess

from mixer.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the model compiled by make build
MODEL_OSDI = os.path.join(ROOT, "build", "model", "mixer.osdi")

# no single run of a bench takes longer than this
TIMEOUT_S = 900


def signoff_environment():
    """SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST, or an error."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def kit_osdi():
    """The kit's compiled device models."""
    paths = sorted(glob.glob(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                                          "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not paths:
        raise MeasureError("no compiled device models (osdi) under PDK_ROOT")
    return paths


def model_osdi():
    """The compiled mixer model, or an error that names its make target."""
    if not os.path.isfile(MODEL_OSDI):
        raise MeasureError(f"{MODEL_OSDI} is missing: make build compiles model/mixer.va")
    return MODEL_OSDI


def write_spiceinit(folder, osdi):
    """One ngspice thread, the given compiled models, the project on sourcepath."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def deck_body(path):
    """A deck without its title line."""
    with open(os.path.join(ROOT, path), encoding="utf-8") as handle:
        return handle.read().split("\n", 1)[1]


def run(folder, title, includes, body, osdi):
    """Write run.sp in folder (title, .include lines, body) and run ngspice.

    Raises MeasureError when ngspice fails or reports an error; returns the log.
    """
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, osdi)
    with open(os.path.join(folder, "run.sp"), "w", encoding="utf-8") as handle:
        handle.write(f"* {title}\n")
        for path in includes:
            handle.write(f".include {path}\n")
        handle.write(body)
    log_path = os.path.join(folder, "run.log")
    try:
        with open(log_path, "w", encoding="utf-8") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran over {TIMEOUT_S} s in {folder}") from None
    with open(log_path, encoding="utf-8", errors="replace") as log:
        text = log.read()
    if result.returncode != 0 or "Error" in text:
        raise MeasureError(f"ngspice failed ({title}), see {log_path}")
    return text
