# Stretch rows, attempt 3: vb_q no higher than the RF pair's needed source level plus a switch Vgs

Rows: gain_stretch and noise_stretch, as in attempt 1.

What: as attempt 2, vb_q is fed through 15 kohm with a 2.5 uA sink (37.5 mV at the
least) and a diode-connected switch replica (2u/0.13u) holds it no higher than qk_l plus
one switch Vgs. qk_l now copies the switch source level that the RF pair needs: the
tail's level, from a follower on vb_rf at about the pair's density (1.33u/0.13u over two
vn_bias units), plus 12.5 uA from vp_bleed (a 2u/1u PMOS) in 26 kohm of rppd, about
0.33 V, for the pair's Vdsat and margin. The tail's level follows vb_rf and the resistor
corner rather than vdd, so the line goes lowest at the high supply (tt, ff_cold) and
least where the tail sits high (typical or wcs resistors). The 26 kohm was set so that
ss_hot and ff_hot keep the RF pair about 60 mV over its Vdsat. The branch draws about
27.5 uA, as the fixed drop's 25 uA did. The comments of the diff were reworded after the
runs; the devices are those run.

```diff
--- a/ip/bias.sp
+++ b/ip/bias.sp
@@ -40,17 +40,37 @@
 XRrs  rf_s     vss      vss          rsil         w=1u   l=200u  b=0
 XCrf  vb_rf    vss                   cap_cmim     w=30u  l=30u
 
-* vb_q, just under vdd
+* vb_q, just under vdd, and no higher than the switch source level that the
+* RF pair needs plus a switch Vgs
 * A replica stack (source level plus switch Vgs) runs out of supply at ss,
-* 1.08 V and -20 C, so the quad gates ride just under vdd instead: the switch
-* sources then sit as high as the supply allows at every corner. 35 to 40 mV
-* under vdd (25 uA in 1.5 kohm): closer takes gain (the switches reach triode at
-* the LO peak), further takes the RF pair's headroom at ss_cold (core_op). The
-* gate peak, vb_q plus the single-ended LO, stays under the 1.65 V gate rating
-* (stress bench, and doc/crossings.md).
-XMN5  vb_q     vn_bias  vss    vss   sg13_lv_nmos w=8u   l=0.5u  ng=2
-XRq   vdd      vb_q     vss          rppd         w=1u   l=4u    b=0
+* 1.08 V and -20 C, so the quad gates ride just under vdd: 37.5 mV under it at
+* the least (2.5 uA in 15 kohm), which keeps the RF pair 70 mV over its Vdsat
+* at ss_cold (core_op). Elsewhere a diode-connected switch replica holds the
+* line down towards qk_l plus its Vgs, where qk_l copies the switch source
+* level that keeps the RF pair out of triode: the tail's level (a follower on
+* vb_rf at about the pair's density) plus 0.33 V for the pair's Vdsat and its
+* margin. The tail's level does not follow the supply, so the line goes
+* lowest at the high supply: 56 mV under vdd at tt, 82 mV at ff_cold, 61 mV
+* at ff_hot, 52 mV at ss_hot and 38 mV at ss_cold (core_op vb_q_v), and the
+* on switch sits further from triode at the LO peak.
+* The gate peak, vb_q plus the single-ended LO, stays under the 1.65 V gate
+* rating (stress bench, and doc/crossings.md).
+* 15 kohm on 1.35 pF: 20 ns, beside the LO gates' own 15 ns, both short
+* against the power-up window (powerup settle row). The branch draws about
+* 27.5 uA from vdd, as the 25 uA of a fixed drop did.
+XRq   vdd      vb_q     vss          rppd         w=0.5u l=29u   b=0
+XMN5  vb_q     vn_bias  vss    vss   sg13_lv_nmos w=0.8u l=0.5u  ng=1
 XCq   vdd      vb_q                  cap_cmim     w=30u  l=30u
+* switch replica at the quad's length; it carries 0 to 3 uA (ff_cold), the
+* line's current less the 2.5 uA sink
+XMqs  vb_q     vb_q     qk_l   vss   sg13_lv_nmos w=2u   l=0.13u ng=1
+* margin: 12.5 uA (half a vp_bleed unit) in 26 kohm, about 0.33 V
+XMqp  qk_l     vp_bleed vdd    vdd   sg13_lv_pmos w=2u   l=1u    ng=1
+XRqx  qk_l     qk_t     vss          rppd         w=1u   l=100u  b=0
+* tail copy: RF device at the pair's length on vb_rf, two vn_bias units
+* (25 uA) under it, of which the margin branch brings 12.5 uA
+XMqf  vdd      vb_rf    qk_t   vss   sg13_lv_nmos w=1.33u l=0.13u ng=1
+XMqt  qk_t     vn_bias  vss    vss   sg13_lv_nmos w=8u   l=0.5u  ng=2
 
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
| conversion gain_db (dB) | 6.55 -> 6.73 | 8.05 -> 8.05 | 5.27 -> 5.32 | 4.25 -> 4.57 | 6.80 -> 7.08 |
| core_op vb_q_v (V) | 1.1594 -> 1.1441 | 1.0388 -> 1.0416 | 1.0455 -> 1.0283 | 1.0436 -> 1.0194 | 1.2806 -> 1.2378 |
| core_rf_headroom, rf_margin_v (mV) | 140.2 -> 128.8 | 69.5 -> 71.7 | 74.3 -> 60.8 | 77.6 -> 61.4 | 305.4 -> 271.7 |
| core_tail_headroom, tail_margin_v (mV) | 161.1 -> 160.3 | 109.6 -> 109.8 | 69.2 -> 68.1 | 121.5 -> 120.2 | 175.8 -> 174.0 |
| lo_drive_swing (mV) | 613.2 -> 613.5 | 612.4 -> 612.3 | 533.8 -> 533.9 | 564.3 -> 564.8 | 581.4 -> 582.1 |
| lo_crossing (%) | 47.9 -> 47.9 | 46.9 -> 46.9 | 49.4 -> 49.5 | 47.5 -> 47.5 | 49.4 -> 49.4 |
| lo_edge_speed (ps) | 93.5 -> 93.5 | 103.8 -> 103.8 | 89.9 -> 89.9 | 86.2 -> 86.1 | 88.3 -> 88.3 |
| lo_edges_alike | 1.89 -> 1.90 | 2.13 -> 2.13 | 2.05 -> 2.05 | 1.81 -> 1.83 | 1.95 -> 1.97 |
| quad gate peak, lo_gate_peak_v (V) | 1.482 -> 1.463 | 1.367 -> 1.363 | 1.327 -> 1.306 | 1.339 -> 1.312 | 1.587 -> 1.542 |
| device_stress (V) | 1.479 -> 1.460 | 1.362 -> 1.359 | 1.324 -> 1.303 | 1.336 -> 1.309 | 1.584 -> 1.538 |
| power total_mw, conversion bench (mW) | 5.23 -> 5.22 | 4.06 -> 4.05 | 4.26 -> 4.25 | 4.84 -> 4.83 | 6.25 -> 6.23 |
| noise vn_nv at tt (nV/rtHz) | 4.250 -> 4.198 | | | | |


Met: every gated row (lo_edges_alike stays at its pending 1.81-2.13). Not met:
gain_stretch at ss_hot (5.32 dB) and ff_hot (4.57 dB); noise_stretch (4.20 nV/rtHz).

Further runs of this attempt (`signoff sim signoff/mixer.toml BENCH --corner C`,
folders build/stretch/a3_BENCH_C):

| bench | corner | figures | rows |
|---|---|---|---|
| powerup | tt | gain_db 6.574 (6.41 before), settle_mv 0.240 | function, settle met |
| powerup | ss_cold | gain_db 7.904 (7.91), settle_mv 1.000 (0.91) | function, settle met |
| powerup | ff_hot | gain_db 4.441 (4.14), settle_mv 0.107 | function met; settle "not measured" (see below) |
| compression | ff_hot | icp1db_mv 135.45 (137.2), gain_ref_db 4.574 | met |
| compression | ss_hot | icp1db_mv 134.33 (133.6), gain_ref_db 5.319 | met |
| model | tt | model_gain_db 6.386, gain_db 6.726, gain_error_db 0.340 (0.35) | model_gain, model_own_gain met |

At ff_hot `signoff sim` reports the settle row as not measured, since 0.107 mV against a
5 mV limit looks to it like a figure without its unit prefix; the tree without the change
gives the same at ff_hot (0.103 mV, build/stretch/a0_powerup_ff_hot).

At the crossings (scratch configuration with the crossings' corners,
build/stretch/x_a3_BENCH_C): RF pair (core_op) 23.7 mV at ff_lv_hot (33.1 before; already
pending), 60.6 mV at ff_passive_wcs (64.9), 59.9 mV at ss_passive_bcs (73.5), 90.0 mV at
ss_lv_cold (92.1), 147.7 mV at ff_hv_hot (164.9), 228.2 mV at ss_hv_cold (243.9);
device_stress 1.584 V at ff_hv_hot (1.615); conversion gain 4.46 dB at ff_lv_hot (4.25).

Why it falls short: at the three 1.08 V corners the RF pair's headroom allows only 15 to
25 mV more drop than the fixed 37.5 mV, and ss_hot's gain does not move with vb_q at all;
the gain it gives is at tt and ff_cold, where the stretch row is met already (bound.md).
