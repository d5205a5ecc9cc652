# emmbleedmixer: 2.4 GHz current-bleeding Gilbert downconversion mixer

IHP SG13G2, sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C.

## 1. Description

The mixer converts a 2.4 GHz RF input to a 100 MHz differential IF with a 2.5 GHz LO. It is
a double-balanced Gilbert cell for the receiver of a coin-cell wearable: an AC-coupled NMOS
RF pair on a mirror tail, a switching quad with 800 ohm rppd loads, a CML LO buffer
AC-coupled to the quad gates, AC-coupled NMOS source followers driving 1 pF a side, and a
mirror bias fed from one 50 uA bench current.

The cell departs from the classic stack in one place. A PMOS source on each switch source
bleeds 0.2 mA, one third of the RF device's 0.6 mA, into the quad's source node. The RF
pair keeps the gm of its full current while the quad and the loads carry 0.4 mA a side.
At 1.2 V the classic stack leaves no room for a useful load, because the full tail current
through 800 ohm would drop 0.48 V. With the bleed, each load drops 0.32 V, which fits under
1.08 V with the switches and the RF pair in saturation, and the switches, which set most of
the noise of a Gilbert cell, carry less current and add less noise. The quad keeps 0.4 mA a
side against about 0.24 mA of peak signal current at the compression point, so the
switches never starve.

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

## 2. Pins

The IP is the subcircuit `mixer` in ip/mixer.sp. Its pins are listed below.

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| ibias | input | 50 uA bench current, sunk into the bias block's diode |
| lo_p, lo_n | input | LO, 2.5 GHz differential square wave, AC-coupled on chip |
| rf_p, rf_n | input | RF, 2.4 GHz differential, AC-coupled on chip (6 pF a side) |
| if_p, if_n | output | IF, 100 MHz differential, source followers of 0.5 mA a side |

## 3. Operating conditions

The figures of this datasheet hold under the conditions below, which are the
specification's and those of every bench.

| parameter | condition |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| bias current into ibias | 50 uA from vdd |
| LO drive | 2.5 GHz square wave, 400 mV peak differential open circuit, 40 ps edges, 50 ohm a side |
| RF drive | 2.4 GHz, 50 ohm a side; 20 mV peak differential for the gain figures |
| IF load | 1 pF a side to ground |

## 4. Electrical characteristics

The table gives each figure at the five corners of the specification. The transistor
figures come from one run of `make signoff` (signoff 1.6c, `signoff run signoff/mixer.toml`,
2026-12-24, on commit d4f5cfe, whose circuits, benches and limits this page's commit keeps),
with the core (tail, RF pair, quad and bleed) extracted from its drawn layout
(capacitance only) and the other blocks as schematic netlists; the model figures come from
the model bench of the same run (section 7). Gains are from the RF pins to the IF outputs,
differential. Noise is an estimate from .noise at frozen switched and balanced LO states,
weighted by their time fractions, because ngspice has no periodic noise analysis.
The power-up row alone comes from the CI run of commit 78dbde9 (`.ci/run`, 2026-12-24),
whose powerup bench starts its LO and RF at 440 ns and steps at 10 ps (design review
R3-1); the other figures of that run equal those above.

| parameter | source | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| supply, temperature | | | 1.2 V, 27 C | 1.08 V, -20 C | 1.08 V, 85 C | 1.08 V, 85 C | 1.32 V, -20 C |
| conversion gain, 20 mV RF (dB) | extracted core | >= 3 | 6.55 | 8.05 | 5.27 | 4.25 | 6.80 |
| conversion gain after power-up from zero (dB) | extracted core | >= 3 | 6.41 | 7.91 | 5.15 | 4.14 | 6.67 |
| input 1 dB compression (mV peak diff., at the pins) | extracted core | >= 80 | 125.5 | 109.4 | 133.6 | 137.2 | 118.4 |
| input-referred noise at 100 MHz (nV/rtHz) | extracted core, estimate | <= 6 | 4.25 | 3.69 | 4.90 | 5.09 | 3.86 |
| conversion gain, 20 mV RF (dB) | model | >= 3 | 6.19 | 7.69 | 4.97 | 4.02 | 6.45 |
| model against transistors (dB) | model, extracted core | <= 1 | 0.35 | 0.36 | 0.30 | 0.23 | 0.35 |

The mismatch figures come from 30 fixed seeds at tt in the same run.

| parameter | source | limit | value |
|---|---|---|---|
| LO leakage at the IF outputs, 2.5 GHz, worst seed (mV peak diff.) | extracted core | <= 5 | 1.86 |
| IF DC offset, untrimmed, mean -/+ 3 sigma (mV) | extracted core | within +/-15 | -7.2 to +9.3 |
| total power at tt, LO and RF running, with the bench current (mW) | extracted core | <= 7.5 | 5.23 |

The model records (section 5) add the figures below at three corners; their runs are
named in doc/records.md.

| parameter | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input third-order intercept, a tone at the pins (mV peak diff.) | model | 428 | 374 | 480 |
| input 1 dB compression (mV peak diff., at the pins) | model | 133.3 | 115.2 | 149.0 |
| IF band, 1 dB under the 100 MHz gain, interpolated between the records' points (MHz) | model | 9 to 250 | 8 to 210 | 12 to 300 |
| gain at 150 mV LO drive against 400 mV (dB) | model | -0.54 | -0.37 | -1.32 |

## 5. Typical curves

The curves below come from the model with each corner's parameters (doc/records.md, made
by `make records`), and from the sign-off run for the last plot. The crosses mark the
transistors' 1 dB compression points from the compression bench of the same records run.

