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
Result in the sign-off run: gain 4.25 dB at ff_hot and 5.27 dB at ss_hot (the other three
corners over 6 dB), noise 4.25 nV/rtHz at tt. doc/gain_budget.md has where the dB go.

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
