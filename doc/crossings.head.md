# Crossings

The specification's five corners (signoff/mixer.limits.toml) pair slow devices with
cold or hot at the low supply, and fast devices with cold at the high supply and hot at
the low one. The crossings fill in the rest once, outside CI: slow and fast devices at
both supplies and both temperature ends, and the passives against the transistors.
`make crossings` (tools/crossings) runs each block's shortest bench there from
signoff/crossings.toml, with the extracted core:

| bench | blocks it covers |
|---|---|
| lo_drive | lo_input, lo_buffer, bias (the LO path into a quad load) |
| if_follower | if_load, if_buffer |
| core_op | bias, rf_input, mixer_core in the whole mixer (headroom over one LO period) |
| stress | mixer_core and lo_buffer device voltages over LO periods |
| conversion | the whole mixer (gain at 20 mV RF) |

| corner | devices | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_lv_cold | ss | 1.08 V | -20 C | typical |
| ff_lv_hot | ff | 1.08 V | 85 C | typical |
| ss_hv_cold | ss | 1.32 V | -20 C | typical |
| ff_hv_hot | ff | 1.32 V | 85 C | typical |
| ss_passive_bcs | ss | 1.08 V | 85 C | bcs (lowest): least load drop, lowest gain |
| ff_passive_wcs | ff | 1.08 V | -20 C | wcs (highest): most load drop at the lowest supply |

The rows there are the specification's gain limit and the project's block rows
(lo_drive_swing, lo_crossing, lo_edge_speed, lo_edges_alike, if_sink_headroom,
core_rf_headroom, core_tail_headroom, device_stress), with the
same limits as in signoff/mixer.toml.

The quadrature channel has its own crossings (signoff/crossings_iq.toml): slow and fast
devices at 1.08 and 1.32 V, at -20 and 85 C, each with resistors and capacitors both at
their low (bcs) and both at their high (wcs) corner, 16 corners in all. Its LO has 40 ps
edges from 10 to 90 % (benches/lo_source_5g.inc). Each quadrature block's shortest bench
runs at every one of them:

| bench | blocks it covers |
|---|---|
| lo_phase | lo_input, lo_divider, lo_phase, ph_couple, mixer_core_iq (phases at the switch gates) |
| hold_iq | the whole channel from the balanced hold (gain of I and Q, RF-pair and tail headroom) |
| bias_start_iq | bias_iq (start-up of every line, vb_ph at the release) |
| stress_iq | device voltages across the release |

The whole power-up (powerup_iq, about six minutes) runs at ss_lv_cold_bcs, where the
channel once failed to convert, with the specification's gain limit as row
function_iq_crossing. The rows at the other corners are the project's, with the limits of
signoff/mixer.toml. What follows below "Runs" is written by tools/crossings from what
signoff printed, failures included.

## Outcome

A first run, with the LO buffer's loads at 420 ohm, found the quad gates at 1.657 V
against the kit's 1.65 V gate rating at ff, 1.32 V, 85 C (stress bench); the loads went
to 390 ohm and the run below has 1.584 V there. The run below misses three rows, each on
signoff/pending with its cause: lo_edges_alike at every crossing (as at the
specification's corners), lo_crossing at ff_passive_wcs (42.6%), and core_rf_headroom at
ff_lv_hot (24 mV, 33 mV before vb_q followed the RF pair's needed source level). Every
other row holds at every crossing; the gain stays at 4.46 dB or more.

For the quadrature channel, the whole power-up at ss_lv_cold_bcs gives 8.73 dB for the
weaker of I and Q (row function_iq_crossing, 3 dB). There the channel once gave -52 dB:
the level conversion's biased inverters, their 20 kohm feedback resistor at 15 kohm at
its low corner, no longer restored the levels, and the phases never reached the switch
gates (doc/failures.md); the resistor is now 40 kohm. From the hold the weaker gain is
7.53 dB or more at every crossing, and lo_phase_peak holds at all sixteen. The run below
misses four rows of the project's, each on signoff/pending with its cause:
iq_device_stress at ss_hv_cold_bcs and ss_hv_cold_wcs (1.689 and 1.691 V against
1.65 V), iq_rf_headroom at ff_lv_hot_wcs (-0.6 mV) and ss_lv_hot_wcs (20 mV), and
lo_phase_overlap and lo_phase_duty_max at ff_lv_hot_wcs (16.1 ps, 29.03 %). The run was
made with an uncommitted edit of signoff/pending only, which no bench reads.