Gain against RF amplitude. The gain holds within 0.1 dB up to about 50 mV at the pins and
falls by 1 dB near 110 to 150 mV, where the quad's 0.4 mA a side limits the signal current.

![gain against RF amplitude](plot_gain_rf.png)

Gain against IF frequency, with the LO at 2.5 GHz and the RF at 2.5 GHz less the IF. The
followers' coupling (3 pF into 10 kohm) sets the low edge near 5 MHz, and the IF nodes'
filter (0.39 pF on 800 ohm with the followers' and the quad's capacitance) the high edge.

![gain against IF frequency](plot_gain_if.png)

Gain and noise at each corner, from the sign-off run: the transistors with the extracted
core and the model with that corner's parameters.

![gain and noise at each corner](plot_corners.png)

## 6. Layout

The core (tail, RF pair, quad and bleed) is drawn by layout/mixer_core.py with the kit's
PCells and measures 17.50 x 94.84 um (1660 um2). The RF pair is an ABBA common centroid, the
quad's two pairs are interdigitated about one centre, and the bleed pair sits in one n-well
in two mirrored ABBA rows inside an ntap ring. `signoff run signoff/core.toml` finds no DRC
error in the kit's deck and an LVS match against ip/mixer_core.sp, and holds the extracted
core alone to 5.2 dB of gain from its gates to the IF nodes (5.98 dB at ff_hot, its lowest),
in the `make signoff` run of section 4.
layout/rules.py measures LU.b and the wide-metal spacings of the kit's layout rules on the
same GDS and passes. The other blocks are schematic netlists with estimated wire loads.

![layout of the core](mixer_core_layout.png)

## 7. Model

model/mixer.va is a Verilog-A view of the whole mixer with the pins of section 2, compiled
by OpenVAF (`make build`, build/model/mixer.osdi) and loaded by ngspice. It is continuous
in time. Its equations, each with its parameters, are listed below.

| part | equation | parameters and the block run that gives them |
|---|---|---|
| RF coupling | pin, series C, gate with R and C to its bias | rf_cc, rf_rb, rf_cg: AC of rf_input on the core at 2.4 GHz |
| RF pair and quad limit | i = 2 iq lim(gm v / (2 iq sqrt(1 + (v/v_pair)^2)), knee) | gm: AC at 10 MHz; iq: operating point; v_pair, knee: DC transfer with the quad frozen |
| switch sources | i / (1 + s tau_s) | tau_s: gm at 2.4 GHz against 10 MHz |
| LO coupling and buffer | as the RF coupling, then a tanh target that each quad gate follows, slower on its rise | lo_cc, lo_rb, lo_cg, lo_vlim: AC of lo_input and lo_buffer; lo_swing, tau_rise, tau_fall: the quad gates with the LO running |
| commutation | i_if = i lim(v_lo / v_sw, sw_knee) | v_sw, sw_knee: DC sweep of the quad gates |
| IF nodes | rl in parallel with cl a side | rl, cl: a 100 MHz test current into the IF nodes with the LO running |
| followers | high-pass tau_hp, gain f_gain, output resistance ro into the pin's load | AC of if_buffer from 1 MHz to 3 GHz into 1 pF |

