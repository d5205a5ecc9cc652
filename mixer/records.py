# ----------------------------------------------------------------------------
# records.py
# Long records on the Verilog-A model, with the block runs of each corner
# ----------------------------------------------------------------------------
"""Long records on the model (make records), outside CI.

For each corner it runs, through signoff sim and all corners at once, the model bench (the block runs,
the fit, the model and the transistors at 20 mV) and the compression bench
(the transistors' 1 dB point), then the model alone with that corner's
fitted card (benches/model_records.sp):
  gain against RF amplitude, 5 to 300 mV peak differential (source, open circuit)
  gain against IF frequency, 5 to 500 MHz, the LO fixed at 2.5 GHz
  gain against LO amplitude, 100 to 600 mV peak differential (source, open circuit)
  two-tone third-order intercept, tones at 2.395 and 2.405 GHz
and writes doc/records.json and doc/records.md, failures too. Exits 1 when
any run failed.
"""

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys

from mixer import measure, spice
from mixer.measure import MeasureError

ROOT = spice.ROOT
CONFIG = "signoff/mixer.toml"
CORNERS = ("tt", "ff_hot", "ss_cold")

LO_HZ = 2.5e9
RF_HZ = 2.4e9
# a 200 ns window after 200 ns: every tone on a 5 MHz grid is coherent, and the
# followers' 5 MHz high-pass (31 ns) has settled
T_START = 200e-9
WINDOW = 200e-9
T_STOP = T_START + WINDOW

RF_MV = (5, 10, 20, 30, 50, 70, 100, 130, 160, 200, 250, 300)
IF_MHZ = (5, 10, 20, 50, 100, 200, 300, 400, 500)
LO_MV = (100, 150, 200, 300, 400, 500, 600)
# two tones, each of these peak differential amplitudes
TONE_MV = (5, 10, 20)
TONE_HZ = (2.395e9, 2.405e9)
NOMINAL = {"arf": 0.020, "frf": RF_HZ, "arf2": 0.0, "frf2": TONE_HZ[1], "alo": 0.4}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def _lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def figures_of(path):
    """The 'name = number' lines of a bench's command.log."""
    figures = {}
    for line in _lines(path):
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def corner_header(path):
    """The supply, temperature and options lines of a signoff header."""
    kept = [line for line in _lines(path) if line.lower().startswith((".param vdd", ".temp", ".option"))]
    if not any(line.lower().startswith(".param vdd") for line in kept) or \
            not any(line.lower().startswith(".temp") for line in kept):
        raise MeasureError(f"{path}: no .param vdd or .temp line")
    return "\n".join(kept) + "\n"


def start_benches(corner, out):
    """Start the model and compression benches at a corner."""
    os.makedirs(out, exist_ok=True)
    jobs = {}
    for bench in ("model", "compression"):
        folder = os.path.join(out, bench)
        log = open(os.path.join(out, f"{bench}.log"), "w", encoding="utf-8")
        jobs[bench] = (subprocess.Popen(["signoff", "sim", CONFIG, bench, "--corner", corner,
                                         "--out", folder], cwd=ROOT, stdout=log,
                                        stderr=subprocess.STDOUT), log, folder)
    return jobs


def finish_benches(corner, jobs):
    """Wait for the benches of start_benches; their status, folder and figures."""
    results = {}
    for bench, (process, log, folder) in jobs.items():
        process.wait()
        log.close()
        run = os.path.join(folder, "spec", bench, corner)
        try:
            figures = figures_of(os.path.join(run, "command.log"))
        except MeasureError:
            figures = {}
        results[bench] = {"status": process.returncode, "run": run, "figures": figures}
    return results


class ModelRuns:
    """Runs of benches/model_records.sp with one corner's card."""

    def __init__(self, folder, header, card):
        self.folder = folder
        self.header = header
        self.card = card
        self.count = 0
        self.body = spice.deck_body("benches/model_records.sp")
        self.osdi = [spice.model_osdi()]

    def run(self, **settings):
        values = {**NOMINAL, **settings}
        folder = os.path.join(self.folder, f"run{self.count:03d}")
        self.count += 1
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "corner.inc"), "w", encoding="utf-8") as handle:
            handle.write(self.header)
            handle.write(".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items())
                         + f" tstop={T_STOP:.9g}\n")
        spice.run(folder, "model record", [os.path.join(folder, "corner.inc"), self.card],
                  self.body, self.osdi)
        return measure.read_wave(os.path.join(folder, "wave.txt"), ["vif", "vrf"])


def _gain(t, columns, rf_hz, if_hz):
    return measure.conversion_gain_db(t, columns["vif"], columns["vrf"], T_START, WINDOW,
                                      rf_hz, if_hz)


