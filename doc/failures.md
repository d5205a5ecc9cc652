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

## LO phases: overlap and duty over their rows at tt, ss_cold and ff_hot (open)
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
