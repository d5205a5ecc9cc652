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
| LO drive | 2.5 GHz square wave, 400 mV peak differential open circuit, 40 ps edges, 50 ohm a side; the single channel's benches ramp 0.4 V in 40 ps (32 ps from 10 to 90 %) |
| LO drive of mixer_iq | 5 GHz square wave, 400 mV peak differential open circuit, 40 ps edges from 10 to 90 % (50 ps ramps), 50 ohm a side |
| RF drive | 2.4 GHz, 50 ohm a side; 20 mV peak differential for the gain figures |
| IF load | 1 pF a side to ground |

## 4. Electrical characteristics

The table gives each figure at the five corners of the specification. The transistor
figures come from the sign-off runs of the CI run of commit d3ebc18 (`.ci/run` on a fresh
clone, signoff 1.6c, `signoff run signoff/mixer.toml`, 2026-12-25), whose circuits,
benches and limits this page's commit keeps, with the core (tail, RF pair, quad and
bleed) extracted from its drawn layout (capacitance only) and the other blocks as
schematic netlists; the model figures come from the model bench of the same run
(section 7). Gains are from the RF pins to the IF outputs, differential. Noise is an
estimate from .noise at frozen switched and balanced LO states, weighted by their time
fractions, because ngspice has no periodic noise analysis. The power-up bench starts its
LO and RF at 440 ns and steps at 10 ps (design review R3-1).

| parameter | source | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| supply, temperature | | | 1.2 V, 27 C | 1.08 V, -20 C | 1.08 V, 85 C | 1.08 V, 85 C | 1.32 V, -20 C |
| conversion gain, 20 mV RF (dB) | extracted core | >= 3 | 6.73 | 8.05 | 5.32 | 4.57 | 7.08 |
| conversion gain after power-up from zero (dB) | extracted core | >= 3 | 6.57 | 7.90 | 5.19 | 4.44 | 6.92 |
| input 1 dB compression (mV peak diff., at the pins) | extracted core | >= 80 | 124.6 | 109.4 | 134.3 | 135.5 | 120.9 |
| input-referred noise at 100 MHz (nV/rtHz) | extracted core, estimate | <= 6 | 4.20 | 3.68 | 4.88 | 4.99 | 3.79 |
| conversion gain, 20 mV RF (dB) | model | >= 3 | 6.39 | 7.71 | 5.03 | 4.35 | 6.72 |
| model against transistors (dB) | model, extracted core | <= 1 | 0.34 | 0.34 | 0.29 | 0.22 | 0.37 |

The mismatch figures come from 30 fixed seeds at tt in the same run.

| parameter | source | limit | value |
|---|---|---|---|
| LO leakage at the IF outputs, 2.5 GHz, worst seed (mV peak diff.) | extracted core | <= 5 | 1.80 |
| IF DC offset, untrimmed, mean -/+ 3 sigma (mV) | extracted core | within +/-15 | -7.5 to +8.3 |
| total power at tt, LO and RF running, with the bench current (mW) | extracted core | <= 7.5 | 5.22 |

The model records (section 5) add the figures below at three corners; their runs are
named in doc/records.md (they predate the vb_q tracker of ip/bias.sp, which moved the
transistors' gain by 0.0 to 0.32 dB).

| parameter | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input third-order intercept, a tone at the pins (mV peak diff.) | model | 428 | 374 | 480 |
| input 1 dB compression (mV peak diff., at the pins) | model | 133.3 | 115.2 | 149.0 |
| IF band, 1 dB under the 100 MHz gain, interpolated between the records' points (MHz) | model | 9 to 250 | 8 to 210 | 12 to 300 |
| gain at 150 mV LO drive against 400 mV (dB) | model | -0.54 | -0.37 | -1.32 |

## 5. Typical curves

The curves below come from the model with each corner's parameters (doc/records.md, made
by `make records`), and from the sign-off run of section 4 for the last plot. The crosses mark the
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
core alone to 5.2 dB of gain from its gates to the IF nodes (6.30 dB at ff_hot, its lowest),
in the run of section 4.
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

