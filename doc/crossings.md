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
to 390 ohm and the run below has 1.615 V there. The run below misses three rows, each on
signoff/pending with its cause: lo_edges_alike at every crossing (as at the
specification's corners), lo_crossing at ff_passive_wcs (42.7%), and core_rf_headroom at
ff_lv_hot (33 mV). Every other row holds at every crossing; the gain stays at 4.25 dB or
more.

## Runs

Made by tools/crossings on 2026-12-24 at commit 97d71b7.

### lo_drive

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_lv_cold --out build/crossings/lo_drive.ss_lv_cold
lo_drive ss_lv_cold: lo_swing_mv=561.63, lo_rise_ps=39.78, lo_cm_err_mv=0.29983, lo_buffer_ma=1.514, lo_gate_swing_mv=368.79, tail_vds_op_mv=199.53, tail_vds_min_mv=235.65, lo_qp_rise_ps=99.04, lo_qp_fall_ps=45.15, lo_qn_rise_ps=99.04, lo_qn_fall_ps=45.19, lo_edge_mismatch_ps=53.89, lo_edge_ratio=2.1936, lo_edge_max_ps=99.04, lo_cross_rise_pct=48.794, lo_cross_fall_pct=48.955, lo_cross_pct=48.794, lo_cross_err_pct=1.2059, lo_gate_peak_v=1.3428, quad_src_dip_mv=72.387, tail_vdsat_mv=121.58, tail_margin_mv=114.08
row lo_drive_swing, met on the schematic: 561.635 mV (at least 500) at ss_lv_cold
row lo_crossing, met on the schematic: 48.7941 % (at least 44, at most 56) at ss_lv_cold
row lo_edge_speed, met on the schematic: 99.04 ps (at most 120) at ss_lv_cold
row lo_edges_alike, missed on the schematic: 2.19358 (at most 1.3) at ss_lv_cold
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_lv_hot --out build/crossings/lo_drive.ff_lv_hot
lo_drive ff_lv_hot: lo_swing_mv=613.31, lo_rise_ps=41.91, lo_cm_err_mv=0.25951, lo_buffer_ma=1.7321, lo_gate_swing_mv=365.75, tail_vds_op_mv=248.7, tail_vds_min_mv=267.45, lo_qp_rise_ps=89.6, lo_qp_fall_ps=50.53, lo_qn_rise_ps=89.6, lo_qn_fall_ps=50.54, lo_edge_mismatch_ps=39.07, lo_edge_ratio=1.7732, lo_edge_max_ps=89.6, lo_cross_rise_pct=44.94, lo_cross_fall_pct=45.013, lo_cross_pct=44.94, lo_cross_err_pct=5.0603, lo_gate_peak_v=1.3623, quad_src_dip_mv=80.326, tail_vdsat_mv=166.37, tail_margin_mv=101.08
row lo_drive_swing, met on the schematic: 613.309 mV (at least 500) at ff_lv_hot
row lo_crossing, met on the schematic: 44.9397 % (at least 44, at most 56) at ff_lv_hot
row lo_edge_speed, met on the schematic: 89.6 ps (at most 120) at ff_lv_hot
row lo_edges_alike, missed on the schematic: 1.7732 (at most 1.3) at ff_lv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_hv_cold --out build/crossings/lo_drive.ss_hv_cold
lo_drive ss_hv_cold: lo_swing_mv=597.37, lo_rise_ps=39.91, lo_cm_err_mv=0.48965, lo_buffer_ma=1.6088, lo_gate_swing_mv=368.63, tail_vds_op_mv=268.74, tail_vds_min_mv=305.42, lo_qp_rise_ps=95.88, lo_qp_fall_ps=45.98, lo_qn_rise_ps=95.88, lo_qn_fall_ps=46.01, lo_edge_mismatch_ps=49.9, lo_edge_ratio=2.0852, lo_edge_max_ps=95.88, lo_cross_rise_pct=49.484, lo_cross_fall_pct=49.52, lo_cross_pct=49.484, lo_cross_err_pct=0.51572, lo_gate_peak_v=1.596, quad_src_dip_mv=83.227, tail_vdsat_mv=121.58, tail_margin_mv=183.84
row lo_drive_swing, met on the schematic: 597.374 mV (at least 500) at ss_hv_cold
row lo_crossing, met on the schematic: 49.4843 % (at least 44, at most 56) at ss_hv_cold
row lo_edge_speed, met on the schematic: 95.88 ps (at most 120) at ss_hv_cold
row lo_edges_alike, missed on the schematic: 2.08525 (at most 1.3) at ss_hv_cold
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_hv_hot --out build/crossings/lo_drive.ff_hv_hot
lo_drive ff_hv_hot: lo_swing_mv=659.26, lo_rise_ps=43.02, lo_cm_err_mv=0.44991, lo_buffer_ma=1.8237, lo_gate_swing_mv=365.89, tail_vds_op_mv=313.73, tail_vds_min_mv=338.47, lo_qp_rise_ps=90.04, lo_qp_fall_ps=55.52, lo_qn_rise_ps=90.05, lo_qn_fall_ps=55.55, lo_edge_mismatch_ps=34.52, lo_edge_ratio=1.6218, lo_edge_max_ps=90.05, lo_cross_rise_pct=47.432, lo_cross_fall_pct=47.538, lo_cross_pct=47.432, lo_cross_err_pct=2.5675, lo_gate_peak_v=1.6194, quad_src_dip_mv=89.566, tail_vdsat_mv=166.37, tail_margin_mv=172.1
row lo_drive_swing, met on the schematic: 659.265 mV (at least 500) at ff_hv_hot
row lo_crossing, met on the schematic: 47.4325 % (at least 44, at most 56) at ff_hv_hot
row lo_edge_speed, met on the schematic: 90.05 ps (at most 120) at ff_hv_hot
row lo_edges_alike, missed on the schematic: 1.62176 (at most 1.3) at ff_hv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_passive_bcs --out build/crossings/lo_drive.ss_passive_bcs
lo_drive ss_passive_bcs: lo_swing_mv=526.47, lo_rise_ps=37.64, lo_cm_err_mv=0.43528, lo_buffer_ma=1.5671, lo_gate_swing_mv=367.46, tail_vds_op_mv=194, tail_vds_min_mv=225.62, lo_qp_rise_ps=88.84, lo_qp_fall_ps=43.57, lo_qn_rise_ps=88.85, lo_qn_fall_ps=43.59, lo_edge_mismatch_ps=45.27, lo_edge_ratio=2.039, lo_edge_max_ps=88.85, lo_cross_rise_pct=49.464, lo_cross_fall_pct=49.455, lo_cross_pct=49.455, lo_cross_err_pct=0.54524, lo_gate_peak_v=1.3231, quad_src_dip_mv=64.262, tail_vdsat_mv=163.79, tail_margin_mv=61.836
row lo_drive_swing, met on the schematic: 526.469 mV (at least 500) at ss_passive_bcs
row lo_crossing, met on the schematic: 49.4548 % (at least 44, at most 56) at ss_passive_bcs
row lo_edge_speed, met on the schematic: 88.85 ps (at most 120) at ss_passive_bcs
row lo_edges_alike, missed on the schematic: 2.03902 (at most 1.3) at ss_passive_bcs
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_passive_wcs --out build/crossings/lo_drive.ff_passive_wcs
lo_drive ff_passive_wcs: lo_swing_mv=648.5, lo_rise_ps=44.17, lo_cm_err_mv=0.019562, lo_buffer_ma=1.68, lo_gate_swing_mv=366.48, tail_vds_op_mv=254.82, tail_vds_min_mv=273.83, lo_qp_rise_ps=97.38, lo_qp_fall_ps=48.89, lo_qn_rise_ps=97.37, lo_qn_fall_ps=48.93, lo_edge_mismatch_ps=48.49, lo_edge_ratio=1.9918, lo_edge_max_ps=97.38, lo_cross_rise_pct=42.716, lo_cross_fall_pct=42.737, lo_cross_pct=42.716, lo_cross_err_pct=7.2839, lo_gate_peak_v=1.3836, quad_src_dip_mv=94.82, tail_vdsat_mv=124.19, tail_margin_mv=149.64
row lo_drive_swing, met on the schematic: 648.5 mV (at least 500) at ff_passive_wcs
row lo_crossing, missed on the schematic: 42.7161 % (at least 44, at most 56) at ff_passive_wcs
row lo_edge_speed, met on the schematic: 97.38 ps (at most 120) at ff_passive_wcs
row lo_edges_alike, missed on the schematic: 1.99182 (at most 1.3) at ff_passive_wcs
(exit status 1)
```

### if_follower

```
$ signoff sim signoff/crossings.toml if_follower --corner ss_lv_cold --out build/crossings/if_follower.ss_lv_cold
if_follower ss_lv_cold: sink_vds_min_mv=351.63, sink_margin_mv=230.05, if_out_min_mv=351.63, follower_gain_db=-1.7242, if_buffer_ma=0.89667, if_pole_mhz=459.82
row if_sink_headroom, met on the schematic: 230.05 mV (at least 100) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml if_follower --corner ff_lv_hot --out build/crossings/if_follower.ff_lv_hot
if_follower ff_lv_hot: sink_vds_min_mv=482.24, sink_margin_mv=315.87, if_out_min_mv=482.24, follower_gain_db=-1.9119, if_buffer_ma=1.0494, if_pole_mhz=445.72
row if_sink_headroom, met on the schematic: 315.869 mV (at least 100) at ff_lv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml if_follower --corner ss_hv_cold --out build/crossings/if_follower.ss_hv_cold
if_follower ss_hv_cold: sink_vds_min_mv=564.92, sink_margin_mv=443.34, if_out_min_mv=564.92, follower_gain_db=-1.6273, if_buffer_ma=1.0165, if_pole_mhz=462.57
row if_sink_headroom, met on the schematic: 443.344 mV (at least 100) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml if_follower --corner ff_hv_hot --out build/crossings/if_follower.ff_hv_hot
if_follower ff_hv_hot: sink_vds_min_mv=695.87, sink_margin_mv=529.5, if_out_min_mv=695.87, follower_gain_db=-1.8194, if_buffer_ma=1.1514, if_pole_mhz=448.5
row if_sink_headroom, met on the schematic: 529.499 mV (at least 100) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml if_follower --corner ss_passive_bcs --out build/crossings/if_follower.ss_passive_bcs
if_follower ss_passive_bcs: sink_vds_min_mv=414.54, sink_margin_mv=250.75, if_out_min_mv=414.54, follower_gain_db=-1.9509, if_buffer_ma=0.94742, if_pole_mhz=543.7
row if_sink_headroom, met on the schematic: 250.755 mV (at least 100) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml if_follower --corner ff_passive_wcs --out build/crossings/if_follower.ff_passive_wcs
if_follower ff_passive_wcs: sink_vds_min_mv=420.32, sink_margin_mv=296.12, if_out_min_mv=420.32, follower_gain_db=-1.697, if_buffer_ma=1.0084, if_pole_mhz=382.61
row if_sink_headroom, met on the schematic: 296.124 mV (at least 100) at ff_passive_wcs
(exit status 0)
```

### core_op

```
$ signoff sim signoff/crossings.toml core_op --corner ss_lv_cold --out build/crossings/core_op.ss_lv_cold
core_op ss_lv_cold: vb_rf_v=0.83038, vb_q_v=1.0422, vb_lo_v=0.83948, vb_if_v=0.95019, ifc_dc_v=0.81018, if_dc_v=0.48326, id_rf_ma=0.52199, id_tail_ma=1.044, idd_op_ma=3.5686, tail_vds_op_v=0.21169, rf_vds_op_v=0.17668, vdsat_rf_v=0.14236, vdsat_tail_v=0.12158, rf_vds_min_v=0.23448, tail_vds_min_v=0.21347, rf_margin_v=0.092118, tail_margin_v=0.09189
row core_rf_headroom, met on the schematic: 0.0921183 V (at least 0.05) at ss_lv_cold
row core_tail_headroom, met on the schematic: 0.0918905 V (at least 0.05) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_lv_hot --out build/crossings/core_op.ff_lv_hot
core_op ff_lv_hot: vb_rf_v=0.79328, vb_q_v=1.0399, vb_lo_v=0.7456, vb_if_v=0.94103, ifc_dc_v=0.73475, if_dc_v=0.59778, id_rf_ma=0.63991, id_tail_ma=1.2798, idd_op_ma=4.3863, tail_vds_op_v=0.31088, rf_vds_op_v=0.19021, vdsat_rf_v=0.18569, vdsat_tail_v=0.16637, rf_vds_min_v=0.21882, tail_vds_min_v=0.31334, rf_margin_v=0.033136, tail_margin_v=0.14697
row core_rf_headroom, missed on the schematic: 0.0331357 V (at least 0.05) at ff_lv_hot
row core_tail_headroom, met on the schematic: 0.146972 V (at least 0.05) at ff_lv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ss_hv_cold --out build/crossings/core_op.ss_hv_cold
core_op ss_hv_cold: vb_rf_v=0.90831, vb_q_v=1.279, vb_lo_v=0.91311, vb_if_v=1.1786, ifc_dc_v=1.0441, if_dc_v=0.68078, id_rf_ma=0.5604, id_tail_ma=1.1208, idd_op_ma=4.0449, tail_vds_op_v=0.28831, rf_vds_op_v=0.31712, vdsat_rf_v=0.1398, vdsat_tail_v=0.12158, rf_vds_min_v=0.38372, tail_vds_min_v=0.28923, rf_margin_v=0.24392, tail_margin_v=0.16766
row core_rf_headroom, met on the schematic: 0.243922 V (at least 0.05) at ss_hv_cold
row core_tail_headroom, met on the schematic: 0.167656 V (at least 0.05) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_hv_hot --out build/crossings/core_op.ff_hv_hot
core_op ff_hv_hot: vb_rf_v=0.88821, vb_q_v=1.277, vb_lo_v=0.8103, vb_if_v=1.1703, ifc_dc_v=0.96323, if_dc_v=0.7963, id_rf_ma=0.68154, id_tail_ma=1.3631, idd_op_ma=4.8418, tail_vds_op_v=0.40481, rf_vds_op_v=0.31144, vdsat_rf_v=0.1826, vdsat_tail_v=0.16637, rf_vds_min_v=0.34753, tail_vds_min_v=0.40639, rf_margin_v=0.16493, tail_margin_v=0.24002
row core_rf_headroom, met on the schematic: 0.164928 V (at least 0.05) at ff_hv_hot
row core_tail_headroom, met on the schematic: 0.240016 V (at least 0.05) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ss_passive_bcs --out build/crossings/core_op.ss_passive_bcs
core_op ss_passive_bcs: vb_rf_v=0.80268, vb_q_v=1.0455, vb_lo_v=0.7817, vb_if_v=0.96047, ifc_dc_v=0.80892, if_dc_v=0.53959, id_rf_ma=0.55986, id_tail_ma=1.1197, idd_op_ma=3.7996, tail_vds_op_v=0.22978, rf_vds_op_v=0.19892, vdsat_rf_v=0.171, vdsat_tail_v=0.16379, rf_vds_min_v=0.2445, tail_vds_min_v=0.23294, rf_margin_v=0.073496, tail_margin_v=0.06915
row core_rf_headroom, met on the schematic: 0.0734963 V (at least 0.05) at ss_passive_bcs
row core_tail_headroom, met on the schematic: 0.0691501 V (at least 0.05) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_passive_wcs --out build/crossings/core_op.ff_passive_wcs
core_op ff_passive_wcs: vb_rf_v=0.81384, vb_q_v=1.0363, vb_lo_v=0.80821, vb_if_v=0.92982, ifc_dc_v=0.73755, if_dc_v=0.54173, id_rf_ma=0.60072, id_tail_ma=1.2014, idd_op_ma=4.1665, tail_vds_op_v=0.28299, rf_vds_op_v=0.1774, vdsat_rf_v=0.15629, vdsat_tail_v=0.12419, rf_vds_min_v=0.22115, tail_vds_min_v=0.28428, rf_margin_v=0.064861, tail_margin_v=0.16008
row core_rf_headroom, met on the schematic: 0.0648606 V (at least 0.05) at ff_passive_wcs
row core_tail_headroom, met on the schematic: 0.160083 V (at least 0.05) at ff_passive_wcs
(exit status 0)
```

### stress

```
$ signoff sim signoff/crossings.toml stress --corner ss_lv_cold --out build/crossings/stress.ss_lv_cold
stress ss_lv_cold: core_xm0_vgs_v=0.42833, core_xm0_vgd_v=0.21567, core_xm0_vds_v=0.22372, core_xm0_vgb_v=0.42833, core_xm1_vgs_v=0.62708, core_xm1_vgd_v=0.45615, core_xm1_vds_v=0.37282, core_xm1_vgb_v=0.84343, core_xm2_vgs_v=0.62707, core_xm2_vgd_v=0.44805, core_xm2_vds_v=0.37343, core_xm2_vgb_v=0.84344, core_xm3_vgs_v=0.78819, core_xm3_vgd_v=0.57049, core_xm3_vds_v=0.43246, core_xm3_vgb_v=1.3388, core_xm4_vgs_v=0.78588, core_xm4_vgd_v=0.57485, core_xm4_vds_v=0.43254, core_xm4_vgb_v=1.3391, core_xm5_vgs_v=0.78466, core_xm5_vgd_v=0.57204, core_xm5_vds_v=0.43067, core_xm5_vgb_v=1.3391, core_xm6_vgs_v=0.78495, core_xm6_vgd_v=0.57163, core_xm6_vds_v=0.43075, core_xm6_vgb_v=1.3388, core_xm7_vgs_v=0.76812, core_xm7_vgd_v=0.28171 and 19 more
row device_stress, met on the schematic: 1.3391 V (at most 1.65) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_lv_hot --out build/crossings/stress.ff_lv_hot
stress ff_lv_hot: core_xm0_vgs_v=0.28154, core_xm0_vgd_v=0.045374, core_xm0_vds_v=0.32349, core_xm0_vgb_v=0.28154, core_xm1_vgs_v=0.49062, core_xm1_vgd_v=0.30419, core_xm1_vds_v=0.339, core_xm1_vgb_v=0.80608, core_xm2_vgs_v=0.49055, core_xm2_vgd_v=0.29631, core_xm2_vds_v=0.33919, core_xm2_vgb_v=0.80611, core_xm3_vgs_v=0.73511, core_xm3_vgd_v=0.656, core_xm3_vds_v=0.24235, core_xm3_vgb_v=1.3584, core_xm4_vgs_v=0.73709, core_xm4_vgd_v=0.65897, core_xm4_vds_v=0.24242, core_xm4_vgb_v=1.3587, core_xm5_vgs_v=0.73798, core_xm5_vgd_v=0.65781, core_xm5_vds_v=0.24071, core_xm5_vgb_v=1.3587, core_xm6_vgs_v=0.73509, core_xm6_vgd_v=0.6562, core_xm6_vds_v=0.24078, core_xm6_vgb_v=1.3584, core_xm7_vgs_v=0.70657, core_xm7_vgd_v=0.28624 and 19 more
row device_stress, met on the schematic: 1.358745 V (at most 1.65) at ff_lv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ss_hv_cold --out build/crossings/stress.ss_hv_cold
stress ss_hv_cold: core_xm0_vgs_v=0.42837, core_xm0_vgd_v=0.1398, core_xm0_vds_v=0.29983, core_xm0_vgb_v=0.42837, core_xm1_vgs_v=0.62903, core_xm1_vgd_v=0.31637, core_xm1_vds_v=0.52943, core_xm1_vgb_v=0.92206, core_xm2_vgs_v=0.62906, core_xm2_vgd_v=0.30836, core_xm2_vds_v=0.52994, core_xm2_vgb_v=0.92206, core_xm3_vgs_v=0.81357, core_xm3_vgd_v=0.59115, core_xm3_vds_v=0.44868, core_xm3_vgb_v=1.5922, core_xm4_vgs_v=0.81068, core_xm4_vgd_v=0.59615, core_xm4_vds_v=0.44877, core_xm4_vgb_v=1.5925, core_xm5_vgs_v=0.80936, core_xm5_vgd_v=0.59381, core_xm5_vds_v=0.44668, core_xm5_vgb_v=1.5925, core_xm6_vgs_v=0.80981, core_xm6_vgd_v=0.59281, core_xm6_vds_v=0.44678, core_xm6_vgb_v=1.5922, core_xm7_vgs_v=0.79694, core_xm7_vgd_v=0.30298 and 19 more
row device_stress, met on the schematic: 1.592509 V (at most 1.65) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_hv_hot --out build/crossings/stress.ff_hv_hot
stress ff_hv_hot: core_xm0_vgs_v=0.28176, core_xm0_vgd_v=0.13853, core_xm0_vds_v=0.41671, core_xm0_vgb_v=0.28176, core_xm1_vgs_v=0.49218, core_xm1_vgd_v=0.18368, core_xm1_vds_v=0.4752, core_xm1_vgb_v=0.90158, core_xm2_vgs_v=0.49212, core_xm2_vgd_v=0.17577, core_xm2_vds_v=0.47543, core_xm2_vgb_v=0.9016, core_xm3_vgs_v=0.76543, core_xm3_vgd_v=0.68544, core_xm3_vds_v=0.25537, core_xm3_vgb_v=1.6147, core_xm4_vgs_v=0.76701, core_xm4_vgd_v=0.68919, core_xm4_vds_v=0.25545, core_xm4_vgb_v=1.615, core_xm5_vgs_v=0.76848, core_xm5_vgd_v=0.68844, core_xm5_vds_v=0.25351, core_xm5_vgb_v=1.615, core_xm6_vgs_v=0.76495, core_xm6_vgd_v=0.68595, core_xm6_vds_v=0.25359, core_xm6_vgb_v=1.6147, core_xm7_vgs_v=0.7355, core_xm7_vgd_v=0.30411 and 19 more
row device_stress, met on the schematic: 1.615024 V (at most 1.65) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ss_passive_bcs --out build/crossings/stress.ss_passive_bcs
stress ss_passive_bcs: core_xm0_vgs_v=0.3767, core_xm0_vgd_v=0.1451, core_xm0_vds_v=0.24196, core_xm0_vgb_v=0.3767, core_xm1_vgs_v=0.58039, core_xm1_vgd_v=0.38683, core_xm1_vds_v=0.36292, core_xm1_vgb_v=0.81513, core_xm2_vgs_v=0.58015, core_xm2_vgd_v=0.37843, core_xm2_vds_v=0.3633, core_xm2_vgb_v=0.81516, core_xm3_vgs_v=0.75883, core_xm3_vgd_v=0.54643, core_xm3_vds_v=0.38939, core_xm3_vgb_v=1.3206, core_xm4_vgs_v=0.7568, core_xm4_vgd_v=0.54951, core_xm4_vds_v=0.3895, core_xm4_vgb_v=1.3208, core_xm5_vgs_v=0.75522, core_xm5_vgd_v=0.54792, core_xm5_vds_v=0.38762, core_xm5_vgb_v=1.3208, core_xm6_vgs_v=0.75577, core_xm6_vgd_v=0.54645, core_xm6_vds_v=0.38769, core_xm6_vgb_v=1.3206, core_xm7_vgs_v=0.78595, core_xm7_vgd_v=0.30821 and 19 more
row device_stress, met on the schematic: 1.320826 V (at most 1.65) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_passive_wcs --out build/crossings/stress.ff_passive_wcs
stress ff_passive_wcs: core_xm0_vgs_v=0.33391, core_xm0_vgd_v=0.050307, core_xm0_vds_v=0.29621, core_xm0_vgb_v=0.33391, core_xm1_vgs_v=0.53999, core_xm1_vgd_v=0.36659, core_xm1_vds_v=0.37114, core_xm1_vgb_v=0.8275, core_xm2_vgs_v=0.53998, core_xm2_vgd_v=0.35888, core_xm2_vds_v=0.3715, core_xm2_vgb_v=0.82758, core_xm3_vgs_v=0.75622, core_xm3_vgd_v=0.67987, core_xm3_vds_v=0.28721, core_xm3_vgb_v=1.3781, core_xm4_vgs_v=0.75724, core_xm4_vgd_v=0.68373, core_xm4_vds_v=0.28729, core_xm4_vgb_v=1.3786, core_xm5_vgs_v=0.75853, core_xm5_vgd_v=0.68185, core_xm5_vds_v=0.28534, core_xm5_vgb_v=1.3786, core_xm6_vgs_v=0.75561, core_xm6_vgd_v=0.6808, core_xm6_vds_v=0.28543, core_xm6_vgb_v=1.3781, core_xm7_vgs_v=0.69295, core_xm7_vgd_v=0.27732 and 19 more
row device_stress, met on the schematic: 1.378619 V (at most 1.65) at ff_passive_wcs
(exit status 0)
```

### conversion

```
$ signoff sim signoff/crossings.toml conversion --corner ss_lv_cold --out build/crossings/conversion.ss_lv_cold
conversion ss_lv_cold: total_mw=4.0389, gain_db=7.4721, if_mv=45.826, rf_mv=19.387
row gain, met on the schematic: 7.47209 dB (at least 3) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_lv_hot --out build/crossings/conversion.ff_lv_hot
conversion ff_lv_hot: total_mw=4.8581, gain_db=4.2515, if_mv=31.555, rf_mv=19.342
row gain, met on the schematic: 4.25146 dB (at least 3) at ff_lv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ss_hv_cold --out build/crossings/conversion.ss_hv_cold
conversion ss_hv_cold: total_mw=5.5696, gain_db=7.959, if_mv=48.43, rf_mv=19.371
row gain, met on the schematic: 7.95904 dB (at least 3) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_hv_hot --out build/crossings/conversion.ff_hv_hot
conversion ff_hv_hot: total_mw=6.5573, gain_db=4.7168, if_mv=33.264, rf_mv=19.326
row gain, met on the schematic: 4.71679 dB (at least 3) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ss_passive_bcs --out build/crossings/conversion.ss_passive_bcs
conversion ss_passive_bcs: total_mw=4.2564, gain_db=5.2286, if_mv=35.456, rf_mv=19.42
row gain, met on the schematic: 5.22856 dB (at least 3) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_passive_wcs --out build/crossings/conversion.ff_passive_wcs
conversion ff_passive_wcs: total_mw=4.647, gain_db=6.4702, if_mv=40.548, rf_mv=19.251
row gain, met on the schematic: 6.47023 dB (at least 3) at ff_passive_wcs
(exit status 0)
```