def rf_sweep(runs):
    points = []
    for mv in RF_MV:
        t, columns = runs.run(arf=mv * 1e-3)
        pins = abs(measure.tone(t, columns["vrf"], RF_HZ, T_START, WINDOW))
        points.append({"arf_mv": mv, "pins_mv": 1e3 * pins,
                       "gain_db": _gain(t, columns, RF_HZ, LO_HZ - RF_HZ)})
    icp = measure.compression_point([p["pins_mv"] for p in points], [p["gain_db"] for p in points])
    return points, icp


def if_sweep(runs):
    points = []
    for mhz in IF_MHZ:
        frf = LO_HZ - mhz * 1e6
        t, columns = runs.run(frf=frf)
        points.append({"if_mhz": mhz, "gain_db": _gain(t, columns, frf, mhz * 1e6)})
    return points


def lo_sweep(runs):
    points = []
    for mv in LO_MV:
        t, columns = runs.run(alo=mv * 1e-3)
        points.append({"alo_mv": mv, "gain_db": _gain(t, columns, RF_HZ, LO_HZ - RF_HZ)})
    return points


def two_tone(runs):
    """IIP3 at each tone amplitude; each side's IM3 product, the lower IIP3."""
    points = []
    f1, f2 = TONE_HZ
    for mv in TONE_MV:
        t, columns = runs.run(arf=mv * 1e-3, frf=f1, arf2=mv * 1e-3, frf2=f2)
        sides = []
        # tone f2 (IF 95 MHz) with its product 2 f2 - f1 (IF 85 MHz), and f1
        # (IF 105 MHz) with 2 f1 - f2 (IF 115 MHz)
        for tone_hz, product_hz in ((f2, 2 * f2 - f1), (f1, 2 * f1 - f2)):
            pins = abs(measure.tone(t, columns["vrf"], tone_hz, T_START, WINDOW))
            fundamental = abs(measure.tone(t, columns["vif"], LO_HZ - tone_hz, T_START, WINDOW))
            product = abs(measure.tone(t, columns["vif"], abs(LO_HZ - product_hz), T_START,
                                       WINDOW))
            sides.append({"pins_mv": 1e3 * pins, "fundamental_mv": 1e3 * fundamental,
                          "im3_mv": 1e3 * product,
                          "iip3_mv": 1e3 * measure.iip3(pins, fundamental, product)})
        points.append({"tone_mv": mv, "sides": sides,
                       "iip3_mv": min(side["iip3_mv"] for side in sides)})
    return points


def record_corner(corner, out, benches):
    record = {"corner": corner, "failures": []}
    record["commands"] = [f"signoff sim {CONFIG} {bench} --corner {corner} --out "
                          f"{os.path.relpath(os.path.join(out, bench), ROOT)}"
                          for bench in benches]
    model = benches["model"]
    compression = benches["compression"]
    for bench, result in benches.items():
        if result["status"] != 0:
            record["failures"].append(f"{bench} bench: signoff sim exited {result['status']}")
    record["model_bench"] = model["figures"]
    record["transistor_icp_mv"] = compression["figures"].get("icp1db_mv")
    if record["transistor_icp_mv"] is None:
        record["failures"].append("compression bench: no icp1db_mv")
    card = os.path.join(model["run"], "model", "mixer_fit.inc")
    try:
        header = corner_header(os.path.join(model["run"], "header.spice"))
        record["parameters"] = model_card_values(card)
        runs = ModelRuns(os.path.join(out, "records"), header, card)
    except MeasureError as error:
        record["failures"].append(f"model card: {error}")
        return record
    for name, sweep in (("rf_sweep", rf_sweep), ("if_sweep", if_sweep), ("lo_sweep", lo_sweep),
                        ("two_tone", two_tone)):
        try:
            result = sweep(runs)
        except MeasureError as error:
            record["failures"].append(f"{name}: {error}")
            continue
        if name == "rf_sweep":
            record["rf_sweep"], record["model_icp_mv"] = result
        else:
            record[name] = result
    return record


def model_card_values(path):
    from mixer import model_fit
    return model_fit.read_card(path)


# doc/records.md

def _row(cells):
    return "| " + " | ".join(cells) + " |"


