# Stretch rows, attempt 2: vb_q no higher than an IF-node copy plus a switch Vgs

Rows: gain_stretch and noise_stretch, as in attempt 1.

What: vb_q is fed from vdd through 15 kohm with a 2.5 uA sink (37.5 mV, the least drop),
and a diode-connected switch replica (2u/0.13u) from vb_q onto qk_l holds the line no
higher than qk_l plus one switch Vgs. qk_l copies the IF node's level less a margin:
two vn_bias units (25 uA) in 16.5 kohm of rppd from vdd, 0.41 V under it. The replica
Vgs is lowest where the thresholds are low and hot, so the line goes lower at ff_hot
only; at ss and at the high supplies qk_l plus a Vgs lies above vdd less 37.5 mV and the
line stays there. The margin (the resistor's length, 64 um) was set so that ff_hot keeps
the RF pair 57 mV over its Vdsat.

```diff
--- a/ip/bias.sp
+++ b/ip/bias.sp
@@ -40,17 +40,28 @@
 XRrs  rf_s     vss      vss          rsil         w=1u   l=200u  b=0
 XCrf  vb_rf    vss                   cap_cmim     w=30u  l=30u
 
-* vb_q, just under vdd
+* vb_q, just under vdd, and no higher than a copy of the IF node plus a
+* switch Vgs less a margin
 * A replica stack (source level plus switch Vgs) runs out of supply at ss,
-* 1.08 V and -20 C, so the quad gates ride just under vdd instead: the switch
-* sources then sit as high as the supply allows at every corner. 35 to 40 mV
-* under vdd (25 uA in 1.5 kohm): closer takes gain (the switches reach triode at
-* the LO peak), further takes the RF pair's headroom at ss_cold (core_op). The
-* gate peak, vb_q plus the single-ended LO, stays under the 1.65 V gate rating
-* (stress bench, and doc/crossings.md).
-XMN5  vb_q     vn_bias  vss    vss   sg13_lv_nmos w=8u   l=0.5u  ng=2
-XRq   vdd      vb_q     vss          rppd         w=1u   l=4u    b=0
+* 1.08 V and -20 C, so the quad gates ride just under vdd: 37.5 mV under it
+* (2.5 uA in 15 kohm) at the least, which keeps the RF pair 70 mV over its
+* Vdsat at ss_cold (core_op). Where a switch turns on easily (low, hot
+* thresholds) a diode-connected switch replica pulls the line down onto
+* qk_l, a copy of the IF node's level less a margin: 25 uA in 16.5 kohm
+* (about 20 x 800 ohm) from vdd, 0.41 V under it. The line then sits one
+* replica Vgs (2 um at about 1 uA/um) over qk_l: 67 mV under vdd at ff_hot,
+* which keeps the on switch further from triode at the LO peak, and 37.5 mV
+* at ss, where the replica's Vgs puts qk_l plus a Vgs above the line.
+* The gate peak, vb_q plus the single-ended LO, stays under the 1.65 V gate
+* rating (stress bench, and doc/crossings.md).
+XRq   vdd      vb_q     vss          rppd         w=0.5u l=29u   b=0
+XMN5  vb_q     vn_bias  vss    vss   sg13_lv_nmos w=0.8u l=0.5u  ng=1
 XCq   vdd      vb_q                  cap_cmim     w=30u  l=30u
+* switch replica, the quad's length
+XMqs  vb_q     vb_q     qk_l   vss   sg13_lv_nmos w=2u   l=0.13u ng=1
+* IF node copy less the margin, two vn_bias units
+XRql  vdd      qk_l     vss          rppd         w=1u   l=64u   b=0
+XMql  qk_l     vn_bias  vss    vss   sg13_lv_nmos w=8u   l=0.5u  ng=2
 
 * vb_lo replica, LO input pair at its density
 XMP5  vb_lo    vp_bleed vdd    vdd   sg13_lv_pmos w=4u   l=1u    ng=1
```

Runs: `signoff sim signoff/mixer.toml BENCH --corner C --out build/stretch/aN_B_C` with
the extracted core, BENCH conversion (folder suffix conv), core_op, lo_drive and stress at
tt, ss_cold, ss_hot, ff_hot and ff_cold, noise at tt. The figures before the arrow are the
tree without the change (build/stretch/a0_*; conversion, lo_drive, stress and noise from a
scratch configuration whose blocks are that tree's ip/ files), after it the attempt's.

| row, figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| conversion gain_db (dB) | 6.55 -> 6.71 | 8.05 -> 8.05 | 5.27 -> 5.29 | 4.25 -> 4.65 | 6.80 -> 6.93 |
| core_op vb_q_v (V) | 1.1594 -> 1.1461 | 1.0388 -> 1.0422 | 1.0455 -> 1.0431 | 1.0436 -> 1.0134 | 1.2806 -> 1.2662 |
| core_rf_headroom, rf_margin_v (mV) | 140.2 -> 130.2 | 69.5 -> 72.2 | 74.3 -> 72.3 | 77.6 -> 57.3 | 305.4 -> 293.9 |
| core_tail_headroom, tail_margin_v (mV) | 161.1 -> 160.5 | 109.6 -> 109.8 | 69.2 -> 69.0 | 121.5 -> 119.8 | 175.8 -> 175.2 |
| lo_drive_swing (mV) | 613.2 -> 613.5 | 612.4 -> 612.3 | 533.8 -> 533.8 | 564.3 -> 565.0 | 581.4 -> 581.8 |
| lo_crossing (%) | 47.9 -> 47.9 | 46.9 -> 46.9 | 49.4 -> 49.5 | 47.5 -> 47.5 | 49.4 -> 49.5 |
| lo_edge_speed (ps) | 93.5 -> 93.5 | 103.8 -> 103.8 | 89.9 -> 89.9 | 86.2 -> 86.1 | 88.3 -> 88.3 |
| lo_edges_alike | 1.89 -> 1.90 | 2.13 -> 2.13 | 2.05 -> 2.05 | 1.81 -> 1.84 | 1.95 -> 1.96 |
| quad gate peak, lo_gate_peak_v (V) | 1.482 -> 1.464 | 1.367 -> 1.363 | 1.327 -> 1.320 | 1.339 -> 1.305 | 1.587 -> 1.567 |
| device_stress (V) | 1.479 -> 1.461 | 1.362 -> 1.360 | 1.324 -> 1.317 | 1.336 -> 1.303 | 1.584 -> 1.565 |
| power total_mw, conversion bench (mW) | 5.23 -> 5.22 | 4.06 -> 4.05 | 4.26 -> 4.25 | 4.84 -> 4.83 | 6.25 -> 6.25 |
| noise vn_nv at tt (nV/rtHz) | 4.250 -> 4.200 | | | | |


Met: every gated row (lo_edges_alike stays at its pending 1.81-2.13). Not met:
gain_stretch at ss_hot (5.29 dB) and ff_hot (4.65 dB); noise_stretch (4.20 nV/rtHz).
At the crossings (core_op, build/stretch/x_a2_core_op_C): RF pair 6.6 mV at ff_lv_hot
(33.1 before), 46.4 mV at ff_passive_wcs (64.9: under the row's 50 mV, a new miss there),
71.4 mV at ss_passive_bcs.

Why it falls short: it gives ff_hot the most of the three attempts (+0.40 dB), but the
RF pair's headroom at ff_hot caps the drop near 65 mV, where the gain stays at 4.65 dB.
The copy of the IF node follows vdd and the rppd corner, not the tail's level, so with
typical or wcs resistors and fast devices it pulls the line lower still: the crossings
ff_lv_hot and ff_passive_wcs lose 26 and 18 mV of RF-pair headroom.
