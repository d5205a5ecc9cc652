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
`signoff run signoff/core.toml` as `make test` runs them, in the CI run of commit
d3ebc18 on 2026-12-25 (`.ci/run` on a fresh clone with an empty HOME), at the five
corners of the specification. The core (RF pair, quad, bleed and tail) is simulated from
its drawn layout (layout/mixer_core.py), extracted with its wiring capacitance; the other
blocks are schematic netlists. Noise is an estimate from .noise at frozen LO states,
because ngspice has no periodic noise analysis.

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| supply, temperature | | 1.2 V, 27 C | 1.08 V, -20 C | 1.08 V, 85 C | 1.08 V, 85 C | 1.32 V, -20 C |
| conversion gain, 20 mV RF (dB) | >= 3 | 6.73 | 8.05 | 5.32 | 4.57 | 7.08 |
| gain after power-up from zero (dB) | >= 3 | 6.57 | 7.90 | 5.19 | 4.44 | 6.92 |
| input 1 dB compression (mV peak diff.) | >= 80 | 124.6 | 109.4 | 134.3 | 135.5 | 120.9 |
| input-referred noise at 100 MHz (nV/rtHz) | <= 6 | 4.20 | 3.68 | 4.88 | 4.99 | 3.79 |
| total power, LO and RF running (mW) | <= 7.5 | 5.22 | | | | |
| model: conversion gain, 20 mV RF (dB) | >= 3 | 6.39 | 7.71 | 5.03 | 4.35 | 6.72 |
| model against transistors (dB) | <= 1 | 0.34 | 0.34 | 0.29 | 0.22 | 0.37 |
| stretch: gain (dB) | >= 6 | met | met | 5.32, missed | 4.57, missed | met |
| stretch: noise (nV/rtHz) | <= 4 | 4.20, missed | | | | |

The mismatch rows come from 30 fixed seeds at tt: the LO leakage at the IF outputs is
1.80 mV at its worst seed (limit 5 mV), and the IF DC offset lies within -7.5 and
+8.3 mV at mean +/- 3 sigma (limit +/- 15 mV). The model rows come from the model bench
(benches/model.py), which at each corner runs the blocks, fits the Verilog-A model's
parameters to them (model/mixer.va, mixer/model_fit.py), and runs the model and the
transistors alike. The IP's datasheet, with its curves and the model's records, is
doc/datasheet.md.

The project's own rows, at their worst corner in the same run:

| row | limit | worst | where |
|---|---|---|---|
| core_rf_headroom: RF pair Vds over Vdsat at the LO crossing | >= 0.05 V | 0.061 V | ss_hot |
| core_tail_headroom: tail Vds over Vdsat | >= 0.05 V | 0.068 V | ss_hot |
| lo_drive_swing: peak differential LO at the quad gates | >= 500 mV | 534 mV | ss_hot |
| lo_crossing: quad gates' crossing level | 44 to 56 % | 46.9 % | ss_cold |
| lo_edge_speed: slowest quad gate edge, 10-90 % | <= 120 ps | 104 ps | ss_cold |
| lo_edges_alike: quad gate rise over fall | <= 1.3 | 2.13, missed | ss_cold |
| device_stress: largest device voltage, core and LO buffer | <= 1.65 V | 1.538 V | ff_cold |
| if_sink_headroom: follower sink Vds over Vdsat | >= 100 mV | 217 mV | ss_cold |
| settle: AC-coupled nodes at the power-up window | <= 5 mV | 1.00 mV | ss_cold |
| noise_frozen_state: off switch share in the frozen state | <= 2 % | 0.002 % | ff_hot |
| model_own_gain: the model's own gain, 20 mV RF | >= 3 dB | 4.35 dB | ff_hot |
| core_gain (signoff/core.toml): the extracted core alone | >= 5.2 dB | 5.98 dB | ff_hot |

