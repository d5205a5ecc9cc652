# Design failures

Each entry gives what was seen, its cause, the fix and the run that shows the fix. Runs
are single benches (`signoff sim signoff/mixer.toml BENCH --corner C`) unless named.

## Tail current 14% short
Seen: the tail of 48 units of 25 uA carried 1.03 mA at tt (core_op, first cut).
Cause: the tail sits at 0.2 V Vds and its reference diode at about 0.45 V; at L = 0.5 um
the output conductance takes the difference.
Fix: 54 units, later 108 units of 12.5 uA. core_op at tt: 1.23 mA.

## RF pair in triode at the balanced operating point
Seen: at tt the RF pair had 0.14 V Vds against a Vdsat of 0.16 V (core_op, first cut).
Cause: `vb_q` came from a replica stack (0.3 V plus a switch Vgs) that gave only 0.86 V at
tt; at ss, 1.08 V, -20 C the same stack would need more than the supply.
Fix: `vb_q` is vdd less a resistor drop of about 0.1 V. core_op: RF pair margin +0.13 V at tt,
+14 mV at ss_cold.

## Tail out of saturation at 85 C
Seen: the core tail was 20 mV below its Vdsat at the LO crossing at ss_hot (core_op).
Cause: at 6.25 uA/um the tail's Vdsat rises to 0.19 V at 85 C, while the replica
resistor under `vb_rf` leaves it 0.17 V.
Fix: the `vn_bias` unit carries 12.5 uA (3.1 uA/um); the core tail is 108 units and the
LO buffer tail 76. core_op at ss_hot: tail +9 mV, RF pair +69 mV.

## Power-up gain measured before the bias had settled
Seen: the powerup bench gave -3.4 dB at tt with its window at 260 ns; the RF gates were
119 mV off their bias.
Cause: a 20 kohm filter on `vn_bias` against 3 pF of mirror gates, and 75 uA in the
`vb_rf` replica slewing 12 pF of RF coupling, held the bias lines low for 250 ns. At
ss_cold the `vb_if`, `vb_rf` and `vb_lo` lines still moved at 400 ns (11 mV at the
follower gates).
Fix: 1 kohm on `vn_bias`, 150 uA in the `vb_rf` replica, follower gate resistors of
10 kohm (was 20 kohm), and the window at 600 ns. signoff run: settle at most 0.85 mV.

## LO coupling caps charged with a false offset
Seen: quad gate levels 0.35 V and 0.39 V, buffer gates 0.31 V and 0.17 V, in the noise
bench's transient.
Cause: a PULSE source starts at its low level, so the operating point charged the LO
coupling caps with a 0.4 V differential offset that takes tens of ns to decay.
Fix: the LO is a repeating PWL that starts mid-edge at its mean (benches/lo_source.inc).

## LO swing short at ss_hot
Seen: 487 mV peak differential at the quad gates at ss_hot (lo_drive, first sizes).
Cause: rhigh gate bias resistors fall to about 6 kohm at bcs and 85 C and shunted the
670 ohm loads.
Fix: 15 kohm rppd bias, 38 tail units of 25 uA (now 76 of 12.5 uA) and 940 ohm loads.
lo_drive: 616 mV at ss_hot.

## Quad gate common mode not settled in the LO bench
Seen: -7 to -9 mV common-mode error at the quad gates after 10 ns at ss_cold (lo_drive).
Cause: the buffer's common mode steps once the LO switches it, and the 15 to 18 ns gate
coupling had not settled.
Fix: the bench runs 40 ns and measures its last two LO periods. lo_drive: -1.7 mV.

## IF follower output too low at ss_cold
Seen: if_p/n at 0.25 V at the trough with `vb_if` at vdd - 0.2 V (if_follower, ss_cold).
Cause: follower Vgs with body effect at -20 C.
Fix: `vb_if` at vdd - 0.13 V (0.1 V in the block bench). if_follower at ss_cold: 338 mV at the trough.

## IF sink current 20% high
Seen: 0.60 mA a side at tt with 40 sink units.
Cause: the sinks run at 0.66 V Vds against 0.35 V on the `vn_sink` diode.
Fix: 34 units. if_follower at tt: 0.52 mA a side.

## Bench figures polluted by meas
Seen: block benches printed extra figures.
Cause: every `meas` in a control block prints `name = value`, which the sign-off tool
reads as a figure.
Fix: the block benches print only with `echo`, or send `meas` output elsewhere; the
mixer benches print only figures that mean something.

## Balanced LO share of the noise estimate undercounted
Seen: the noise estimate counted the LO as balanced below 0.15 V differential, where a
single operating point showed the off switch still carrying 12% of its pair at tt.
Cause: the threshold was set by hand rather than from the switches.
Fix: 0.25 V, where the off switch carries 1.7% at tt. The balanced share rose from 0.12
to 0.19 and the estimate at tt fell from 4.11 to 4.03 nV/rtHz (noise bench).

## LO gates crossing low in their swing (design review C1)
Seen: at tt the quad gates rose 10-90% in 136 ps and fell in 82 ps, and crossed at 40% of
their swing (37.7-42.2% over the five corners); around each crossing both switches of a
pair were partly off and their sources dipped by 100 mV (lo_drive).
Cause: the rising gate's switch turns on against a source held by its partner and loads
the buffer output about 1.8 times more than the falling one, while the rise is a
resistive pull-up (940 ohm times the node capacitance) and the fall is pulled by the
pair's current. With a linear 100 fF load in place of the quad the buffer alone rose in
120 ps and fell in 86 ps.
Tries (lo_drive): tail 152 units, half R, pair 72u: crossing 31-44% (the pair's drain
capacitance was over half of the node's); pair 36u: 37-48%; pair 24u: 41-50%, but the
buffer tail left saturation at ff_hot with the mixer's bias; coupling caps of 0.38 and
1.3 pF only moved the swing; the bench's fixed vb_lo of 0.85 V put the ff_hot pair in
deep triode, which the mixer never does, so the bench now takes its lines from the bias
block.
Fix: 1.7 mA tail (136 units), 420 ohm loads, pair 60u. lo_drive: crossing 45.4-48.6%,
rise 89-107 ps, fall 46-50 ps, swing 563-646 mV, sources dip 70-90 mV. The rise stays
about twice the fall at every current tried up to 2.1 mA.

## Core headroom short at ss_cold and ss_hot (design review C2)
Seen: with the new 0.05 V rows, core_op gave the RF pair 35 mV at ss_cold and the tail
10 mV at ss_hot (extracted core, repaired LO buffer).
Cause: the switch sources sit at vb_q less the switch Vgs, and vb_q was 70-80 mV under
vdd; the vb_rf replica's 1.6 kohm of rppd drops less when hot (bcs resistors at
ss_hot) while the tail's Vdsat grows by 40 mV from -20 to 85 C.
Tries (core_op, extracted core): vb_q 45 mV under vdd: RF pair 86 mV at ss_cold, tail
12 mV at ss_hot; replica 2.0 kohm of rppd: tail 46 mV at ss_hot; switches 20u instead
of 16u: 7 mV more at ss_cold only; a tail of 216 units to lower its Vdsat doubled the
current (the units set it) and was dropped.
Fix: vb_q 20 mV under vdd, and 1.4 of the replica's 2.1 kohm in salicided poly
(+3100 ppm/K), so that the tail's share of the headroom grows with temperature.
core_op: RF pair at least 71 mV (ss_cold), tail at least 64 mV (ss_hot).
Cost: the switches run closer to triode at the LO peak: gain at tt 7.15 -> 6.21 dB and at
ff_hot 4.80 -> 4.04 dB (budget bench). With vb_q 45 mV under vdd the gain is 6.59 dB at
tt but the RF pair has 49 mV at ss_cold; 65 mV under, 6.92 dB and 27 mV.

## Core-alone bench started with its LO caps charged unevenly
Seen: core_gain at tt 1.5 dB under the same core in the mixer.
Cause: its LO square started at one level, so the operating point charged the two
coupling caps 0.35 V apart, and they take 15 ns to even out.
Fix: each LO wave starts mid-edge at its mean, as lo_source.inc does. core_gain: +0.35 dB.

## Layout of the core: three slips
Seen and fixed while drawing layout/mixer_core.py: the bleed rows were centred as if
each held 18 fingers instead of 10 (the layout picture showed it); the vn_bias label sat
off its riser (LVS reported an unmatched gate net; the label now sits at the riser's
midpoint); one Via2 where an RF source's current lands would carry 0.6 mA against the
kit's 0.4 mA a via (two vias on a Metal2 tab now).

