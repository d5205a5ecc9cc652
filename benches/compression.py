# ----------------------------------------------------------------------------
# compression.py
# Input 1 dB compression search over whole-mixer transients
# ----------------------------------------------------------------------------
"""Input 1 dB compression search over whole-mixer transients."""

import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from mixer import measure  # noqa: E402

DECK = os.path.join(ROOT, "benches", "conversion.sp")
AMPLITUDE_LINE = ".param arf = 20m"
T_START = 5e-9


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def _spiceinit(folder):
    osdi = sorted(glob.glob(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                         "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not osdi:
        raise measure.MeasureError("no compiled device models (osdi) under PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def _run(settings, amplitude, index):
    folder = os.path.join(settings["SIGNOFF_DIR"], f"amplitude{index}")
    os.makedirs(folder, exist_ok=True)
    _spiceinit(folder)

    with open(DECK, encoding="utf-8") as handle:
        body = handle.read().split("\n", 1)[1]
    if body.count(AMPLITUDE_LINE) != 1:
        raise measure.MeasureError(f"{DECK} has no single line '{AMPLITUDE_LINE}' to set")
    body = body.replace(AMPLITUDE_LINE, f".param arf = {amplitude:.6e}")
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(f"* compression search, arf = {amplitude * 1e3:.3f} mV\n")
        handle.write(f".include {settings['SIGNOFF_HEADER']}\n")
        handle.write(f".include {settings['SIGNOFF_NETLIST']}\n")
        handle.write(body)

    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=600, check=False)
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as log:
        text = log.read()
    if result.returncode != 0 or "Error" in text:
        raise measure.MeasureError(f"ngspice failed at {amplitude * 1e3:.1f} mV, see {folder}/run.log")

    t, columns = measure.read_wave(os.path.join(folder, "wave.txt"), ["vif", "vrf"])
    gain = measure.conversion_gain_db(t, columns["vif"], columns["vrf"], T_START)
    rf_pins = abs(measure.tone(t, columns["vrf"], measure.RF_HZ, T_START))
    print(f"compression: arf {amplitude * 1e3:.2f} mV, at the pins {rf_pins * 1e3:.2f} mV, "
          f"gain {gain:.3f} dB", file=sys.stderr)
    return gain, rf_pins / amplitude


def main():
    try:
        settings = _environment()
        ratios = []

        def gain_at(amplitude):
            gain, ratio = _run(settings, amplitude, len(ratios))
            ratios.append(ratio)
            return gain

        # the search runs on the source amplitude; the figure is the one at the pins
        amplitude, points = measure.compression_search(gain_at)
        pins = amplitude * sum(ratios) / len(ratios)
        reference = points[0][1]
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"compression: error: {error}", file=sys.stderr)
        return 1
    print(f"gain_ref_db = {reference:.4f}")
    print(f"icp1db_mv = {pins * 1e3:.3f}")
    print(f"search_runs = {len(points)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
