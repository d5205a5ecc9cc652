# emmbleedmixer

A double-balanced Gilbert downconversion mixer for the 2.4 GHz receiver of a coin-cell
wearable, built from sg13_lv transistors on IHP SG13G2. It mixes a 2.4 GHz RF input with
a 2.5 GHz LO down to a 100 MHz differential IF, from 1.08 to 1.32 V and -20 to 85 C.

The one departure from the classic cell is PMOS current bleeding into the switch sources.
Each RF device carries 0.6 mA, and a PMOS source feeds 0.2 mA of it (one third) straight
into the switch sources. The RF pair keeps the gm of the full current, while the quad and
the 800 ohm loads carry only 0.4 mA a side. The load drop of 0.32 V then fits under a
1.08 V supply, and the switches, which carry less current, add less noise. The quad keeps
0.4 mA a side against 0.24 mA of peak signal current at the compression point, so the
switches never starve.

## 1. Block diagram

```
 lo_p,lo_n -> lo_input -> lo_buffer (CML) =AC=> lo_qp,lo_qn --+
                                                              v
 rf_p,rf_n -> rf_input (6 pF, 6.4 kohm) -> rf_gp,rf_gn -> mixer_core
                                            (tail, RF pair, quad, PMOS bleed)
                                                              |
                                         ifc_p,ifc_n <--------+
                                         if_load (800 ohm, IF pole 0.45 GHz)
                                         if_buffer (AC-coupled NMOS followers) -> if_p,if_n
 ibias (50 uA) -> bias -> vn_bias vn_sink vp_bleed vb_rf vb_lo vb_q vb_if
```

Each block is one hand-written SPICE subcircuit under `ip/`; `ip/mixer.sp` holds the two
upper levels. `mixer` is the IP (`vdd vss ibias lo_p lo_n rf_p rf_n if_p if_n`), and
`mixer_body` is everything but the LO input network, with the LO buffer gates and the quad
gates brought out so that the noise bench can freeze the LO.

## 2. Results

The figures below come from the CI run of `.ci/run` (`signoff run signoff/mixer.toml`) on
2026-12-24, on the schematic netlists (the core is not drawn yet), at the four corners of
the specification. Noise is an estimate from .noise at frozen LO states, because ngspice
has no periodic noise analysis.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| supply, temperature | | 1.2 V, 27 C | 1.08 V, -20 C | 1.08 V, 85 C | 1.32 V, -20 C |
| conversion gain, 20 mV RF (dB) | >= 3 | 7.06 | 8.37 | 5.56 | 7.26 |
| gain after power-up from zero (dB) | >= 3 | 6.95 | 8.31 | 5.48 | 7.16 |
| input 1 dB compression (mV peak diff.) | >= 80 | 127.5 | 109.6 | 135.4 | 122.0 |
| input-referred noise at 100 MHz (nV/rtHz) | <= 6 | 4.03 | 3.54 | 4.75 | 3.64 |
| total power, LO and RF running (mW) | <= 7.5 | 4.35 | | | |
| stretch: gain (dB) | >= 6 | met | met | 5.56, missed | met |
| stretch: noise (nV/rtHz) | <= 4 | 4.03, missed | | | |

The mismatch rows come from 30 fixed seeds at tt: the LO leakage at the IF outputs is
3.75 mV at its worst seed (limit 5 mV), and the IF DC offset lies within -9.1 and
+10.4 mV at mean +/- 3 sigma (limit +/- 15 mV). The model row (within 1 dB of the
transistors) waits for the model.

The verdict of that run is SIGNOFF OPEN, because the model row is not measured and stands
on the pending list below. The whole CI run took 117 s on 8 cores.

## 3. Use

Run the main job, the conversion bench at one corner with its IF spectrum:

```
make conversion CORNER=tt
```

Run the tests, the measurement unit tests and then the whole sign-off:

```
make test
```

`make bench BENCH=noise CORNER=ss_hot` runs any one bench at one corner.

The circuit has no feedback amplifier and no self-biased block: every bias line is a
mirror or replica of the 50 uA bench current, so there is no loop to keep stable and no
second state to start from. The powerup bench starts the whole mixer from zero supply and
bench current at every corner.

## 4. Tools

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with numpy and pytest, and `signoff`, the project's sign-off tool, which runs the benches
at every corner and holds each figure to the specification. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`, which `.ci/run` prints:

```
mixer:spec:model_gain           the Verilog-A model and its per-corner block parameters are not built yet
mixer_core_layout               the RF pair, quad and bleed are not drawn yet: gain and compression are judged on the schematic, not the extracted core
layout_rules                    the own script for LU.b and wide-metal spacing comes with the drawn core
fault_bleed_width               planted fault B (bleed width x3, quad starves) comes with the model
fault_layout_quad_gate          planted layout fault (a quad gate strapped to the wrong LO line) comes with the drawn core
fault_logic                     no logic yet: its planted fault comes with the quadrature LO divider
quadrature_channel              the quadrature channel is not built
lo_divider                      the 25% duty-cycle LO divider (logic, its bench, reset test and flow) is not built
corner_crossings                each block's shortest bench at the crossings (ss cold, ff hot at 1.08 V, passives against transistors) is not run yet
quad_gate_stress                the quad gates peak near 1.55 V at ff_cold (vb_q 1.22 V plus 0.33 V of LO); the switches' gate stress is not checked against the kit's voltage ratings yet
```

## 5. Files

| path | what |
|---|---|
| `ip/` | one subcircuit a block, and `mixer.sp` |
| `benches/` | ngspice decks, one a bench, and the compression search |
| `mixer/measure.py` | FFT gain, leakage, offset, compression search, noise weighting |
| `tests/` | pytest of the measurements, planted faults under `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design failures |