## Quad gate edges not alike (project row lo_edges_alike, open)
Seen: after the crossing repair the quad gates still rise in 89-107 ps and fall in 46-51
ps, a ratio of 1.76 to 2.11 (lo_drive, five corners).
Cause: at the start of each edge about the tail current drives either node, and the
rising node carries about 1.7 times the load (its switch turns on against a source held
by its partner); a fixed load carries exactly the tail current at the low level, so no
reshaping of the load adds current at the start of the rise.
Tries, each a patch on ip/lo_buffer.sp rerun on the lo_drive bench at the five corners and
recorded in doc/attempts/lo_edges_alike/ by doc/attempts/run.sh: a PMOS cross-coupled pair
across the outputs, 3 to 12 um: both edges slower (the fall from 50 to 61-75 ps at 12 um,
as the falling node's PMOS is fully on as its fall starts), the ratio still 1.82-1.83 at
ss and the crossing down to 43.0%; PMOS pull-ups gated from the opposite input, 4 to 16 um:
the ratio 1.16 at ff_cold but 1.91-1.99 at ss, 1.08 V, where the input common mode leaves
them barely on, the fall up to 12 ps slower and the ff_cold crossing up to 52.5%;
feed-forward caps from the opposite input to each output, 4 to 8 um square: the ratio
1.26-1.31 at 8 um only because the fall nearly doubled (85-97 ps), the rise 124 ps at
ss_cold over lo_edge_speed's 120 ps and the swing 480 mV at ss_hot under lo_drive_swing's
500 mV. The MIM orientation could not be tried on the
schematic: the kit's cap_cmim model has no plate parasitic.
Kept: the plain resistor-loaded pair. The row stays on signoff/pending, out of reach after
these three attempts (the row's out_of_reach names their records), with its figures.

## Quad gate over its rating at ff, 1.32 V, 85 C (crossings)
Seen: the stress bench's worst device voltage was 1.657 V, a quad gate against the
substrate, at ff, 1.32 V, 85 C (doc/crossings.md), over the kit's 1.65 V gate rating;
1.602 V at ff_cold, the highest of the specification's corners.
Cause: the LO buffer swings most there (691 mV peak differential: its tail gives 1.82 mA
and its pair leaves triode at the high supply), on top of vb_q 23 mV under vdd.
Fix: buffer loads 420 -> 390 ohm. Crossings: 1.634 V at worst; the swing stays at 526 mV
or more (ss, 1.08 V, 85 C, bcs resistors) against the 500 mV row; gain at tt +0.17 dB
(fewer switches in triode at the LO peak).

## Misses at the crossings, kept open
Seen (doc/crossings.md): the RF pair's headroom 23 mV at ff, 1.08 V, 85 C with typical
resistors; the LO crossing at 42.8% with ff devices and wcs resistors at 1.08 V, -20 C.
Cause: the tail mirror gives 1.38 mA at ff, 85 C, and the vb_rf replica's resistor sets
how the source node's headroom splits between tail and RF pair, so a typical resistor at
ff hot gives the tail 141 mV and the RF pair 23 mV; the crossing falls with the larger
load resistor, as the rise is the slower edge.
Try: the replica's RF device run at the real device's Vds (a 12 kohm level shift between
its gate and drain) instead of as a diode: at ff, 1.08 V, 85 C the RF pair got 16 mV, no
better, and the specification's corners kept their margins. Both cases stay on
signoff/pending.
With vb_q held no higher than a copy of the RF pair's needed source level plus a switch
Vgs (stretch attempt 10), the RF pair at ff, 1.08 V, 85 C, typical resistors has 24 mV
(33 before): the copy qk_l rises 37 mV with typical resistors over bcs (the tail's level
21 mV of it), but the line follows it by only 4.5 mV, as the switch replica's current
and Vgs fall.

## Stretch rows: gain of 6 dB at every corner, 4 nV/rtHz at tt (not reached)
Each attempt with the conversion gain (budget or conversion bench, extracted core
unless named) and the noise where it was run:
1. LO crossing repair (C1), schematic core: tt 7.24 -> 7.38 dB, ss_cold 8.48 -> 8.68,
   ff_hot 5.12 -> 5.29.
2. Core headroom repair (C2): tt 7.15 -> 6.21 dB, ff_hot 4.80 -> 4.04; the switches run
   further into triode at the LO peak. Kept: the rows need it.
3. LO buffer loads 420 -> 390 ohm (for the gate rating): tt 6.21 -> 6.38 dB, ff_hot
   4.04 -> 4.14. Kept.
4. Follower gate bias 10 -> 20 kohm: tt 6.21 -> 6.44 dB, ff_hot 4.04 -> 4.26, but a
   follower gate was 5.41 mV from its bias when the power-up window opened at ss_cold
   (settle row, 5 mV). Dropped.
5. Quad gates 45 or 65 mV under vdd instead of 20: tt 6.59 or 6.92 dB, ff_hot 4.34 or
   4.63, with the RF pair at 49 or 27 mV of headroom at ss_cold. Dropped.
6. The tail current held at 1.2 mA at every corner (it is 1.35 mA at ff, 85 C, where the
   gain is lowest): a separate tail line from nine tail units at the tail's own Vds,
   through a cascode copy of the RF device, fed from the vp_bleed mirror. The tail
   current spread widened (1.10 to 1.50 mA): the cascode went into triode, as the tail's
   gate sits at or below its drain, and vp_bleed's copies of the bench current are only
   good to -9 to +21%. Gain at ff_hot 4.12 dB, no change. Dropped; an accurate tail
   needs an accurate second current, which 1.08 V at ss, -20 C leaves no room to make
   from the one bench current.
7. Tail of 100 units instead of 108 (1.20 mA at tt, as the specification has it) and the
   quad gates back to 35-40 mV under vdd with the headroom that freed: tt 6.38 -> 6.55 dB,
   ff_hot 4.14 -> 4.25, ss_hot 5.52 -> 5.27, ss_cold 8.05 -> 8.05. Kept.
8. vb_q from a copy of the load path: 1/25 of a load (20 kohm) from vdd into a
   diode-connected switch replica over a diode, its current mirrored onto vb_q's
   1.5 kohm on top of the fixed 37.5 mV (doc/attempts/stretch/attempt1.md). Cause of the
   miss: the two-Vgs knee conducts at every corner and adds a nearly fixed 10-23 mV
   (ss_cold to ff_hot), not a drop that follows what the RF pair allows: tt 6.76 dB,
   ss_hot 5.31, ff_hot 4.53, noise 4.20 nV/rtHz; RF pair 61.8 mV at ss_cold, 19 mV at the
   crossing ff_lv_hot. Dropped for attempt 10.
9. vb_q (15 kohm feed) held no higher than a copy of the IF node (25 uA in 16.5 kohm from
   vdd) plus a switch replica's Vgs (attempt2.md): the line goes lower at ff_hot only,
   67 mV under vdd: ff_hot 4.65 dB, tt 6.71, ss_hot 5.29, noise 4.20. Cause of the miss:
   the RF pair's headroom at ff_hot (57 mV) caps the drop. The copy follows vdd and the
   resistor corner, not the tail, so the crossings ff_lv_hot and ff_passive_wcs fell to
   6.6 and 46.4 mV (the latter under the 50 mV row). Dropped.
10. vb_q (15 kohm feed) held no higher than a copy of the switch source level the RF pair
   needs (the tail's level from a follower on vb_rf, plus 12.5 uA in 26 kohm) plus a
   switch replica's Vgs (attempt3.md): tt 6.73 dB, ss_cold 8.05, ss_hot 5.32, ff_hot
   4.57, ff_cold 7.08, noise 4.20; RF pair at least 60.8 mV (ss_hot). Kept.
Bound (doc/attempts/stretch/bound.md, vb_q from an ideal source 40-280 mV under vdd):
ff_hot reaches 5.28 dB at most, with the RF pair in triode, and about 4.7 dB at the
core_rf_headroom row. ss_hot stays at 5.29-5.35 dB whatever vb_q is, since it is short
of gm. Noise at tt does not go under 4.09 nV/rtHz. The three 1.08 V corners allow nearly
the same drop (53, 53 and 63 mV with a 10 mV guard), so a vb_q that follows the switch
threshold has little to give; the stretch rows are out of reach by vb_q.
Result (runs of attempt 10 above; the sign-off figures are in the README): gain 4.57 dB
at ff_hot and 5.32 dB at ss_hot (the other three corners over 6 dB), noise 4.20 nV/rtHz
at tt. doc/gain_budget.md has where the dB go.

## Tail current over the specification's 1.2 mA
Seen: core_op gave the tail 1.29 mA at tt and 1.35 mA at ff_hot with 108 units; the
specification has 1.2 mA, and the bleed's fixed 0.2 mA a side was then 31% of a side's
current rather than one third.
Cause: 108 units of 12.5 uA make 1.35 mA at the diode's Vds; the first count was set
when the tail sat lower (1.23 mA at tt), before the vb_rf replica raised its Vds.
Fix: 100 units (ten rows of ten in layout/mixer_core.py). core_op: 1.20 mA at tt, 1.06
(ss_cold) to 1.26 mA (ff_hot); both headroom rows gained about 15 mV, which went back
into gain by setting the quad gates 35-40 mV under vdd: RF pair 70 mV at ss_cold, tail
69 mV at ss_hot. At the crossing ff, 1.08 V, 85 C the RF pair rose from 23 to 33 mV.

## Model steering too soft
Seen: the first model read 0.49 dB under the transistors at tt and 0.42 dB at ff_hot
(`signoff sim signoff/mixer.toml model --corner C`), with the switch pair's steering
fitted as tanh(v / 0.22 V).
Cause: the quad's switch pairs steer almost linearly up to about 0.28 V of differential
gate voltage and then stop (model_blocks, steering sweep), as square-law pairs do. A tanh
with the same 95% point is steeper at the crossing and rounder near the top; driven by
the LO of the dynamic run, its fundamental lost 0.24 dB against a square wave, where the
measured shape loses 0.07 dB.
Fix: the commutation uses the same smooth limit as the RF pair, x / (1 + |x|^k)^(1/k),
with its scale and sharpness fitted to the sweep (mixer/model_fit.py, steering_fit).
The model then read 0.16 to 0.33 dB under the transistors at the five corners.
A fit with a free amplitude on the tanh was tried first: with the sweep's ends not
quite on the plateau it let the tanh widen into a straight line (scale 2.6 V). Dropped.

## Quadrature channel: bias start 230 ns at ss_cold
Seen: the first bias_iq (switches across the bias resistors only, vb_rf pulled to vss
with en low) settled about 230 ns after en at ss_cold (powerdown_iq).
Cause: a serial chain: vn_bias, then vp_bleed falling 0.76 V on 25 uA, then vb_rf
charging 13.4 pF on 150 uA, then the IF loads stepping.
Fix: scaled copies of the vp_bleed, vb_rf, vb_if and vn_sink branches joined to their
lines while div_rst is held (same levels at lower impedance), a smaller vn_bias cap, and
vb_rf held at vdd with en low so that its replica pulls it down with no mirror current.
powerdown_iq: 100.4 ns at ss_cold, 81.6 ns at tt.

## Quadrature channel: 168 uA with en low
Seen: once vb_rf was held at vdd with en low, the channel drew 168 uA powered down.
Cause: the vb_rf replica's diode and resistors conducted from vdd.
Fix: en switches at the foot of the replica and of its fast-start copy, the rsil 196 um
long (not 200) to keep the level. powerdown_iq: 0.005 uA at ss_cold, 13.9 uA at ff_hot
(leakage of the tail under the on RF device and of the four follower sinks).

## Quadrature channel: bias lines kicked at the release of the fast start
Seen: vb_rf moved by -14 mV and vb_if by +18 mV when div_rst fell, at tt.
Cause: the fast-start copies were switched at their drains; the drains fell at the
release and kicked vn_bias by about 8 mV through Cgd.
Fix: the copies' gates are switched instead. powerdown_iq: every line within 2 mV.

## Quadrature channel: RF gates behind vb_rf at ss_cold
Seen: the RF gates lagged vb_rf by 0.13 V at ss_cold with the fast start closed.
Cause: an 8 um PMOS in the transmission gate is weak at 0.85 V.
Fix: 16 um. The en-gated drain switch of the vp_bleed copy went from 4 to 16 um for the
same reason (near triode at ss_cold, vb_rf 9 mV low).

## LO divider: swing collapsed, then stuck at balance
Seen: with 1.2 kohm loads, 6 um pairs and 12 um dummies the CML toggle ran at only
+/-0.13 V; with 1 kohm and 4 um pairs all four outputs sat equal and it never toggled.
Cause: loop gain gm R, about (gm/Id)(swing/2), near 1.2: too low.
Fix: 1.5 kohm loads and a 6 um cross pair: +/-0.36 V at tt, +/-0.33 V at ss_cold.

## LO phases: a phase swallowed
Seen: ph270 never rose (lo_phase, first cut, tt).
Cause: I and Q each ran at about 55% duty out of separately converted single-ended
chains, and the phase chain took 160 to 200 ps, so an 80 ps pulse was lost.
Fix: a faster phase chain and a three-inverter converter chain.

## LO phases: the phase started late by the NAND's input order
Seen: phases that start on a Q edge came 20 to 40 ps late: duty 21% against 30%.
Cause: the input whose edge starts the phase sat on the lower NMOS of the NAND, which
must first discharge the stack's middle node.
Fix: that input on the top NMOS. Duty 24.24 to 24.28%.

## Control register: no reset under d_cosim
Seen: with rst_n held low from t = 0, en and div_rst both came out 0 in ngspice, where
silicon would be in reset (en = 0, div_rst = 1).
Cause: Icarus starts every d_cosim input at 0 before the register's always_ff waits for
an edge, so the asynchronous reset never sees a falling edge.
Fix: ip/ctrl.sp ORs a 10 ps start pulse into the register's rst_n. ctrl_smoke: reset
levels right with rst_n low from the start.

## Control register bench: a comparison read as redirection
Seen: `let mismatches = (a > b) + ...` in the smoke deck gave "no such variable" and
left files named `lo)` and `hi)` in the run folder.
Cause: `>` and `<` are output redirection in ngspice's control language.
Fix: `gt` and `lt`.

## LO divider: level conversion dead at ss, 1.08 V (mended by the fourth attempt)
Seen: at ss_cold and ss_hot the divider's CML latches toggle (+/-0.33 V at ss_cold) but
its CMOS outputs do not: lo_phase fails at ss_cold (a switch never turns on) and reads
78 to 82% duty at ss_hot; powerup_iq finds one divider edge after the release at both.
tt, ff_hot and ff_cold work (lo_phase: duty 28.2, 25.7 and 24.3%; overlap 12.8, 3.0 and
0 ps).
Cause: at ss, 1.08 V, Vtn + |Vtp| (0.52 + 0.51 V at -20 C) is about vdd, so an inverter
near its trip point carries almost no current and has a gain near one at 2.5 GHz; a
small swing centred on the trip point comes out as a small swing.
Attempts, each run at the five corners with lo_phase (`signoff sim ... lo_phase`):
1. Class-A inverters AC-coupled from the CML outputs and biased at their own trip point
   by a feedback resistor, a footed copy, an output inverter (the cell in ip/lo_divider.sp,
   kept: best at tt and ff). ss_cold: no figures; ss_hot: duty 78 to 82%, off share 53%.
   0.327 mA at tt against the 0.3 mA line.
2. Push-pull first stages with the NMOS and PMOS gates coupled apart and the PMOS
   current set from a vn_bias unit, a copy, then a coupled self-biased third stage with a
   weak cross-coupled pair (and eight variants of it before: DC-coupled copies, latches,
   larger feedback resistors). tt 26.5%, ff 26.1 to 26.7%; ss_cold high 58 to 61% of
   the period, ss_hot swinging only 0.35 to 0.73 V; 0.637 mA at tt.
3. A vn_bias-fed NMOS pre-amplifier a channel (100 uA) ahead of the coupled inverters:
   DC-coupled on the CML outputs (0.51 V of swing at ss_cold), then AC-coupled with its
   gates at vb_lo (0.55 V); and twin pairs with PMOS mirror loads driving inverters. At
   ss_cold the coupled inverter still swung 0.35 to 0.80 V, and the mirror's rise
   reached only 0.76 V in the half period; tt overlap grew to 18 to 24 ps. Last, the
   AC-coupled pre-amplifier at 200 uA with 4.5 kohm loads into coupling caps and
   first inverters twice as large: at ss_cold I+ reached full levels at 48.7% duty but
   I- only 31% and Q 31% and 45% (the two single-ended chains of a pair part ways); at
   ss_hot the pre-amplifier swung only 0.27 V; at tt the overlap rose to 19.8 ps and Q
   lagged I by 94.9 degrees.
4. A DC-coupled pre-amplifier a channel ahead of four-stage coupled chains (the cell in
   ip/lo_divider.sp). Scratch runs first tried the pre-amplifier AC-coupled into a DCVSL
   latch a channel (outputs complementary by construction): with NMOS inputs its low
   level (0.45 to 0.53 V at tt) left both pull-downs on and the latch fought itself; with
   PMOS inputs and a 0.3 um NMOS cross pair it never flipped. On the way: AC-coupled
   pre-amplifier gates start the release 0.16 V apart (the hold leaves the CML static at
   full swing) and close only to 30 mV 7 ns later, so the pair runs off balance for the
   whole short bench; DC-coupled on the CML outputs it starts balanced. Then, with a
   DC-coupled 200 uA pre-amplifier into the three-stage chains of attempt 3, every output
   reached full levels at ss_cold and ss_hot (duty 43 to 49%), at 1.50 mA for divider and
   conversion at tt against 0.93 before. Trimmed: 100 or 112 uA pre-amplifiers and 1 um
   biased inverters lost ss_hot (0.77 to 0.95 V highs, 41% duty); an unfooted output
   inverter on the biased stage read it off-centre (61 and 73% duty at ss); a weak
   cross-coupled pair between complementary chains latched at ss_hot. Three stages leave
   one PMOS-against-NMOS delay in the complementary skew (i_n's fall against i_p's rise),
   which moved from -6 ps at ss_hot to +11 ps at ff_cold; four stages with footers twice
   the NMOS's width hold it at -5 to +7 ps. Last, the chains fed from a held swing took 4
   to 5 ns after the release to recentre at ss_cold: in hold the pre-amplifier's tail now
   opens and half its current flows into each load, so its outputs sit at their running
   mean and the chains, running in hold, keep their running charge (steady within 3.5 ns
   at ss_cold, 1.9 ns at tt, in a bench of the divider alone into 10 fF loads).
   Cost: level conversion 0.77 mA at tt before the latches went from 0.3 to 0.25 mA
   (level_current stays open against its 0.3 mA line).
Found with it: at ss, 1.08 V lo_phase itself swallowed the 100 ps pulse even from ideal
rail-to-rail inputs with 30 ps edges (phases peaking at 0.38 V at ss_cold, 0.48 V at
ss_hot), so the channel needed both blocks mended ('LO phases: the pulse swallowed at ss').
Kept: attempt 4, in the cell.

## LO phases: the pulse swallowed at ss, 1.08 V
Seen: from ideal I and Q (rail to rail, 30 ps edges) the phase cell's phases
peaked at 0.38 V at ss_cold and 0.48 V at ss_hot; no switch turned on and the
phase bench gave no figures. At tt the same cell gave 27.8% duty, 11 ps overlap.
Cause: at ss, 1.08 V a fanout-of-4 inverter takes 85 ps (55 ps at tt). The
NAND-NAND-inverter-inverter chain, sized to the 1.45 mA line, had first stages
whose edges took 70 ps and more (the first NAND's stack fell in 70 ps, the
second NAND rose slower), so the 100 ps pulse shrank at each stage.
Tried on the way (ideal inputs): inverter-AOI21-inverter with the inputs
buffered, 1.6 mA at tt and the pulse still lost at ss (8% duty); NAND-
inverter-inverter-NAND with the hold in the last stage, 1.5 to 1.6 mA, the
pulse lost at ss or 70 to 100 ps of overlap; buffered inputs into NAND-NAND
with the hold in the last stage met the rows (five runs) at 1.38 mA, but
the phases peaked at 0.98 V at ss_cold and the hand-off spread over 14 ps of
the rows' 20.
Fix: three gates. An input NAND(x, rstb) a line, shared by the two phases
that use it, forces both NAND inputs high in hold, which takes the hold out of
the phase path and off the line; then NAND(A, B) and an inverter into the
line. Every stage starts a phase on its strong edge and ends it on the weaker
one, and the input NAND's foot is wide, since a narrow one slows the ending
edge more at 1.08 V than at 1.32 V (4.5 um: 14.5 ps of spread, 6 um: 12.6).
Ideal inputs of 30 and 50 ps at the five corners: duty 24.4 to 27.6%,
overlap at most 10.4 ps (ss_cold), gap at most 2.3 ps (ff_cold), phases at
1.03 V at ss_cold; lo_phase with the divider: tt 4.7 ps, ff_hot
12.0 ps, ff_cold 1.1 ps; 1.39 mA (lo_current, tt), 0.03 mA under the old cell.
Then with the fourth level conversion at ss (lo_phase bench): the phases narrowed over
nanoseconds and stopped for 2 ns at ss_cold. The core's tail units share vn_bias with
the divider; at ss, -20 C vn_bias sits under the threshold, so a mV is a few % of every
divider current, and the tail's drain kicks closed a loop through the level conversion
and the phases (pre-amplifier level drifting, phases narrowing, switch sources falling
and kicking vn_bias further). Run on its own copy of the bias, the divider held steady.
Fix: vn_bias into lo_divider through a local filter, 20 kohm and 0.9 pF; lo_phase at
ss_cold: overlap 8.7 ps. At ss_hot the hand-offs take the level conversion's
complementary skew as gap: with 100 uA pre-amplifiers (i_n falling 10 ps after i_p rose)
the gap grew to 28 ps and the phases collapsed the same way; 125 uA keeps it in the row.

## Quadrature core: RF-pair headroom with rail-to-rail phases (open; three attempts)
Seen: core_op_iq (ideal 25% phases, 30 ps edges, rail to rail) gives the RF pair
-0.069 V over its Vdsat at ss_cold, -0.067 V at ss_hot, -0.060 V at ff_hot and -0.010 V
at tt, lowest over an LO period; +0.148 V at ff_cold. At the phase centres (one switch
of a side fully on) -0.020, -0.015, 0.000, +0.052 and +0.214 V.
Cause: a DC-coupled switch gate is at most vdd, so its source sits a switch Vgs under
vdd (0.30 V at ss_cold); the RF pair and tail need 0.146 + 0.121 V of Vdsat and the row
0.05 V more for each. The single channel's quad gates ride 0.26 V above vdd on the LO.
At each hand-off the source dips a further 45 to 60 mV.
Attempts (core_op_iq at the corners named):
1. 16 um switches, as the quad's (in the cell): the figures above.
2. 32 um switches (lower Vgs at 0.4 mA): ss_cold 30 mV at the phase centres, -14 mV at
   the hand-off; ss_hot 41 / -5 mV; ff_hot 57 / 5 mV; tt 106 / 54 mV. The phase lines
   double their gate load (an estimated 1.9 mA of C V f in the last stage alone, over the
   1.45 mA line and the 7.5 mW).
3. 24 um switches and vb_rf lowered (the replica's rsil 163 um, not 196): ss_cold 19 /
   -29 mV, ss_hot 29 / -20 mV, ff_hot 46 / -11 mV, tt 97 / 41 mV, ff_cold 258 / 199 mV;
   the tail kept 97 mV (ss_cold) and 54 mV (ss_hot).
Kept: attempt 1 (the phase current and power rows hold). Row iq_rf_headroom stands on
signoff/pending. The lever not tried: gates above vdd (AC-coupled drivers at a bias for
the 3:1 level split), whose held state at ss_cold puts every gate at that bias and
starves the tail, so the IF loads step at the release (review R3-3).

## Quadrature channel: LO input off its bias 20 ns after the release
Seen: powerup_iq at tt read lo_bp and lo_bn 14 mV under vb_lo in the window (settle row,
5 mV).
Cause, in two parts. The fast start's transmission gates across the LO input's bias
resistors were closed while the LO ran; from the held operating point with the LO
running they held lo_bp 34 mV under vb_lo (a short run of the body, held then released
at 1 ns). With them taken out, powerup_iq still read 16 mV: the divider's vb_lo line,
12.5 uA into its own 0.6 pF and, through lo_input's resistors, 2.7 pF of coupling, was
still rising at 1.2 mV/ns 200 ns after en (0.69 V at 310 ns against 0.77 V), and lo_bp
followed it 13.5 ns behind.
Fix: no fast start across the LO input's resistors; in lo_divider, an 8-fold copy of
the vb_lo branch joined to the line while div_rst is held (its PMOS gates to vdd and its
foot open after the release). vb_lo within 1 mV of its level by 200 ns; powerup_iq's
settle figure 2.8 mV at tt, 3.8 mV at ff_hot.

## Quadrature channel: follower gates unsettled at the window
Seen: the first powerup_iq sequence (en at 100 ns, release at 220 ns, window 240 ns)
read the follower gates 77 mV off vb_if.
Cause: the IF nodes step by the load drop when the tail comes on at en, and the follower
gates recover through 10 kohm and 3 pF: up to 175 ns to 5 mV at ss_cold (bias_start_iq).
if_buffer is the single channel's cell and has no fast start.
Fix: the release 180 ns after en (280 ns), the window at 300 to 320 ns, the LO started
at 160 ns: 160 ns of the 320 with the LO running.

## Register core too narrow for the power grid
Seen: the stock flow stopped at its power grid with PDN-0185 (insufficient width,
49.44 um, for the TopMetal1 straps) on a 50 x 50 um core.
Cause: the ihp-sg13g2 grid puts 2.2 um TopMetal1 and TopMetal2 straps at a 13.6 um
offset and needs a core over 53.6 um wide, while the register has only about 510 um2
of cells.
Fix: a 60 x 60 um core in a 100 x 100 um die, leaving 20 um for the ring
(flow/config.mk); `signoff sim signoff/mixer.toml flow --corner tt`: 0 violations.

## Quadrature channel: image rejection under mismatch (open)
Seen: over 30 mismatch seeds at tt the I/Q gain and phase errors allow 19.6 dB of image
rejection at the worst seed (seed 26: gain -1.82 dB, phase +1.44 deg; sigma 0.69 dB and
1.23 deg), against 25 dB; 4 seeds under 25 dB (mismatch_iq).
Cause: the level conversion. Runs with mismatch in one block only give it 0.80 dB of the
gain error's RMS (lo_phase 0.17, the divider's latches 0.15, the core 0.06). Its four
chains are separate single-ended paths of 1-2 um devices at 0.13 um, about 156 ps long.
Their delay and duty mismatch moves the edges that bound each 25% phase, and the I
on-time against Q's sets the gain error, about 0.03 dB a ps. Seed 1: phases 104 to 128 ps
wide against 121.5 ps nominal, +0.94 dB.
Fix: open. Larger level-conversion devices (about 6x area; +0.7 mA at the same L) or an
I/Q gain trim (with the gain trimmed to 0.1 dB the phase error leaves at least 31.6 dB).
Since (mismatch_iq, 30 seeds at tt, each in the run named): the pre-amplified level
conversion (attempt 4 of "level conversion dead at ss"), whose chains see ~0.9 V of
swing and turn faster, with the old lo_phase: 25.8 dB at the worst seed, gain error sigma
0.45 dB, phase 0.82 deg (met; a build run before the three-gate lo_phase); with the
three-gate lo_phase: 21.0 dB at the worst seed, one seed of 30 under 25 dB (the sign-off
run of commit cd625a6; 21.1 dB in the CI run of commit e47b906). Open: an I/Q gain trim from the register's spare bits.

## Quadrature channel: power over 7.5 mW (open)
Seen: powerup_iq at tt gives 7.64 mW against the specification's 7.5 mW, once the level
conversion works at ss (0.78 mA against the 0.33 mA of the converter that did not);
8.18 mW once the phase drivers were sized for the 20 fF line (next entries).
Cause: the pre-amplifiers (2 x 125 uA) and four class-A chains that switch at ss, 1.08 V.
Attempts, each with the divider alone into 10 fF at five corners and then lo_phase:
1. Divider latches at 0.25 mA in 1.44 kohm (kept, -0.09 mA), then 0.225 and 0.2 mA: at
   ss_hot the outputs' duty rose to 54 to 55% with irregular edges.
2. Pre-amplifiers at 112 and 100 uA: 100 uA left i_n falling 10 ps after i_p rose at
   ss_hot, a 28 ps gap in lo_phase there; 150 uA gave 5.3 ps (over the 5 ps row).
3. bias_iq's lines: vb_if from one unit in twice the resistor (kept, -12.5 uA); vb_rf
   from one finger at 75 uA with its fast-start copy scaled to match: iq_bias_start went
   to 110.5 ns at ss_cold (row 110 ns), so vb_rf is back at 150 uA. Biased inverters of 1
   and 1.25 um lost ss_hot.
Best: 7.547 mW with vb_rf at 75 uA (sign-off run of commit cd625a6), not kept. Levers
left: narrower switches (less phase current, but less RF-pair headroom, already short), a
Q-off mode beyond the specification.
4. The phase drivers: at the sizes set for 10 fF of wire lo_phase draws 1.50 mA into the
   body's 20 fF lines and the channel stops at ss; 1.55 mA with the input PMOS at 4.5 um
   and the last NMOS at 4 um (lo_phase rows met, -2.8 dB at ss_hot); 1.91 mA with the
   phase gates 1.4 times larger (kept: the channel runs at five corners). Scratch runs of
   lo_current at tt.

## Quadrature channel: phases short of vdd at ss with the 20 fF line
Seen: powerup_iq gave 0.99 dB at ss_cold and -63.7 dB at ss_hot (CI run of e47b906). A
30 ns run of the body from its hold showed the phases peaking at 0.93 V (ss_cold) and
0.72 V (ss_hot) of 1.08 V, ten nanoseconds after the release, and the switch sources at
0.21 and 0.10 V: the RF pair deep in triode.
Cause: lo_phase was sized and benched into 10 fF of wire a line, while mixer_iq_body
puts 20 fF on each; and the phase bench read its figures 5 to 9 ns after the release,
before the phases had lost their tops. A phase that stops short of vdd leaves its switch
source low, the switch then loads its line with more channel charge, and the next phase
is shorter still: at ss it settled with the phases short.
Fix: the benches lo_phase and lo_current load each line with 20 fF and read 16 to 20 ns;
lo_phase prints vdd less the phases' lowest peak, held to 30 mV (row lo_phase_peak). lo_phase's phase gates are 1.4 times larger and
its input PMOS 4.5 um (scratch lo_phase runs, 30 ns, five corners, and the body from its
hold at ss): peaks 1.05 V at ss_hot and 1.12 V at ss_cold; powerup_iq 9.26 dB at ss_cold,
3.20 dB at ss_hot (with the next entry). Tried on the way (ss_hot peak, overlap at ss_hot
/ ff_hot): input PMOS 4 um, 0.91 V, 7.9 / - ps; 4.5 um, 1.00 V, 13.1 / 18.2 ps; that
and the last NMOS 4 um, 0.94 V, 4.1 / 10.9 ps (every lo_phase row met, -2.8 dB at ss_hot
in the body); the last PMOS alone at 12.5 um, 17 ps gap at ss_hot.

## Quadrature channel: the divider's bias kicked at the release (ss_hot)
Seen: with the phases mended, powerup_iq at ss_hot still read -1.9 dB: 4 ns after the
register's release the phases fell to 0.3 V peaks and came back only 25 ns later.
Cause: the loop of "LO phases: the pulse swallowed at ss" (tail kicks on vn_bias, the
level conversion, the phases, the switch sources) closed again at ss, 85 C
through the divider's 19 ns filter: the switch sources fell at the release, the tail's
drain kicked vn_bias down 17 mV, and the level conversion, whose timing at ss, 85 C moves
by tens of ps with a few % of its current, lost the quadrature of its outputs (q_p rose
40 ps before i_n fell instead of 100). With the divider on an ideal, steady vn_bias the
same run gave 3.8 dB. Through a slow filter alone (190 kohm more) vnf lagged vn_bias by
7 mV at the release and the channel stopped (-54 dB).
Fix: the slow filter, with an NMOS that joins vnf to vn_bias while div_rst is held: vnf
is at vn_bias's level at the release and keeps it through the transient. powerup_iq at
ss_hot: 3.20 dB, step 9.9 mV (1.9 dB with lo_phase's last NMOS at 6 um; -2.0 dB with
that and the pre-amplifiers at 150 uA).

## LO phases: overlap and duty over their rows at tt, ss_cold and ff_hot (mended)
Seen: with the phase drivers sized for the 20 fF line (above), lo_phase gives an overlap
of 16.0 ps at tt, 15.2 ps at ss_cold and 24.9 ps at ff_hot (row 15 ps) and a duty of
31.2% at ff_hot (row 29%); 4.4 ps at ss_hot, 6.0 ps at ff_cold.
Cause: the hand-off moves by ~20 ps between ss_hot and ff_hot (a switch of lower
threshold is on over more of each edge), and ss_hot needs its phases to overlap to reach
vdd. Attempts (scratch lo_phase runs at 30 ns, with the body or powerup_iq at ss_hot):
1. The last NMOS at 6 um: 14.1 ps at tt, 22.6 ps at ff_hot; powerup_iq 1.9 dB at ss_hot.
2. The last NMOS at 6.5 um: 21.1 ps at ff_hot, 0 ps at ss_hot with 1.025 V peaks.
3. The input PMOS at 4.25 um: 22.1 ps at ff_hot, 1.00 V peaks at ss_hot; at 5 um with
   the input NMOS at 2.5 um, 14.3 ps at ff_hot and a 3.8 ps gap at ss_hot, 0.94 V peaks.
Kept: the sizes that make the channel work at five corners; the rows stand on signoff/
pending. The lever left: a hand-off that does not move with the switch threshold.

## Quadrature channel: device-voltage bound over 1.65 V at ff_cold
Seen: stress_iq's bound, the highest node less the lowest over the whole body, is
1.693 V at ff_cold (1.51 V with the four-gate lo_phase).
Cause: at the divider's start a three-gate phase NAND drops both its gates at once, and
its stack node, left floating, is kicked to -0.28 V through the gates' capacitance
(x180.na at 1.27 ns, 0.24 ns after the release). The bound takes that node against the
highest node (an input line at 1.41 V). The device above it sees Vds 1.60 V, Vgs 0.29 V
and Vgd 1.31 V at that instant, within the kit's ratings, but the bound does not tell
devices apart.
Tried: the Q side's input NANDs released two inverters after the I side's (stress_iq at
ff_cold): the bound rose to 1.852 V (qb, held high only by its 0.5 um hold PMOS while the
I side ran, was lifted to 1.61 V through the phase NANDs' gates) and x180.na still fell
to -0.243 V: the two edges come together from the level conversion's start, where I and
Q leave mid-rail at once, not from the hold. Reverted.
Fix: stress_iq measures what the ratings bound, as device_stress does for the single
channel: ngspice writes its expanded listing of the run (devices.txt), the post script
(mixer.measure stress --listing) takes each MOS device's drain, gate, source and bulk
nodes from it and the largest |Vgs|, |Vgd|, |Vds| or |Vgb| over the run from stress.raw.
ff_cold: 1.599 V, the |Vds| of x180's upper NMOS at that kick (build run of stress_iq at
ff_cold); the span is still printed (1.693 V).

## Quadrature switch drive: a narrower switch under the lift
Seen: with ideal phases lifted straight onto the gates (core_op_iq's deck at
ss_cold), 12 um switches gave the RF pair 0.016 V over its Vdsat at a 0.15 V lift and
0.047 V at 0.19 V, against 0.044 and 0.076 V with 16 um.
Cause: at 0.4 mA a 12 um switch needs 26 mV more Vgs than a 16 um one (8 um: 68 mV) at
ss_cold, and the source follows the gate at about 1/1.15 (body effect).
Fix: 16 um kept (ip/mixer_core_iq.sp); the phase drivers see k of two 16 um gates through
ph_couple. Only ss_cold was run for 12 um, the corner that binds.

## Quadrature switch drive: coupling ratio 0.75 with a 0.12 pF cap
Seen: ph_couple with 9 x 9 um caps gave k = 0.754 at tt (ideal_phases through
ph_couple, vb_ph from a bench source), under the 0.8 asked.
Cause: the gate node is about 40 fF, not 20: the on switch's gate charges its channel,
and the hold device, the resistor and 5 fF of wire add to two gates.
Fix: 12 x 12 um (0.22 pF): k = 0.845 at tt, 0.859 at ss_cold, 0.826 at ff_hot
(ideal_phases, five corners).

## Quadrature switch drive: the gates' far end joined to vb_ph by a transmission gate
Seen: the lift took 9.4 ns (63%) at ss_cold and stood 15 mV short 21 ns after the
release (ideal_phases through ph_couple, vb_ph 0.55 V from a bench source); 3.4 ns at tt.
Cause: at vb_ph = 0.55 V and 1.08 V the NMOS half has 0.53 V of Vgs against a 0.57 V
threshold and the PMOS half (n-well on vdd) 0.55 V against 0.60 V: 9.2 kohm at ss_cold
(0.85 kohm at tt), four times that in the lift's time constant, and vb_ph's line had to
carry the whole lift charge.
Fix: a PMOS alone with its n-well on the far end gb (no body effect); a cap on gb
(18 x 18 um), held at vdd with the gates, that brings the gates' lift charge at the
release, so vb_ph's decoupling only evens out the difference. tau 2.39 ns at ss_cold,
2.18 tt, 1.98 ss_hot, 1.79 ff_hot, 1.77 ff_cold; lift residual 1.2 mV or less at 21 ns
(ideal_phases, five corners).

## Quadrature switch drive: vb_ph from the tail level
Seen: vb_ph as a third of the way from a copy of the tail (an RF device at the pair's
density on vb_rf, as vb_q's in bias) to vdd gave lifts of 0.129 V at ss_cold, 0.137
ss_hot, 0.141 ff_hot, 0.163 tt, and the RF pair 0.005, 0.015, 0.021 and 0.092 V over its
Vdsat with 20 mV of RF (ideal_phases through ph_couple; ff_cold not run); gains 10.37,
7.58, 7.45, 9.39 dB.
Cause: the tail copy sits lowest where thresholds are highest (0.22 V at ss_cold, 0.30 V
at tt), while the lift that the RF pair needs is the same 0.16 V or so at every corner
(ideal lifted phases, core_op_iq's deck): the pair's need and the switch's Vgs together
follow vdd.
Fix: vb_ph = 0.53 vdd from an rppd divider (ip/bias_iq.sp). core_op_iq: RF pair 0.068 V
over Vdsat at ss_cold, 0.138 tt, 0.066 ss_hot, 0.054 ff_hot, 0.308 ff_cold.

## Quadrature switch drive: vb_ph sagging after the release
Seen: with a 13.5 x 13.5 um far-end cap, vb_ph stood 14 mV under its held level in the
window at ss_cold, 15 mV at ss_hot, 10 mV at tt and 9.5 mV at ff_hot (ideal_phases),
and the lift with it.
Cause: the gates took more charge at the release than the cap brought: their own
gate charge is not linear, and the divider (15 kohm on 4 pF) restores the rest over
about 60 ns.
Fix: 18 x 18 um: vb_ph within 4.3 mV of its held level at ss_cold, 1.1 mV at tt (window
mean against the operating point, ideal_phases); bias_start_iq release_vb_ph_mv -3.96
at ss_cold, -1.07 at tt.

## Quadrature switch drive: ff_hot RF pair 0.047 V with vb_ph at 0.52 vdd
Seen: with vb_ph = 0.52 vdd (and a 17 um far-end cap), core_op_iq gave the RF pair
0.0465 V over its Vdsat at ff_hot (lift 0.147 V; row 0.05 V); 0.058 V at ss_hot,
0.059 V at ss_cold, 0.129 V at tt (ff_cold not run).
Cause: k is lowest at ff_hot (0.826: the gate charge is largest), so the same vb_ph
lifts least there, and vb_ph still stood 4 mV under its held level in the window.
Fix: 0.53 vdd and an 18 um cap: ff_hot 0.054 V (lift 0.158 V), core_op_iq at ff_hot.

## Quadrature switch drive: the lift lost to the LO chain's wide phases (mended)
Seen: the whole body from its hold (hold_iq, lo_phase's drivers into ph_couple) gives
the RF pair -0.037 V over its Vdsat at ss_hot, -0.017 V at ss_cold and +0.014 V at
ff_hot (+0.082 V at tt) with 20 mV of RF, where ideal phases through ph_couple give
+0.046, +0.045 and +0.032 V (ideal_phases). At ss_hot the phase line peaks at 1.024 V,
spends 36% of the period over vdd/2 (mean 0.368 V against 0.27 V for a 25% pulse), and
the gate peaks at 1.128 V against 1.256 V with ideal phases (a copy of hold_iq's deck at
ss_hot with the gate and line nodes saved).
Cause: an AC-coupled gate sits about its mean, so its on level is vb_ph + k (peak less
the line's mean): a line whose pulses are wide (the skewed stages that made the
DC-coupled hand-off) and short of vdd loses about k x 0.1 V there.
The levers: the phase drivers' pulse (25% in mean, tops at vdd), or a vb_ph that
follows the lines' mean; gains from the hold were then 9.43 (tt), 9.97 (ss_cold), 7.02
(ss_hot), 7.51 dB (ff_hot).
Fix: both, in two steps: lo_phase rebuilt so its lines reach vdd with short edges ("LO
chain: the loss at ss, 85 C", below), then vb_ph raised where the switches' Vgs is
highest ("RF-pair headroom with the channel's own phases", below).

## LO chain: the loss at ss, 85 C from the hold, and phases at the edge of their speed
Seen: from the balanced hold the channel lost ~1.5 dB at ss_hot against ideal 25% phases
(R4-5). The phase bench, given 10 mV peak differential RF at 2.5 GHz (the divided LO's own
frequency, so I and Q come out at DC, figure zif_gain_db), shows it: the built chain
into DC-coupled gates gives 8.69 dB at ss_hot, the same core from ideal phases (30 ps
edges) 10.19 dB, 1.50 dB apart (scratch copies of lo_phase, ss_hot).
Cause: the edges, and with them the tops. ph0 rose and fell in 48 ps (20 to 80%) at
ss_hot against the ideal's 18 ps, so a line stayed within 50 mV of vdd for 32 ps of
its 100 ps (73 ps ideal), its peak 25 mV short; the lower switch source then averaged
0.330 V against 0.369 V (RF pair in triode). The level conversion's timing and the
hand-off were not the cause there: the complementary skew settles within 4 ns of the
release (+4 ps at ss_hot) and the hand-off had no gap. Through ph_couple (lifted gates)
the same chain gives 10.98 dB against the ideal's 11.42 dB, its lines 56 mV short of
vdd and edges of 51 ps (scratch runs old3_ss_hot, id3_ss_hot), and it worked at
the edge: it leaned on a late end of each phase (lines crossing 45 ps after the next phase
started at ss_hot, 61 ps at ff_hot), and its phase NAND, driving the 20 um last stage,
did not finish its output edge within the pulse at ss_hot once the end came earlier:
with the ending devices 10 to 40% stronger (the input NMOS 2.5 um and the last NMOS
7 um; or the NAND PMOS 5.5 to 8 um and the last NMOS 7.5 to 10 um) the phases at
ss_hot fell to peaks of 0.66 to 0.86 V a few ns after the release and stayed there
(zif_gain_db down to 5.9 dB), while ff_hot's overlap came to 13 to 20 ps. With the
same chain into ph_couple the overlap was 12.75 ps at ss_hot, 24.2 ss_cold, 22.0 tt,
30.75 ff_hot, 12.9 ff_cold and the lines 43 mV short of vdd at ss_hot (row 30 mV).
Runs: the chain's loss in scratch runs scdc_sshot against iddc_sshot; through
ph_couple scratch runs A2_* (five corners) and old3_ss_hot against id3_ss_hot.
Fix: the phase NAND drives one small inverter and three inverters tapered by ~2.5
drive the line, so every edge after the pulse is formed is short against it; the
hand-off's delay is made in the input NAND (weak NMOS over its foot) and the phase
NAND (weak PMOS), and the inverters' ending devices are strong, since a delay made
late in the chain grew at ff, 85 C. lo_phase through ph_couple (scratch runs f3_ph_*):
ss_hot gap 3.0 ps, overlap 0, lines 7.8 mV over vdd, zif_gain_db 11.30 (11.38 ideal);
ff_hot overlap 13.1 ps; tt 6.0, ss_cold 6.75, ff_cold 1.1 ps with a 1.1 ps gap.
In the whole channel from the hold (hold_iq, scratch runs f3_hold_*) the weaker gain is
7.37 dB at ss_hot (7.02 dB with the three-gate chain in the same deck,
scratch runs hold_old_ss_hot), 7.63 ff_hot, 9.48 tt, 10.27 ss_cold, 9.38 ff_cold;
from power-up (powerup_iq) 7.34 dB at ss_hot and 9.47 dB at tt.

## LO phases: hand-off spread over the corners, sizes of the three-gate chain (attempts)
Seen: the three-gate lo_phase (input NAND, phase NAND, last inverter) into ph_couple
kept a hand-off that moved by 15 to 22 ps between ss_hot and ff_hot; a late end built
from weak devices grew at ff (its stage delays' end-to-start ratio 1.28 at ss_hot and
1.50 at ff_hot), and every size that brought ff_hot's overlap under 15 ps narrowed
the pulse at ss_hot until it was lost.
Attempts (scratch lo_phase with ph_couple or its 0.3 pF / 8 kohm stand-in; overlap at
ss_hot / ff_hot, ps): all sizes times ~0.75 with stronger ends, ss_hot lost (0.12 V
lines), ff_hot a 13.9 ps gap, 1.63 mA at tt; times ~0.75, the input NMOS as it was:
ss_hot lost, 7.9, 1.60 mA; input NMOS 1.5 um, NAND PMOS 6 um, last NMOS 7.5 um:
25.1 / 40.0; input NMOS 1.9 um, NAND 7 um PMOS and 7.5 um NMOS, last NMOS 7.5 um:
17.1 / 38.9; start devices 1.3 to 1.4 times larger: 46.3 /
56.1 and 64 / 64; those with ends 1.3 to 1.5 times larger: ss_hot lost / 15.9, and a
1.9 ps gap with lines 59 mV short / 28.75; the phase ends through two inverters
(a delay in the end path only, in this chain and in the five-stage one below): 9.0 /
54.9 and 20.3 / 57.3, the delay no shorter at ff_hot than at ss_hot. Tried at ss_hot
and ff_hot, the corners that bound the hand-off; none reached both, so none went on to
the other three.
Fix: the five-stage chain of the entry above. Its own trims (scratch, ss_hot / ff_hot):
input NMOS 1.2 um and the inverters balanced, 25.1 / 33.0; 1.5 um, 3.75 / 22.9; the
inverters' ends stronger, gap 13.1 / 10.9, and at 0.8 of that, gap 6.75 / 15.0;
the inverters 0.8 times as wide, gap 3.75 / 12.0 (kept, then the input NMOS 0.95 um
with the ends a little stronger: gap 1.2 / 13.9, and the last NMOS 9 um: gap 3.0 /
13.1); the inverters 0.65 times as wide, lines 36 mV short at ss_hot.

## LO phases: current over the 1.45 mA line (open)
Seen: lo_current at tt gives 2.04 mA for lo_phase through ph_couple (scratch runs f3_cur_tt),
against the 1.45 mA line; 1.91 mA for the three-gate chain, which did not keep its
phases at ss_hot with margin (entries above). powerup_iq at tt: 8.31 mW against the
specification's 7.5 mW (scratch runs f3_pu_tt).
Cause: C V f at 2.5 GHz and 1.2 V is 3 uA a fF. A line is ~55 fF (20 fF of wire and
0.22 pF in series with two 16 um gates) and the last stage's drains ~15 fF: 0.21 mA a
line, 0.84 mA for four. The last stage's gates (21 um, ~25 fF) and the stages and
NANDs before it (~30 fF a phase, the input NANDs shared) take ~0.66 mA more, and the
crowbar of the rest. A last stage able to bring the line's top within 30 mV of vdd at
ss_hot needs 12.8 um of PMOS: at 0.65 times the inverters' width the lines stopped
36 mV short there (scratch lo_phase, ss_hot).
Split at tt (lo_current with the stages on their own supplies, scratch): last stage
0.90 mA, the middle inverters 0.53 mA, input NANDs, phase NANDs and first inverters
0.61 mA.
Fix: open (signoff/pending, phase_current). The levers left: the stages before the
last (1.14 mA, more than the line's own stage; their crowbar on the skewed edges), and
the line's own load, its 20 fF of wire (the body's estimate, driver side) and the
switch gates, which the core keeps at 16 um (mixer_core_iq).

## LO divider: level conversion current, a DC-coupled converter (attempt, open)
Seen: level conversion 0.75 mA at tt (lo_current) against its 0.3 mA line.
Attempt: the pre-amplifiers at 75 uA (11 kohm loads, 2.5 um pairs) DC-coupled into one
CMOS inverter a output (2u/0.5u, its trip point raised to where the pre-amplifier's
RC rise and current fall cross it together), no coupled class-A stages and no hold
current: at tt the pre-amplifier's outputs swung only 0.49 to 1.10 V (its tail node
sits a Vgs under the CML's mean, ~0.4 V, and the on side cannot fall below it), the
inverters' NMOS stayed on at the low level and the outputs reached 0.58 V: no logic
levels, all four phases held high (scratch lo_phase, tt and ss_hot).
Cause of the line's reach: the chains' C V f alone, driving lo_phase's input NANDs
(~12 fF each with wire), is ~0.15 mA, so two pre-amplifiers would have ~0.15 mA for
both, and a DC-coupled pre-amplifier on the CML cannot pull its outputs under ~0.45 V.
Fix: open (signoff/pending, level_current); the converter of "level conversion dead
at ss" attempt 4 stays.

## LO phases and divider: sizing history taken out of the netlists
The three-gate lo_phase (replaced above) and lo_divider carried their runs beside their
devices; kept here. Three-gate chain at its 10 fF sizes, overlap change for 0.5 um more
(tt / ss_cold / ff_cold / ff_hot, ps): input PMOS +4/+8/+3/+5, input NMOS -5/-6/-3/-6,
phase NAND PMOS -6/-8/-3/-5, its NMOS +4/+4/+2/+6, last NMOS -4/-4/-1/-2; 1 um more on
the last PMOS +2/+1/+2/+3. Its input NAND's foot: 4.5 um gave a 0.6 ps gap at ff_cold
and 13.9 ps of overlap at ff_hot, 6 um 2.3 ps and 9.0 ps. Its phase NAND's NMOS at
3.5 um left gaps of 5 and 6.6 ps at tt and ff_cold, at 5 um 20 ps of overlap at
ss_cold. Its last PMOS alone at 12.5 um (the NAND at the 10 fF sizes) widened the
ss_hot gap to 17 ps; the input PMOS at 3.5 um with 20 fF lines left a 7.9 ps gap and
0.72 V peaks at ss_hot (lo_phase, scratch runs of the time). lo_divider: the switch's
charge at the release takes 0.8 mV off the divider's filtered vn_bias at ss_hot
(powerup_iq); latches at 0.3 mA in 1.2 kohm ran as 0.25 mA in 1.44 kohm at ss_hot for
0.1 mA more.

## LO divider: level conversion without its output inverters (attempt, reverted)
Seen: level conversion 0.75 mA at tt against its 0.3 mA line (lo_current). Split at tt
(a scratch lo_current with lo_level's stages on supplies of their own,
lvl_split_tt): pre-amplifiers 0.253 mA, biased inverters 0.167, footered copies 0.080,
the two output inverters of the four chains 0.248 mA.
Cause: the chains are mostly C V f at 3 uA a fF, not class A: a biased inverter's output
node (~10 fF) is ~30 of its 42 uA, a copy's (~6 fF) 18 of 20 uA, the output pair's two
nodes with the input NAND's 4 um of gate (~17 fF) ~51 of 62 uA. The four chains' nodes
take ~0.4 mA and the two class-A pre-amplifiers 0.25 mA; the least any converter pays is
C V f of lo_phase's four input-NAND inputs, ~0.11 mA.
Attempt: the footered copy drives lo_phase's input NAND itself, the two output
inverters taken out (two inversions after the coupling: each edge still passes one PMOS
and one NMOS delay). Copy 2.5u/1.25u (a1), then 4u/2u with an 8 um footer (a1b).
Figures: level conversion at tt 0.564 mA (a1), 0.609 mA (a1b), divider and phases
unchanged. lo_phase at ff_hot: overlap 13.8 and 15.1 ps. At ss_hot: a1 duty 35.5 to
36.2%, overlap 44.9 ps; a1b no figures (the measurement fails). A scratch copy of
lo_phase printing i_p's edges at ss_hot: 102/108 ps (20-80%, rise/fall) with a1,
94/104 ps with a1b, against 37/41 ps with the output inverters.
Cause of the miss: at ss, 1.08 V, 85 C the biased inverter's output is a slow, partial
swing; the output pair's gain squares it, and no copy size does that alone (a larger copy
loads the biased inverter as much as it gains). lo_phase's input NAND, whose weak NMOS
puts its trip point high, reads a slow rise late and the phases widen.
Reverted. Runs: lo_current and lo_phase in scratch runs a1_*, scratch runs a1b_*; the edge probe
in scratch runs pr_a1_ss_hot, pr_a1b_ss_hot, against pr_o_ss_hot (present sizes).

## LO phases: the three inverters 0.85 times as wide (attempt, reverted)
Seen: phase current 2.04 mA at tt against its 1.45 mA line.
Cause of the line's reach, a phase at tt (gate ~2.2 fF a um): the line's ~54 fF, the
last stage's drains ~20 fF and gates ~48 fF (21.8 um), the middle and first stages and
the NANDs ~50 fF; ~175 fF at 3 uA a fF is ~0.53 mA, four phases ~2.1 mA, so crowbar is
a small share. 1.45 mA leaves ~67 fF a phase for the whole driver (now ~120 fF), a last
stage under ~12 um, and the line's top at ss_hot does not allow that.
Attempt (a2): every inverter of lo_phase1 0.85 times as wide (first 1.7u/1.15u, middle
5.4u/2u, last 10.9u/7.6u), the NANDs as they are; the hand-off keeps its place since the
start and end paths scale together.
lo_current at tt: phases 1.876 mA (2.039 with the present sizes), level conversion 0.750,
divider 0.496.
powerup_iq at tt: 8.116 mW, weaker gain 9.22 dB (8.313 mW, 9.20 dB with the present
sizes, scratch runs final_powerup_iq_tt).
| corner | duty % | overlap ps | gap ps | short mV | hold dB | rf margin V |
|---|---|---|---|---|---|---|
| tt | 25.8-26.3 | 5.3 | 0 | -39.2 | 9.23 | 0.162 |
| ss_cold | 25.7-26.5 | 7.1 | 0 | -23.6 | 10.44 | 0.055 |
| ss_hot | 24.7-25.3 | 1.4 | 1.4 | 20.6 | 7.53 | 0.034 |
| ff_cold | 24.4-25.0 | 0 | 3.0 | -44.3 | 9.01 | 0.363 |
| ff_hot | 27.7-28.0 | 13.1 | 0 | -27.2 | 7.32 | 0.085 |
Off share under 1e-5 %, Q lag 89.97 to 89.99 degrees. The present sizes, the same benches
and bias the same day: tt 26.3-26.7 / 6.9 / 0 / -45.4 / 9.21 / 0.171; ss_cold 26.3-26.8 /
7.9 / 0 / -44.0 / 10.48 / 0.070; ss_hot 24.6-25.2 / 0.75 / 1.5 / -7.6 / 7.58 / 0.052;
ff_cold 25.0-25.4 / 1.7 / 1.1 / -49.0 / 9.01 / 0.370; ff_hot 28.0-28.5 / 13.9 / 0 / -32.5
/ 7.28 / 0.092.
Every phase row and iq_hold_gain hold, but iq_rf_headroom (hold_iq rf_margin_v, 0.05 V)
goes to 0.034 V at ss_hot: the line's top 20.6 mV short of vdd there (7.6 mV over with
the present sizes), the gates' on level 1.246 V against 1.264 V. Not kept: it turns a met
row into a miss for 0.2 mW, and iq_power stays missed. It is the one to take if vb_ph
gains ~20 mV of RF-pair headroom at ss_hot.
Variant a2b: the last stage as it is, first and middle 0.75 times as wide (taper ~3.3 into
the last stage): at ss_hot the line stopped 78 mV short, gap 4.9 ps, rf margin 0.007 V
(lo_phase, hold_iq): the middle's slower edge costs the top more than a smaller last PMOS.
Runs: scratch runs a2_* (lo_phase and hold_iq at five corners, lo_current and powerup_iq
at tt), a2b_*, and
scratch runs base_* for the present sizes.

## LO phases: smaller devices on a phase's ending edge (attempt, reverted)
Attempt (a3): only the devices that end a phase 0.85 times as wide (first NMOS 1.15u,
middle PMOS 5.4u, last NMOS 7.6u; first PMOS 1.7u), the start edge and the last PMOS,
which sets the line's top, as they are. lo_phase: ss_hot overlap 11.25 ps, ff_hot 23.25
ps with 30.25% duty (rows 15 ps, 29%); hold_iq at ss_hot 7.62 dB, rf margin 0.060 V. The
end brought back earlier by the input NAND's NMOS: at 1.5 um (a3b) ff_hot 3.75 ps of
overlap and ss_hot lost (no figures), phases 1.922 mA at tt; at 1.15 um (a3c) ff_hot 13.1
ps, but ss_hot a 3.75 ps gap with the line 40.9 mV short (row 30 mV) and rf margin 0.027 V.
Cause: the end's delay made in the input NAND moves two to three times as much at ss_hot
as at ff_hot, so ss_hot's top and headroom and ff_hot's overlap bound it from both sides
(as in "hand-off spread over the corners"); a phase chain of lower current needs a
hand-off that does not move with the corner, or a lighter line.
Reverted: lo_phase and lo_divider are at their sizes before these attempts. Runs:
scratch runs a3_*, a3b_*, a3c_* (ss_hot, ff_hot; hold_iq ss_hot; lo_current tt for a3b).

## Quadrature noise bench: .noise saved nothing under the deck's .save
Seen: the first noise_iq run at tt (gates still DC-coupled) ran its transient, operating
points and DC sweep, but every .noise stopped with "no data saved for Noise analysis;
analysis not run".
Cause: the deck's .save list (the transient's nodes and the replica currents) binds the
later analyses too, and .noise's output vectors were not in it.
Fix: `save all` in the control block after the transient, before the frozen states.
noise_iq at tt then gave 3.47 nV/rtHz on the DC-coupled gates and 3.44 nV/rtHz through
ph_couple (noise_iq, tt).

## Quadrature noise bench: reading the gate levels back into the run
Seen: a file of `let` lines read with ngspice's `source` after the transient replaced the
circuit with an empty one ("Circuit: * levels"), and the alters that hold the gates found
no devices (scratch deck).
Cause: `source` reads an input deck, not a list of commands.
Fix: mixer.measure gate_levels writes the levels as a one-point ASCII raw file, which the
deck `load`s as a plot of its own and takes the values from as strings before the next
analysis (noise_iq, five corners).
## Quadrature channel: power-up lost 1.5 dB more than the hold at ss_hot
Seen: before the switch drive was revised, the weaker of I and Q from the balanced hold
(hold_iq, div_rst released at 1 ns) was 4.70 dB at ss_hot against 3.20 dB from power-up
(powerup_iq).
Cause: not the power-up's bias but the LO running in the hold. The same hold_iq deck
with the release at 121 ns (the LO running 120 ns in the hold, as in powerup_iq) gave
3.06 dB at ss_hot; with the release at 1 ns and the window moved to 141-161 ns it gave
4.49 dB, so the state is not a slow settling after the release. The divider's filtered
bias (vnf) sat 0.7 mV under vn_bias in the window after a late release and 0.3 mV over
it after an early one, and the phases' mean was 16 mV lower: at ss, 85 C the DC-coupled
chain's pulse width moved by that much with about a millivolt of its bias.
Fix: the switch gates lifted above vdd (ph_couple, vb_ph) take the chain off that edge:
with the lift and the same chain the two releases give 7.02 dB (at 1 ns) and 6.82 dB (at
121 ns) at ss_hot. Runs: hold_iq at ss_hot and scratch copies of it with the release and
window moved, single runs.

## Quadrature switch drive: RF-pair headroom with the channel's own phases
Seen: with lo_phase rebuilt and vb_ph = 0.53 vdd, hold_iq (the channel's own phases
through ph_couple, the RF idle, 20 ns after the release) gave the RF pair 0.0015 V over
its Vdsat at ss_hot, 0.017 V at ss_cold and 0.043 V at ff_hot (row iq_rf_headroom,
0.05 V); 0.114 V at tt, 0.305 V at ff_cold.
Cause: the minimum over an LO period falls at the hand-offs, where two gates cross near
0.95 V and the switch source dips (0.43 V against 0.51 V mid-phase at ss_hot); the
channel's lines have slower edges at ss, 85 C than the 30 ps ideal phases, so the dip
is deeper there than ideal_phases shows.
Attempts (hold_iq, RF idle; the ff_cold gate peak from stress_iq):
1. vb_ph = 0.57 vdd: 0.027 V ss_hot, 0.044 ss_cold, 0.068 ff_hot; gains 7.52, 10.42,
   7.51 dB. Three corners run.
2. vb_ph = 0.59 vdd: 0.041 V ss_hot, 0.058 ss_cold, 0.082 ff_hot; gains 7.56, 10.46,
   7.40 dB; ff_cold gate peak 1.561 V. A share of vdd that meets ss_hot (about 0.62)
   puts the ff_cold gate near 1.60 V against the 1.65 V rating and takes more gain at
   ff_hot and tt than it needs there.
3. vb_ph = vd + a (vdd - vd), vd an NMOS diode's Vgs at about 13 uA (more where
   thresholds are high): a = 0.435 gave 0.092 V ss_hot, 0.146 ss_cold, 0.088 ff_hot,
   0.181 tt, 0.360 ff_cold, gains 7.56, 10.28, 7.32, 9.12, 9.09 dB (five corners), more
   lift than needed at tt and ff_hot.
Fix: attempt 3 with a = 0.38 (ip/bias_iq.sp): 0.072 V ss_hot, 0.129 ss_cold, 0.065
ff_hot, 0.155 tt, 0.329 ff_cold; gains from the hold 7.59, 10.38, 7.53, 9.32, 9.29 dB;
compression at ss_cold 104 mV (compression_iq); ff_cold gate peak 1.531 V (stress_iq).
Single runs of each bench at the corners named.

## Quadrature channel: no conversion at ss, 1.08 V, -20 C with the low resistor corner (mended)
Seen: powerup_iq at ss, 1.08 V, -20 C with resistors and capacitors at bcs, LO edges 40 ps
from 10 to 90 %: -52.2 dB for the weaker of I and Q on the circuit before this fix;
hold_iq there -1.5 dB, RF pair 0.13 V
under its Vdsat; lo_phase stopped on a measure, its phase lines never reaching vdd/2. The
divider ran and the register acted. The five corners pair slow devices with wcs
resistors when cold, and the crossings had run only the single channel.
Cause: the level conversion's biased inverter has its 20 kohm rhigh feedback resistor
from its output to its input. At the low resistor corner (rhigh 25 % low) it became
15 kohm and loaded the inverter, whose gain at 2.5 GHz is small at ss, 1.08 V, -20 C;
the second node of each chain swung 0.33 to 0.79 V and the third 0.17 to 0.99 V, so the
outputs i_p to q_n ran at 54.4 % duty with 59 and 75 ps edges. The 25 % pulses formed
from them lost about 30 ps, and the phase NAND and its three inverters, whose starting
edges are the weak ones, narrowed them to nothing: ph0 was 27 ps wide at vdd/2 with its
peak 0.5 V under vdd. With wcs resistors (ss_cold) the same devices gave 47.4 % and
142 ps phases.
Fix: feedback 40 kohm (ip/lo_divider.sp), 30 kohm at its low corner; 80 kohm gave the
same figures there. lo_phase at the crossing then: i_p at 48.6 %, 49 and 56 ps edges,
phases 140 ps wide at vdd/2, lines 40 mV over vdd; hold_iq 8.74 dB; powerup_iq 8.73 dB
for the weaker of I and Q. The case stays as row function_iq_crossing in
signoff/crossings_iq.toml, whose 16 crossings run every quadrature block (doc/crossings.md).
The benches' 5 GHz LO now has 40 ps edges from 10 to 90 % (50 ps ramps); it had ramped
0.4 V in 40 ps.

## Quadrature channel: phase lines short of vdd with mismatch at ss, -20 C (open)
Seen: lo_phase at ss_cold (wcs passives) over 40 seeds (`signoff sim` of lo_phase on a
scratch configuration with a 40-sample row on lo_phase.ph_short_mv), feedback at 40
kohm: 9 of 40 seeds leave a phase line more than 30 mV under vdd, the worst 457 mV, its
shortest phase at 14.7 % of the period at the switch gates. The rows are judged without
mismatch at the five corners, and the mismatch rows at tt.
Cause: at ss, -20 C, 1.08 V a line pulse under about 115 ps wide at vdd/2 no longer
reaches vdd, and the nominal pulse is 143 ps. Mismatch moves a phase's width by more:
each output of the level conversion is a single-ended chain whose duty follows its own
trip points, and a phase formed from two of them takes both errors. A 20 mV shift of one
device's threshold (scratch runs at ss_cold, attempt 1's keepers in place) moves a phase
by 11 ps for the biased inverter's NMOS, 13 ps for its footered copy's, 7 ps for each
output inverter's, 7 ps for an input NAND's weak NMOS and 5 ps for the first inverter
after the phase NAND.
Attempts:
1. Weak cross-coupled inverters (0.4/0.16 um) between the third nodes of each pair's
   chains: 7 of 40 seeds short at ss_cold, the worst 137 mV, but one seed lost a line
   altogether; at tt the worst image rejection of 30 seeds fell from 27.5 to 25.4 dB
   (mismatch_iq), the keepers' own 0.16 um NMOS adding offset. Reverted.
2. Attempt 1 with a second cross-coupled pair (0.8/0.3 um) on i_p, i_n and q_p, q_n
   (three seeds, scratch runs): worse than attempt 1, the outputs' edges slowed to 56 to
   76 ps.
3. Each chain's feedback resistor taken from its third inverter's output instead of its
   first (attempt 1's keepers in place): the outputs sit at 48.6 to 51.2 % duty at the
   five corners and the footered copy's offset moves a phase by a third as much (4.5
   against 12.9 ps), but the phases at ss_cold are 14 ps narrower (128.5 against 142.8 ps at vdd/2):
   23 of 40 seeds short there. Not kept.
Open on signoff/pending (iq_mismatch_phase_peak) with the figures of the circuit as
built. Larger devices in the level conversion's chains (Pelgrom: twice the area for 0.7
of the spread) cost current on a line already over its limit.
