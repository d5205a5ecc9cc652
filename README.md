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

The figures below come from `signoff run signoff/mixer.toml` and
`signoff run signoff/core.toml`, as `make test` runs them, on 2026-12-24, at the five
corners of the specification. The core (RF pair, quad, bleed and tail) is simulated from
its drawn layout (layout/mixer_core.py), extracted with its wiring capacitance; the other
blocks are schematic netlists. Noise is an estimate from .noise at frozen LO states,
because ngspice has no periodic noise analysis.

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| supply, temperature | | 1.2 V, 27 C | 1.08 V, -20 C | 1.08 V, 85 C | 1.08 V, 85 C | 1.32 V, -20 C |
| conversion gain, 20 mV RF (dB) | >= 3 | 6.55 | 8.05 | 5.27 | 4.25 | 6.80 |
| gain after power-up from zero (dB) | >= 3 | 6.41 | 7.91 | 5.15 | 4.14 | 6.67 |
| input 1 dB compression (mV peak diff.) | >= 80 | 125.5 | 109.4 | 133.6 | 137.2 | 118.4 |
| input-referred noise at 100 MHz (nV/rtHz) | <= 6 | 4.25 | 3.69 | 4.90 | 5.09 | 3.86 |
| total power, LO and RF running (mW) | <= 7.5 | 5.23 | | | | |
| model: conversion gain, 20 mV RF (dB) | >= 3 | 6.19 | 7.69 | 4.97 | 4.02 | 6.45 |
| model against transistors (dB) | <= 1 | 0.35 | 0.36 | 0.30 | 0.23 | 0.35 |
| stretch: gain (dB) | >= 6 | met | met | 5.27, missed | 4.25, missed | met |
| stretch: noise (nV/rtHz) | <= 4 | 4.25, missed | | | | |

The mismatch rows come from 30 fixed seeds at tt: the LO leakage at the IF outputs is
1.86 mV at its worst seed (limit 5 mV), and the IF DC offset lies within -7.2 and
+9.3 mV at mean +/- 3 sigma (limit +/- 15 mV). The model rows come from the model bench
(benches/model.py), which at each corner runs the blocks, fits the Verilog-A model's
parameters to them (model/mixer.va, mixer/model_fit.py), and runs the model and the
transistors alike. The IP's datasheet, with its curves and the model's records, is
doc/datasheet.md.

The project's own rows, at their worst corner in the same run:

| row | limit | worst | where |
|---|---|---|---|
| core_rf_headroom: RF pair Vds over Vdsat at the LO crossing | >= 0.05 V | 0.070 V | ss_cold |
| core_tail_headroom: tail Vds over Vdsat | >= 0.05 V | 0.069 V | ss_hot |
| lo_drive_swing: peak differential LO at the quad gates | >= 500 mV | 534 mV | ss_hot |
| lo_crossing: quad gates' crossing level | 44 to 56 % | 46.9 % | ss_cold |
| lo_edge_speed: slowest quad gate edge, 10-90 % | <= 120 ps | 104 ps | ss_cold |
| lo_edges_alike: quad gate rise over fall | <= 1.3 | 2.13, missed | ss_cold |
| device_stress: largest device voltage, core and LO buffer | <= 1.65 V | 1.584 V | ff_cold |
| if_sink_headroom: follower sink Vds over Vdsat | >= 100 mV | 217 mV | ss_cold |
| settle: AC-coupled nodes at the power-up window | <= 5 mV | 0.91 mV | ss_cold |
| noise_frozen_state: off switch share in the frozen state | <= 2 % | 0.002 % | ff_hot |
| model_own_gain: the model's own gain, 20 mV RF | >= 3 dB | 4.02 dB | ff_hot |
| core_gain (signoff/core.toml): the extracted core alone | >= 5.2 dB | 5.98 dB | ff_hot |

