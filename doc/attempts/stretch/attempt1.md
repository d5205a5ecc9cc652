# Stretch rows, attempt 1: a copy of the load path pulls vb_q down

Rows: gain_stretch (conversion.gain_db >= 6 dB at every corner) and noise_stretch
(noise.vn_nv <= 4 nV/rtHz at tt).

What: the fixed 37.5 mV drop (25 uA in 1.5 kohm) stays as the least drop, and a second
branch adds to it where a switch turns on easily. The branch is a copy of the load path
at 1/25 scale: 20 kohm of rppd (25 x 800 ohm) from vdd into a diode-connected switch
replica (2 um at the quad's 0.13 um, 5-10 uA/um) over a vn_bias-unit diode (4u/0.5u),
whose current is mirrored 1:1 onto vb_q. The knee is the two Vgs, so fast, hot devices
and a high supply draw more current and lower the quad gates; slow, cold ones at 1.08 V
draw less. Gain of the copy: 1.5 kohm over 20 kohm, so that its pull stays within the
RF pair's headroom at every corner.

```diff
--- a/ip/bias.sp
+++ b/ip/bias.sp
@@ -40,17 +40,29 @@
 XRrs  rf_s     vss      vss          rsil         w=1u   l=200u  b=0
 XCrf  vb_rf    vss                   cap_cmim     w=30u  l=30u
 
-* vb_q, just under vdd
+* vb_q, just under vdd, lower where the switches turn on easily
 * A replica stack (source level plus switch Vgs) runs out of supply at ss,
-* 1.08 V and -20 C, so the quad gates ride just under vdd instead: the switch
-* sources then sit as high as the supply allows at every corner. 35 to 40 mV
-* under vdd (25 uA in 1.5 kohm): closer takes gain (the switches reach triode at
-* the LO peak), further takes the RF pair's headroom at ss_cold (core_op). The
-* gate peak, vb_q plus the single-ended LO, stays under the 1.65 V gate rating
-* (stress bench, and doc/crossings.md).
+* 1.08 V and -20 C, so the quad gates ride just under vdd: 37.5 mV under it
+* (25 uA in 1.5 kohm) at the least, which keeps the RF pair 70 mV over its
+* Vdsat at ss_cold (core_op). A copy of the load path pulls the line further
+* down where a switch turns on easily (low, hot thresholds, high supply), to
+* keep the on switch further from triode at the LO peak: 1/25 of a load
+* (20 kohm, 25 x 800 ohm) from vdd into a diode-connected switch replica at
+* the switch's density over a diode; the knee is the two Vgs, and its current,
+* mirrored 1:1 onto the line, adds to the drop: 10 mV at ss_cold, 23 mV at
+* ff_hot and 21 mV at tt (core_op vb_q_v).
+* The gate peak, vb_q plus the single-ended LO, stays under the 1.65 V gate
+* rating (stress bench, and doc/crossings.md).
 XMN5  vb_q     vn_bias  vss    vss   sg13_lv_nmos w=8u   l=0.5u  ng=2
 XRq   vdd      vb_q     vss          rppd         w=1u   l=4u    b=0
 XCq   vdd      vb_q                  cap_cmim     w=30u  l=30u
+* load copy, 20 kohm
+XRqk  vdd      qk_a     vss          rppd         w=1u   l=80u   b=0
+* switch replica, 2 um at 5-10 uA/um, the quad's length
+XMqs  qk_a     qk_a     qk_b   vss   sg13_lv_nmos w=2u   l=0.13u ng=1
+* knee diode and its 1:1 copy onto vb_q, vn_bias units
+XMqd  qk_b     qk_b     vss    vss   sg13_lv_nmos w=4u   l=0.5u  ng=1
+XMqm  vb_q     qk_b     vss    vss   sg13_lv_nmos w=4u   l=0.5u  ng=1
 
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
| conversion gain_db (dB) | 6.55 -> 6.76 | 8.05 -> 8.10 | 5.27 -> 5.31 | 4.25 -> 4.53 | 6.80 -> 7.01 |
| core_op vb_q_v (V) | 1.1594 -> 1.1375 | 1.0388 -> 1.0290 | 1.0455 -> 1.0319 | 1.0436 -> 1.0210 | 1.2806 -> 1.2499 |
| core_rf_headroom, rf_margin_v (mV) | 140.2 -> 124.0 | 69.5 -> 61.8 | 74.3 -> 63.8 | 77.6 -> 62.6 | 305.4 -> 281.5 |
| core_tail_headroom, tail_margin_v (mV) | 161.1 -> 160.0 | 109.6 -> 109.2 | 69.2 -> 68.4 | 121.5 -> 120.3 | 175.8 -> 174.5 |
| lo_drive_swing (mV) | 613.2 -> 613.5 | 612.4 -> 612.5 | 533.8 -> 533.9 | 564.3 -> 564.7 | 581.4 -> 581.9 |
| lo_crossing (%) | 47.9 -> 47.9 | 46.9 -> 47.1 | 49.4 -> 49.5 | 47.5 -> 47.6 | 49.4 -> 49.3 |
| lo_edge_speed (ps) | 93.5 -> 93.5 | 103.8 -> 103.8 | 89.9 -> 89.9 | 86.2 -> 86.1 | 88.3 -> 88.3 |
| lo_edges_alike | 1.89 -> 1.90 | 2.13 -> 2.13 | 2.05 -> 2.05 | 1.81 -> 1.83 | 1.95 -> 1.97 |
| quad gate peak, lo_gate_peak_v (V) | 1.482 -> 1.460 | 1.367 -> 1.357 | 1.327 -> 1.313 | 1.339 -> 1.317 | 1.587 -> 1.556 |
| device_stress (V) | 1.479 -> 1.457 | 1.362 -> 1.352 | 1.324 -> 1.311 | 1.336 -> 1.314 | 1.584 -> 1.554 |
| power total_mw, conversion bench (mW) | 5.23 -> 5.27 | 4.06 -> 4.07 | 4.26 -> 4.28 | 4.84 -> 4.88 | 6.25 -> 6.32 |
| noise vn_nv at tt (nV/rtHz) | 4.250 -> 4.201 | | | | |


Met: every gated row (lo_edges_alike stays at its pending 1.81-2.13). Not met:
gain_stretch at ss_hot (5.31 dB) and ff_hot (4.53 dB); noise_stretch (4.20 nV/rtHz).
At the crossings (core_op, build/stretch/x_a1_core_op_C, scratch configuration with the
crossings' corners): RF pair 19.3 mV at ff_lv_hot (33.1 before; already pending), 52.6 mV
at ff_passive_wcs (64.9), 63.0 mV at ss_passive_bcs (73.5).

Why it falls short: the knee conducts at every corner, and its two Vgs track the
threshold but not what the RF pair needs: the drop grows by 10 mV at ss_cold, 14 at
ss_hot, 23 at ff_hot and 22 at tt, nearly a fixed 20 mV more. The three 1.08 V corners
need almost the same drop (bound.md), so tracking the threshold has little to give there.