Here lim(x, k) = x / (1 + |x|^k)^(1/k). The model bench (benches/model.py) runs every block
at the corner it is given, fits the parameters (mixer/model_fit.py), and runs the model and
the transistors with the conversion bench's drive. The model reads 0.23 to 0.36 dB under the
transistors at the five corners; the remaining difference is the frozen-state estimate of
the switch-source loss (section 4). The model's own gain is held to the specification's 3 dB
at every corner by the project row model_own_gain, and a planted fault (the bleed drawn
three times as wide, tests/faults/bleed_width.patch) starves the quad: the block runs then
give the model a quad current of 45 uA a side instead of 397 uA at tt, and its gain falls to
-8 dB. The model's parameters are fitted at the benches' 400 mV LO and 20 mV RF; away from
them it follows its equations, not the transistors.

## 8. Application notes

Bias current. The 50 uA into ibias sets every current of the IP through mirrors: the tail
(1.20 mA at tt, 1.06 to 1.26 mA over the corners, core_op bench), the LO buffer's tail
(1.67 mA at tt, 1.53 to 1.74 mA, lo_drive bench), both in the run of section 4, the bleed
(0.2 mA a side) and the followers (0.5 mA a side), the last two as designed. Its accuracy sets these currents, and the
gain follows the tail current. The bias block needs no start-up circuit, and the power-up
bench starts the mixer from zero supply and current at every corner.

LO drive. The LO input is AC-coupled (1.35 pF, 8.1 kohm to vb_lo) into the CML buffer,
which limits: the model's records show the gain within 0.2 dB of its 400 mV value for a
drive of 200 mV or more at tt and 300 mV or more at ff_hot, and falling fast under 150 mV.
The buffer's quad-gate rise takes about twice its fall (project row lo_edges_alike, open);
the gates cross at 46.9 to 49.4% of their swing at the five corners (row lo_crossing, in
the run of section 4).

IF load. Each output is a 0.5 mA NMOS follower, AC-coupled from the IF node, and its gain
and band are given for 1 pF a side. A heavier load lowers the follower's pole (1.37 GHz
with 1 pF at tt) and a resistive load takes its DC level, 0.63 V at tt and 0.47 to 0.76 V
over the corners (the model bench's fit, follower_pole_mhz and vo_dc, in the run of
section 4).
The outputs are DC-coupled to the pins: the next stage should couple them or take their
common mode.

## 9. Verification status

`signoff run signoff/mixer.toml` ends SIGNOFF OPEN: every specification row is met at the
five corners; the one row that fails, the project's lo_edges_alike, is out of reach after
three attempts, each rerun at the five corners and recorded in doc/attempts/lo_edges_alike/,
and stands with every part not yet built on the pending list signoff/pending, printed below
as CI prints it. `signoff run signoff/core.toml` ends SIGNOFF PASS. Two planted circuit faults
(a follower sink's gate on the wrong line; the bleed three times as wide) and one layout
fault (a quad gate strapped to the wrong LO line) are each caught by the check they aim at.
The stretch rows (gain of 6 dB at every corner, 4 nV/rtHz at tt) are not reached; their
tries are in doc/failures.md.

```
mixer:spec:lo_edges_alike       quad gate rise is 1.81-2.13 times its fall (2.13 at ss_cold, lo_drive): the rise is a resistive pull-up against the turning-on switch's larger load. Out of reach after three attempts, each rerun at the five corners and recorded in doc/attempts/lo_edges_alike/ (doc/failures.md): a PMOS cross-coupled pair; input-gated PMOS pull-ups; feed-forward caps from the opposite input. None held the ratio under 1.3 at all five corners, and wherever it fell the fall had slowed. Earlier tries: more tail current with lower loads up to 2.1 mA, pair 24-72u, coupling caps 0.38-1.3 pF.
fault_logic                     no logic yet: its planted fault comes with the quadrature LO divider
quadrature_channel              the quadrature channel is not built
lo_divider                      the 25% duty-cycle LO divider (logic, its bench, reset test and flow) is not built
crossing_ff_lv_hot_rf_headroom  crossings (doc/crossings.md): at ff, 1.08 V, 85 C with typical resistors the RF pair has 33 mV over its Vdsat at the LO crossing (row core_rf_headroom, 0.05 V); the tail mirror gives 1.28 mA there instead of 1.2 mA and the typical replica resistor gives the tail 147 mV, so the split of the headroom between tail and RF pair follows the resistor corner
crossing_ff_passive_wcs_lo      crossings (doc/crossings.md): ff devices with wcs resistors at 1.08 V, -20 C cross the quad gates at 42.7% (row lo_crossing, 44 to 56%): the larger load resistor slows the rise, as in mixer:spec:lo_edges_alike
```
