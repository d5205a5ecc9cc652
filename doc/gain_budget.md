# Gain budget

Where the conversion gain goes, block by block, with the core drawn and extracted. The
budget bench (benches/budget.sp) runs the conversion bench's circuit and takes the RF
and IF at every block boundary; its post script (`python3 -m mixer.measure budget`)
splits the gain from the RF pins to the IF outputs into five terms that add up to it:

| term | what it measures |
|---|---|
| coupling | RF pins to RF pair gates: the 6 pF coupling against the gate capacitance |
| RF pair | the ideal core, (2/pi) gm 800 ohm, with gm of one RF device from a replica at a frozen switched LO state |
| switching | what commutation and the switch source nodes lose against the ideal core: LO edges, the crossing, RF current into the source-node capacitance, switches in triode at the LO peak |
| load | the IF node's impedance at 100 MHz against 800 ohm, from an AC run at the same frozen LO state: the loads' corner, the 0.39 pF filter caps, the followers' 10 kohm gate bias, and the quad's output resistance |
| follower | IF nodes to IF outputs: 3 pF coupling, 10 kohm bias and the NMOS followers into 1 pF |

## Figures

From `signoff sim signoff/mixer.toml budget --corner C` at each corner, on the tree of
the commit that adds this page (the LO buffer with 390 ohm loads, a tail of 100 units,
quad gates 35 to 40 mV under vdd). dB, 20 mV peak differential RF:

| term | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| coupling | -0.21 | -0.19 | -0.18 | -0.23 | -0.24 |
| RF pair, (2/pi) gm 800 ohm | 12.23 | 12.31 | 11.46 | 11.94 | 12.65 |
| switching and source nodes | -2.07 | -1.68 | -2.04 | -2.54 | -1.83 |
| load and IF pole | -1.67 | -0.70 | -2.10 | -3.02 | -2.13 |
| follower | -1.74 | -1.68 | -1.87 | -1.92 | -1.65 |
| total (equals conversion gain_db) | 6.55 | 8.05 | 5.27 | 4.25 | 6.80 |

The totals equal the conversion bench's gain in the sign-off run of the same tree. Two
block runs check the split: the follower alone (if_follower bench, a quad of ideal
current sources) loses 1.77 dB at tt and 1.95 dB at ff_hot, against 1.74 and 1.92 dB
here; the core alone (signoff/core.toml, bench core_gain: the extracted core fed by an
ideal LO behind the buffer's 390 ohm and loaded by the real IF blocks) gives 8.30 dB
from gates to IF nodes at tt and 5.98 dB at ff_hot, against 8.49 and 6.39 dB here
(RF pair, switching and load together); the core bench's ideal LO edges and fixed load
resistance account for the 0.2 to 0.4 dB.

## Where the dB go

- At tt the ideal core would give 12.2 dB; switching and the IF node take 3.7 dB of it,
  the follower 1.7 dB and the coupling 0.2 dB.
- ff_hot is the lowest corner. The tail's 100 mirror units would give 1.25 mA at their
  diode's Vds; they sit lower and give 1.06 mA at ss_cold and 1.20 mA at tt, but at ff,
  85 C the diode's Vgs falls to the tail's Vds and they give 1.26 mA (core_op
  id_tail_ma). The switches and the 800 ohm loads then carry more than their 0.4 mA a
  side (the bleed is a fixed 0.2 mA a side), the IF nodes sit lower against the quad
  gates, and the load term, which holds the quad's output resistance, loses 1.4 dB more
  than at tt; bcs resistors (720 ohm loads) account for 0.9 dB of it. ss_hot, the next
  lowest, has the least gm (11.5 dB ideal core): slow devices, hot.
- The switches reach triode at the LO peak at every corner: they stay saturated only
  while their gate is under the IF node plus a threshold, about vdd + 0.15 V, and the
  gate peaks at vb_q plus 0.27 to 0.31 V. A fixed vb_q lower under vdd gives gain back
  (about 0.35 dB for each 25 mV at tt) but takes the same 25 mV from the RF pair's
  headroom at ss_cold, which the row core_rf_headroom needs (doc/failures.md, "Core
  headroom"). So vb_q is held no higher than a copy of the switch source level the RF
  pair needs plus a switch Vgs (ip/bias.sp): 38 mV under vdd at ss_cold, 52 to 82 mV at
  the other corners (core_op vb_q_v). Swept from an ideal source, vb_q gives ff_hot at
  most about 4.7 dB within the headroom row, and ss_hot does not move with it
  (doc/attempts/stretch/bound.md).
- The followers' 10 kohm gate bias is 0.6 dB of the load term; 20 kohm gave 0.23 dB
  back at tt but left a follower gate 5.4 mV from its bias when the power-up window
  opens at ss_cold, over the settle row's 5 mV.

## What this tells the model

The model (model/mixer.va, doc/datasheet.md section 7) takes these terms from block runs
at each corner: the coupling divider; gm of the RF pair at the corner's own tail current,
with the share that reaches the quad; the switch-source pole; the switch pairs' steering
and the LO edges; and the IF node's impedance with the LO running, which holds the quad's
output resistance over the LO cycle besides the loads, filter caps and followers.
