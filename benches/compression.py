# ----------------------------------------------------------------------------
# compression.py
# Input 1 dB compression search over whole-mixer transients
# ----------------------------------------------------------------------------
"""Input 1 dB compression search over whole-mixer transients."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from mixer import measure, spice  # noqa: E402

AMPLITUDE_LINE = ".param arf = 20m"
T_START = 5e-9


def _run(settings, amplitude, index):
    body = measure.with_amplitude(spice.deck_body("benches/conversion.sp"), AMPLITUDE_LINE,
                                  amplitude)
    folder = os.path.join(settings["SIGNOFF_DIR"], f"amplitude{index}")
    spice.run(folder, f"compression search, arf = {amplitude * 1e3:.3f} mV",
              [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]], body, spice.kit_osdi())

    t, columns = measure.read_wave(os.path.join(folder, "wave.txt"), ["vif", "vrf"])
    gain = measure.conversion_gain_db(t, columns["vif"], columns["vrf"], T_START)
    rf_pins = abs(measure.tone(t, columns["vrf"], measure.RF_HZ, T_START))
    print(f"compression: arf {amplitude * 1e3:.2f} mV, at the pins {rf_pins * 1e3:.2f} mV, "
          f"gain {gain:.3f} dB", file=sys.stderr)
    return gain, rf_pins / amplitude


def main():
    try:
        settings = spice.signoff_environment()
        amplitudes = []

        def run_at(amplitude):
            amplitudes.append(amplitude)
            return _run(settings, amplitude, len(amplitudes) - 1)

        # the search runs on the source amplitude; the figure is the one at the pins
        pins, points = measure.compression_at_pins(run_at)
        reference = points[0][1]
    except measure.MeasureError as error:
        print(f"compression: error: {error}", file=sys.stderr)
        return 1
    print(f"gain_ref_db = {reference:.4f}")
    print(f"icp1db_mv = {pins * 1e3:.3f}")
    print(f"search_runs = {len(points)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
