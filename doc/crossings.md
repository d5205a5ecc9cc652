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
to 390 ohm and the run below has 1.634 V there. The run below misses three rows, each on
signoff/pending with its cause: lo_edges_alike at every crossing (as at the
specification's corners), lo_crossing at ff_passive_wcs (42.8%), and core_rf_headroom at
ff_lv_hot (23 mV). Every other row holds at every crossing; the gain stays at 4.10 dB or
more.

## Runs

Made by tools/crossings on 2026-12-24 at commit bf6635e.

### lo_drive

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_lv_cold --out build/crossings/lo_drive.ss_lv_cold
lo_drive ss_lv_cold: lo_swing_mv=561.46, lo_rise_ps=39.85, lo_cm_err_mv=0.68232, lo_buffer_ma=1.514, lo_gate_swing_mv=368.79, tail_vds_op_mv=199.53, tail_vds_min_mv=235.67, lo_qp_rise_ps=99.02, lo_qp_fall_ps=45.26, lo_qn_rise_ps=99.02, lo_qn_fall_ps=45.29, lo_edge_mismatch_ps=53.76, lo_edge_ratio=2.1878, lo_edge_max_ps=99.02, lo_cross_rise_pct=48.894, lo_cross_fall_pct=48.757, lo_cross_pct=48.757, lo_cross_err_pct=1.2426, lo_gate_peak_v=1.3606, quad_src_dip_mv=72.636, tail_vdsat_mv=121.58, tail_margin_mv=114.09
row lo_drive_swing, met on the schematic: 561.457 mV (at least 500) at ss_lv_cold
row lo_crossing, met on the schematic: 48.7574 % (at least 44, at most 56) at ss_lv_cold
row lo_edge_speed, met on the schematic: 99.02 ps (at most 120) at ss_lv_cold
row lo_edges_alike, missed on the schematic: 2.1878 (at most 1.3) at ss_lv_cold
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_lv_hot --out build/crossings/lo_drive.ff_lv_hot
lo_drive ff_lv_hot: lo_swing_mv=612.77, lo_rise_ps=42.03, lo_cm_err_mv=0.47321, lo_buffer_ma=1.732, lo_gate_swing_mv=365.75, tail_vds_op_mv=248.7, tail_vds_min_mv=267.5, lo_qp_rise_ps=89.68, lo_qp_fall_ps=51.12, lo_qn_rise_ps=89.69, lo_qn_fall_ps=51.12, lo_edge_mismatch_ps=38.57, lo_edge_ratio=1.7545, lo_edge_max_ps=89.69, lo_cross_rise_pct=44.952, lo_cross_fall_pct=45.027, lo_cross_pct=44.952, lo_cross_err_pct=5.048, lo_gate_peak_v=1.3808, quad_src_dip_mv=78.356, tail_vdsat_mv=166.37, tail_margin_mv=101.13
row lo_drive_swing, met on the schematic: 612.771 mV (at least 500) at ff_lv_hot
row lo_crossing, met on the schematic: 44.952 % (at least 44, at most 56) at ff_lv_hot
row lo_edge_speed, met on the schematic: 89.69 ps (at most 120) at ff_lv_hot
row lo_edges_alike, missed on the schematic: 1.7545 (at most 1.3) at ff_lv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_hv_cold --out build/crossings/lo_drive.ss_hv_cold
lo_drive ss_hv_cold: lo_swing_mv=597.18, lo_rise_ps=39.97, lo_cm_err_mv=0.88984, lo_buffer_ma=1.6087, lo_gate_swing_mv=368.63, tail_vds_op_mv=268.74, tail_vds_min_mv=305.43, lo_qp_rise_ps=95.87, lo_qp_fall_ps=46.1, lo_qn_rise_ps=95.88, lo_qn_fall_ps=46.12, lo_edge_mismatch_ps=49.77, lo_edge_ratio=2.0796, lo_edge_max_ps=95.88, lo_cross_rise_pct=49.462, lo_cross_fall_pct=49.326, lo_cross_pct=49.326, lo_cross_err_pct=0.67366, lo_gate_peak_v=1.6153, quad_src_dip_mv=83.431, tail_vdsat_mv=121.58, tail_margin_mv=183.86
row lo_drive_swing, met on the schematic: 597.176 mV (at least 500) at ss_hv_cold
row lo_crossing, met on the schematic: 49.3263 % (at least 44, at most 56) at ss_hv_cold
row lo_edge_speed, met on the schematic: 95.88 ps (at most 120) at ss_hv_cold
row lo_edges_alike, missed on the schematic: 2.07961 (at most 1.3) at ss_hv_cold
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_hv_hot --out build/crossings/lo_drive.ff_hv_hot
lo_drive ff_hv_hot: lo_swing_mv=658.71, lo_rise_ps=43.15, lo_cm_err_mv=0.70522, lo_buffer_ma=1.8235, lo_gate_swing_mv=365.89, tail_vds_op_mv=313.73, tail_vds_min_mv=338.51, lo_qp_rise_ps=90.11, lo_qp_fall_ps=56.19, lo_qn_rise_ps=90.13, lo_qn_fall_ps=56.22, lo_edge_mismatch_ps=33.92, lo_edge_ratio=1.6037, lo_edge_max_ps=90.13, lo_cross_rise_pct=47.574, lo_cross_fall_pct=47.562, lo_cross_pct=47.562, lo_cross_err_pct=2.4383, lo_gate_peak_v=1.6393, quad_src_dip_mv=87.335, tail_vdsat_mv=166.37, tail_margin_mv=172.14
row lo_drive_swing, met on the schematic: 658.712 mV (at least 500) at ff_hv_hot
row lo_crossing, met on the schematic: 47.5617 % (at least 44, at most 56) at ff_hv_hot
row lo_edge_speed, met on the schematic: 90.13 ps (at most 120) at ff_hv_hot
row lo_edges_alike, missed on the schematic: 1.60367 (at most 1.3) at ff_hv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_passive_bcs --out build/crossings/lo_drive.ss_passive_bcs
lo_drive ss_passive_bcs: lo_swing_mv=526.3, lo_rise_ps=37.7, lo_cm_err_mv=0.65204, lo_buffer_ma=1.5671, lo_gate_swing_mv=367.46, tail_vds_op_mv=194, tail_vds_min_mv=225.64, lo_qp_rise_ps=88.85, lo_qp_fall_ps=43.67, lo_qn_rise_ps=88.85, lo_qn_fall_ps=43.69, lo_edge_mismatch_ps=45.18, lo_edge_ratio=2.0346, lo_edge_max_ps=88.85, lo_cross_rise_pct=49.446, lo_cross_fall_pct=49.537, lo_cross_pct=49.446, lo_cross_err_pct=0.55412, lo_gate_peak_v=1.3392, quad_src_dip_mv=64.19, tail_vdsat_mv=163.79, tail_margin_mv=61.852
row lo_drive_swing, met on the schematic: 526.3 mV (at least 500) at ss_passive_bcs
row lo_crossing, met on the schematic: 49.4459 % (at least 44, at most 56) at ss_passive_bcs
row lo_edge_speed, met on the schematic: 88.85 ps (at most 120) at ss_passive_bcs
row lo_edges_alike, missed on the schematic: 2.03458 (at most 1.3) at ss_passive_bcs
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_passive_wcs --out build/crossings/lo_drive.ff_passive_wcs
lo_drive ff_passive_wcs: lo_swing_mv=647.8, lo_rise_ps=44.27, lo_cm_err_mv=0.36795, lo_buffer_ma=1.6799, lo_gate_swing_mv=366.48, tail_vds_op_mv=254.82, tail_vds_min_mv=273.88, lo_qp_rise_ps=97.33, lo_qp_fall_ps=49.51, lo_qn_rise_ps=97.33, lo_qn_fall_ps=49.55, lo_edge_mismatch_ps=47.82, lo_edge_ratio=1.9659, lo_edge_max_ps=97.33, lo_cross_rise_pct=42.865, lo_cross_fall_pct=42.777, lo_cross_pct=42.777, lo_cross_err_pct=7.223, lo_gate_peak_v=1.4038, quad_src_dip_mv=93.651, tail_vdsat_mv=124.19, tail_margin_mv=149.69
row lo_drive_swing, met on the schematic: 647.8 mV (at least 500) at ff_passive_wcs
row lo_crossing, missed on the schematic: 42.777 % (at least 44, at most 56) at ff_passive_wcs
row lo_edge_speed, met on the schematic: 97.33 ps (at most 120) at ff_passive_wcs
row lo_edges_alike, missed on the schematic: 1.96587 (at most 1.3) at ff_passive_wcs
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
core_op ss_lv_cold: vb_rf_v=0.83038, vb_q_v=1.0597, vb_lo_v=0.83948, vb_if_v=0.95019, ifc_dc_v=0.77851, if_dc_v=0.48326, id_rf_ma=0.56173, id_tail_ma=1.1235, idd_op_ma=3.6483, tail_vds_op_v=0.20805, rf_vds_op_v=0.18652, vdsat_rf_v=0.14435, vdsat_tail_v=0.12158, rf_vds_min_v=0.23708, tail_vds_min_v=0.2092, rf_margin_v=0.09273, tail_margin_v=0.087621
row core_rf_headroom, met on the schematic: 0.0927303 V (at least 0.05) at ss_lv_cold
row core_tail_headroom, met on the schematic: 0.0876211 V (at least 0.05) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_lv_hot --out build/crossings/core_op.ff_lv_hot
core_op ff_lv_hot: vb_rf_v=0.79328, vb_q_v=1.0586, vb_lo_v=0.7456, vb_if_v=0.94103, ifc_dc_v=0.69525, if_dc_v=0.59778, id_rf_ma=0.68879, id_tail_ma=1.3776, idd_op_ma=4.4843, tail_vds_op_v=0.30622, rf_vds_op_v=0.19723, vdsat_rf_v=0.18774, vdsat_tail_v=0.16637, rf_vds_min_v=0.21106, tail_vds_min_v=0.30724, rf_margin_v=0.023317, tail_margin_v=0.14087
row core_rf_headroom, missed on the schematic: 0.0233171 V (at least 0.05) at ff_lv_hot
row core_tail_headroom, met on the schematic: 0.140873 V (at least 0.05) at ff_lv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ss_hv_cold --out build/crossings/core_op.ss_hv_cold
core_op ss_hv_cold: vb_rf_v=0.90831, vb_q_v=1.298, vb_lo_v=0.91311, vb_if_v=1.1786, ifc_dc_v=1.01, if_dc_v=0.68078, id_rf_ma=0.60315, id_tail_ma=1.2063, idd_op_ma=4.1306, tail_vds_op_v=0.28439, rf_vds_op_v=0.32789, vdsat_rf_v=0.14191, vdsat_tail_v=0.12158, rf_vds_min_v=0.38621, tail_vds_min_v=0.2847, rf_margin_v=0.2443, tail_margin_v=0.16313
row core_rf_headroom, met on the schematic: 0.244302 V (at least 0.05) at ss_hv_cold
row core_tail_headroom, met on the schematic: 0.163126 V (at least 0.05) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_hv_hot --out build/crossings/core_op.ff_hv_hot
core_op ff_hv_hot: vb_rf_v=0.88821, vb_q_v=1.2971, vb_lo_v=0.8103, vb_if_v=1.1703, ifc_dc_v=0.92101, if_dc_v=0.7963, id_rf_ma=0.73377, id_tail_ma=1.4675, idd_op_ma=4.9464, tail_vds_op_v=0.39984, rf_vds_op_v=0.31926, vdsat_rf_v=0.18471, vdsat_tail_v=0.16637, rf_vds_min_v=0.33886, tail_vds_min_v=0.40015, rf_margin_v=0.15415, tail_margin_v=0.23378
row core_rf_headroom, met on the schematic: 0.154151 V (at least 0.05) at ff_hv_hot
row core_tail_headroom, met on the schematic: 0.23378 V (at least 0.05) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ss_passive_bcs --out build/crossings/core_op.ss_passive_bcs
core_op ss_passive_bcs: vb_rf_v=0.80268, vb_q_v=1.0615, vb_lo_v=0.7817, vb_if_v=0.96047, ifc_dc_v=0.77792, if_dc_v=0.53959, id_rf_ma=0.60233, id_tail_ma=1.2047, idd_op_ma=3.8848, tail_vds_op_v=0.22542, rf_vds_op_v=0.20652, vdsat_rf_v=0.17294, vdsat_tail_v=0.16379, rf_vds_min_v=0.24562, tail_vds_min_v=0.22795, rf_margin_v=0.072676, tail_margin_v=0.064161
row core_rf_headroom, met on the schematic: 0.072676 V (at least 0.05) at ss_passive_bcs
row core_tail_headroom, met on the schematic: 0.0641615 V (at least 0.05) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_passive_wcs --out build/crossings/core_op.ff_passive_wcs
core_op ff_passive_wcs: vb_rf_v=0.81384, vb_q_v=1.0566, vb_lo_v=0.80821, vb_if_v=0.92982, ifc_dc_v=0.69735, if_dc_v=0.54173, id_rf_ma=0.64667, id_tail_ma=1.2933, idd_op_ma=4.2587, tail_vds_op_v=0.27918, rf_vds_op_v=0.18784, vdsat_rf_v=0.15831, vdsat_tail_v=0.12419, rf_vds_min_v=0.21328, tail_vds_min_v=0.27916, rf_margin_v=0.054969, tail_margin_v=0.15496
row core_rf_headroom, met on the schematic: 0.0549691 V (at least 0.05) at ff_passive_wcs
row core_tail_headroom, met on the schematic: 0.154964 V (at least 0.05) at ff_passive_wcs
(exit status 0)
```

### stress

```
$ signoff sim signoff/crossings.toml stress --corner ss_lv_cold --out build/crossings/stress.ss_lv_cold
stress ss_lv_cold: core_xm0_vgs_v=0.42827, core_xm0_vgd_v=0.21983, core_xm0_vds_v=0.21957, core_xm0_vgb_v=0.42827, core_xm1_vgs_v=0.63139, core_xm1_vgd_v=0.45048, core_xm1_vds_v=0.3801, core_xm1_vgb_v=0.84356, core_xm2_vgs_v=0.63139, core_xm2_vgd_v=0.44219, core_xm2_vds_v=0.38063, core_xm2_vgb_v=0.84358, core_xm3_vgs_v=0.79978, core_xm3_vgd_v=0.62187, core_xm3_vds_v=0.39516, core_xm3_vgb_v=1.3565, core_xm4_vgs_v=0.7999, core_xm4_vgd_v=0.62604, core_xm4_vds_v=0.39524, core_xm4_vgb_v=1.3568, core_xm5_vgs_v=0.79838, core_xm5_vgd_v=0.6235, core_xm5_vds_v=0.39325, core_xm5_vgb_v=1.3568, core_xm6_vgs_v=0.79897, core_xm6_vgd_v=0.62296, core_xm6_vds_v=0.39333, core_xm6_vgb_v=1.3565, core_xm7_vgs_v=0.76819, core_xm7_vgd_v=0.28485 and 19 more
row device_stress, met on the schematic: 1.356815 V (at most 1.65) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_lv_hot --out build/crossings/stress.ff_lv_hot
stress ff_lv_hot: core_xm0_vgs_v=0.28146, core_xm0_vgd_v=0.038245, core_xm0_vds_v=0.3164, core_xm0_vgb_v=0.28146, core_xm1_vgs_v=0.49669, core_xm1_vgd_v=0.30255, core_xm1_vds_v=0.32137, core_xm1_vgb_v=0.80594, core_xm2_vgs_v=0.49664, core_xm2_vgd_v=0.29609, core_xm2_vds_v=0.3216, core_xm2_vgb_v=0.80595, core_xm3_vgs_v=0.77887, core_xm3_vgd_v=0.71139, core_xm3_vds_v=0.20115, core_xm3_vgb_v=1.3763, core_xm4_vgs_v=0.78124, core_xm4_vgd_v=0.71382, core_xm4_vds_v=0.20126, core_xm4_vgb_v=1.3766, core_xm5_vgs_v=0.78162, core_xm5_vgd_v=0.71303, core_xm5_vds_v=0.19932, core_xm5_vgb_v=1.3766, core_xm6_vgs_v=0.77906, core_xm6_vgd_v=0.71164, core_xm6_vds_v=0.19939, core_xm6_vgb_v=1.3763, core_xm7_vgs_v=0.70644, core_xm7_vgd_v=0.26173 and 19 more
row device_stress, met on the schematic: 1.376629 V (at most 1.65) at ff_lv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ss_hv_cold --out build/crossings/stress.ss_hv_cold
stress ss_hv_cold: core_xm0_vgs_v=0.42831, core_xm0_vgd_v=0.14422, core_xm0_vds_v=0.29545, core_xm0_vgb_v=0.42831, core_xm1_vgs_v=0.63363, core_xm1_vgd_v=0.31005, core_xm1_vds_v=0.53713, core_xm1_vgb_v=0.92219, core_xm2_vgs_v=0.6336, core_xm2_vgd_v=0.30186, core_xm2_vds_v=0.53758, core_xm2_vgb_v=0.92223, core_xm3_vgs_v=0.82597, core_xm3_vgd_v=0.64643, core_xm3_vds_v=0.40832, core_xm3_vgb_v=1.6114, core_xm4_vgs_v=0.82586, core_xm4_vgd_v=0.65124, core_xm4_vds_v=0.40842, core_xm4_vgb_v=1.6117, core_xm5_vgs_v=0.82416, core_xm5_vgd_v=0.64863, core_xm5_vds_v=0.40621, core_xm5_vgb_v=1.6117, core_xm6_vgs_v=0.82495, core_xm6_vgd_v=0.64796, core_xm6_vds_v=0.40631, core_xm6_vgb_v=1.6114, core_xm7_vgs_v=0.79701, core_xm7_vgd_v=0.30629 and 19 more
row device_stress, met on the schematic: 1.611693 V (at most 1.65) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_hv_hot --out build/crossings/stress.ff_hv_hot
stress ff_hv_hot: core_xm0_vgs_v=0.28167, core_xm0_vgd_v=0.1312, core_xm0_vds_v=0.40943, core_xm0_vgb_v=0.28167, core_xm1_vgs_v=0.4984, core_xm1_vgd_v=0.18151, core_xm1_vds_v=0.45577, core_xm1_vgb_v=0.90144, core_xm2_vgs_v=0.49833, core_xm2_vgd_v=0.17332, core_xm2_vds_v=0.45602, core_xm2_vgb_v=0.90146, core_xm3_vgs_v=0.81243, core_xm3_vgd_v=0.74474, core_xm3_vds_v=0.21095, core_xm3_vgb_v=1.6339, core_xm4_vgs_v=0.81495, core_xm4_vgd_v=0.74807, core_xm4_vds_v=0.21103, core_xm4_vgb_v=1.6342, core_xm5_vgs_v=0.81587, core_xm5_vgd_v=0.74695, core_xm5_vds_v=0.20899, core_xm5_vgb_v=1.6342, core_xm6_vgs_v=0.81271, core_xm6_vgd_v=0.74506, core_xm6_vds_v=0.20907, core_xm6_vgb_v=1.6339, core_xm7_vgs_v=0.73535, core_xm7_vgd_v=0.2776 and 19 more
row device_stress, met on the schematic: 1.634241 V (at most 1.65) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ss_passive_bcs --out build/crossings/stress.ss_passive_bcs
stress ss_passive_bcs: core_xm0_vgs_v=0.37664, core_xm0_vgd_v=0.14945, core_xm0_vds_v=0.23699, core_xm0_vgb_v=0.37664, core_xm1_vgs_v=0.5852, core_xm1_vgd_v=0.38411, core_xm1_vds_v=0.36666, core_xm1_vgb_v=0.81519, core_xm2_vgs_v=0.58519, core_xm2_vgd_v=0.37549, core_xm2_vds_v=0.36712, core_xm2_vgb_v=0.81525, core_xm3_vgs_v=0.77244, core_xm3_vgd_v=0.59483, core_xm3_vds_v=0.35572, core_xm3_vgb_v=1.3367, core_xm4_vgs_v=0.77292, core_xm4_vgd_v=0.59779, core_xm4_vds_v=0.35582, core_xm4_vgb_v=1.3369, core_xm5_vgs_v=0.77137, core_xm5_vgd_v=0.59639, core_xm5_vds_v=0.35374, core_xm5_vgb_v=1.3369, core_xm6_vgs_v=0.77182, core_xm6_vgd_v=0.59493, core_xm6_vds_v=0.35382, core_xm6_vgb_v=1.3367, core_xm7_vgs_v=0.78599, core_xm7_vgd_v=0.30702 and 19 more
row device_stress, met on the schematic: 1.336871 V (at most 1.65) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_passive_wcs --out build/crossings/stress.ff_passive_wcs
stress ff_passive_wcs: core_xm0_vgs_v=0.33384, core_xm0_vgd_v=0.055283, core_xm0_vds_v=0.2902, core_xm0_vgb_v=0.33384, core_xm1_vgs_v=0.54523, core_xm1_vgd_v=0.36064, core_xm1_vds_v=0.35576, core_xm1_vgb_v=0.82751, core_xm2_vgs_v=0.54514, core_xm2_vgd_v=0.35267, core_xm2_vds_v=0.35609, core_xm2_vgb_v=0.82754, core_xm3_vgs_v=0.79863, core_xm3_vgd_v=0.73698, core_xm3_vds_v=0.24106, core_xm3_vgb_v=1.3973, core_xm4_vgs_v=0.80053, core_xm4_vgd_v=0.74043, core_xm4_vds_v=0.24115, core_xm4_vgb_v=1.3978, core_xm5_vgs_v=0.80129, core_xm5_vgd_v=0.73904, core_xm5_vds_v=0.23907, core_xm5_vgb_v=1.3978, core_xm6_vgs_v=0.79873, core_xm6_vgd_v=0.73774, core_xm6_vds_v=0.23916, core_xm6_vgb_v=1.3973, core_xm7_vgs_v=0.69292, core_xm7_vgd_v=0.2561 and 19 more
row device_stress, met on the schematic: 1.397779 V (at most 1.65) at ff_passive_wcs
(exit status 0)
```

### conversion

```
$ signoff sim signoff/crossings.toml conversion --corner ss_lv_cold --out build/crossings/conversion.ss_lv_cold
conversion ss_lv_cold: total_mw=4.1271, gain_db=7.7602, if_mv=47.384, rf_mv=19.392
row gain, met on the schematic: 7.76017 dB (at least 3) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_lv_hot --out build/crossings/conversion.ff_lv_hot
conversion ff_lv_hot: total_mw=4.9642, gain_db=4.0961, if_mv=31.032, rf_mv=19.365
row gain, met on the schematic: 4.09615 dB (at least 3) at ff_lv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ss_hv_cold --out build/crossings/conversion.ss_hv_cold
conversion ss_hv_cold: total_mw=5.6855, gain_db=8.2347, if_mv=50.004, rf_mv=19.376
row gain, met on the schematic: 8.23472 dB (at least 3) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_hv_hot --out build/crossings/conversion.ff_hv_hot
conversion ff_hv_hot: total_mw=6.6965, gain_db=4.6279, if_mv=32.965, rf_mv=19.349
row gain, met on the schematic: 4.62788 dB (at least 3) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ss_passive_bcs --out build/crossings/conversion.ss_passive_bcs
conversion ss_passive_bcs: total_mw=4.3501, gain_db=5.4758, if_mv=36.484, rf_mv=19.423
row gain, met on the schematic: 5.47577 dB (at least 3) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_passive_wcs --out build/crossings/conversion.ff_passive_wcs
conversion ff_passive_wcs: total_mw=4.7474, gain_db=6.2381, if_mv=39.488, rf_mv=19.256
row gain, met on the schematic: 6.23813 dB (at least 3) at ff_passive_wcs
(exit status 0)
```