The verdict of the mixer's run is SIGNOFF OPEN: lo_edges_alike is not met and stands on
the pending list below, out of reach after three attempts whose records the row names
(out_of_reach; doc/attempts/lo_edges_alike/, made by doc/attempts/run.sh); so do the
quadrature channel's open rows (section 2a), each with its attempts. Its two
planted circuit faults and the control register's (section 2a) are caught: a follower sink's gate on the wrong line by
if_sink_headroom, and the bleed drawn three times as wide, which starves the quad, by
model_own_gain. The core's run is SIGNOFF PASS: no DRC
error in the kit's deck, LVS match, 1660 um2, and its planted layout fault (a quad gate
strapped to the wrong LO line) caught by LVS. The project's own layout rules script,
layout/rules.py (LU.b and the wide-metal spacings of the kit's layout rules), passes on
the core. Where the gain goes, corner by corner, is in doc/gain_budget.md; the corners
between and beside the specification's five are in doc/crossings.md; the design review
and its repairs are in doc/design_review.rst.

The whole CI run (`.ci/run` on a fresh clone of commit d3ebc18 with an empty HOME:
set-up, unit tests, layout, the model, rules and both sign-offs, the quadrature channel,
its mismatch run and the register's flow in) took 1397 s on 8 cores, the figures above
being those of its sign-off runs. Each bench's run time in that run, the longest of its
corners, from the file times of its run folders (build/signoff/mixer/spec/BENCH/CORNER):
powerup_iq 308 s, compression_iq 272 s, powerup 187 s, compression 160 s, model 158 s,
noise_iq 79 s, bias_start_iq 79 s, hold_iq 74 s, lo_phase 61 s, mismatch_iq 59 s a
seed, lo_current 59 s, noise 50 s, stress_iq 43 s, flow 43 s, stress 41 s, conversion
38 s, mismatch 22 s a seed, power 19 s, powerdown_iq 18 s, core_op 10 s, lo_drive 7 s,
and if_follower, ctrl_smoke and logic 1 s or less. signoff starts the benches in the
order their rows are read, so the rows of the longest quadrature benches come first in
signoff/mixer.project.toml.

The stretch rows: vb_q, the quad gates' bias, now sits no higher than a copy of the
switch source level that the RF pair needs plus a switch Vgs (ip/bias.sp), 38 mV under
vdd at ss_cold and 52 to 82 mV elsewhere; it gave 0.3 dB at ff_hot and 0.2 dB at tt. Three
such trackers were run at the five corners (doc/attempts/stretch/, doc/failures.md); an
ideal source swept over vb_q shows that no vb_q reaches 6 dB at ff_hot within the
core_rf_headroom row, and that ss_hot is short of gm, not of switch headroom.

## 2a. The quadrature channel, mixer_iq

`mixer_iq` (ip/mixer_iq.sp) is the same mixer with I and Q outputs: a 5 GHz LO is
divided by two into four 25% phases, and eight switches on the single channel's RF pair,
tail and bleed hand each side's current to the I+, Q+, I- and Q- loads in turn. A 3-wire
control register (rtl/ctrl.sv, SystemVerilog) sets its enable and holds the divider; in
the analog benches it runs in Icarus through ngspice's d_cosim (ip/ctrl.sp).

```
 lo_p,lo_n (5 GHz) -> lo_input -> lo_divider (CML toggle; pre-amplifiers and coupled
                                 chains to CMOS levels) -> i_p,i_n,q_p,q_n (2.5 GHz)
                   -> lo_phase (ph0 = I.~Q, ph90 = I.Q, ph180 = ~I.Q, ph270 = ~I.~Q: input
                                NAND, phase NAND, three tapered inverters; all four high
                                while div_rst) -> ph0..ph270, 0 to vdd
                   -> ph_couple (0.22 pF a line; 10.9 kohm to vb_ph; gates at vdd while
                                 div_rst) -> g0..g270, lifted above vdd ---------------+
                                                                                       v
 rf_p,rf_n -> rf_input -> mixer_core_iq (tail, RF pair, bleed, 8 switches) -> ifc_ip,in,qp,qn
                          if_load_iq (1.6 kohm) x2 -> if_buffer x2 -> if_ip,if_in,if_qp,if_qn
 rst_n,sclk,sdata,sen -> ctrl (register) -> en, div_rst
 ibias (50 uA) -> bias_iq (en; fast start while div_rst) -> vn_bias vn_sink vp_bleed vb_rf vb_if vb_ph
```

Pins: `vdd vss ibias lo_p lo_n rf_p rf_n if_ip if_in if_qp if_qn rst_n sclk sdata sen`.
The LO is a 5 GHz square wave, 400 mV peak differential open circuit, 50 ohm a side,
with 40 ps edges from 10 to 90 % in the benches; logic pins are vdd-level CMOS. `mixer_iq_body` is everything behind the LO input and the
register, with en and div_rst as pins, for the block benches; its switch gate nodes are
g0 to g270.

The switch drive. With 25% phases one switch of a side is on at a time, so its source,
and the RF pair's drain, sits a switch Vgs under the on gate. Driven rail to rail the on
gate is at vdd, and the RF pair was left under its Vdsat at four corners (-0.069 V at
ss_cold). So each phase line reaches its two switch gates through a MIM cap (ph_couple,
0.22 pF, 0.83 to 0.86 of the swing at the gates), and the gates' mean comes from vb_ph
through 10.9 kohm: a 25% pulse sits 3:1 about its mean, on at vb_ph + 0.75 k vdd, which
is above vdd by the lift. vb_ph = vd + 0.38 (vdd - vd), vd an NMOS diode's Vgs (bias_iq):
the vdd share keeps the on gate a fixed part of the swing, under the IF node's reach
(compression, gain at ff_hot), and the diode adds where the switches' Vgs is highest (ss).
While div_rst is held every line is high and each gate and the resistors' far end are
pulled to vdd together, so vb_ph carries no current and keeps its level; at the release
the gates gain the lift with a 1.8 to 2.4 ns time constant (2.4 ns at the slow resistor
and cap corner), and every window opens 20 ns after the release. The review of this
drive, R4-1 to R4-5, is in doc/design_review.rst.

The register: an 8-bit word written MSB first, sen high framing it, sdata taken on
sclk's rising edge (sclk up to 100 MHz), the word taken at the eighth edge; a frame cut
short changes nothing; rst_n low (asynchronous) gives the reset values.

| bit | name | reset | function |
|---|---|---|---|
| 0 | en | 0 | bias on; low: every mirror off, the divider and its level conversion off |
| 1 | div_rst | 1 | holds the divider with all four phases high and each switch gate at vdd (every IF load at its running 0.2 mA), and closes the bias's fast start |
| 7:2 | - | 0 | taken, drive nothing |

Power-up by the host: release rst_n, write 0x03 (en), wait 180 ns (the bias lines settle
in 100 ns at ss_cold, the follower gates in 174 ns: bias_start_iq in the CI run of commit
8b65c93), write 0x01 (div_rst cleared). The
powerup_iq bench does exactly that from zero supply, with the LO started once en is
written, and measures a 20 ns window 20 ns after the release.

Results from the sign-off run (`signoff run signoff/mixer.toml`) of the CI run of
commit 8b65c93 on 2026-12-26, all blocks of mixer_iq as schematic netlists; an empty cell
is a row judged at tt only. Noise is an estimate from .noise at frozen states (below).

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| function_iq: I / Q gain from power-up, 20 mV RF (dB) | >= 3 | 9.33 / 9.32 | 10.40 / 10.38 | 7.62 / 7.62 | 7.54 / 7.52 | 9.30 / 9.31 |
| iq_gain_margin: the weaker, from power-up (dB) | >= 6 | 9.32 | 10.38 | 7.62 | 7.52 | 9.30 |
| iq_hold_gain: the weaker, from the balanced hold (dB) | >= 6 | 9.32 | 10.38 | 7.61 | 7.53 | 9.31 |
| iq_compression: input 1 dB, the weaker (mV peak diff.) | >= 80 | 117.5 | 104.2 | 130.3 | 125.7 | 114.2 |
| iq_noise: input-referred at 100 MHz, the noisier (nV/rtHz) | <= 6 | 3.27 | 2.89 | 4.07 | 3.96 | 3.08 |
| iq_noise_frozen_state: off share (%) | <= 2 | 3e-6 | 2e-7 | 6e-6 | 2e-4 | 8e-6 |
| iq_phase_balance: Q against I less 90 deg (deg) | <= 2 | 0.01 | 0.05 | 0.07 | 0.04 | 0.10 |
| iq_gain_balance (dB) | <= 0.3 | 0.008 | 0.013 | 0.002 | 0.014 | 0.014 |
| divider_startup (ns) | <= 10 | 0.55 | 2.26 | 1.80 | 0.54 | 0.53 |
| iq_settle: AC-coupled nodes and switch gates in the window (mV) | <= 5 | 1.44 | 1.80 | 1.41 | 1.31 | 0.93 |
| iq_release_step: IF outputs across the release (mV) | <= 10 | 2.99 | 2.98 | 2.93 | 3.10 | 2.17 |
| iq_power (mW) | <= 7.5 | 8.29, missed | | | | |
| iq_powerdown: supply current, en low (uA) | <= 20 | 0.43 | 0.0006 | 1.12 | 17.0 | 0.23 |
| iq_bias_start: en to the lines within 5 mV (ns) | <= 110 | 81.5 | 100.4 | 94.7 | 71.0 | 62.7 |
| lo_phase duty at the switch gates, shortest / longest (%) | 22 to 29 | 26.5 / 27.0 | 26.2 / 27.0 | 25.6 / 26.2 | 28.0 / 28.5 | 25.0 / 25.6 |
| lo_phase_overlap / gap at the switch threshold (ps) | <= 15 / <= 5 | 7.9 / 0 | 8.2 / 0 | 5.5 / 0 | 14.0 / 0 | 2.2 / 0 |
| lo_phase_peak: vdd less the lowest phase-line peak (mV) | <= 30 | -45.7 | -42.4 | -16.2 | -32.6 | -49.8 |
| lo_off_share (%) | <= 2 | 4e-9 | 4e-10 | 1e-6 | 3e-6 | 2e-11 |
| lo_quadrature: Q lag (deg) | 88 to 92 | 89.98 | 89.99 | 89.98 | 89.99 | 89.97 |
| iq_device_stress: largest device voltage (V) | <= 1.65 | 1.49 | 1.44 | 1.36 | 1.28 | 1.60 |
| iq_rf_headroom: RF pair over Vdsat, own phases, RF idle (V) | >= 0.05 | 0.156 | 0.128 | 0.079 | 0.064 | 0.328 |
| iq_tail_headroom (V) | >= 0.05 | 0.164 | 0.116 | 0.071 | 0.122 | 0.179 |

Mismatch, 30 fixed seeds at tt from the balanced hold (mismatch_iq, same run; window 20
to 40 ns after the release): LO leakage at the I output 1.92 mV and at Q 2.17 mV at the
worst seed (limit 5 mV); the offsets of I within -7.6 and +9.7 mV and of Q within -7.0
and +6.3 mV at mean +/- 3 sigma (limit +/- 15 mV); image rejection from the I/Q gain and
phase errors 27.5 dB at the worst seed (limit 25 dB; the next lowest 30.2 dB).

Benches: powerup_iq (function, balance, start, settle, step, power), hold_iq (gain from
the hold, headroom with the channel's own phases), noise_iq, compression_iq, powerdown_iq,
bias_start_iq, lo_phase, lo_current, stress_iq, core_op_iq (held state and headroom with
ideal phases), mismatch_iq (the hold_iq deck over 30 seeds). `make ideal-phases
CORNER=...` runs the core with ideal 25% phases through ph_couple (or, DIRECT=1, straight
to the gates), outside CI, to set the LO chain's loss apart. At tt the divider draws
0.493 mA with its input stage (line 0.8 mA), its level conversion 0.745 mA (line 0.3 mA,
missed) and the phases 2.040 mA into ph_couple and the switch gates (line 1.45 mA,
missed), all from lo_current. The noise is an estimate: noise_iq runs the channel from
the hold, reads the switch gates' on, off and crossing levels from its window, and holds
the core's gates at them in .noise runs of the frozen states (one switch of a side on,
and the hand-off with two on), weighted by their time shares and referred by the run's
own gains. The register's bench in Icarus (`logic`) counts 0 failed checks and 0 unknown
outputs after reset; in d_cosim (`ctrl_smoke`) the register sets its outputs right after
reset and three writes; its planted fault (the word shifted in LSB first) is caught by
the logic bench.

The control register goes through the kit's stock OpenROAD flow by one script
(flow/run.sh, settings in flow/config.mk and flow/ctrl.sdc): yosys with read_slang,
floorplan, placement, clock tree and routing with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty. benches/flow.sh times the routed netlist one corner at a time in
OpenSTA with a 5% early and late derate, and runs the register's bench on the final
netlist with the kit's cell models (zero delay). In the same run: 0 routing DRC
violations, 0 antenna violations, 0 unrouted nets; setup slack 1.59 ns (slow corner),
hold slack 0.132 ns (fast corner); 30 cells (7 flip-flops) in a 3375 um2 core; the
gate-level bench 0 failures and 0 unknown outputs; the flow took 43 s.

![Routed control register](doc/register_layout.png)

doc/register_layout.png: the routed register in its 100 x 100 um die with its power ring,
drawn by tools/plot_register.py from the flow's final GDS.

The channel meets every row of its own at the five corners with at least 1.5 dB over the
6 dB gain margin rows (7.52 dB at ff_hot from power-up) and 14 mV over the headroom rows
(0.064 V at ff_hot); the first build gave 3.20 dB at ss_hot with the RF pair under its
Vdsat at four corners. What is not met: the power at tt (8.29 mW against the
specification's 7.5 mW) and the phase and level-conversion current lines, each on the
pending list with its attempts on the lifted drive (doc/failures.md). vb_ph falls by up
to 28 mV at the release (ss_cold; 19 mV at ss_hot, release_vb_ph_mv in bias_start_iq)
and comes back through its 15 kohm line in about 60 ns: the window's figures include it.

The channel's crossings (signoff/crossings_iq.toml, `make crossings`, doc/crossings.md)
run its blocks' benches with slow and fast devices at both supplies and both temperature
ends, the passives at bcs and at wcs. At ss, 1.08 V, -20 C with bcs passives the level
conversion once stalled and the channel gave -52 dB: the biased inverters' 20 kohm
feedback resistor, 15 kohm at its low corner, loaded them until the chain no longer
restored its levels. It is now 40 kohm, and the power-up there gives 8.73 dB (row
function_iq_crossing). Four project rows are missed at some crossings and stand on the
pending list: device voltage at ss, 1.32 V, -20 C (1.69 V, at the release), RF-pair
headroom at 1.08 V, 85 C with wcs passives, and the phases' overlap and longest duty at
ff, 1.08 V, 85 C with wcs passives. With mismatch at ss, -20 C a phase line can end short
of vdd (9 of 40 seeds at ss_cold, lo_phase, outside CI); it is open after three attempts.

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

and the control register through the kit's stock OpenROAD flow, with its picture
(about a minute):

```
make flow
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
`make crossings` runs each block's shortest bench at the crossing corners of both
channels and writes doc/crossings.md (outside CI; 1502 s with `tools/crossings 7`, seven
runs at a time). `make records` runs the model bench and the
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
Icarus in the analog benches), Yosys, OpenROAD and OpenSTA with the kit's stock
OpenROAD flow in `$FLOW_HOME` (platform ihp-sg13g2; the register's flow), Python 3, and
`signoff`, the project's sign-off tool, which runs the benches at every corner, runs the
kit's DRC and an LVS of the drawn core, extracts it, and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `.ci/run` prints:

```
mixer:spec:lo_edges_alike       quad gate rise is 1.81-2.13 times its fall (2.13 at ss_cold, lo_drive): the rise is a resistive pull-up against the turning-on switch's larger load. Out of reach after three attempts, each rerun at the five corners and recorded in doc/attempts/lo_edges_alike/ (doc/failures.md): a PMOS cross-coupled pair; input-gated PMOS pull-ups; feed-forward caps from the opposite input. None held the ratio under 1.3 at all five corners, and wherever it fell the fall had slowed. Earlier tries: more tail current with lower loads up to 2.1 mA, pair 24-72u, coupling caps 0.38-1.3 pF.
crossing_ff_lv_hot_rf_headroom  crossings (doc/crossings.md): at ff, 1.08 V, 85 C with typical resistors the RF pair has 24 mV over its Vdsat at the LO crossing (row core_rf_headroom, 0.05 V); the tail mirror gives 1.28 mA there instead of 1.2 mA and the typical replica resistor gives the tail 146 mV, so the split of the headroom between tail and RF pair follows the resistor corner; vb_q sits 56 mV under vdd there (its copy of the RF pair's needed source level)
crossing_ff_passive_wcs_lo      crossings (doc/crossings.md): ff devices with wcs resistors at 1.08 V, -20 C cross the quad gates at 42.6% (row lo_crossing, 44 to 56%): the larger load resistor slows the rise, as in mixer:spec:lo_edges_alike
mixer:spec:level_current            0.75 mA at tt against the 0.3 mA line (lo_current): two 125 uA pre-amplifiers (0.25 mA), four biased inverters (0.17), their footered copies (0.08) and the chains' output inverters (0.25), which keep i_p's edges short at ss_hot. Attempts on the switch drive with lifted gates (doc/failures.md): a DC-coupled pre-amplifier into one inverter an output (no logic levels: its outputs stay over 0.49 V); the output inverters taken out, the footered copy into lo_phase (0.56 and 0.61 mA, duty 36% and 45 ps overlap at ss_hot: i_p's edges 94-108 ps). Earlier, on the DC-coupled drive: 100 uA pre-amplifiers, 1 and 1.25 um biased inverters, three-stage chains, 150 uA pre-amplifiers, each lost ss_hot
mixer:spec:phase_current            2.04 mA at tt against the 1.45 mA line (lo_current, through ph_couple): almost all of it charges the chain's own nodes (about 175 fF a phase: the line 54, the last stage 68, the stages before 50), 2.1 mA by C V f. Attempts with lifted gates (doc/failures.md): every inverter at 0.85 of its width, 1.88 mA (every phase row and iq_hold_gain met at five corners, but iq_rf_headroom 0.034 V at ss_hot with vb_ph at 0.61 vdd; not kept); the first and middle stages at 0.75, 1.90 mA (4.9 ps gap, 78 mV short at ss_hot); smaller devices on the ending edge, 1.92 mA (ff_hot overlap 23 ps or ss_hot lost). A last stage that keeps the line within 30 mV of vdd at ss_hot needs 12.8 um of PMOS
mixer:spec:iq_power                 8.29 mW at tt against the specification's 7.5 mW (powerup_iq): the LO chain's phases (2.04 mA) and level conversion (0.75 mA) over their lines. Attempts with lifted gates, each at five corners (doc/failures.md): the level conversion without its output inverters (ss_hot lost); lo_phase's inverters at 0.85 of their width, 8.12 mW (rows met, RF-pair headroom lost at ss_hot at that vb_ph); smaller ending-edge devices (ff_hot overlap or ss_hot lost). Four attempts before on the DC-coupled drive; best then 7.547 mW when the channel did not work at ss
single_channel_lo_edges         the single channel's benches (benches/lo_source.inc, powerup.sp, model_records.sp) ramp the 2.5 GHz LO 0.4 V in 40 ps, which is 32 ps from 10 to 90 %, faster than the specification's 40 ps edges read from 10 to 90 %; its rows have not been run with 50 ps ramps (the quadrature channel's 5 GHz LO has them)
iq_mismatch_phase_peak          with mismatch at ss, -20 C, 1.08 V a phase line can end short of vdd: lo_phase at ss_cold over 40 seeds (scratch runs outside CI; the rows are judged without mismatch at the five corners and the mismatch rows at tt) leaves 9 seeds more than 30 mV short, the worst 457 mV. A line pulse under about 115 ps at vdd/2 no longer reaches vdd there (143 ps nominal), and mismatch of the level conversion's single-ended chains and of the input NANDs' weak NMOS moves a phase by more. Three attempts (doc/failures.md): cross-coupled inverters between each pair's chains (7 of 40 short, one line lost, image rejection at tt 25.4 dB); a second pair on the outputs (slower edges, worse); feedback from each chain's third inverter (narrower phases, 23 of 40 short)
crossing_iq_stress_ss_hv_cold   crossings of the quadrature channel (doc/crossings.md): at ss, 1.32 V, -20 C (bcs and wcs passives) the largest MOS terminal voltage is 1.689 and 1.691 V against the 1.65 V of row iq_device_stress, across the phase NAND's top NMOS in lo_phase at the release: both its inputs fall together from the hold while its output is low, the node between its two NMOS is kicked to -0.37 V through their gates and stays there until an input rises again, and the output then rises to vdd over it. Not mended
crossing_iq_rf_headroom_lv_hot  crossings of the quadrature channel: with wcs passives at 1.08 V, 85 C the RF pair has -0.6 mV (ff) and 20 mV (ss) over its Vdsat with the RF idle (row iq_rf_headroom, 0.05 V), the tail 0.169 and 0.108 V; the tail's replica resistor at its high corner gives the tail the headroom the RF pair lacks, as in crossing_ff_lv_hot_rf_headroom. The gain from the hold there is 7.57 and 8.86 dB. Not mended
crossing_iq_overlap_ff_lv_hot   crossings of the quadrature channel: with wcs passives at ff, 1.08 V, 85 C the phases overlap by 16.1 ps at the switch threshold (row lo_phase_overlap, 15 ps) and the longest is 29.03 % of the period (row lo_phase_duty_max, 29 %); cause not isolated. Not mended
```

## 5. Files

| path | what |
|---|---|
| `ip/` | one subcircuit a block, `mixer.sp` and `mixer_iq.sp` (the two top levels), `ctrl.sp` (the register in d_cosim) |
| `flow/` | the control register's stock OpenROAD flow: run.sh, config.mk, ctrl.sdc, its hooks, sta.tcl and figures.py |
| `rtl/ctrl.sv` | the quadrature channel's control register (SystemVerilog); `benches/logic_tb.sv` its self-checking bench in Icarus |
| `layout/mixer_core.py` | the core's layout, drawn with the kit's PCells (KLayout script) |
| `layout/rules.py` | the project's own check of LU.b and the wide-metal spacings on a GDS |
| `model/mixer.va` | the Verilog-A model of the whole mixer (OpenVAF) |
| `benches/` | ngspice decks, one a bench; the compression search and the model bench (command benches) |
| `mixer/measure/` | the benches' measurements, one module a figure family (`python3 -m mixer.measure CMD`): spectrum (FFT gain, leakage, offset, gain budget), quadrature (I/Q balance, image rejection, divider start), noise (frozen-state weighting, the switch gates' levels), compression (the search, IIP3), stress (the netlist listing, device voltages), settle |
| `mixer/model_fit.py` | the model's parameters from the block runs of one corner |
| `mixer/records.py`, `mixer/spice.py` | the model's long records; ngspice runs of the command benches |
| `tools/` | the Python set-up (`python-env`), the crossings runner and the quadrature crossings' corner list (`crossings_iq_corners`), the datasheet's plots and the routed register's picture (`plot_register.py`) |
| `tests/` | pytest of the measurements, the rules script and the set-up; planted faults under `tests/faults/` |
| `signoff/` | sign-off configurations (mixer, core, crossings and crossings_iq, run by `make crossings` and not in CI; ideal_phases, run by `make ideal-phases` and not in CI), the blocks, benches and own rows the mixer and the crossings share (`mixer.project.toml`), the locked limits and the pending list |
| `doc/attempts/` | patches tried on an unmet row, their records and the script that reruns them |
| `doc/` | datasheet and its plots, model records, design review, design failures, gain budget, crossings, the layout picture |