def _f(value, digits=2):
    return "n/a" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def markdown(records, command, tree, when):
    lines = ["# Records on the model", "",
             "Generated by mixer/records.py; do not edit. Made by `" + command + "` on the tree "
             f"{tree}, {when}.", "",
             "Each corner's parameters come from the model bench's block runs at that corner "
             "(benches/model.py, mixer/model_fit.py); the model alone "
             "(model/mixer.va, benches/model_records.sp) then gives the records: the whole "
             "compression curve, the IF response, the LO drive and a two-tone intercept. "
             "The transistor figures beside them are the model and compression benches of the "
             "same run (the extracted core, the other blocks as schematics). RF and LO "
             "amplitudes are peak differential; 'source' is the open-circuit amplitude behind "
             "50 ohm a side, 'pins' the amplitude at the mixer's pins. Gains are differential, "
             "from the RF pins to the IF outputs into 1 pF, in a 200 ns window.", ""]
    for record in records:
        corner = record["corner"]
        bench = record.get("model_bench", {})
        lines += [f"## {corner}", "", "Commands: " + "; ".join(f"`{c}`" for c in record["commands"]),
                  ""]
        if record["failures"]:
            lines += ["Failures:", ""] + [f"- {failure}" for failure in record["failures"]] + [""]
        lines += ["Against the transistors at the two points where both are run:", "",
                  _row(["figure", "model", "transistors", "model minus transistors"]),
                  _row(["---"] * 4)]
        gain, model_gain = bench.get("gain_db"), bench.get("model_gain_db")
        lines.append(_row(["gain at 20 mV source, 100 MHz IF, dB", _f(model_gain), _f(gain),
                           _f(None if gain is None or model_gain is None else model_gain - gain)]))
        icp, model_icp = record.get("transistor_icp_mv"), record.get("model_icp_mv")
        lines.append(_row(["input 1 dB compression at the pins, mV", _f(model_icp, 1), _f(icp, 1),
                           "n/a" if icp is None or model_icp is None else
                           f"{model_icp - icp:.1f} ({20 * math.log10(model_icp / icp):+.2f} dB)"]))
        lines.append("")
        if "rf_sweep" in record:
            lines += ["Gain against RF amplitude (model):", "",
                      _row(["source, mV", "pins, mV", "gain, dB"]), _row(["---"] * 3)]
            lines += [_row([str(p["arf_mv"]), _f(p["pins_mv"]), _f(p["gain_db"])])
                      for p in record["rf_sweep"]]
            lines.append("")
        if "if_sweep" in record:
            lines += ["Gain against IF frequency, RF at 2.5 GHz minus the IF, 20 mV source (model):",
                      "", _row(["IF, MHz", "gain, dB"]), _row(["---"] * 2)]
            lines += [_row([str(p["if_mhz"]), _f(p["gain_db"])]) for p in record["if_sweep"]]
            lines.append("")
        if "lo_sweep" in record:
            lines += ["Gain against LO amplitude, 20 mV RF source (model; the parameters are "
                      "fitted at the benches' 400 mV):", "",
                      _row(["LO source, mV", "gain, dB"]), _row(["---"] * 2)]
            lines += [_row([str(p["alo_mv"]), _f(p["gain_db"])]) for p in record["lo_sweep"]]
            lines.append("")
        if "two_tone" in record:
            lines += ["Two tones at 2.395 and 2.405 GHz, each at the given source amplitude "
                      "(model); IIP3 as a peak amplitude a tone at the pins, the lower of the "
                      "two third-order products (85 and 115 MHz):", "",
                      _row(["tone source, mV", "tone at pins, mV", "fundamental out, mV",
                            "IM3 out, mV", "IIP3, mV"]), _row(["---"] * 5)]
            for p in record["two_tone"]:
                side = min(p["sides"], key=lambda s: s["iip3_mv"])
                lines.append(_row([str(p["tone_mv"]), _f(side["pins_mv"]),
                                   _f(side["fundamental_mv"], 3), f"{side['im3_mv']:.3g}",
                                   _f(p["iip3_mv"], 0)]))
            lines.append("")
    return "\n".join(lines) + "\n"


def _tree():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return commit + (" with changes not yet committed" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args(argv)
    command = "make records" if arguments.corners == list(CORNERS) else \
        "make records CORNERS=\"" + " ".join(arguments.corners) + "\""
    tree = _tree()
    # the benches of every corner at once (two ngspice runs a corner), then the model
    folders = {corner: os.path.join(ROOT, arguments.out, corner) for corner in arguments.corners}
    jobs = {corner: start_benches(corner, folders[corner]) for corner in arguments.corners}
    benches = {corner: finish_benches(corner, jobs[corner]) for corner in arguments.corners}
    records = [record_corner(corner, folders[corner], benches[corner])
               for corner in arguments.corners]
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with open(os.path.join(ROOT, arguments.doc, "records.json"), "w", encoding="utf-8") as handle:
        json.dump({"generator": "mixer/records.py (make records); generated, do not edit",
                   "command": command, "tree": tree, "when": when, "records": records},
                  handle, indent=1)
        handle.write("\n")
    with open(os.path.join(ROOT, arguments.doc, "records.md"), "w", encoding="utf-8") as handle:
        handle.write(markdown(records, command, tree, when))
    failures = [f"{r['corner']}: {f}" for r in records for f in r["failures"]]
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