`signoff run signoff/mixer.toml` ends SIGNOFF OPEN in the run of section 4: every
specification row of the single channel is met at the five corners; its one failing
project row, lo_edges_alike, is out of reach after three attempts, each rerun at the five
corners and recorded in doc/attempts/lo_edges_alike/. The same configuration holds the
quadrature channel (Part II), whose open rows stand, each with its attempts, on the
pending list signoff/pending, printed in section 17 as CI prints it. `signoff run
signoff/core.toml` ends SIGNOFF PASS. Two planted circuit faults (a follower sink's gate
on the wrong line; the bleed three times as wide), one layout fault (a quad gate strapped
to the wrong LO line) and one logic fault (the register's word shifted in LSB first) are
each caught by the check they aim at. The stretch rows (gain of 6 dB at every corner,
4 nV/rtHz at tt) are not reached: 4.57 dB at ff_hot, 5.32 dB at ss_hot and 4.20 nV/rtHz
at tt; their tries are in doc/failures.md and doc/attempts/stretch/.

# Part II. mixer_iq, the quadrature channel

## 10. Description

mixer_iq converts the same 2.4 GHz RF to 100 MHz on two outputs, I and Q, 90 degrees
apart, for an image-reject back end. A 5 GHz LO is divided by two into four 25% phases,
and eight switches on the single channel's RF pair, tail and bleed hand each side's
current to the I+, Q+, I- and Q- loads in turn.

Why the RF pair is shared: with 25% phases one switch of each side conducts at a time,
so one RF pair serves both outputs with its full current in each quarter period. A pair
for each output would double the tail current or halve each pair's gm; the shared pair
keeps the single channel's 1.2 mA tail, its one-third bleed and its input network, and
the I and Q gains match by construction, since both come from the same transconductor.
The cost is that each output sees the RF current half the time, and that one switch of
a side, on alone, sets the RF pair's drain a switch Vgs under its gate: driven rail to
rail, the RF pair was left under its Vdsat at four corners. So the phase lines reach the
switch gates through MIM caps (ph_couple, 0.22 pF, 0.83 to 0.86 of the swing at the
gates), with the gates' mean set through 10.9 kohm by vb_ph = vd + 0.38 (vdd - vd), vd
an NMOS diode's Vgs (bias_iq): the on gate rises above vdd, by more where the switches'
Vgs is highest (ss), while the vdd share keeps it under the IF node's reach. In the hold
every line is high and each gate and the resistors' far end go to vdd together; at the
release the gates gain the lift with a time constant of at most 2.4 ns.

```
 lo_p,lo_n (5 GHz) -> lo_input -> lo_divider: CML master-slave toggle (0.25 mA a latch),
                      pre-amplifiers and four-stage coupled chains -> i_p,i_n,q_p,q_n (2.5 GHz)
                   -> lo_phase: input NANDs (hold), NAND(A, B), three tapered inverters:
                      ph0 = I.~Q, ph90 = I.Q, ph180 = ~I.Q, ph270 = ~I.~Q; all four high in hold
                   -> ph_couple: MIM cap a line, 10.9 kohm to vb_ph; gates at vdd in hold
                      -> g0..g270, on above vdd -----------------------------------------------+
                                                                                                  v
 rf_p,rf_n -> rf_input -> mixer_core_iq (tail, RF pair, bleed, 8 switches) -> ifc_ip,in,qp,qn
                          if_load_iq (1.6 kohm) x2 -> if_buffer x2 -> if_ip,if_in,if_qp,if_qn
 rst_n,sclk,sdata,sen -> ctrl (3-wire register) -> en, div_rst
 ibias (50 uA) -> bias_iq (en; fast start while div_rst) -> vn_bias vn_sink vp_bleed vb_rf vb_if vb_ph
```

## 11. Pins

The IP is the subcircuit `mixer_iq` in ip/mixer_iq.sp.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V; ground |
| ibias | input | 50 uA bench current, as the single channel's |
| lo_p, lo_n | input | LO, 5 GHz differential square wave, 400 mV peak differential open circuit, AC-coupled on chip |
| rf_p, rf_n | input | RF, 2.4 GHz differential, AC-coupled on chip (6 pF a side) |
| if_ip, if_in | output | I output, 100 MHz differential, source followers of 0.5 mA a side |
| if_qp, if_qn | output | Q output, likewise; Q lags I by 90 degrees |
| rst_n | input | register reset, active low, asynchronous, vdd-level CMOS |
| sclk, sdata, sen | input | 3-wire write port, vdd-level CMOS, sclk up to 100 MHz |

## 12. Register and 3-wire timing

An 8-bit word is written MSB first: sen high frames it, sdata is taken on sclk's rising
edge, and the word is taken into the register at the eighth rising edge. A frame cut
short (sen falling before the eighth edge) changes nothing; edges after the eighth in
the same frame change nothing; sen low clears the bit counter, so sclk may stop between
words. rst_n low gives the reset values at once.

| bit | name | reset | function |
|---|---|---|---|
| 0 | en | 0 | bias on; low: every mirror off, the divider and its level conversion off, supply current under 20 uA |
| 1 | div_rst | 1 | holds the divider with all four phases high and each switch gate at vdd, every IF load at its running current, and closes the bias's fast start |
| 7:2 | - | 0 | taken, drive nothing |

Timing at the pins, as flow/ctrl.sdc constrains the routed register and the flow's
OpenSTA runs (section 16) meet it at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners with a 5% derate: sclk period 10 ns or more (100 MHz); the host
launches sdata and sen on sclk's falling edge, and they may arrive up to 2.5 ns after it
(host delay 0 to 2.0 ns, duty cycle 45/55), which leaves at least 2.5 ns of setup to the
rising edge that takes them, and change no earlier than 0.5 ns before the next falling
edge; the routed register keeps 1.59 ns of setup slack and 0.132 ns of hold slack
within that; rst_n is released like sen. en and div_rst settle within half
an sclk period of the eighth rising edge into 0.2 pF and 0.08 pF, the loads flow/ctrl.sdc
gives them (their paths are among those the setup slack above covers).

## 13. Power-up sequence

A host: applies the supply and the bench current with rst_n low; releases rst_n; writes
0x03 (en high, div_rst held); starts the LO; waits 180 ns (the bias lines settle within
5 mV in 100.4 ns at ss_cold, iq_bias_start, and the follower gates in 174 ns, both in
the run of section 14); writes 0x01 (div_rst cleared). The divider starts within 2.3 ns
of the last write's eighth edge (divider_startup, 2.26 ns at ss_cold), the switch gates gain their lift with a time
constant of at most 2.4 ns, and the outputs settle from the balanced hold. The powerup_iq
bench runs this sequence from zero supply with the register in Icarus through d_cosim.
To power down, write 0x00 or hold rst_n low.

## 14. Electrical characteristics

From the sign-off run of the CI run of commit 8b65c93 (2026-12-26), all blocks of mixer_iq
as schematic netlists (the drawn core is the single channel's); powerup_iq unless named;
an empty cell is a row judged at tt only. The noise is an estimate from .noise at frozen
states (noise_iq: the switch gates held at the on, off and crossing levels read from the
run's own transient, the states weighted by their time shares).

| parameter | source | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| I / Q conversion gain after power-up, 20 mV RF (dB) | schematic | >= 3; >= 6 (margin row) | 9.33 / 9.32 | 10.40 / 10.38 | 7.62 / 7.62 | 7.54 / 7.52 | 9.30 / 9.31 |
| weaker of I and Q from the balanced hold, hold_iq (dB) | schematic | >= 6 | 9.32 | 10.38 | 7.61 | 7.53 | 9.31 |
| input 1 dB compression, weaker of I and Q, compression_iq (mV peak diff.) | schematic | >= 80 | 117.5 | 104.2 | 130.3 | 125.7 | 114.2 |
| input-referred noise at 100 MHz, noisier of I and Q, noise_iq (nV/rtHz) | schematic, estimate | <= 6 | 3.27 | 2.89 | 4.07 | 3.96 | 3.08 |
| Q against I less 90 degrees (deg) | schematic | <= 2 | 0.01 | 0.05 | 0.07 | 0.04 | 0.10 |
| I/Q gain balance (dB) | schematic | <= 0.3 | 0.008 | 0.013 | 0.002 | 0.014 | 0.014 |
| divider start after the release (ns) | schematic | <= 10 | 0.55 | 2.26 | 1.80 | 0.54 | 0.53 |
| total power, LO and RF running, with the bench current (mW) | schematic | <= 7.5 | 8.29, missed | 6.08 | 6.37 | 7.45 | 10.50 |
| supply current with en low (uA), powerdown_iq | schematic | <= 20 | 0.43 | 0.0006 | 1.12 | 17.0 | 0.23 |
| bias start, en to the lines within 5 mV (ns), bias_start_iq | schematic | <= 110 | 81.5 | 100.4 | 94.7 | 71.0 | 62.7 |
| phase duty at the switch gates, lo_phase (%) | schematic | 22 to 29 | 26.5 to 27.0 | 26.2 to 27.0 | 25.6 to 26.2 | 28.0 to 28.5 | 25.0 to 25.6 |
| phase overlap / gap at the switch threshold, lo_phase (ps) | schematic | <= 15 / <= 5 | 7.9 / 0 | 8.2 / 0 | 5.5 / 0 | 14.0 / 0 | 2.2 / 0 |
| vdd less the lowest phase-line peak, lo_phase (mV) | schematic | <= 30 | -45.7 | -42.4 | -16.2 | -32.6 | -49.8 |
| RF pair over its Vdsat, the channel's own phases, RF idle, hold_iq (V) | schematic | >= 0.05 | 0.156 | 0.128 | 0.079 | 0.064 | 0.328 |
| tail over its Vdsat, hold_iq (V) | schematic | >= 0.05 | 0.164 | 0.116 | 0.071 | 0.122 | 0.179 |
| largest MOS terminal voltage, stress_iq (V) | schematic | <= 1.65 | 1.49 | 1.44 | 1.36 | 1.28 | 1.60 |
| highest switch gate over the release, stress_iq (V) | schematic | | 1.40 | 1.34 | 1.29 | 1.22 | 1.53 |

The switch gates are lifted above vdd (section 10): the on gate peaks at 1.53 V at
ff_cold, and at the release vb_ph falls by up to 28 mV (ss_cold) and comes back in about
60 ns, within the window's figures. At tt the divider draws 0.493 mA, its level
conversion 0.745 mA (line 0.3 mA, missed) and the phases 2.040 mA into ph_couple and the
switch gates (line 1.45 mA, missed; lo_current). The total power at tt is 8.29 mW
against the specification's 7.5 mW.

I and Q gain at each corner, from the powerup_iq runs of the same sign-off run
(tools/plots):

![mixer_iq I and Q gain at each corner](plot_iq_corners.png)

## 15. Mismatch

30 fixed seeds at tt, each from the balanced hold with div_rst released by a bench
source, 20 mV RF, a 20 ns coherent window 20 to 40 ns after the release (mismatch_iq,
same run, schematic):

| parameter | limit | value |
|---|---|---|
| LO leakage, 2.5 GHz at the I output, worst seed (mV peak diff.) | <= 5 | 1.92 |
| LO leakage at the Q output, worst seed (mV peak diff.) | <= 5 | 2.17 |
| I output DC offset, untrimmed, mean -/+ 3 sigma (mV) | within +/-15 | -7.6 to +9.7 |
| Q output DC offset, untrimmed, mean -/+ 3 sigma (mV) | within +/-15 | -7.0 to +6.3 |
| image rejection from the I/Q gain and phase errors, worst seed (dB) | >= 25 | 27.5 (the next lowest 30.2) |

The offsets are taken over the window, while the step of the core's IF nodes across the
release still decays through the followers' 30 ns coupling.

## 16. The control register through the stock flow

rtl/ctrl.sv goes through the kit's stock OpenROAD flow (flow/run.sh, `make flow`):
synthesis with read_slang, floorplan, placement, clock tree and routing, with the slow and
fast Liberty. Figures from the flow bench of the same run:

| parameter | source | limit | value |
|---|---|---|---|
| routing DRC violations + antenna violations + unrouted nets | flow | 0 | 0 + 0 + 0 |
| setup slack, worst of slow and fast, 5% derate (ns) | flow, OpenSTA one corner at a time | >= 0 | 1.59 (slow) |
| hold slack, worst of slow and fast, 5% derate (ns) | flow, OpenSTA one corner at a time | >= 0 | 0.132 (fast) |
| cells; core area | flow | | 30 (7 flip-flops); 3375 um2 in a 100 x 100 um die |
| gate-level bench on the final netlist: failures, unknown outputs after reset | flow, Icarus, kit cell models (zero delay) | 0, 0 | 0, 0 |

![routed control register](register_layout.png)

The routed register, drawn by tools/plot_register.py from the flow's final GDS.

## 17. Verification status of mixer_iq

Met at the five corners: conversion gain of I and Q from power-up and from the balanced
hold with the 6 dB margin rows, input compression, noise (an estimate) and its frozen
state, phase and gain balance, settle and release step, divider start, bias start,
power-down current, the phase bench's duty, overlap, gap, phase peak, off share and
quadrature, the RF-pair and tail headroom with the channel's own phases, device voltages,
the mismatch rows (LO leakage, offsets, image rejection), the register's benches in
Icarus and in d_cosim, and the flow's rows. Open, each with its attempts in
doc/failures.md: the power at tt and the phase and level-conversion current lines.

Outside CI, the channel's blocks run at 16 crossings (signoff/crossings_iq.toml,
`make crossings`, doc/crossings.md): slow and fast devices at 1.08 and 1.32 V, -20 and
85 C, the passives at bcs and at wcs. The channel converts at every one of them: from the
hold the weaker of I and Q is 7.53 dB or more, and from power-up at ss, 1.08 V, -20 C
with bcs passives, where it once gave -52 dB, 8.73 dB. Four project rows are missed at
some crossings: the largest device voltage at ss, 1.32 V, -20 C (1.69 V at the release,
against 1.65 V), the RF pair's headroom at 1.08 V, 85 C with wcs passives (-0.6 mV at
ff, 20 mV at ss), and the phases' overlap and longest duty at ff, 1.08 V, 85 C with wcs
passives (16.1 ps, 29.03 %). With mismatch at ss, -20 C, 1.08 V a phase line can end
short of vdd: over 40 seeds at ss_cold (lo_phase) 9 end more than 30 mV short, the worst
457 mV; the mismatch rows are judged at tt, where they hold. Each of these stands on the
pending list, as CI prints it:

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
