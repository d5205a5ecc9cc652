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
same limits as in signoff/mixer.toml. What follows below "Runs" is written by
tools/crossings from what signoff printed, failures included.

## Outcome

A first run, with the LO buffer's loads at 420 ohm, found the quad gates at 1.657 V
against the kit's 1.65 V gate rating at ff, 1.32 V, 85 C (stress bench); the loads went
to 390 ohm and the run below has 1.584 V there. The run below misses three rows, each on
signoff/pending with its cause: lo_edges_alike at every crossing (as at the
specification's corners), lo_crossing at ff_passive_wcs (42.6%), and core_rf_headroom at
ff_lv_hot (24 mV, 33 mV before vb_q followed the RF pair's needed source level). Every
other row holds at every crossing; the gain stays at 4.46 dB or more.
