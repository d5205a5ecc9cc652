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

## Runs

Made by tools/crossings on 2026-12-25 at commit e47b906.

### lo_drive

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_lv_cold --out build/crossings/lo_drive.ss_lv_cold
lo_drive ss_lv_cold: lo_swing_mv=561.67, lo_rise_ps=39.76, lo_cm_err_mv=-1.0537, lo_buffer_ma=1.5138, lo_gate_swing_mv=368.79, tail_vds_op_mv=199.53, tail_vds_min_mv=235.64, lo_qp_rise_ps=99.04, lo_qp_fall_ps=45.12, lo_qn_rise_ps=99.08, lo_qn_fall_ps=45.16, lo_edge_mismatch_ps=53.92, lo_edge_ratio=2.195, lo_edge_max_ps=99.08, lo_cross_rise_pct=48.803, lo_cross_fall_pct=48.928, lo_cross_pct=48.803, lo_cross_err_pct=1.1975, lo_gate_peak_v=1.3357, quad_src_dip_mv=72.266, tail_vdsat_mv=121.58, tail_margin_mv=114.06
row lo_drive_swing, met on the schematic: 561.675 mV (at least 500) at ss_lv_cold
row lo_crossing, met on the schematic: 48.8025 % (at least 44, at most 56) at ss_lv_cold
row lo_edge_speed, met on the schematic: 99.08 ps (at most 120) at ss_lv_cold
row lo_edges_alike, missed on the schematic: 2.19504 (at most 1.3) at ss_lv_cold
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_lv_hot --out build/crossings/lo_drive.ff_lv_hot
lo_drive ff_lv_hot: lo_swing_mv=613.8, lo_rise_ps=41.81, lo_cm_err_mv=-0.5999, lo_buffer_ma=1.732, lo_gate_swing_mv=365.75, tail_vds_op_mv=248.7, tail_vds_min_mv=267.4, lo_qp_rise_ps=89.57, lo_qp_fall_ps=50, lo_qn_rise_ps=89.58, lo_qn_fall_ps=50.01, lo_edge_mismatch_ps=39.57, lo_edge_ratio=1.7914, lo_edge_max_ps=89.58, lo_cross_rise_pct=44.797, lo_cross_fall_pct=44.772, lo_cross_pct=44.772, lo_cross_err_pct=5.2284, lo_gate_peak_v=1.3437, quad_src_dip_mv=82.027, tail_vdsat_mv=166.37, tail_margin_mv=101.03
row lo_drive_swing, met on the schematic: 613.801 mV (at least 500) at ff_lv_hot
row lo_crossing, met on the schematic: 44.7716 % (at least 44, at most 56) at ff_lv_hot
row lo_edge_speed, met on the schematic: 89.58 ps (at most 120) at ff_lv_hot
row lo_edges_alike, missed on the schematic: 1.7914 (at most 1.3) at ff_lv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_hv_cold --out build/crossings/lo_drive.ss_hv_cold
lo_drive ss_hv_cold: lo_swing_mv=597.56, lo_rise_ps=39.85, lo_cm_err_mv=-0.95783, lo_buffer_ma=1.6087, lo_gate_swing_mv=368.63, tail_vds_op_mv=268.74, tail_vds_min_mv=305.38, lo_qp_rise_ps=95.88, lo_qp_fall_ps=45.87, lo_qn_rise_ps=95.91, lo_qn_fall_ps=45.9, lo_edge_mismatch_ps=50.01, lo_edge_ratio=2.0903, lo_edge_max_ps=95.91, lo_cross_rise_pct=49.394, lo_cross_fall_pct=49.447, lo_cross_pct=49.394, lo_cross_err_pct=0.60627, lo_gate_peak_v=1.5735, quad_src_dip_mv=82.887, tail_vdsat_mv=121.58, tail_margin_mv=183.81
row lo_drive_swing, met on the schematic: 597.56 mV (at least 500) at ss_hv_cold
row lo_crossing, met on the schematic: 49.3937 % (at least 44, at most 56) at ss_hv_cold
row lo_edge_speed, met on the schematic: 95.91 ps (at most 120) at ss_hv_cold
row lo_edges_alike, missed on the schematic: 2.09026 (at most 1.3) at ss_hv_cold
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_hv_hot --out build/crossings/lo_drive.ff_hv_hot
lo_drive ff_hv_hot: lo_swing_mv=660.02, lo_rise_ps=42.83, lo_cm_err_mv=-0.6525, lo_buffer_ma=1.8237, lo_gate_swing_mv=365.9, tail_vds_op_mv=313.73, tail_vds_min_mv=338.39, lo_qp_rise_ps=89.99, lo_qp_fall_ps=54.67, lo_qn_rise_ps=90.02, lo_qn_fall_ps=54.71, lo_edge_mismatch_ps=35.32, lo_edge_ratio=1.6461, lo_edge_max_ps=90.02, lo_cross_rise_pct=47.286, lo_cross_fall_pct=47.419, lo_cross_pct=47.286, lo_cross_err_pct=2.7141, lo_gate_peak_v=1.5886, quad_src_dip_mv=92.153, tail_vdsat_mv=166.37, tail_margin_mv=172.02
row lo_drive_swing, met on the schematic: 660.018 mV (at least 500) at ff_hv_hot
row lo_crossing, met on the schematic: 47.2859 % (at least 44, at most 56) at ff_hv_hot
row lo_edge_speed, met on the schematic: 90.02 ps (at most 120) at ff_hv_hot
row lo_edges_alike, missed on the schematic: 1.64606 (at most 1.3) at ff_hv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_passive_bcs --out build/crossings/lo_drive.ss_passive_bcs
lo_drive ss_passive_bcs: lo_swing_mv=526.66, lo_rise_ps=37.58, lo_cm_err_mv=-0.70113, lo_buffer_ma=1.5671, lo_gate_swing_mv=367.47, tail_vds_op_mv=194, tail_vds_min_mv=225.59, lo_qp_rise_ps=88.83, lo_qp_fall_ps=43.46, lo_qn_rise_ps=88.86, lo_qn_fall_ps=43.49, lo_edge_mismatch_ps=45.37, lo_edge_ratio=2.044, lo_edge_max_ps=88.86, lo_cross_rise_pct=49.488, lo_cross_fall_pct=49.364, lo_cross_pct=49.364, lo_cross_err_pct=0.63568, lo_gate_peak_v=1.303, quad_src_dip_mv=64.233, tail_vdsat_mv=163.79, tail_margin_mv=61.806
row lo_drive_swing, met on the schematic: 526.665 mV (at least 500) at ss_passive_bcs
row lo_crossing, met on the schematic: 49.3643 % (at least 44, at most 56) at ss_passive_bcs
row lo_edge_speed, met on the schematic: 88.86 ps (at most 120) at ss_passive_bcs
row lo_edges_alike, missed on the schematic: 2.04395 (at most 1.3) at ss_passive_bcs
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_passive_wcs --out build/crossings/lo_drive.ff_passive_wcs
lo_drive ff_passive_wcs: lo_swing_mv=648.79, lo_rise_ps=44.12, lo_cm_err_mv=-0.65633, lo_buffer_ma=1.6797, lo_gate_swing_mv=366.48, tail_vds_op_mv=254.82, tail_vds_min_mv=273.82, lo_qp_rise_ps=97.43, lo_qp_fall_ps=48.63, lo_qn_rise_ps=97.43, lo_qn_fall_ps=48.66, lo_edge_mismatch_ps=48.8, lo_edge_ratio=2.0035, lo_edge_max_ps=97.43, lo_cross_rise_pct=42.707, lo_cross_fall_pct=42.61, lo_cross_pct=42.61, lo_cross_err_pct=7.3902, lo_gate_peak_v=1.3723, quad_src_dip_mv=95.245, tail_vdsat_mv=124.19, tail_margin_mv=149.63
row lo_drive_swing, met on the schematic: 648.795 mV (at least 500) at ff_passive_wcs
row lo_crossing, missed on the schematic: 42.6098 % (at least 44, at most 56) at ff_passive_wcs
row lo_edge_speed, met on the schematic: 97.43 ps (at most 120) at ff_passive_wcs
row lo_edges_alike, missed on the schematic: 2.0035 (at most 1.3) at ff_passive_wcs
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
core_op ss_lv_cold: vb_rf_v=0.83038, vb_q_v=1.0399, vb_lo_v=0.83948, vb_if_v=0.95019, ifc_dc_v=0.81026, if_dc_v=0.48326, id_rf_ma=0.52191, id_tail_ma=1.0438, idd_op_ma=3.5572, tail_vds_op_v=0.21155, rf_vds_op_v=0.17485, vdsat_rf_v=0.14244, vdsat_tail_v=0.12158, rf_vds_min_v=0.23247, tail_vds_min_v=0.21335, rf_margin_v=0.090029, tail_margin_v=0.09177
row core_rf_headroom, met on the schematic: 0.0900293 V (at least 0.05) at ss_lv_cold
row core_tail_headroom, met on the schematic: 0.0917702 V (at least 0.05) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_lv_hot --out build/crossings/core_op.ff_lv_hot
core_op ff_lv_hot: vb_rf_v=0.79328, vb_q_v=1.024, vb_lo_v=0.7456, vb_if_v=0.94103, ifc_dc_v=0.73545, if_dc_v=0.59778, id_rf_ma=0.63927, id_tail_ma=1.2785, idd_op_ma=4.3779, tail_vds_op_v=0.30948, rf_vds_op_v=0.17883, vdsat_rf_v=0.18628, vdsat_tail_v=0.16637, rf_vds_min_v=0.20999, tail_vds_min_v=0.31246, rf_margin_v=0.023709, tail_margin_v=0.14609
row core_rf_headroom, missed on the schematic: 0.0237086 V (at least 0.05) at ff_lv_hot
row core_tail_headroom, met on the schematic: 0.146089 V (at least 0.05) at ff_lv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ss_hv_cold --out build/crossings/core_op.ss_hv_cold
core_op ss_hv_cold: vb_rf_v=0.90831, vb_q_v=1.26, vb_lo_v=0.91311, vb_if_v=1.1786, ifc_dc_v=1.0446, if_dc_v=0.68078, id_rf_ma=0.55995, id_tail_ma=1.1199, idd_op_ma=4.0318, tail_vds_op_v=0.2874, rf_vds_op_v=0.30163, vdsat_rf_v=0.14025, vdsat_tail_v=0.12158, rf_vds_min_v=0.36847, tail_vds_min_v=0.28843, rf_margin_v=0.22821, tail_margin_v=0.16686
row core_rf_headroom, met on the schematic: 0.228211 V (at least 0.05) at ss_hv_cold
row core_tail_headroom, met on the schematic: 0.166855 V (at least 0.05) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_hv_hot --out build/crossings/core_op.ff_hv_hot
core_op ff_hv_hot: vb_rf_v=0.88821, vb_q_v=1.2482, vb_lo_v=0.8103, vb_if_v=1.1703, ifc_dc_v=0.96422, if_dc_v=0.7963, id_rf_ma=0.68073, id_tail_ma=1.3615, idd_op_ma=4.8323, tail_vds_op_v=0.40292, rf_vds_op_v=0.28997, vdsat_rf_v=0.18336, vdsat_tail_v=0.16637, rf_vds_min_v=0.33104, tail_vds_min_v=0.40501, rf_margin_v=0.14769, tail_margin_v=0.23864
row core_rf_headroom, met on the schematic: 0.147685 V (at least 0.05) at ff_hv_hot
row core_tail_headroom, met on the schematic: 0.238635 V (at least 0.05) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ss_passive_bcs --out build/crossings/core_op.ss_passive_bcs
core_op ss_passive_bcs: vb_rf_v=0.80268, vb_q_v=1.0283, vb_lo_v=0.7817, vb_if_v=0.96047, ifc_dc_v=0.80951, if_dc_v=0.53959, id_rf_ma=0.5592, id_tail_ma=1.1184, idd_op_ma=3.7891, tail_vds_op_v=0.22844, rf_vds_op_v=0.18587, vdsat_rf_v=0.17157, vdsat_tail_v=0.16379, rf_vds_min_v=0.23147, tail_vds_min_v=0.23188, rf_margin_v=0.059893, tail_margin_v=0.068089
row core_rf_headroom, met on the schematic: 0.059893 V (at least 0.05) at ss_passive_bcs
row core_tail_headroom, met on the schematic: 0.0680895 V (at least 0.05) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_passive_wcs --out build/crossings/core_op.ff_passive_wcs
core_op ff_passive_wcs: vb_rf_v=0.81384, vb_q_v=1.0296, vb_lo_v=0.80821, vb_if_v=0.92982, ifc_dc_v=0.73783, if_dc_v=0.54173, id_rf_ma=0.60047, id_tail_ma=1.2009, idd_op_ma=4.1568, tail_vds_op_v=0.28251, rf_vds_op_v=0.17232, vdsat_rf_v=0.15654, vdsat_tail_v=0.12419, rf_vds_min_v=0.21717, tail_vds_min_v=0.28397, rf_margin_v=0.060636, tail_margin_v=0.15978
row core_rf_headroom, met on the schematic: 0.0606364 V (at least 0.05) at ff_passive_wcs
row core_tail_headroom, met on the schematic: 0.159781 V (at least 0.05) at ff_passive_wcs
(exit status 0)
```

### stress

```
$ signoff sim signoff/crossings.toml stress --corner ss_lv_cold --out build/crossings/stress.ss_lv_cold
stress ss_lv_cold: core_xm0_vgs_v=0.42833, core_xm0_vgd_v=0.21578, core_xm0_vds_v=0.22338, core_xm0_vgb_v=0.42833, core_xm1_vgs_v=0.62721, core_xm1_vgd_v=0.45811, core_xm1_vds_v=0.36712, core_xm1_vgb_v=0.84342, core_xm2_vgs_v=0.62721, core_xm2_vgd_v=0.45002, core_xm2_vds_v=0.36758, core_xm2_vgb_v=0.84343, core_xm3_vgs_v=0.78787, core_xm3_vgd_v=0.56561, core_xm3_vds_v=0.43451, core_xm3_vgb_v=1.3313, core_xm4_vgs_v=0.78541, core_xm4_vgd_v=0.57169, core_xm4_vds_v=0.43459, core_xm4_vgb_v=1.3316, core_xm5_vgs_v=0.78428, core_xm5_vgd_v=0.56952, core_xm5_vds_v=0.43272, core_xm5_vgb_v=1.3316, core_xm6_vgs_v=0.78449, core_xm6_vgd_v=0.56842, core_xm6_vds_v=0.4328, core_xm6_vgb_v=1.3313, core_xm7_vgs_v=0.76812, core_xm7_vgd_v=0.2758 and 19 more
row device_stress, met on the schematic: 1.331638 V (at most 1.65) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_lv_hot --out build/crossings/stress.ff_lv_hot
stress ff_lv_hot: core_xm0_vgs_v=0.28154, core_xm0_vgd_v=0.044824, core_xm0_vds_v=0.32295, core_xm0_vgb_v=0.28154, core_xm1_vgs_v=0.49155, core_xm1_vgd_v=0.31686, core_xm1_vds_v=0.33226, core_xm1_vgb_v=0.80616, core_xm2_vgs_v=0.49151, core_xm2_vgd_v=0.30903, core_xm2_vds_v=0.33241, core_xm2_vgb_v=0.8062, core_xm3_vgs_v=0.72549, core_xm3_vgd_v=0.63924, core_xm3_vds_v=0.25574, core_xm3_vgb_v=1.3396, core_xm4_vgs_v=0.72691, core_xm4_vgd_v=0.64344, core_xm4_vds_v=0.2558, core_xm4_vgb_v=1.3399, core_xm5_vgs_v=0.72827, core_xm5_vgd_v=0.64275, core_xm5_vds_v=0.25412, core_xm5_vgb_v=1.3399, core_xm6_vgs_v=0.72498, core_xm6_vgd_v=0.64029, core_xm6_vds_v=0.25419, core_xm6_vgb_v=1.3396, core_xm7_vgs_v=0.70658, core_xm7_vgd_v=0.27898 and 19 more
row device_stress, met on the schematic: 1.339892 V (at most 1.65) at ff_lv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ss_hv_cold --out build/crossings/stress.ss_hv_cold
stress ss_hv_cold: core_xm0_vgs_v=0.42837, core_xm0_vgd_v=0.1406, core_xm0_vds_v=0.29891, core_xm0_vgb_v=0.42837, core_xm1_vgs_v=0.62986, core_xm1_vgd_v=0.33274, core_xm1_vds_v=0.51079, core_xm1_vgb_v=0.92205, core_xm2_vgs_v=0.62988, core_xm2_vgd_v=0.32473, core_xm2_vds_v=0.51119, core_xm2_vgb_v=0.92205, core_xm3_vgs_v=0.81092, core_xm3_vgd_v=0.56994, core_xm3_vds_v=0.46556, core_xm3_vgb_v=1.5687, core_xm4_vgs_v=0.80768, core_xm4_vgd_v=0.57612, core_xm4_vds_v=0.46565, core_xm4_vgb_v=1.569, core_xm5_vgs_v=0.80645, core_xm5_vgd_v=0.57454, core_xm5_vds_v=0.46356, core_xm5_vgb_v=1.569, core_xm6_vgs_v=0.80682, core_xm6_vgd_v=0.57282, core_xm6_vds_v=0.46366, core_xm6_vgb_v=1.5687, core_xm7_vgs_v=0.79692, core_xm7_vgd_v=0.28346 and 19 more
row device_stress, met on the schematic: 1.569006 V (at most 1.65) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_hv_hot --out build/crossings/stress.ff_hv_hot
stress ff_hv_hot: core_xm0_vgs_v=0.28177, core_xm0_vgd_v=0.1377, core_xm0_vds_v=0.41588, core_xm0_vgb_v=0.28177, core_xm1_vgs_v=0.49359, core_xm1_vgd_v=0.20694, core_xm1_vds_v=0.46368, core_xm1_vgb_v=0.90169, core_xm2_vgs_v=0.49358, core_xm2_vgd_v=0.19907, core_xm2_vds_v=0.46384, core_xm2_vgb_v=0.90176, core_xm3_vgs_v=0.74814, core_xm3_vgd_v=0.65651, core_xm3_vds_v=0.27965, core_xm3_vgb_v=1.5832, core_xm4_vgs_v=0.74898, core_xm4_vgd_v=0.66151, core_xm4_vds_v=0.27973, core_xm4_vgb_v=1.5835, core_xm5_vgs_v=0.75101, core_xm5_vgd_v=0.66128, core_xm5_vds_v=0.27779, core_xm5_vgb_v=1.5835, core_xm6_vgs_v=0.74705, core_xm6_vgd_v=0.65816, core_xm6_vds_v=0.27787, core_xm6_vgb_v=1.5832, core_xm7_vgs_v=0.7355, core_xm7_vgd_v=0.29179 and 19 more
row device_stress, met on the schematic: 1.583517 V (at most 1.65) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ss_passive_bcs --out build/crossings/stress.ss_passive_bcs
stress ss_passive_bcs: core_xm0_vgs_v=0.3767, core_xm0_vgd_v=0.14645, core_xm0_vds_v=0.24082, core_xm0_vgb_v=0.3767, core_xm1_vgs_v=0.5817, core_xm1_vgd_v=0.40114, core_xm1_vds_v=0.34732, core_xm1_vgb_v=0.81514, core_xm2_vgs_v=0.58125, core_xm2_vgd_v=0.39278, core_xm2_vds_v=0.34769, core_xm2_vgb_v=0.81517, core_xm3_vgs_v=0.75598, core_xm3_vgd_v=0.52644, core_xm3_vds_v=0.40431, core_xm3_vgb_v=1.2997, core_xm4_vgs_v=0.75342, core_xm4_vgd_v=0.53113, core_xm4_vds_v=0.40441, core_xm4_vgb_v=1.2999, core_xm5_vgs_v=0.75187, core_xm5_vgd_v=0.53007, core_xm5_vds_v=0.40257, core_xm5_vgb_v=1.2999, core_xm6_vgs_v=0.7524, core_xm6_vgd_v=0.52766, core_xm6_vds_v=0.40264, core_xm6_vgb_v=1.2997, core_xm7_vgs_v=0.78594, core_xm7_vgd_v=0.29154 and 19 more
row device_stress, met on the schematic: 1.299908 V (at most 1.65) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_passive_wcs --out build/crossings/stress.ff_passive_wcs
stress ff_passive_wcs: core_xm0_vgs_v=0.33391, core_xm0_vgd_v=0.050613, core_xm0_vds_v=0.29596, core_xm0_vgb_v=0.33391, core_xm1_vgs_v=0.54031, core_xm1_vgd_v=0.3721, core_xm1_vds_v=0.36664, core_xm1_vgb_v=0.82753, core_xm2_vgs_v=0.5403, core_xm2_vgd_v=0.36441, core_xm2_vds_v=0.36698, core_xm2_vgb_v=0.82759, core_xm3_vgs_v=0.75248, core_xm3_vgd_v=0.67226, core_xm3_vds_v=0.29301, core_xm3_vgb_v=1.3674, core_xm4_vgs_v=0.75314, core_xm4_vgd_v=0.67719, core_xm4_vds_v=0.29309, core_xm4_vgb_v=1.368, core_xm5_vgs_v=0.75476, core_xm5_vgd_v=0.67528, core_xm5_vds_v=0.29115, core_xm5_vgb_v=1.368, core_xm6_vgs_v=0.75155, core_xm6_vgd_v=0.67421, core_xm6_vds_v=0.29124, core_xm6_vgb_v=1.3674, core_xm7_vgs_v=0.69294, core_xm7_vgd_v=0.27257 and 19 more
row device_stress, met on the schematic: 1.367953 V (at most 1.65) at ff_passive_wcs
(exit status 0)
```

### conversion

```
$ signoff sim signoff/crossings.toml conversion --corner ss_lv_cold --out build/crossings/conversion.ss_lv_cold
conversion ss_lv_cold: total_mw=4.0263, gain_db=7.4803, if_mv=45.872, rf_mv=19.388
row gain, met on the schematic: 7.48032 dB (at least 3) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_lv_hot --out build/crossings/conversion.ff_lv_hot
conversion ff_lv_hot: total_mw=4.8498, gain_db=4.4578, if_mv=32.318, rf_mv=19.344
row gain, met on the schematic: 4.45785 dB (at least 3) at ff_lv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ss_hv_cold --out build/crossings/conversion.ss_hv_cold
conversion ss_hv_cold: total_mw=5.5523, gain_db=8.0075, if_mv=48.709, rf_mv=19.375
row gain, met on the schematic: 8.00749 dB (at least 3) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_hv_hot --out build/crossings/conversion.ff_hv_hot
conversion ff_hv_hot: total_mw=6.546, gain_db=5.1011, if_mv=34.774, rf_mv=19.328
row gain, met on the schematic: 5.10113 dB (at least 3) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ss_passive_bcs --out build/crossings/conversion.ss_passive_bcs
conversion ss_passive_bcs: total_mw=4.2454, gain_db=5.2737, if_mv=35.649, rf_mv=19.425
row gain, met on the schematic: 5.27374 dB (at least 3) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_passive_wcs --out build/crossings/conversion.ff_passive_wcs
conversion ff_passive_wcs: total_mw=4.6366, gain_db=6.5928, if_mv=41.134, rf_mv=19.256
row gain, met on the schematic: 6.59284 dB (at least 3) at ff_passive_wcs
(exit status 0)
```