The verdict of the mixer's run is SIGNOFF OPEN: lo_edges_alike is not met and stands on
the pending list below, out of reach after three attempts whose records the row names
(out_of_reach; doc/attempts/lo_edges_alike/, made by doc/attempts/run.sh); so do the
quadrature channel's open rows (section 2a) and the control register's three flow rows,
whose flow is not built yet. Its two
planted circuit faults are caught: a follower sink's gate on the wrong line by
if_sink_headroom, and the bleed drawn three times as wide, which starves the quad, by
model_own_gain. The core's run is SIGNOFF PASS: no DRC
error in the kit's deck, LVS match, 1660 um2, and its planted layout fault (a quad gate
strapped to the wrong LO line) caught by LVS. The project's own layout rules script,
layout/rules.py (LU.b and the wide-metal spacings of the kit's layout rules), passes on
the core. Where the gain goes, corner by corner, is in doc/gain_budget.md; the corners
between and beside the specification's five are in doc/crossings.md; the design review
and its repairs are in doc/design_review.rst.

The whole CI run (`.ci/run` on a fresh clone of commit 78dbde9 with an empty HOME:
set-up, unit tests, layout, the model, rules and both sign-offs, the quadrature channel
in) took 825 s on 8 cores, the figures above being those of its sign-off runs. Each
bench's run time in that run, the longest of its corners, from the file times of its run
folders (build/signoff/mixer/spec/BENCH/CORNER): powerup 172 s, powerup_iq 217 s,
model 153 s, compression 150 s, bias_start_iq 61 s, noise 51 s, stress 40 s,
conversion 38 s, mismatch 23 s a seed, lo_phase 20 s, power 19 s, lo_current 17 s,
powerdown_iq 15 s, stress_iq 13 s, core_op 11 s, lo_drive 6 s, core_op_iq 2 s, and
logic, ctrl_smoke and if_follower 1 s or less.

## 2a. The quadrature channel, mixer_iq

`mixer_iq` (ip/mixer_iq.sp) is the same mixer with I and Q outputs: a 5 GHz LO is
divided by two into four 25% phases, and eight switches on the single channel's RF pair,
tail and bleed hand each side's current to the I+, Q+, I- and Q- loads in turn. A 3-wire
control register (rtl/ctrl.sv, SystemVerilog) sets its enable and holds the divider; in
the analog benches it runs in Icarus through ngspice's d_cosim (ip/ctrl.sp).

```
 lo_p,lo_n (5 GHz) -> lo_input -> lo_divider (CML toggle, level conversion) -> i,q (2.5 GHz)
                   -> lo_phase (ph0 = I.~Q, ph90 = I.Q, ph180 = ~I.Q, ph270 = ~I.~Q,
                                rail-to-rail drivers; all four high while div_rst) --+
                                                                                     v
 rf_p,rf_n -> rf_input -> mixer_core_iq (tail, RF pair, bleed, 8 switches) -> ifc_ip,in,qp,qn
                          if_load_iq (1.6 kohm) x2 -> if_buffer x2 -> if_ip,if_in,if_qp,if_qn
 rst_n,sclk,sdata,sen -> ctrl (register) -> en, div_rst
 ibias (50 uA) -> bias_iq (en; fast start while div_rst) -> vn_bias vn_sink vp_bleed vb_rf vb_if
```

Pins: `vdd vss ibias lo_p lo_n rf_p rf_n if_ip if_in if_qp if_qn rst_n sclk sdata sen`.
The LO is a 5 GHz square wave, 400 mV peak differential open circuit, 50 ohm a side;
logic pins are vdd-level CMOS. `mixer_iq_body` is everything behind the LO input and the
register, with en and div_rst as pins, for the block benches.

The register: an 8-bit word written MSB first, sen high framing it, sdata taken on
sclk's rising edge (sclk up to 100 MHz), the word taken at the eighth edge; a frame cut
short changes nothing; rst_n low (asynchronous) gives the reset values.

| bit | name | reset | function |
|---|---|---|---|
| 0 | en | 0 | bias on; low: every mirror off, the divider and its level conversion off |
| 1 | div_rst | 1 | holds the divider with all four phases high (every IF load at its running 0.2 mA) and closes the bias's fast start |
| 7:2 | - | 0 | taken, drive nothing |

Power-up by the host: release rst_n, write 0x03 (en), wait 180 ns (the bias lines settle
in 100 ns at ss_cold, the follower gates in 175 ns), write 0x01 (div_rst cleared). The
powerup_iq bench does exactly that from zero supply, with the LO started once en is
written, and measures a 20 ns window 20 ns after the release.

Results from the sign-off run (`signoff run signoff/mixer.toml`) of the CI run of
commit 78dbde9 on 2026-12-24, all blocks of mixer_iq as schematic netlists; an empty cell
is a run that gave no figure (the divider's outputs at ss) or a row judged at tt only:

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| function_iq: I / Q gain from power-up, 20 mV RF (dB) | >= 3 | 9.40 / 9.41 | no I output | no I output | 7.16 / 7.17 | 9.54 / 9.53 |
| iq_phase_balance: Q against I less 90 deg (deg) | <= 2 | 0.07 | | | 0.12 | 0.10 |
| iq_gain_balance (dB) | <= 0.3 | 0.003 | | | 0.008 | 0.008 |
| divider_startup (ns) | <= 10 | 0.97 | | | 1.27 | 0.90 |
| iq_settle: AC-coupled nodes in the window (mV) | <= 5 | 2.79 | | | 3.77 | 2.99 |
| iq_release_step: IF outputs across the release (mV) | <= 10 | 4.08 | | | 4.44 | 4.11 |
| iq_power (mW) | <= 7.5 | 7.32 | | | | |
| iq_powerdown: supply current, en low (uA) | <= 20 | 0.40 | 0.01 | 1.04 | 15.7 | 0.27 |
| iq_bias_start: en to the lines within 5 mV (ns) | <= 110 | 81.6 | 100.4 | 94.8 | 71.1 | 62.8 |
| lo_phase duty, shortest / longest (%) | 22 to 29 | 28.2 / 28.3 | fails | fails | 25.7 / 25.9 | 24.3 / 24.3 |
| lo_phase_overlap / gap at the switch threshold (ps) | <= 15 / <= 5 | 13.0 / 0 | | | 3.3 / 0 | 0 / 2.9 |
| lo_off_share (%) | <= 2 | 1e-11 | | | 6e-8 | 2e-14 |
| lo_quadrature: Q lag (deg) | 88 to 92 | 89.96 | | | 89.96 | 89.92 |
| iq_device_stress: node voltage span (V) | <= 1.65 | 1.41 | 1.35 | 1.31 | 1.29 | 1.51 |
| iq_rf_headroom: RF pair over Vdsat (V) | >= 0.05 | -0.010 | -0.069 | -0.067 | -0.060 | 0.148 |
| iq_tail_headroom (V) | >= 0.05 | 0.152 | 0.099 | 0.057 | 0.110 | 0.170 |

Benches: powerup_iq (function, balance, start, settle, step, power), powerdown_iq,
bias_start_iq, lo_phase, stress_iq, core_op_iq. At tt the divider draws 0.590 mA with its
input stage (line 0.8 mA), its level conversion 0.327 mA (line 0.3 mA, missed) and the
phases 1.418 mA into the real switch gates (line 1.45 mA), all from lo_current. The
register's bench in Icarus (`logic`) counts 0 failed checks and 0 unknown outputs after
reset; in d_cosim (`ctrl_smoke`) the register sets its outputs right after reset and
three writes; its planted fault (the word shifted in LSB first) is caught by the logic
bench.

At ss_cold and ss_hot the channel does not work yet: the divider's CML latches toggle,
but its level conversion to CMOS does not reach logic levels at ss, 1.08 V, where
Vtn + |Vtp| is about the supply (doc/failures.md, three attempts). Those rows stand on
the pending list, as does the RF pair's headroom with rail-to-rail switch gates.

## 3. Use

Run the main job, the conversion bench at one corner with its IF spectrum:

```
make conversion CORNER=tt
```

and the quadrature channel's, powerup_iq at one corner with the I and Q spectra of its
window:

```
make iq CORNER=tt
```

Run the tests: the unit tests, the layout rules on the drawn core and then the whole
sign-off of the core and of the mixer:

```
make test
```

Both commands do their own set-up: `make` draws the core (build/layout/mixer_core.gds),
compiles the model (build/model/mixer.osdi) and the control register for d_cosim (build/rtl/ctrl.vvp), and installs the Python packages the project imports (numpy, pytest, klayout) into the
Python it finds, or, where that Python refuses pip (PEP 668), into a virtual environment
at build/venv, which the benches' post scripts then use as well.

`make bench BENCH=noise CORNER=ss_hot` runs any one bench at one corner,
`make layout` draws the core and its picture, doc/mixer_core_layout.png, and
`make crossings` runs each block's shortest bench at the crossing corners and writes
doc/crossings.md (outside CI, a few minutes). `make records` runs the model bench and the
compression bench at tt, ff_hot and ss_cold and then the model's long records (gain
against RF amplitude, IF frequency and LO drive, two-tone IIP3), writing doc/records.md
and doc/records.json (outside CI, about 8 minutes). `make plots` draws the datasheet's
curves from those records and the last sign-off run (it installs matplotlib).

The circuit has no feedback amplifier and no self-biased block: every bias line is a
mirror or replica of the 50 uA bench current, so there is no loop to keep stable and no
second state to start from. The powerup bench starts the whole mixer from zero supply and
bench current at every corner.

## 4. Tools

The project needs ngspice 45 with OSDI, OpenVAF (the model, compiled by `make build`),
the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module (the core's layout
and the layout rules), Icarus Verilog 13 (the control register's bench, and d_cosim's
Icarus in the analog benches), Python 3, and
`signoff`, the project's sign-off tool, which runs the benches at every corner, runs the
kit's DRC and an LVS of the drawn core, extracts it, and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `.ci/run` prints:

```
mixer:spec:lo_edges_alike       quad gate rise is 1.81-2.13 times its fall (2.13 at ss_cold, lo_drive): the rise is a resistive pull-up against the turning-on switch's larger load. Out of reach after three attempts, each rerun at the five corners and recorded in doc/attempts/lo_edges_alike/ (doc/failures.md): a PMOS cross-coupled pair; input-gated PMOS pull-ups; feed-forward caps from the opposite input. None held the ratio under 1.3 at all five corners, and wherever it fell the fall had slowed. Earlier tries: more tail current with lower loads up to 2.1 mA, pair 24-72u, coupling caps 0.38-1.3 pF.
crossing_ff_lv_hot_rf_headroom  crossings (doc/crossings.md): at ff, 1.08 V, 85 C with typical resistors the RF pair has 33 mV over its Vdsat at the LO crossing (row core_rf_headroom, 0.05 V); the tail mirror gives 1.28 mA there instead of 1.2 mA and the typical replica resistor gives the tail 147 mV, so the split of the headroom between tail and RF pair follows the resistor corner
crossing_ff_passive_wcs_lo      crossings (doc/crossings.md): ff devices with wcs resistors at 1.08 V, -20 C cross the quad gates at 42.7% (row lo_crossing, 44 to 56%): the larger load resistor slows the rise, as in mixer:spec:lo_edges_alike
mixer:spec:function_iq              the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters; best: 7.16 dB at ff_hot, 9.40 at tt (powerup_iq)
mixer:spec:divider_startup          the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters
mixer:spec:iq_phase_balance         the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters
mixer:spec:iq_gain_balance          the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters
mixer:spec:iq_settle                the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters
mixer:spec:iq_release_step          the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters
mixer:spec:lo_phase_duty_min        the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters
mixer:spec:lo_phase_duty_max        the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters; ss_hot 81.9%
mixer:spec:lo_phase_overlap         the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters; ss_hot 325 ps
mixer:spec:lo_phase_gap             the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters; ss_hot 21.7 ps
mixer:spec:lo_off_share             the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters; ss_hot 53%
mixer:spec:lo_quadrature            the divider's level conversion gives no CMOS levels at ss, 1.08 V (Vtn + |Vtp| about vdd): at ss_cold and ss_hot the divider's I output does not toggle after the release, so this row fails there; met at tt, ff_hot and ff_cold. Three attempts at five corners in doc/failures.md ('level conversion dead at ss'): class-A self-biased inverters (kept), push-pull stages with a vn_bias-set PMOS current, a vn_bias-fed pre-amplifier or mirror-loaded pairs ahead of the inverters
mixer:spec:level_current            0.327 mA at tt against the 0.3 mA line (lo_current): four class-A inverters at their trip point, a copy each and an output inverter. The attempts on the level conversion (doc/failures.md) drew 0.64 mA (push-pull) and more; none both worked at ss and met 0.3 mA
mixer:spec:iq_rf_headroom           RF pair Vds over its Vdsat with rail-to-rail phases, lowest over an LO period: -0.069 V ss_cold, -0.067 ss_hot, -0.060 ff_hot, -0.010 tt, +0.148 ff_cold (core_op_iq): a DC-coupled gate at vdd leaves the switch source a Vgs under vdd. Three attempts in doc/failures.md ('RF-pair headroom with rail-to-rail phases'): 16 um switches (kept), 32 um (best: -14 mV at ss_cold, over the phase current line), 24 um with vb_rf lowered
mixer:spec:flow_violations          the control register's run through the kit's stock OpenROAD flow (flow/) comes with the register's flow run next; rtl/ctrl.sv and its logic bench stand
mixer:spec:flow_setup_slack         the control register's run through the kit's stock OpenROAD flow (flow/) comes with the register's flow run next; rtl/ctrl.sv and its logic bench stand
mixer:spec:flow_hold_slack          the control register's run through the kit's stock OpenROAD flow (flow/) comes with the register's flow run next; rtl/ctrl.sv and its logic bench stand
```

## 5. Files

| path | what |
|---|---|
| `ip/` | one subcircuit a block, `mixer.sp` and `mixer_iq.sp` (the two top levels), `ctrl.sp` (the register in d_cosim) |
| `rtl/ctrl.sv` | the quadrature channel's control register (SystemVerilog); `benches/logic_tb.sv` its self-checking bench in Icarus |
| `layout/mixer_core.py` | the core's layout, drawn with the kit's PCells (KLayout script) |
| `layout/rules.py` | the project's own check of LU.b and the wide-metal spacings on a GDS |
| `model/mixer.va` | the Verilog-A model of the whole mixer (OpenVAF) |
| `benches/` | ngspice decks, one a bench; the compression search and the model bench (command benches) |
| `mixer/measure.py` | FFT gain, leakage, offset, compression search, noise weighting, gain budget, IIP3 |
| `mixer/model_fit.py` | the model's parameters from the block runs of one corner |
| `mixer/records.py`, `mixer/spice.py` | the model's long records; ngspice runs of the command benches |
| `tools/` | the Python set-up (`python-env`), the crossings runner and the datasheet's plots |
| `tests/` | pytest of the measurements, the rules script and the set-up; planted faults under `tests/faults/` |
| `signoff/` | sign-off configurations (mixer, core, crossings), the blocks, benches and own rows the mixer and the crossings share (`mixer.project.toml`), the locked limits and the pending list |
| `doc/attempts/` | patches tried on an unmet row, their records and the script that reruns them |
| `doc/` | datasheet and its plots, model records, design review, design failures, gain budget, crossings, the layout picture |
