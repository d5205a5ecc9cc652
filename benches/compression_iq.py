# ----------------------------------------------------------------------------
# compression_iq.py
# Input 1 dB compression of the weaker of mixer_iq's I and Q, from the hold
# ----------------------------------------------------------------------------
"""Input 1 dB compression of the weaker of mixer_iq's I and Q.

The single channel's search (mixer.measure.compression_search, as
benches/compression.py runs it) over short runs from the balanced hold
(benches/compression_iq.sp): each run gives the I and the Q gain against the
RF at the pins, and the search follows, at each amplitude, whichever of the
two has fallen further from its own gain at the first (20 mV) run, so its
1 dB point is that of the output that compresses first. The figure is at the
RF pins.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from mixer import measure, spice  # noqa: E402
from mixer.measure.quadrature import check_iq_tones, iq_balance  # noqa: E402

DECK = "benches/compression_iq.sp"
AMPLITUDE_LINE = ".param arf = 20m"
# the window opens 20 ns after the release at 1 ns
T_START = 21e-9


def _run(settings, amplitude, index):
    """I and Q gains in dB, and the RF at the pins over the source amplitude."""
    body = measure.with_amplitude(spice.deck_body(DECK), AMPLITUDE_LINE, amplitude)
    folder = os.path.join(settings["SIGNOFF_DIR"], f"amplitude{index}")
    spice.run(folder, f"compression_iq search, arf = {amplitude * 1e3:.3f} mV",
              [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]], body, spice.kit_osdi())

    t, columns = measure.read_wave(os.path.join(folder, "wave.txt"), ["vi", "vq", "vrf"])
    check_iq_tones(t, columns["vi"], columns["vq"], columns["vrf"], T_START)
    gain_i, gain_q, _, _ = iq_balance(t, columns["vi"], columns["vq"], columns["vrf"], T_START)
    rf_pins = abs(measure.tone(t, columns["vrf"], measure.RF_HZ, T_START))
    print(f"compression_iq: arf {amplitude * 1e3:.2f} mV, at the pins {rf_pins * 1e3:.2f} mV, "
          f"gain I {gain_i:.3f} dB, Q {gain_q:.3f} dB", file=sys.stderr)
    return {"i": gain_i, "q": gain_q}, rf_pins / amplitude


def main():
    try:
        settings = spice.signoff_environment()
        record = []

        def run_at(amplitude):
            gains, ratio = _run(settings, amplitude, len(record))
            record.append(gains)
            return measure.weaker_drop(record[0], gains), ratio

        # the search runs on the source amplitude; the figure is the one at the pins
        pins, points = measure.compression_at_pins(run_at)
        reference = record[0]
    except measure.MeasureError as error:
        print(f"compression_iq: error: {error}", file=sys.stderr)
        return 1
    print(f"gain_ref_i_db = {reference['i']:.4f}")
    print(f"gain_ref_q_db = {reference['q']:.4f}")
    print(f"icp1db_mv = {pins * 1e3:.3f}")
    print(f"search_runs = {len(points)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
