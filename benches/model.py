# ----------------------------------------------------------------------------
# model.py
# The model bench: block runs, the fitted model and the transistors, one corner
# ----------------------------------------------------------------------------
"""The model bench, run by signoff once for each corner.

In its own folder ($SIGNOFF_DIR) and at the corner that signoff gives
($SIGNOFF_HEADER, $SIGNOFF_NETLIST with the extracted core), it runs:
  blocks     benches/model_blocks.sp   DC and AC runs of the blocks
  dynamic    benches/model_dynamic.sp  the mixer with the LO running
  fit        mixer/model_fit.py        the model's parameters -> mixer_fit.inc
  model      benches/model_conversion.sp  the model (build/model/mixer.osdi)
  mixer      benches/conversion.sp     the transistors, driven alike
and prints the fit's figures, model_gain_db, gain_db and gain_error_db.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from mixer import measure, model_fit, spice  # noqa: E402

T_START = 5e-9


def gain_of(folder):
    t, columns = measure.read_wave(os.path.join(folder, "wave.txt"), ["vif", "vrf"])
    return measure.conversion_gain_db(t, columns["vif"], columns["vrf"], T_START)


def main():
    try:
        settings = spice.signoff_environment()
        here = settings["SIGNOFF_DIR"]
        corner = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]]
        kit = spice.kit_osdi()
        model = spice.model_osdi()

        blocks = os.path.join(here, "blocks")
        spice.run(blocks, "model bench: block runs", corner,
                  spice.deck_body("benches/model_blocks.sp"), kit)
        dynamic = os.path.join(here, "dynamic")
        spice.run(dynamic, "model bench: LO running", corner + [os.path.join(ROOT, "ip", "mixer.sp")],
                  spice.deck_body("benches/model_dynamic.sp"), kit)

        parameters, figures = model_fit.fit_corner(blocks, dynamic)
        folder = os.path.join(here, "model")
        os.makedirs(folder, exist_ok=True)
        card = os.path.join(folder, "mixer_fit.inc")
        with open(card, "w", encoding="utf-8") as handle:
            handle.write("* the model's parameters at this corner, written by mixer/model_fit.py\n")
            handle.write(model_fit.model_card(parameters))
        spice.run(folder, "model bench: the model", [settings["SIGNOFF_HEADER"], card],
                  spice.deck_body("benches/model_conversion.sp"), kit + [model])
        model_gain = gain_of(folder)

        mixer = os.path.join(here, "mixer")
        spice.run(mixer, "model bench: the transistors", corner,
                  spice.deck_body("benches/conversion.sp"), kit)
        gain = gain_of(mixer)
    except measure.MeasureError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_gain_db = {model_gain:.4f}")
    print(f"gain_db = {gain:.4f}")
    print(f"gain_error_db = {abs(model_gain - gain):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
