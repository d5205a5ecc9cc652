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

## Runs

Made by tools/crossings on 2026-12-26 at commit 8b65c93 with uncommitted changes.

### lo_drive (signoff/crossings.toml)

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_lv_cold --out build/crossings/crossings.lo_drive.ss_lv_cold
lo_drive ss_lv_cold: lo_swing_mv=561.67, lo_rise_ps=39.76, lo_cm_err_mv=-1.0537, lo_buffer_ma=1.5138, lo_gate_swing_mv=368.79, tail_vds_op_mv=199.53, tail_vds_min_mv=235.64, lo_qp_rise_ps=99.04, lo_qp_fall_ps=45.12, lo_qn_rise_ps=99.08, lo_qn_fall_ps=45.16, lo_edge_mismatch_ps=53.92, lo_edge_ratio=2.195, lo_edge_max_ps=99.08, lo_cross_rise_pct=48.803, lo_cross_fall_pct=48.928, lo_cross_pct=48.803, lo_cross_err_pct=1.1975, lo_gate_peak_v=1.3357, quad_src_dip_mv=72.266, tail_vdsat_mv=121.58, tail_margin_mv=114.06
row lo_drive_swing, met on the schematic: 561.675 mV (at least 500) at ss_lv_cold
row lo_crossing, met on the schematic: 48.8025 % (at least 44, at most 56) at ss_lv_cold
row lo_edge_speed, met on the schematic: 99.08 ps (at most 120) at ss_lv_cold
row lo_edges_alike, missed on the schematic: 2.19504 (at most 1.3) at ss_lv_cold
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_lv_hot --out build/crossings/crossings.lo_drive.ff_lv_hot
lo_drive ff_lv_hot: lo_swing_mv=613.8, lo_rise_ps=41.81, lo_cm_err_mv=-0.5999, lo_buffer_ma=1.732, lo_gate_swing_mv=365.75, tail_vds_op_mv=248.7, tail_vds_min_mv=267.4, lo_qp_rise_ps=89.57, lo_qp_fall_ps=50, lo_qn_rise_ps=89.58, lo_qn_fall_ps=50.01, lo_edge_mismatch_ps=39.57, lo_edge_ratio=1.7914, lo_edge_max_ps=89.58, lo_cross_rise_pct=44.797, lo_cross_fall_pct=44.772, lo_cross_pct=44.772, lo_cross_err_pct=5.2284, lo_gate_peak_v=1.3437, quad_src_dip_mv=82.027, tail_vdsat_mv=166.37, tail_margin_mv=101.03
row lo_drive_swing, met on the schematic: 613.801 mV (at least 500) at ff_lv_hot
row lo_crossing, met on the schematic: 44.7716 % (at least 44, at most 56) at ff_lv_hot
row lo_edge_speed, met on the schematic: 89.58 ps (at most 120) at ff_lv_hot
row lo_edges_alike, missed on the schematic: 1.7914 (at most 1.3) at ff_lv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_hv_cold --out build/crossings/crossings.lo_drive.ss_hv_cold
lo_drive ss_hv_cold: lo_swing_mv=597.56, lo_rise_ps=39.85, lo_cm_err_mv=-0.95783, lo_buffer_ma=1.6087, lo_gate_swing_mv=368.63, tail_vds_op_mv=268.74, tail_vds_min_mv=305.38, lo_qp_rise_ps=95.88, lo_qp_fall_ps=45.87, lo_qn_rise_ps=95.91, lo_qn_fall_ps=45.9, lo_edge_mismatch_ps=50.01, lo_edge_ratio=2.0903, lo_edge_max_ps=95.91, lo_cross_rise_pct=49.394, lo_cross_fall_pct=49.447, lo_cross_pct=49.394, lo_cross_err_pct=0.60627, lo_gate_peak_v=1.5735, quad_src_dip_mv=82.887, tail_vdsat_mv=121.58, tail_margin_mv=183.81
row lo_drive_swing, met on the schematic: 597.56 mV (at least 500) at ss_hv_cold
row lo_crossing, met on the schematic: 49.3937 % (at least 44, at most 56) at ss_hv_cold
row lo_edge_speed, met on the schematic: 95.91 ps (at most 120) at ss_hv_cold
row lo_edges_alike, missed on the schematic: 2.09026 (at most 1.3) at ss_hv_cold
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_hv_hot --out build/crossings/crossings.lo_drive.ff_hv_hot
lo_drive ff_hv_hot: lo_swing_mv=660.02, lo_rise_ps=42.83, lo_cm_err_mv=-0.6525, lo_buffer_ma=1.8237, lo_gate_swing_mv=365.9, tail_vds_op_mv=313.73, tail_vds_min_mv=338.39, lo_qp_rise_ps=89.99, lo_qp_fall_ps=54.67, lo_qn_rise_ps=90.02, lo_qn_fall_ps=54.71, lo_edge_mismatch_ps=35.32, lo_edge_ratio=1.6461, lo_edge_max_ps=90.02, lo_cross_rise_pct=47.286, lo_cross_fall_pct=47.419, lo_cross_pct=47.286, lo_cross_err_pct=2.7141, lo_gate_peak_v=1.5886, quad_src_dip_mv=92.153, tail_vdsat_mv=166.37, tail_margin_mv=172.02
row lo_drive_swing, met on the schematic: 660.018 mV (at least 500) at ff_hv_hot
row lo_crossing, met on the schematic: 47.2859 % (at least 44, at most 56) at ff_hv_hot
row lo_edge_speed, met on the schematic: 90.02 ps (at most 120) at ff_hv_hot
row lo_edges_alike, missed on the schematic: 1.64606 (at most 1.3) at ff_hv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ss_passive_bcs --out build/crossings/crossings.lo_drive.ss_passive_bcs
lo_drive ss_passive_bcs: lo_swing_mv=526.66, lo_rise_ps=37.58, lo_cm_err_mv=-0.70113, lo_buffer_ma=1.5671, lo_gate_swing_mv=367.47, tail_vds_op_mv=194, tail_vds_min_mv=225.59, lo_qp_rise_ps=88.83, lo_qp_fall_ps=43.46, lo_qn_rise_ps=88.86, lo_qn_fall_ps=43.49, lo_edge_mismatch_ps=45.37, lo_edge_ratio=2.044, lo_edge_max_ps=88.86, lo_cross_rise_pct=49.488, lo_cross_fall_pct=49.364, lo_cross_pct=49.364, lo_cross_err_pct=0.63568, lo_gate_peak_v=1.303, quad_src_dip_mv=64.233, tail_vdsat_mv=163.79, tail_margin_mv=61.806
row lo_drive_swing, met on the schematic: 526.665 mV (at least 500) at ss_passive_bcs
row lo_crossing, met on the schematic: 49.3643 % (at least 44, at most 56) at ss_passive_bcs
row lo_edge_speed, met on the schematic: 88.86 ps (at most 120) at ss_passive_bcs
row lo_edges_alike, missed on the schematic: 2.04395 (at most 1.3) at ss_passive_bcs
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml lo_drive --corner ff_passive_wcs --out build/crossings/crossings.lo_drive.ff_passive_wcs
lo_drive ff_passive_wcs: lo_swing_mv=648.79, lo_rise_ps=44.12, lo_cm_err_mv=-0.65633, lo_buffer_ma=1.6797, lo_gate_swing_mv=366.48, tail_vds_op_mv=254.82, tail_vds_min_mv=273.82, lo_qp_rise_ps=97.43, lo_qp_fall_ps=48.63, lo_qn_rise_ps=97.43, lo_qn_fall_ps=48.66, lo_edge_mismatch_ps=48.8, lo_edge_ratio=2.0035, lo_edge_max_ps=97.43, lo_cross_rise_pct=42.707, lo_cross_fall_pct=42.61, lo_cross_pct=42.61, lo_cross_err_pct=7.3902, lo_gate_peak_v=1.3723, quad_src_dip_mv=95.245, tail_vdsat_mv=124.19, tail_margin_mv=149.63
row lo_drive_swing, met on the schematic: 648.795 mV (at least 500) at ff_passive_wcs
row lo_crossing, missed on the schematic: 42.6098 % (at least 44, at most 56) at ff_passive_wcs
row lo_edge_speed, met on the schematic: 97.43 ps (at most 120) at ff_passive_wcs
row lo_edges_alike, missed on the schematic: 2.0035 (at most 1.3) at ff_passive_wcs
(exit status 1)
```

### if_follower (signoff/crossings.toml)

```
$ signoff sim signoff/crossings.toml if_follower --corner ss_lv_cold --out build/crossings/crossings.if_follower.ss_lv_cold
if_follower ss_lv_cold: sink_vds_min_mv=351.63, sink_margin_mv=230.05, if_out_min_mv=351.63, follower_gain_db=-1.7242, if_buffer_ma=0.89667, if_pole_mhz=459.82
row if_sink_headroom, met on the schematic: 230.05 mV (at least 100) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml if_follower --corner ff_lv_hot --out build/crossings/crossings.if_follower.ff_lv_hot
if_follower ff_lv_hot: sink_vds_min_mv=482.24, sink_margin_mv=315.87, if_out_min_mv=482.24, follower_gain_db=-1.9119, if_buffer_ma=1.0494, if_pole_mhz=445.72
row if_sink_headroom, met on the schematic: 315.869 mV (at least 100) at ff_lv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml if_follower --corner ss_hv_cold --out build/crossings/crossings.if_follower.ss_hv_cold
if_follower ss_hv_cold: sink_vds_min_mv=564.92, sink_margin_mv=443.34, if_out_min_mv=564.92, follower_gain_db=-1.6273, if_buffer_ma=1.0165, if_pole_mhz=462.57
row if_sink_headroom, met on the schematic: 443.344 mV (at least 100) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml if_follower --corner ff_hv_hot --out build/crossings/crossings.if_follower.ff_hv_hot
if_follower ff_hv_hot: sink_vds_min_mv=695.87, sink_margin_mv=529.5, if_out_min_mv=695.87, follower_gain_db=-1.8194, if_buffer_ma=1.1514, if_pole_mhz=448.5
row if_sink_headroom, met on the schematic: 529.499 mV (at least 100) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml if_follower --corner ss_passive_bcs --out build/crossings/crossings.if_follower.ss_passive_bcs
if_follower ss_passive_bcs: sink_vds_min_mv=414.54, sink_margin_mv=250.75, if_out_min_mv=414.54, follower_gain_db=-1.9509, if_buffer_ma=0.94742, if_pole_mhz=543.7
row if_sink_headroom, met on the schematic: 250.755 mV (at least 100) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml if_follower --corner ff_passive_wcs --out build/crossings/crossings.if_follower.ff_passive_wcs
if_follower ff_passive_wcs: sink_vds_min_mv=420.32, sink_margin_mv=296.12, if_out_min_mv=420.32, follower_gain_db=-1.697, if_buffer_ma=1.0084, if_pole_mhz=382.61
row if_sink_headroom, met on the schematic: 296.124 mV (at least 100) at ff_passive_wcs
(exit status 0)
```

### core_op (signoff/crossings.toml)

```
$ signoff sim signoff/crossings.toml core_op --corner ss_lv_cold --out build/crossings/crossings.core_op.ss_lv_cold
core_op ss_lv_cold: vb_rf_v=0.83038, vb_q_v=1.0399, vb_lo_v=0.83948, vb_if_v=0.95019, ifc_dc_v=0.81026, if_dc_v=0.48326, id_rf_ma=0.52191, id_tail_ma=1.0438, idd_op_ma=3.5572, tail_vds_op_v=0.21155, rf_vds_op_v=0.17485, vdsat_rf_v=0.14244, vdsat_tail_v=0.12158, rf_vds_min_v=0.23247, tail_vds_min_v=0.21335, rf_margin_v=0.090029, tail_margin_v=0.09177
row core_rf_headroom, met on the schematic: 0.0900293 V (at least 0.05) at ss_lv_cold
row core_tail_headroom, met on the schematic: 0.0917702 V (at least 0.05) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_lv_hot --out build/crossings/crossings.core_op.ff_lv_hot
core_op ff_lv_hot: vb_rf_v=0.79328, vb_q_v=1.024, vb_lo_v=0.7456, vb_if_v=0.94103, ifc_dc_v=0.73545, if_dc_v=0.59778, id_rf_ma=0.63927, id_tail_ma=1.2785, idd_op_ma=4.3779, tail_vds_op_v=0.30948, rf_vds_op_v=0.17883, vdsat_rf_v=0.18628, vdsat_tail_v=0.16637, rf_vds_min_v=0.20999, tail_vds_min_v=0.31246, rf_margin_v=0.023709, tail_margin_v=0.14609
row core_rf_headroom, missed on the schematic: 0.0237086 V (at least 0.05) at ff_lv_hot
row core_tail_headroom, met on the schematic: 0.146089 V (at least 0.05) at ff_lv_hot
(exit status 1)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ss_hv_cold --out build/crossings/crossings.core_op.ss_hv_cold
core_op ss_hv_cold: vb_rf_v=0.90831, vb_q_v=1.26, vb_lo_v=0.91311, vb_if_v=1.1786, ifc_dc_v=1.0446, if_dc_v=0.68078, id_rf_ma=0.55995, id_tail_ma=1.1199, idd_op_ma=4.0318, tail_vds_op_v=0.2874, rf_vds_op_v=0.30163, vdsat_rf_v=0.14025, vdsat_tail_v=0.12158, rf_vds_min_v=0.36847, tail_vds_min_v=0.28843, rf_margin_v=0.22821, tail_margin_v=0.16686
row core_rf_headroom, met on the schematic: 0.228211 V (at least 0.05) at ss_hv_cold
row core_tail_headroom, met on the schematic: 0.166855 V (at least 0.05) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_hv_hot --out build/crossings/crossings.core_op.ff_hv_hot
core_op ff_hv_hot: vb_rf_v=0.88821, vb_q_v=1.2482, vb_lo_v=0.8103, vb_if_v=1.1703, ifc_dc_v=0.96422, if_dc_v=0.7963, id_rf_ma=0.68073, id_tail_ma=1.3615, idd_op_ma=4.8323, tail_vds_op_v=0.40292, rf_vds_op_v=0.28997, vdsat_rf_v=0.18336, vdsat_tail_v=0.16637, rf_vds_min_v=0.33104, tail_vds_min_v=0.40501, rf_margin_v=0.14769, tail_margin_v=0.23864
row core_rf_headroom, met on the schematic: 0.147685 V (at least 0.05) at ff_hv_hot
row core_tail_headroom, met on the schematic: 0.238635 V (at least 0.05) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ss_passive_bcs --out build/crossings/crossings.core_op.ss_passive_bcs
core_op ss_passive_bcs: vb_rf_v=0.80268, vb_q_v=1.0283, vb_lo_v=0.7817, vb_if_v=0.96047, ifc_dc_v=0.80951, if_dc_v=0.53959, id_rf_ma=0.5592, id_tail_ma=1.1184, idd_op_ma=3.7891, tail_vds_op_v=0.22844, rf_vds_op_v=0.18587, vdsat_rf_v=0.17157, vdsat_tail_v=0.16379, rf_vds_min_v=0.23147, tail_vds_min_v=0.23188, rf_margin_v=0.059893, tail_margin_v=0.068089
row core_rf_headroom, met on the schematic: 0.059893 V (at least 0.05) at ss_passive_bcs
row core_tail_headroom, met on the schematic: 0.0680895 V (at least 0.05) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml core_op --corner ff_passive_wcs --out build/crossings/crossings.core_op.ff_passive_wcs
core_op ff_passive_wcs: vb_rf_v=0.81384, vb_q_v=1.0296, vb_lo_v=0.80821, vb_if_v=0.92982, ifc_dc_v=0.73783, if_dc_v=0.54173, id_rf_ma=0.60047, id_tail_ma=1.2009, idd_op_ma=4.1568, tail_vds_op_v=0.28251, rf_vds_op_v=0.17232, vdsat_rf_v=0.15654, vdsat_tail_v=0.12419, rf_vds_min_v=0.21717, tail_vds_min_v=0.28397, rf_margin_v=0.060636, tail_margin_v=0.15978
row core_rf_headroom, met on the schematic: 0.0606364 V (at least 0.05) at ff_passive_wcs
row core_tail_headroom, met on the schematic: 0.159781 V (at least 0.05) at ff_passive_wcs
(exit status 0)
```

### stress (signoff/crossings.toml)

```
$ signoff sim signoff/crossings.toml stress --corner ss_lv_cold --out build/crossings/crossings.stress.ss_lv_cold
stress ss_lv_cold: node_max_v=1.3316, node_min_v=0, stress_span_v=1.3316, stress_max_v=1.3316
row device_stress, met on the schematic: 1.33164 V (at most 1.65) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_lv_hot --out build/crossings/crossings.stress.ff_lv_hot
stress ff_lv_hot: node_max_v=1.3399, node_min_v=0, stress_span_v=1.3399, stress_max_v=1.3399
row device_stress, met on the schematic: 1.33989 V (at most 1.65) at ff_lv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ss_hv_cold --out build/crossings/crossings.stress.ss_hv_cold
stress ss_hv_cold: node_max_v=1.569, node_min_v=0, stress_span_v=1.569, stress_max_v=1.569
row device_stress, met on the schematic: 1.56901 V (at most 1.65) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_hv_hot --out build/crossings/crossings.stress.ff_hv_hot
stress ff_hv_hot: node_max_v=1.5835, node_min_v=0, stress_span_v=1.5835, stress_max_v=1.5835
row device_stress, met on the schematic: 1.58352 V (at most 1.65) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ss_passive_bcs --out build/crossings/crossings.stress.ss_passive_bcs
stress ss_passive_bcs: node_max_v=1.2999, node_min_v=0, stress_span_v=1.2999, stress_max_v=1.2999
row device_stress, met on the schematic: 1.29991 V (at most 1.65) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml stress --corner ff_passive_wcs --out build/crossings/crossings.stress.ff_passive_wcs
stress ff_passive_wcs: node_max_v=1.3679, node_min_v=0, stress_span_v=1.3679, stress_max_v=1.3679
row device_stress, met on the schematic: 1.36795 V (at most 1.65) at ff_passive_wcs
(exit status 0)
```

### conversion (signoff/crossings.toml)

```
$ signoff sim signoff/crossings.toml conversion --corner ss_lv_cold --out build/crossings/crossings.conversion.ss_lv_cold
conversion ss_lv_cold: total_mw=4.0263, gain_db=7.4803, if_mv=45.872, rf_mv=19.388
row gain, met on the schematic: 7.48032 dB (at least 3) at ss_lv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_lv_hot --out build/crossings/crossings.conversion.ff_lv_hot
conversion ff_lv_hot: total_mw=4.8498, gain_db=4.4578, if_mv=32.318, rf_mv=19.344
row gain, met on the schematic: 4.45785 dB (at least 3) at ff_lv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ss_hv_cold --out build/crossings/crossings.conversion.ss_hv_cold
conversion ss_hv_cold: total_mw=5.5523, gain_db=8.0075, if_mv=48.709, rf_mv=19.375
row gain, met on the schematic: 8.00749 dB (at least 3) at ss_hv_cold
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_hv_hot --out build/crossings/crossings.conversion.ff_hv_hot
conversion ff_hv_hot: total_mw=6.546, gain_db=5.1011, if_mv=34.774, rf_mv=19.328
row gain, met on the schematic: 5.10113 dB (at least 3) at ff_hv_hot
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ss_passive_bcs --out build/crossings/crossings.conversion.ss_passive_bcs
conversion ss_passive_bcs: total_mw=4.2454, gain_db=5.2737, if_mv=35.649, rf_mv=19.425
row gain, met on the schematic: 5.27374 dB (at least 3) at ss_passive_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings.toml conversion --corner ff_passive_wcs --out build/crossings/crossings.conversion.ff_passive_wcs
conversion ff_passive_wcs: total_mw=4.6366, gain_db=6.5928, if_mv=41.134, rf_mv=19.256
row gain, met on the schematic: 6.59284 dB (at least 3) at ff_passive_wcs
(exit status 0)
```

### powerup_iq (signoff/crossings_iq.toml)

```
$ signoff sim signoff/crossings_iq.toml powerup_iq --corner ss_lv_cold_bcs --out build/crossings/crossings_iq.powerup_iq.ss_lv_cold_bcs
powerup_iq ss_lv_cold_bcs: en_window_v=1.08, div_rst_window_v=1.3603e-05, total_mw=6.0344, if_step_mv=0.5619, gain_i_db=8.7502, gain_q_db=8.7333, gain_min_db=8.7333, iq_phase_err_deg=0.12679, iq_gain_err_db=0.016845, div_start_ns=2.6478, settle_mv=1.3782
row iq_phase_balance, met on the schematic: 0.126785 deg (at most 2) at ss_lv_cold_bcs
row iq_gain_balance, met on the schematic: 0.0168453 dB (at most 0.3) at ss_lv_cold_bcs
row iq_settle, met on the schematic: 1.37825 mV (at most 5) at ss_lv_cold_bcs
row iq_release_step, met on the schematic: 0.5619 mV (at most 10) at ss_lv_cold_bcs
row iq_power, met on the schematic: 6.03442 mW (at most 7.5) at ss_lv_cold_bcs
row iq_gain_margin, met on the schematic: 8.73333 dB (at least 6) at ss_lv_cold_bcs
row function_iq_crossing, met on the schematic: 8.73333 dB (at least 3) at ss_lv_cold_bcs
(exit status 0)
```

### lo_phase (signoff/crossings_iq.toml)

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ss_lv_cold_bcs --out build/crossings/crossings_iq.lo_phase.ss_lv_cold_bcs
lo_phase ss_lv_cold_bcs: duty_min_pct=26.25, duty_max_pct=26.75, overlap_ps=7.875, overlap_min_ps=4.125, gap_ps=0, off_share_pct=7.3257e-10, src_min_v=0.50702, ph_peak_min_v=1.12, ph_short_mv=-40.017, g_peak_min_v=1.352, src_mean_v=0.54794, ph_rise_ps=45.7, ph_fall_ps=32.88, q_lag_deg=89.988, zif_gain_db=12.679, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 26.25 % (at least 22) at ss_lv_cold_bcs
row lo_phase_duty_max, met on the schematic: 26.75 % (at most 29) at ss_lv_cold_bcs
row lo_phase_overlap, met on the schematic: 7.875 ps (at most 15) at ss_lv_cold_bcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ss_lv_cold_bcs
row lo_phase_peak, met on the schematic: -40.017 mV (at most 30) at ss_lv_cold_bcs
row lo_off_share, met on the schematic: 7.32566e-10 % (at most 2) at ss_lv_cold_bcs
row lo_quadrature, met on the schematic: 89.9876 deg (at least 88, at most 92) at ss_lv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ss_lv_cold_wcs --out build/crossings/crossings_iq.lo_phase.ss_lv_cold_wcs
lo_phase ss_lv_cold_wcs: duty_min_pct=26.25, duty_max_pct=27.031, overlap_ps=8.25, overlap_min_ps=4.125, gap_ps=0, off_share_pct=3.5091e-10, src_min_v=0.48519, ph_peak_min_v=1.1224, ph_short_mv=-42.443, g_peak_min_v=1.3407, src_mean_v=0.52947, ph_rise_ps=45.76, ph_fall_ps=33.12, q_lag_deg=89.991, zif_gain_db=12.854, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 26.25 % (at least 22) at ss_lv_cold_wcs
row lo_phase_duty_max, met on the schematic: 27.0313 % (at most 29) at ss_lv_cold_wcs
row lo_phase_overlap, met on the schematic: 8.25 ps (at most 15) at ss_lv_cold_wcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ss_lv_cold_wcs
row lo_phase_peak, met on the schematic: -42.443 mV (at most 30) at ss_lv_cold_wcs
row lo_off_share, met on the schematic: 3.50907e-10 % (at most 2) at ss_lv_cold_wcs
row lo_quadrature, met on the schematic: 89.991 deg (at least 88, at most 92) at ss_lv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ss_lv_hot_bcs --out build/crossings/crossings_iq.lo_phase.ss_lv_hot_bcs
lo_phase ss_lv_hot_bcs: duty_min_pct=25.75, duty_max_pct=26.219, overlap_ps=4.875, overlap_min_ps=3, gap_ps=0, off_share_pct=1.7962e-06, src_min_v=0.4563, ph_peak_min_v=1.0989, ph_short_mv=-18.89, g_peak_min_v=1.2694, src_mean_v=0.49656, ph_rise_ps=49.2, ph_fall_ps=34.61, q_lag_deg=89.986, zif_gain_db=11.454, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 25.75 % (at least 22) at ss_lv_hot_bcs
row lo_phase_duty_max, met on the schematic: 26.2188 % (at most 29) at ss_lv_hot_bcs
row lo_phase_overlap, met on the schematic: 4.875 ps (at most 15) at ss_lv_hot_bcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ss_lv_hot_bcs
row lo_phase_peak, met on the schematic: -18.89 mV (at most 30) at ss_lv_hot_bcs
row lo_off_share, met on the schematic: 1.79621e-06 % (at most 2) at ss_lv_hot_bcs
row lo_quadrature, met on the schematic: 89.9859 deg (at least 88, at most 92) at ss_lv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ss_lv_hot_wcs --out build/crossings/crossings_iq.lo_phase.ss_lv_hot_wcs
lo_phase ss_lv_hot_wcs: duty_min_pct=26.219, duty_max_pct=26.781, overlap_ps=7.125, overlap_min_ps=4.875, gap_ps=0, off_share_pct=8.5554e-07, src_min_v=0.45393, ph_peak_min_v=1.1029, ph_short_mv=-22.942, g_peak_min_v=1.2752, src_mean_v=0.49523, ph_rise_ps=49.09, ph_fall_ps=34.86, q_lag_deg=89.991, zif_gain_db=11.383, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 26.2188 % (at least 22) at ss_lv_hot_wcs
row lo_phase_duty_max, met on the schematic: 26.7813 % (at most 29) at ss_lv_hot_wcs
row lo_phase_overlap, met on the schematic: 7.125 ps (at most 15) at ss_lv_hot_wcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ss_lv_hot_wcs
row lo_phase_peak, met on the schematic: -22.942 mV (at most 30) at ss_lv_hot_wcs
row lo_off_share, met on the schematic: 8.55543e-07 % (at most 2) at ss_lv_hot_wcs
row lo_quadrature, met on the schematic: 89.991 deg (at least 88, at most 92) at ss_lv_hot_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ss_hv_cold_bcs --out build/crossings/crossings_iq.lo_phase.ss_hv_cold_bcs
lo_phase ss_hv_cold_bcs: duty_min_pct=25.281, duty_max_pct=25.75, overlap_ps=3, overlap_min_ps=1.125, gap_ps=0, off_share_pct=1.6322e-13, src_min_v=0.71175, ph_peak_min_v=1.3775, ph_short_mv=-57.506, g_peak_min_v=1.5641, src_mean_v=0.75147, ph_rise_ps=29.47, ph_fall_ps=20.9, q_lag_deg=89.966, zif_gain_db=13.124, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 25.2813 % (at least 22) at ss_hv_cold_bcs
row lo_phase_duty_max, met on the schematic: 25.75 % (at most 29) at ss_hv_cold_bcs
row lo_phase_overlap, met on the schematic: 3 ps (at most 15) at ss_hv_cold_bcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ss_hv_cold_bcs
row lo_phase_peak, met on the schematic: -57.506 mV (at most 30) at ss_hv_cold_bcs
row lo_off_share, met on the schematic: 1.63223e-13 % (at most 2) at ss_hv_cold_bcs
row lo_quadrature, met on the schematic: 89.9662 deg (at least 88, at most 92) at ss_hv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ss_hv_cold_wcs --out build/crossings/crossings_iq.lo_phase.ss_hv_cold_wcs
lo_phase ss_hv_cold_wcs: duty_min_pct=25.938, duty_max_pct=26.5, overlap_ps=6, overlap_min_ps=3.75, gap_ps=0, off_share_pct=6.0098e-14, src_min_v=0.7096, ph_peak_min_v=1.3789, ph_short_mv=-58.942, g_peak_min_v=1.5764, src_mean_v=0.75127, ph_rise_ps=29.57, ph_fall_ps=21.07, q_lag_deg=89.982, zif_gain_db=13.332, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 25.9375 % (at least 22) at ss_hv_cold_wcs
row lo_phase_duty_max, met on the schematic: 26.5 % (at most 29) at ss_hv_cold_wcs
row lo_phase_overlap, met on the schematic: 6 ps (at most 15) at ss_hv_cold_wcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ss_hv_cold_wcs
row lo_phase_peak, met on the schematic: -58.942 mV (at most 30) at ss_hv_cold_wcs
row lo_off_share, met on the schematic: 6.00977e-14 % (at most 2) at ss_hv_cold_wcs
row lo_quadrature, met on the schematic: 89.982 deg (at least 88, at most 92) at ss_hv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ss_hv_hot_bcs --out build/crossings/crossings_iq.lo_phase.ss_hv_hot_bcs
lo_phase ss_hv_hot_bcs: duty_min_pct=26.219, duty_max_pct=26.669, overlap_ps=7.125, overlap_min_ps=4.875, gap_ps=0, off_share_pct=1.8823e-09, src_min_v=0.6973, ph_peak_min_v=1.3642, ph_short_mv=-44.182, g_peak_min_v=1.5185, src_mean_v=0.73511, ph_rise_ps=33.22, ph_fall_ps=23.57, q_lag_deg=89.97, zif_gain_db=11.894, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 26.2188 % (at least 22) at ss_hv_hot_bcs
row lo_phase_duty_max, met on the schematic: 26.6688 % (at most 29) at ss_hv_hot_bcs
row lo_phase_overlap, met on the schematic: 7.125 ps (at most 15) at ss_hv_hot_bcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ss_hv_hot_bcs
row lo_phase_peak, met on the schematic: -44.182 mV (at most 30) at ss_hv_hot_bcs
row lo_off_share, met on the schematic: 1.88228e-09 % (at most 2) at ss_hv_hot_bcs
row lo_quadrature, met on the schematic: 89.9702 deg (at least 88, at most 92) at ss_hv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ss_hv_hot_wcs --out build/crossings/crossings_iq.lo_phase.ss_hv_hot_wcs
lo_phase ss_hv_hot_wcs: duty_min_pct=26.75, duty_max_pct=27.5, overlap_ps=10.125, overlap_min_ps=7.125, gap_ps=0, off_share_pct=8.9921e-10, src_min_v=0.69466, ph_peak_min_v=1.3656, ph_short_mv=-45.635, g_peak_min_v=1.5292, src_mean_v=0.73332, ph_rise_ps=33.31, ph_fall_ps=23.75, q_lag_deg=89.982, zif_gain_db=11.948, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 26.75 % (at least 22) at ss_hv_hot_wcs
row lo_phase_duty_max, met on the schematic: 27.5 % (at most 29) at ss_hv_hot_wcs
row lo_phase_overlap, met on the schematic: 10.125 ps (at most 15) at ss_hv_hot_wcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ss_hv_hot_wcs
row lo_phase_peak, met on the schematic: -45.635 mV (at most 30) at ss_hv_hot_wcs
row lo_off_share, met on the schematic: 8.99209e-10 % (at most 2) at ss_hv_hot_wcs
row lo_quadrature, met on the schematic: 89.982 deg (at least 88, at most 92) at ss_hv_hot_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ff_lv_cold_bcs --out build/crossings/crossings_iq.lo_phase.ff_lv_cold_bcs
lo_phase ff_lv_cold_bcs: duty_min_pct=27.062, duty_max_pct=27.438, overlap_ps=9.75, overlap_min_ps=8.25, gap_ps=0, off_share_pct=7.7302e-09, src_min_v=0.52747, ph_peak_min_v=1.1247, ph_short_mv=-44.718, g_peak_min_v=1.2537, src_mean_v=0.55903, ph_rise_ps=30.78, ph_fall_ps=22.18, q_lag_deg=89.982, zif_gain_db=12.697, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 27.0625 % (at least 22) at ff_lv_cold_bcs
row lo_phase_duty_max, met on the schematic: 27.4375 % (at most 29) at ff_lv_cold_bcs
row lo_phase_overlap, met on the schematic: 9.75 ps (at most 15) at ff_lv_cold_bcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ff_lv_cold_bcs
row lo_phase_peak, met on the schematic: -44.718 mV (at most 30) at ff_lv_cold_bcs
row lo_off_share, met on the schematic: 7.7302e-09 % (at most 2) at ff_lv_cold_bcs
row lo_quadrature, met on the schematic: 89.982 deg (at least 88, at most 92) at ff_lv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ff_lv_cold_wcs --out build/crossings/crossings_iq.lo_phase.ff_lv_cold_wcs
lo_phase ff_lv_cold_wcs: duty_min_pct=27.5, duty_max_pct=28.01, overlap_ps=12.75, overlap_min_ps=10.125, gap_ps=0, off_share_pct=3.8784e-09, src_min_v=0.52642, ph_peak_min_v=1.1254, ph_short_mv=-45.366, g_peak_min_v=1.266, src_mean_v=0.55893, ph_rise_ps=30.94, ph_fall_ps=22.35, q_lag_deg=89.991, zif_gain_db=12.554, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 27.5 % (at least 22) at ff_lv_cold_wcs
row lo_phase_duty_max, met on the schematic: 28.0104 % (at most 29) at ff_lv_cold_wcs
row lo_phase_overlap, met on the schematic: 12.75 ps (at most 15) at ff_lv_cold_wcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ff_lv_cold_wcs
row lo_phase_peak, met on the schematic: -45.366 mV (at most 30) at ff_lv_cold_wcs
row lo_off_share, met on the schematic: 3.87839e-09 % (at most 2) at ff_lv_cold_wcs
row lo_quadrature, met on the schematic: 89.991 deg (at least 88, at most 92) at ff_lv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ff_lv_hot_bcs --out build/crossings/crossings_iq.lo_phase.ff_lv_hot_bcs
lo_phase ff_lv_hot_bcs: duty_min_pct=28.031, duty_max_pct=28.5, overlap_ps=14, overlap_min_ps=12.125, gap_ps=0, off_share_pct=2.5363e-06, src_min_v=0.52431, ph_peak_min_v=1.1126, ph_short_mv=-32.574, g_peak_min_v=1.2127, src_mean_v=0.55119, ph_rise_ps=32.86, ph_fall_ps=23.78, q_lag_deg=89.987, zif_gain_db=10.884, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 28.0313 % (at least 22) at ff_lv_hot_bcs
row lo_phase_duty_max, met on the schematic: 28.5 % (at most 29) at ff_lv_hot_bcs
row lo_phase_overlap, met on the schematic: 14 ps (at most 15) at ff_lv_hot_bcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ff_lv_hot_bcs
row lo_phase_peak, met on the schematic: -32.574 mV (at most 30) at ff_lv_hot_bcs
row lo_off_share, met on the schematic: 2.53629e-06 % (at most 2) at ff_lv_hot_bcs
row lo_quadrature, met on the schematic: 89.9865 deg (at least 88, at most 92) at ff_lv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ff_lv_hot_wcs --out build/crossings/crossings_iq.lo_phase.ff_lv_hot_wcs
lo_phase ff_lv_hot_wcs: duty_min_pct=28.469, duty_max_pct=29.031, overlap_ps=16.125, overlap_min_ps=13.875, gap_ps=0, off_share_pct=1.5502e-06, src_min_v=0.52263, ph_peak_min_v=1.1131, ph_short_mv=-33.104, g_peak_min_v=1.2244, src_mean_v=0.54983, ph_rise_ps=33.03, ph_fall_ps=23.97, q_lag_deg=89.991, zif_gain_db=10.339, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 28.4688 % (at least 22) at ff_lv_hot_wcs
row lo_phase_duty_max, missed on the schematic: 29.0312 % (at most 29) at ff_lv_hot_wcs
row lo_phase_overlap, missed on the schematic: 16.125 ps (at most 15) at ff_lv_hot_wcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ff_lv_hot_wcs
row lo_phase_peak, met on the schematic: -33.104 mV (at most 30) at ff_lv_hot_wcs
row lo_off_share, met on the schematic: 1.55024e-06 % (at most 2) at ff_lv_hot_wcs
row lo_quadrature, met on the schematic: 89.991 deg (at least 88, at most 92) at ff_lv_hot_wcs
(exit status 1)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ff_hv_cold_bcs --out build/crossings/crossings_iq.lo_phase.ff_hv_cold_bcs
lo_phase ff_hv_cold_bcs: duty_min_pct=25, duty_max_pct=25.562, overlap_ps=2.25, overlap_min_ps=0, gap_ps=0, off_share_pct=2.3312e-11, src_min_v=0.76526, ph_peak_min_v=1.3698, ph_short_mv=-49.839, g_peak_min_v=1.5263, src_mean_v=0.80256, ph_rise_ps=22.11, ph_fall_ps=15.54, q_lag_deg=89.972, zif_gain_db=12.899, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 25 % (at least 22) at ff_hv_cold_bcs
row lo_phase_duty_max, met on the schematic: 25.5625 % (at most 29) at ff_hv_cold_bcs
row lo_phase_overlap, met on the schematic: 2.25 ps (at most 15) at ff_hv_cold_bcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ff_hv_cold_bcs
row lo_phase_peak, met on the schematic: -49.839 mV (at most 30) at ff_hv_cold_bcs
row lo_off_share, met on the schematic: 2.3312e-11 % (at most 2) at ff_hv_cold_bcs
row lo_quadrature, met on the schematic: 89.9724 deg (at least 88, at most 92) at ff_hv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ff_hv_cold_wcs --out build/crossings/crossings_iq.lo_phase.ff_hv_cold_wcs
lo_phase ff_hv_cold_wcs: duty_min_pct=25.469, duty_max_pct=26.031, overlap_ps=4.125, overlap_min_ps=1.875, gap_ps=0, off_share_pct=6.9461e-12, src_min_v=0.76583, ph_peak_min_v=1.37, ph_short_mv=-50.052, g_peak_min_v=1.5427, src_mean_v=0.8025, ph_rise_ps=22.2, ph_fall_ps=15.67, q_lag_deg=89.982, zif_gain_db=12.653, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 25.4688 % (at least 22) at ff_hv_cold_wcs
row lo_phase_duty_max, met on the schematic: 26.0313 % (at most 29) at ff_hv_cold_wcs
row lo_phase_overlap, met on the schematic: 4.125 ps (at most 15) at ff_hv_cold_wcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ff_hv_cold_wcs
row lo_phase_peak, met on the schematic: -50.052 mV (at most 30) at ff_hv_cold_wcs
row lo_off_share, met on the schematic: 6.94609e-12 % (at most 2) at ff_hv_cold_wcs
row lo_quadrature, met on the schematic: 89.982 deg (at least 88, at most 92) at ff_hv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ff_hv_hot_bcs --out build/crossings/crossings_iq.lo_phase.ff_hv_hot_bcs
lo_phase ff_hv_hot_bcs: duty_min_pct=26.219, duty_max_pct=26.5, overlap_ps=7.125, overlap_min_ps=4.875, gap_ps=0, off_share_pct=2.6403e-08, src_min_v=0.75752, ph_peak_min_v=1.3582, ph_short_mv=-38.246, g_peak_min_v=1.4842, src_mean_v=0.79003, ph_rise_ps=24.59, ph_fall_ps=17.67, q_lag_deg=89.977, zif_gain_db=11.118, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 26.2188 % (at least 22) at ff_hv_hot_bcs
row lo_phase_duty_max, met on the schematic: 26.5 % (at most 29) at ff_hv_hot_bcs
row lo_phase_overlap, met on the schematic: 7.125 ps (at most 15) at ff_hv_hot_bcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ff_hv_hot_bcs
row lo_phase_peak, met on the schematic: -38.246 mV (at most 30) at ff_hv_hot_bcs
row lo_off_share, met on the schematic: 2.64035e-08 % (at most 2) at ff_hv_hot_bcs
row lo_quadrature, met on the schematic: 89.9769 deg (at least 88, at most 92) at ff_hv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml lo_phase --corner ff_hv_hot_wcs --out build/crossings/crossings_iq.lo_phase.ff_hv_hot_wcs
lo_phase ff_hv_hot_wcs: duty_min_pct=27, duty_max_pct=27.281, overlap_ps=9.875, overlap_min_ps=8, gap_ps=0, off_share_pct=1.3142e-08, src_min_v=0.75342, ph_peak_min_v=1.3584, ph_short_mv=-38.422, g_peak_min_v=1.4976, src_mean_v=0.78519, ph_rise_ps=24.71, ph_fall_ps=17.82, q_lag_deg=89.991, zif_gain_db=10.604, f_div_ghz=2.5
row lo_phase_duty_min, met on the schematic: 27 % (at least 22) at ff_hv_hot_wcs
row lo_phase_duty_max, met on the schematic: 27.2813 % (at most 29) at ff_hv_hot_wcs
row lo_phase_overlap, met on the schematic: 9.875 ps (at most 15) at ff_hv_hot_wcs
row lo_phase_gap, met on the schematic: 0 ps (at most 5) at ff_hv_hot_wcs
row lo_phase_peak, met on the schematic: -38.422 mV (at most 30) at ff_hv_hot_wcs
row lo_off_share, met on the schematic: 1.31418e-08 % (at most 2) at ff_hv_hot_wcs
row lo_quadrature, met on the schematic: 89.991 deg (at least 88, at most 92) at ff_hv_hot_wcs
(exit status 0)
```

### hold_iq (signoff/crossings_iq.toml)

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ss_lv_cold_bcs --out build/crossings/crossings_iq.hold_iq.ss_lv_cold_bcs
hold_iq ss_lv_cold_bcs: rf_margin_v=0.19497, tail_margin_v=0.078625, rf_margin_rf_on_v=0.17375, tail_margin_rf_on_v=0.078654, gain_i_db=8.7468, gain_q_db=8.743, gain_min_db=8.743, iq_phase_err_deg=0.14529, iq_gain_err_db=0.0038278, div_start_ns=1.6843
row iq_rf_headroom, met on the schematic: 0.194974 V (at least 0.05) at ss_lv_cold_bcs
row iq_tail_headroom, met on the schematic: 0.0786246 V (at least 0.05) at ss_lv_cold_bcs
row iq_hold_gain, met on the schematic: 8.74298 dB (at least 6) at ss_lv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ss_lv_cold_wcs --out build/crossings/crossings_iq.hold_iq.ss_lv_cold_wcs
hold_iq ss_lv_cold_wcs: rf_margin_v=0.12801, tail_margin_v=0.11568, rf_margin_rf_on_v=0.10676, tail_margin_rf_on_v=0.1157, gain_i_db=10.39, gain_q_db=10.38, gain_min_db=10.38, iq_phase_err_deg=0.094748, iq_gain_err_db=0.0096972, div_start_ns=0.82577
row iq_rf_headroom, met on the schematic: 0.128008 V (at least 0.05) at ss_lv_cold_wcs
row iq_tail_headroom, met on the schematic: 0.115677 V (at least 0.05) at ss_lv_cold_wcs
row iq_hold_gain, met on the schematic: 10.3801 dB (at least 6) at ss_lv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ss_lv_hot_bcs --out build/crossings/crossings_iq.hold_iq.ss_lv_hot_bcs
hold_iq ss_lv_hot_bcs: rf_margin_v=0.069312, tail_margin_v=0.070768, rf_margin_rf_on_v=0.052652, tail_margin_rf_on_v=0.070847, gain_i_db=7.5443, gain_q_db=7.5575, gain_min_db=7.5443, iq_phase_err_deg=0.079448, iq_gain_err_db=0.013185, div_start_ns=0.80195
row iq_rf_headroom, met on the schematic: 0.0693125 V (at least 0.05) at ss_lv_hot_bcs
row iq_tail_headroom, met on the schematic: 0.0707676 V (at least 0.05) at ss_lv_hot_bcs
row iq_hold_gain, met on the schematic: 7.54431 dB (at least 6) at ss_lv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ss_lv_hot_wcs --out build/crossings/crossings_iq.hold_iq.ss_lv_hot_wcs
hold_iq ss_lv_hot_wcs: rf_margin_v=0.020068, tail_margin_v=0.10808, rf_margin_rf_on_v=0.00551, tail_margin_rf_on_v=0.10812, gain_i_db=8.8475, gain_q_db=8.8575, gain_min_db=8.8475, iq_phase_err_deg=0.055252, iq_gain_err_db=0.0099844, div_start_ns=0.78282
row iq_rf_headroom, missed on the schematic: 0.0200679 V (at least 0.05) at ss_lv_hot_wcs
row iq_tail_headroom, met on the schematic: 0.108077 V (at least 0.05) at ss_lv_hot_wcs
row iq_hold_gain, met on the schematic: 8.84746 dB (at least 6) at ss_lv_hot_wcs
(exit status 1)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ss_hv_cold_bcs --out build/crossings/crossings_iq.hold_iq.ss_hv_cold_bcs
hold_iq ss_hv_cold_bcs: rf_margin_v=0.32745, tail_margin_v=0.14135, rf_margin_rf_on_v=0.31109, tail_margin_rf_on_v=0.14147, gain_i_db=9.2171, gain_q_db=9.2192, gain_min_db=9.2171, iq_phase_err_deg=0.13891, iq_gain_err_db=0.0020935, div_start_ns=0.67897
row iq_rf_headroom, met on the schematic: 0.327452 V (at least 0.05) at ss_hv_cold_bcs
row iq_tail_headroom, met on the schematic: 0.141347 V (at least 0.05) at ss_hv_cold_bcs
row iq_hold_gain, met on the schematic: 9.21713 dB (at least 6) at ss_hv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ss_hv_cold_wcs --out build/crossings/crossings_iq.hold_iq.ss_hv_cold_wcs
hold_iq ss_hv_cold_wcs: rf_margin_v=0.25733, tail_margin_v=0.20144, rf_margin_rf_on_v=0.23943, tail_margin_rf_on_v=0.20152, gain_i_db=10.987, gain_q_db=10.992, gain_min_db=10.987, iq_phase_err_deg=0.074453, iq_gain_err_db=0.0046495, div_start_ns=0.68814
row iq_rf_headroom, met on the schematic: 0.257325 V (at least 0.05) at ss_hv_cold_wcs
row iq_tail_headroom, met on the schematic: 0.201441 V (at least 0.05) at ss_hv_cold_wcs
row iq_hold_gain, met on the schematic: 10.9869 dB (at least 6) at ss_hv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ss_hv_hot_bcs --out build/crossings/crossings_iq.hold_iq.ss_hv_hot_bcs
hold_iq ss_hv_hot_bcs: rf_margin_v=0.22512, tail_margin_v=0.15426, rf_margin_rf_on_v=0.20922, tail_margin_rf_on_v=0.15433, gain_i_db=8.126, gain_q_db=8.1399, gain_min_db=8.126, iq_phase_err_deg=0.098667, iq_gain_err_db=0.013864, div_start_ns=0.67153
row iq_rf_headroom, met on the schematic: 0.225124 V (at least 0.05) at ss_hv_hot_bcs
row iq_tail_headroom, met on the schematic: 0.154264 V (at least 0.05) at ss_hv_hot_bcs
row iq_hold_gain, met on the schematic: 8.12602 dB (at least 6) at ss_hv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ss_hv_hot_wcs --out build/crossings/crossings_iq.hold_iq.ss_hv_hot_wcs
hold_iq ss_hv_hot_wcs: rf_margin_v=0.14321, tail_margin_v=0.22169, rf_margin_rf_on_v=0.12536, tail_margin_rf_on_v=0.22172, gain_i_db=9.5564, gain_q_db=9.5363, gain_min_db=9.5363, iq_phase_err_deg=0.078979, iq_gain_err_db=0.020123, div_start_ns=0.68531
row iq_rf_headroom, met on the schematic: 0.143214 V (at least 0.05) at ss_hv_hot_wcs
row iq_tail_headroom, met on the schematic: 0.221687 V (at least 0.05) at ss_hv_hot_wcs
row iq_hold_gain, met on the schematic: 9.53633 dB (at least 6) at ss_hv_hot_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ff_lv_cold_bcs --out build/crossings/crossings_iq.hold_iq.ff_lv_cold_bcs
hold_iq ff_lv_cold_bcs: rf_margin_v=0.15015, tail_margin_v=0.11601, rf_margin_rf_on_v=0.13354, tail_margin_rf_on_v=0.11608, gain_i_db=8.9444, gain_q_db=8.9613, gain_min_db=8.9444, iq_phase_err_deg=0.092799, iq_gain_err_db=0.016906, div_start_ns=0.68169
row iq_rf_headroom, met on the schematic: 0.150149 V (at least 0.05) at ff_lv_cold_bcs
row iq_tail_headroom, met on the schematic: 0.11601 V (at least 0.05) at ff_lv_cold_bcs
row iq_hold_gain, met on the schematic: 8.94437 dB (at least 6) at ff_lv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ff_lv_cold_wcs --out build/crossings/crossings_iq.hold_iq.ff_lv_cold_wcs
hold_iq ff_lv_cold_wcs: rf_margin_v=0.090162, tail_margin_v=0.16401, rf_margin_rf_on_v=0.071096, tail_margin_rf_on_v=0.16403, gain_i_db=10.072, gain_q_db=10.044, gain_min_db=10.044, iq_phase_err_deg=0.090434, iq_gain_err_db=0.027788, div_start_ns=0.69028
row iq_rf_headroom, met on the schematic: 0.0901618 V (at least 0.05) at ff_lv_cold_wcs
row iq_tail_headroom, met on the schematic: 0.164015 V (at least 0.05) at ff_lv_cold_wcs
row iq_hold_gain, met on the schematic: 10.0445 dB (at least 6) at ff_lv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ff_lv_hot_bcs --out build/crossings/crossings_iq.hold_iq.ff_lv_hot_bcs
hold_iq ff_lv_hot_bcs: rf_margin_v=0.064393, tail_margin_v=0.12209, rf_margin_rf_on_v=0.05009, tail_margin_rf_on_v=0.12217, gain_i_db=7.5321, gain_q_db=7.5354, gain_min_db=7.5321, iq_phase_err_deg=0.13091, iq_gain_err_db=0.0032502, div_start_ns=0.66518
row iq_rf_headroom, met on the schematic: 0.0643927 V (at least 0.05) at ff_lv_hot_bcs
row iq_tail_headroom, met on the schematic: 0.12209 V (at least 0.05) at ff_lv_hot_bcs
row iq_hold_gain, met on the schematic: 7.53213 dB (at least 6) at ff_lv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ff_lv_hot_wcs --out build/crossings/crossings_iq.hold_iq.ff_lv_hot_wcs
hold_iq ff_lv_hot_wcs: rf_margin_v=-0.00058762, tail_margin_v=0.1688, rf_margin_rf_on_v=-0.015506, tail_margin_rf_on_v=0.1688, gain_i_db=7.587, gain_q_db=7.5961, gain_min_db=7.587, iq_phase_err_deg=0.011301, iq_gain_err_db=0.0090952, div_start_ns=0.67803
row iq_rf_headroom, missed on the schematic: -0.000587624 V (at least 0.05) at ff_lv_hot_wcs
row iq_tail_headroom, met on the schematic: 0.1688 V (at least 0.05) at ff_lv_hot_wcs
row iq_hold_gain, met on the schematic: 7.58704 dB (at least 6) at ff_lv_hot_wcs
(exit status 1)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ff_hv_cold_bcs --out build/crossings/crossings_iq.hold_iq.ff_hv_cold_bcs
hold_iq ff_hv_cold_bcs: rf_margin_v=0.32814, tail_margin_v=0.17883, rf_margin_rf_on_v=0.30692, tail_margin_rf_on_v=0.17887, gain_i_db=9.3178, gain_q_db=9.3122, gain_min_db=9.3122, iq_phase_err_deg=0.1053, iq_gain_err_db=0.0056417, div_start_ns=0.61744
row iq_rf_headroom, met on the schematic: 0.328138 V (at least 0.05) at ff_hv_cold_bcs
row iq_tail_headroom, met on the schematic: 0.178829 V (at least 0.05) at ff_hv_cold_bcs
row iq_hold_gain, met on the schematic: 9.31217 dB (at least 6) at ff_hv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ff_hv_cold_wcs --out build/crossings/crossings_iq.hold_iq.ff_hv_cold_wcs
hold_iq ff_hv_cold_wcs: rf_margin_v=0.24606, tail_margin_v=0.24702, rf_margin_rf_on_v=0.22454, tail_margin_rf_on_v=0.24709, gain_i_db=10.305, gain_q_db=10.298, gain_min_db=10.298, iq_phase_err_deg=0.080813, iq_gain_err_db=0.006845, div_start_ns=0.62803
row iq_rf_headroom, met on the schematic: 0.246057 V (at least 0.05) at ff_hv_cold_wcs
row iq_tail_headroom, met on the schematic: 0.247024 V (at least 0.05) at ff_hv_cold_wcs
row iq_hold_gain, met on the schematic: 10.2981 dB (at least 6) at ff_hv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ff_hv_hot_bcs --out build/crossings/crossings_iq.hold_iq.ff_hv_hot_bcs
hold_iq ff_hv_hot_bcs: rf_margin_v=0.22385, tail_margin_v=0.20028, rf_margin_rf_on_v=0.20507, tail_margin_rf_on_v=0.20034, gain_i_db=7.9955, gain_q_db=7.991, gain_min_db=7.991, iq_phase_err_deg=0.10826, iq_gain_err_db=0.0045186, div_start_ns=0.6142
row iq_rf_headroom, met on the schematic: 0.223853 V (at least 0.05) at ff_hv_hot_bcs
row iq_tail_headroom, met on the schematic: 0.200283 V (at least 0.05) at ff_hv_hot_bcs
row iq_hold_gain, met on the schematic: 7.99101 dB (at least 6) at ff_hv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml hold_iq --corner ff_hv_hot_wcs --out build/crossings/crossings_iq.hold_iq.ff_hv_hot_wcs
hold_iq ff_hv_hot_wcs: rf_margin_v=0.11966, tail_margin_v=0.27809, rf_margin_rf_on_v=0.10176, tail_margin_rf_on_v=0.27815, gain_i_db=8.1425, gain_q_db=8.1435, gain_min_db=8.1425, iq_phase_err_deg=0.080519, iq_gain_err_db=0.0010222, div_start_ns=0.62912
row iq_rf_headroom, met on the schematic: 0.119665 V (at least 0.05) at ff_hv_hot_wcs
row iq_tail_headroom, met on the schematic: 0.278086 V (at least 0.05) at ff_hv_hot_wcs
row iq_hold_gain, met on the schematic: 8.1425 dB (at least 6) at ff_hv_hot_wcs
(exit status 0)
```

### bias_start_iq (signoff/crossings_iq.toml)

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ss_lv_cold_bcs --out build/crossings/crossings_iq.bias_start_iq.ss_lv_cold_bcs
bias_start_iq ss_lv_cold_bcs: i_pd_op_ua=0.0032289, i_pd_ua=0.0037692, i_pd_signed_ua=-0.0037692, pd_ibias_v=0.0084645, pd_vn_bias_v=0.0041487, pd_vn_sink_v=3.9871e-08, pd_vp_bleed_v=1.08, pd_vb_rf_v=1.08, pd_vb_if_v=1.08, pd_vb_ph_v=2.9673e-08, pd_switch_gate_v=1.08, pd_rf_gate_v=1.08, pd_ifc_v=1.08, pd_if_out_v=0.94079, pd_tail_v=0.8078, bias_settle_ns=90.007, settle_vn_bias_ns=29.442, settle_vb_rf_ns=87.767, settle_vb_if_ns=73.692, settle_vb_ph_ns=52.641, settle_rf_gate_ns=90.007, settle_vn_sink_ns=59.002, settle_lo_gate_ns=217.76, settle_if_gate_ns=133.08, vn_bias_v=0.42481, vb_rf_v=0.8049, vb_if_v=0.96898, vb_ph_v=0.75966, release_vb_rf_mv=0.0574, release_vb_if_mv=-4.8405 and 3 more
row iq_bias_start, met on the schematic: 90.0068 ns (at most 110) at ss_lv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ss_lv_cold_wcs --out build/crossings/crossings_iq.bias_start_iq.ss_lv_cold_wcs
bias_start_iq ss_lv_cold_wcs: i_pd_op_ua=0.0032122, i_pd_ua=0.0050723, i_pd_signed_ua=-0.0050723, pd_ibias_v=0.0085424, pd_vn_bias_v=0.0037911, pd_vn_sink_v=3.9862e-08, pd_vp_bleed_v=1.08, pd_vb_rf_v=1.08, pd_vb_if_v=1.08, pd_vb_ph_v=2.9664e-08, pd_switch_gate_v=1.08, pd_rf_gate_v=1.08, pd_ifc_v=1.08, pd_if_out_v=0.94079, pd_tail_v=0.80811, bias_settle_ns=100.37, settle_vn_bias_ns=31.974, settle_vb_rf_ns=98.177, settle_vb_if_ns=97.948, settle_vb_ph_ns=64.53, settle_rf_gate_ns=100.37, settle_vn_sink_ns=62.698, settle_lo_gate_ns=228.89, settle_if_gate_ns=173.71, vn_bias_v=0.42481, vb_rf_v=0.85224, vb_if_v=0.94708, vb_ph_v=0.7221, release_vb_rf_mv=-0.1786, release_vb_if_mv=-7.4314 and 3 more
row iq_bias_start, met on the schematic: 100.37 ns (at most 110) at ss_lv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ss_lv_hot_bcs --out build/crossings/crossings_iq.bias_start_iq.ss_lv_hot_bcs
bias_start_iq ss_lv_hot_bcs: i_pd_op_ua=0.96192, i_pd_ua=0.95725, i_pd_signed_ua=0.95725, pd_ibias_v=0.009868, pd_vn_bias_v=0.0051681, pd_vn_sink_v=6.0554e-07, pd_vp_bleed_v=1.08, pd_vb_rf_v=1.08, pd_vb_if_v=1.08, pd_vb_ph_v=1.8086e-06, pd_switch_gate_v=1.08, pd_rf_gate_v=1.08, pd_ifc_v=1.0798, pd_if_out_v=0.92949, pd_tail_v=0.76814, bias_settle_ns=84.409, settle_vn_bias_ns=30.712, settle_vb_rf_ns=82.241, settle_vb_if_ns=76.257, settle_vb_ph_ns=36.034, settle_rf_gate_ns=84.409, settle_vn_sink_ns=51.681, settle_lo_gate_ns=217.02, settle_if_gate_ns=135.59, vn_bias_v=0.37328, vb_rf_v=0.80296, vb_if_v=0.96683, vb_ph_v=0.66609, release_vb_rf_mv=-0.1122, release_vb_if_mv=-3.3601 and 3 more
row iq_bias_start, met on the schematic: 84.4086 ns (at most 110) at ss_lv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ss_lv_hot_wcs --out build/crossings/crossings_iq.bias_start_iq.ss_lv_hot_wcs
bias_start_iq ss_lv_hot_wcs: i_pd_op_ua=0.95737, i_pd_ua=0.95168, i_pd_signed_ua=0.95168, pd_ibias_v=0.0099609, pd_vn_bias_v=0.0047494, pd_vn_sink_v=6.0543e-07, pd_vp_bleed_v=1.08, pd_vb_rf_v=1.08, pd_vb_if_v=1.08, pd_vb_ph_v=1.8086e-06, pd_switch_gate_v=1.08, pd_rf_gate_v=1.08, pd_ifc_v=1.0798, pd_if_out_v=0.92949, pd_tail_v=0.7685, bias_settle_ns=99.921, settle_vn_bias_ns=33.216, settle_vb_rf_ns=90.937, settle_vb_if_ns=99.921, settle_vb_ph_ns=50.663, settle_rf_gate_ns=93.135, settle_vn_sink_ns=55.086, settle_lo_gate_ns=220.84, settle_if_gate_ns=177.05, vn_bias_v=0.37328, vb_rf_v=0.85137, vb_if_v=0.94407, vb_ph_v=0.65205, release_vb_rf_mv=-0.283, release_vb_if_mv=-5.8583 and 3 more
row iq_bias_start, met on the schematic: 99.9211 ns (at most 110) at ss_lv_hot_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ss_hv_cold_bcs --out build/crossings/crossings_iq.bias_start_iq.ss_hv_cold_bcs
bias_start_iq ss_hv_cold_bcs: i_pd_op_ua=0.0039934, i_pd_ua=0.00044219, i_pd_signed_ua=0.00044219, pd_ibias_v=0.0060479, pd_vn_bias_v=0.0023885, pd_vn_sink_v=7.1355e-08, pd_vp_bleed_v=1.32, pd_vb_rf_v=1.32, pd_vb_if_v=1.32, pd_vb_ph_v=6.9823e-08, pd_switch_gate_v=1.32, pd_rf_gate_v=1.32, pd_ifc_v=1.32, pd_if_out_v=1.1594, pd_tail_v=1.0279, bias_settle_ns=79.47, settle_vn_bias_ns=28.167, settle_vb_rf_ns=77.569, settle_vb_if_ns=66.532, settle_vb_ph_ns=32.222, settle_rf_gate_ns=79.47, settle_vn_sink_ns=46.173, settle_lo_gate_ns=216.82, settle_if_gate_ns=125.18, vn_bias_v=0.42481, vb_rf_v=0.8697, vb_if_v=1.1951, vb_ph_v=0.78695, release_vb_rf_mv=-0.2822, release_vb_if_mv=-2.499 and 3 more
row iq_bias_start, met on the schematic: 79.4702 ns (at most 110) at ss_hv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ss_hv_cold_wcs --out build/crossings/crossings_iq.bias_start_iq.ss_hv_cold_wcs
bias_start_iq ss_hv_cold_wcs: i_pd_op_ua=0.0039812, i_pd_ua=0.00040903, i_pd_signed_ua=-0.00040903, pd_ibias_v=0.0061027, pd_vn_bias_v=0.0021449, pd_vn_sink_v=7.1352e-08, pd_vp_bleed_v=1.32, pd_vb_rf_v=1.32, pd_vb_if_v=1.32, pd_vb_ph_v=6.9821e-08, pd_switch_gate_v=1.32, pd_rf_gate_v=1.32, pd_ifc_v=1.32, pd_if_out_v=1.1594, pd_tail_v=1.0281, bias_settle_ns=91.691, settle_vn_bias_ns=30.677, settle_vb_rf_ns=89.915, settle_vb_if_ns=90.089, settle_vb_ph_ns=46.747, settle_rf_gate_ns=91.691, settle_vn_sink_ns=49.124, settle_lo_gate_ns=220.88, settle_if_gate_ns=171.19, vn_bias_v=0.42481, vb_rf_v=0.94278, vb_if_v=1.1693, vb_ph_v=0.77776, release_vb_rf_mv=-0.7973, release_vb_if_mv=-4.899 and 3 more
row iq_bias_start, met on the schematic: 91.6909 ns (at most 110) at ss_hv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ss_hv_hot_bcs --out build/crossings/crossings_iq.bias_start_iq.ss_hv_hot_bcs
bias_start_iq ss_hv_hot_bcs: i_pd_op_ua=1.0636, i_pd_ua=1.0616, i_pd_signed_ua=1.0616, pd_ibias_v=0.0073872, pd_vn_bias_v=0.003263, pd_vn_sink_v=6.1485e-07, pd_vp_bleed_v=1.32, pd_vb_rf_v=1.32, pd_vb_if_v=1.32, pd_vb_ph_v=1.7338e-06, pd_switch_gate_v=1.32, pd_rf_gate_v=1.32, pd_ifc_v=1.3198, pd_if_out_v=1.1476, pd_tail_v=0.98684, bias_settle_ns=79.946, settle_vn_bias_ns=29.212, settle_vb_rf_ns=78.19, settle_vb_if_ns=70.176, settle_vb_ph_ns=32.817, settle_rf_gate_ns=79.946, settle_vn_sink_ns=43.983, settle_lo_gate_ns=216.95, settle_if_gate_ns=131.22, vn_bias_v=0.37328, vb_rf_v=0.88659, vb_if_v=1.1942, vb_ph_v=0.75633, release_vb_rf_mv=-0.881, release_vb_if_mv=-2.033 and 3 more
row iq_bias_start, met on the schematic: 79.946 ns (at most 110) at ss_hv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ss_hv_hot_wcs --out build/crossings/crossings_iq.bias_start_iq.ss_hv_hot_wcs
bias_start_iq ss_hv_hot_wcs: i_pd_op_ua=1.0599, i_pd_ua=1.0572, i_pd_signed_ua=1.0572, pd_ibias_v=0.0074573, pd_vn_bias_v=0.0029539, pd_vn_sink_v=6.1478e-07, pd_vp_bleed_v=1.32, pd_vb_rf_v=1.32, pd_vb_if_v=1.32, pd_vb_ph_v=1.7337e-06, pd_switch_gate_v=1.32, pd_rf_gate_v=1.32, pd_ifc_v=1.3198, pd_if_out_v=1.1476, pd_tail_v=0.9871, bias_settle_ns=96.058, settle_vn_bias_ns=31.75, settle_vb_rf_ns=90.924, settle_vb_if_ns=96.058, settle_vb_ph_ns=47.637, settle_rf_gate_ns=92.604, settle_vn_sink_ns=46.942, settle_lo_gate_ns=220.87, settle_if_gate_ns=177.05, vn_bias_v=0.37328, vb_rf_v=0.97076, vb_if_v=1.1681, vb_ph_v=0.74585, release_vb_rf_mv=-1.1931, release_vb_if_mv=-4.087 and 3 more
row iq_bias_start, met on the schematic: 96.0581 ns (at most 110) at ss_hv_hot_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ff_lv_cold_bcs --out build/crossings/crossings_iq.bias_start_iq.ff_lv_cold_bcs
bias_start_iq ff_lv_cold_bcs: i_pd_op_ua=0.13999, i_pd_ua=0.13559, i_pd_signed_ua=0.13559, pd_ibias_v=0.0075917, pd_vn_bias_v=0.0034271, pd_vn_sink_v=5.5739e-07, pd_vp_bleed_v=1.08, pd_vb_rf_v=1.08, pd_vb_if_v=1.08, pd_vb_ph_v=1.1747e-06, pd_switch_gate_v=1.08, pd_rf_gate_v=1.08, pd_ifc_v=1.08, pd_if_out_v=0.95055, pd_tail_v=0.83434, bias_settle_ns=71.978, settle_vn_bias_ns=26.364, settle_vb_rf_ns=70.467, settle_vb_if_ns=66.885, settle_vb_ph_ns=31.073, settle_rf_gate_ns=71.978, settle_vn_sink_ns=43.002, settle_lo_gate_ns=215.55, settle_if_gate_ns=125.81, vn_bias_v=0.3311, vb_rf_v=0.75291, vb_if_v=0.95909, vb_ph_v=0.63137, release_vb_rf_mv=0.0479, release_vb_if_mv=-1.7641 and 3 more
row iq_bias_start, met on the schematic: 71.9781 ns (at most 110) at ff_lv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ff_lv_cold_wcs --out build/crossings/crossings_iq.bias_start_iq.ff_lv_cold_wcs
bias_start_iq ff_lv_cold_wcs: i_pd_op_ua=0.13933, i_pd_ua=0.13366, i_pd_signed_ua=0.13366, pd_ibias_v=0.0076635, pd_vn_bias_v=0.0031106, pd_vn_sink_v=5.5738e-07, pd_vp_bleed_v=1.08, pd_vb_rf_v=1.08, pd_vb_if_v=1.08, pd_vb_ph_v=1.1746e-06, pd_switch_gate_v=1.08, pd_rf_gate_v=1.08, pd_ifc_v=1.08, pd_if_out_v=0.95055, pd_tail_v=0.83464, bias_settle_ns=89.365, settle_vn_bias_ns=28.761, settle_vb_rf_ns=80.302, settle_vb_if_ns=89.365, settle_vb_ph_ns=45.018, settle_rf_gate_ns=81.768, settle_vn_sink_ns=45.841, settle_lo_gate_ns=220.34, settle_if_gate_ns=172.23, vn_bias_v=0.3311, vb_rf_v=0.81312, vb_if_v=0.93453, vb_ph_v=0.62275, release_vb_rf_mv=-0.2361, release_vb_if_mv=-3.6437 and 3 more
row iq_bias_start, met on the schematic: 89.3646 ns (at most 110) at ff_lv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ff_lv_hot_bcs --out build/crossings/crossings_iq.bias_start_iq.ff_lv_hot_bcs
bias_start_iq ff_lv_hot_bcs: i_pd_op_ua=13.959, i_pd_ua=13.955, i_pd_signed_ua=13.955, pd_ibias_v=0.0089828, pd_vn_bias_v=0.0044071, pd_vn_sink_v=5.1377e-06, pd_vp_bleed_v=1.0798, pd_vb_rf_v=1.0798, pd_vb_if_v=1.08, pd_vb_ph_v=8.5449e-05, pd_switch_gate_v=1.08, pd_rf_gate_v=1.0798, pd_ifc_v=1.0779, pd_if_out_v=0.93824, pd_tail_v=0.789, bias_settle_ns=70.99, settle_vn_bias_ns=27.106, settle_vb_rf_ns=69.579, settle_vb_if_ns=67.873, settle_vb_ph_ns=31.412, settle_rf_gate_ns=70.99, settle_vn_sink_ns=41.2, settle_lo_gate_ns=214.46, settle_if_gate_ns=129.76, vn_bias_v=0.27882, vb_rf_v=0.75943, vb_if_v=0.95756, vb_ph_v=0.59896, release_vb_rf_mv=-0.4074, release_vb_if_mv=-0.6063 and 3 more
row iq_bias_start, met on the schematic: 70.9904 ns (at most 110) at ff_lv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ff_lv_hot_wcs --out build/crossings/crossings_iq.bias_start_iq.ff_lv_hot_wcs
bias_start_iq ff_lv_hot_wcs: i_pd_op_ua=13.902, i_pd_ua=13.896, i_pd_signed_ua=13.896, pd_ibias_v=0.00907, pd_vn_bias_v=0.0040266, pd_vn_sink_v=5.1381e-06, pd_vp_bleed_v=1.0798, pd_vb_rf_v=1.0798, pd_vb_if_v=1.08, pd_vb_ph_v=8.5445e-05, pd_switch_gate_v=1.08, pd_rf_gate_v=1.0798, pd_ifc_v=1.0775, pd_if_out_v=0.93824, pd_tail_v=0.78933, bias_settle_ns=92.032, settle_vn_bias_ns=29.456, settle_vb_rf_ns=77.538, settle_vb_if_ns=92.032, settle_vb_ph_ns=45.575, settle_rf_gate_ns=78.943, settle_vn_sink_ns=44.199, settle_lo_gate_ns=219.79, settle_if_gate_ns=175.78, vn_bias_v=0.27882, vb_rf_v=0.82104, vb_if_v=0.93237, vb_ph_v=0.58921, release_vb_rf_mv=-0.5184, release_vb_if_mv=-1.6689 and 3 more
row iq_bias_start, met on the schematic: 92.0324 ns (at most 110) at ff_lv_hot_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ff_hv_cold_bcs --out build/crossings/crossings_iq.bias_start_iq.ff_hv_cold_bcs
bias_start_iq ff_hv_cold_bcs: i_pd_op_ua=0.16059, i_pd_ua=0.15861, i_pd_signed_ua=0.15861, pd_ibias_v=0.0060227, pd_vn_bias_v=0.0023285, pd_vn_sink_v=1.0045e-06, pd_vp_bleed_v=1.32, pd_vb_rf_v=1.32, pd_vb_if_v=1.32, pd_vb_ph_v=1.7394e-06, pd_switch_gate_v=1.32, pd_rf_gate_v=1.32, pd_ifc_v=1.32, pd_if_out_v=1.17, pd_tail_v=1.0537, bias_settle_ns=62.688, settle_vn_bias_ns=25.218, settle_vb_rf_ns=61.358, settle_vb_if_ns=60.678, settle_vb_ph_ns=30.246, settle_rf_gate_ns=62.688, settle_vn_sink_ns=35.876, settle_lo_gate_ns=215.12, settle_if_gate_ns=120.36, vn_bias_v=0.3311, vb_rf_v=0.81436, vb_if_v=1.1866, vb_ph_v=0.72774, release_vb_rf_mv=-0.7377, release_vb_if_mv=-1.104 and 3 more
row iq_bias_start, met on the schematic: 62.6876 ns (at most 110) at ff_hv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ff_hv_cold_wcs --out build/crossings/crossings_iq.bias_start_iq.ff_hv_cold_wcs
bias_start_iq ff_hv_cold_wcs: i_pd_op_ua=0.16005, i_pd_ua=0.15726, i_pd_signed_ua=0.15726, pd_ibias_v=0.0060783, pd_vn_bias_v=0.0020884, pd_vn_sink_v=1.0045e-06, pd_vp_bleed_v=1.32, pd_vb_rf_v=1.32, pd_vb_if_v=1.32, pd_vb_ph_v=1.7394e-06, pd_switch_gate_v=1.32, pd_rf_gate_v=1.32, pd_ifc_v=1.32, pd_if_out_v=1.17, pd_tail_v=1.054, bias_settle_ns=83.783, settle_vn_bias_ns=27.805, settle_vb_rf_ns=74.082, settle_vb_if_ns=83.783, settle_vb_ph_ns=44.248, settle_rf_gate_ns=75.349, settle_vn_sink_ns=38.666, settle_lo_gate_ns=220.29, settle_if_gate_ns=170.15, vn_bias_v=0.3311, vb_rf_v=0.89804, vb_if_v=1.1591, vb_ph_v=0.71975, release_vb_rf_mv=-1.263, release_vb_if_mv=-2.599 and 3 more
row iq_bias_start, met on the schematic: 83.7833 ns (at most 110) at ff_hv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ff_hv_hot_bcs --out build/crossings/crossings_iq.bias_start_iq.ff_hv_hot_bcs
bias_start_iq ff_hv_hot_bcs: i_pd_op_ua=15.487, i_pd_ua=15.485, i_pd_signed_ua=15.485, pd_ibias_v=0.0073324, pd_vn_bias_v=0.0031793, pd_vn_sink_v=5.8381e-06, pd_vp_bleed_v=1.3199, pd_vb_rf_v=1.3198, pd_vb_if_v=1.32, pd_vb_ph_v=8.3788e-05, pd_switch_gate_v=1.32, pd_rf_gate_v=1.3198, pd_ifc_v=1.3177, pd_if_out_v=1.1569, pd_tail_v=1.007, bias_settle_ns=66.123, settle_vn_bias_ns=26.362, settle_vb_rf_ns=64.939, settle_vb_if_ns=64.149, settle_vb_ph_ns=31.105, settle_rf_gate_ns=66.123, settle_vn_sink_ns=36.801, settle_lo_gate_ns=214.74, settle_if_gate_ns=126.85, vn_bias_v=0.27882, vb_rf_v=0.83564, vb_if_v=1.1864, vb_ph_v=0.70053, release_vb_rf_mv=-1.4802, release_vb_if_mv=-0.102 and 3 more
row iq_bias_start, met on the schematic: 66.1225 ns (at most 110) at ff_hv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml bias_start_iq --corner ff_hv_hot_wcs --out build/crossings/crossings_iq.bias_start_iq.ff_hv_hot_wcs
bias_start_iq ff_hv_hot_wcs: i_pd_op_ua=15.437, i_pd_ua=15.434, i_pd_signed_ua=15.434, pd_ibias_v=0.0074034, pd_vn_bias_v=0.0028744, pd_vn_sink_v=5.8386e-06, pd_vp_bleed_v=1.3199, pd_vb_rf_v=1.3198, pd_vb_if_v=1.32, pd_vb_ph_v=8.378e-05, pd_switch_gate_v=1.32, pd_rf_gate_v=1.3198, pd_ifc_v=1.3172, pd_if_out_v=1.1569, pd_tail_v=1.0072, bias_settle_ns=89.998, settle_vn_bias_ns=28.919, settle_vb_rf_ns=78.511, settle_vb_if_ns=89.998, settle_vb_ph_ns=45.411, settle_rf_gate_ns=79.681, settle_vn_sink_ns=39.569, settle_lo_gate_ns=220.04, settle_if_gate_ns=176, vn_bias_v=0.27882, vb_rf_v=0.93414, vb_if_v=1.1585, vb_ph_v=0.69054, release_vb_rf_mv=-1.7302, release_vb_if_mv=-0.676 and 3 more
row iq_bias_start, met on the schematic: 89.9978 ns (at most 110) at ff_hv_hot_wcs
(exit status 0)
```

### stress_iq (signoff/crossings_iq.toml)

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ss_lv_cold_bcs --out build/crossings/crossings_iq.stress_iq.ss_lv_cold_bcs
stress_iq ss_lv_cold_bcs: node_max_v=1.3551, node_min_v=-0.36198, stress_span_v=1.7171, stress_max_v=1.4397
row iq_device_stress, met on the schematic: 1.43972 V (at most 1.65) at ss_lv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ss_lv_cold_wcs --out build/crossings/crossings_iq.stress_iq.ss_lv_cold_wcs
stress_iq ss_lv_cold_wcs: node_max_v=1.3436, node_min_v=-0.36251, stress_span_v=1.7061, stress_max_v=1.4405
row iq_device_stress, met on the schematic: 1.44052 V (at most 1.65) at ss_lv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ss_lv_hot_bcs --out build/crossings/crossings_iq.stress_iq.ss_lv_hot_bcs
stress_iq ss_lv_hot_bcs: node_max_v=1.272, node_min_v=-0.285, stress_span_v=1.557, stress_max_v=1.3625
row iq_device_stress, met on the schematic: 1.3625 V (at most 1.65) at ss_lv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ss_lv_hot_wcs --out build/crossings/crossings_iq.stress_iq.ss_lv_hot_wcs
stress_iq ss_lv_hot_wcs: node_max_v=1.2774, node_min_v=-0.28654, stress_span_v=1.5639, stress_max_v=1.3628
row iq_device_stress, met on the schematic: 1.36277 V (at most 1.65) at ss_lv_hot_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ss_hv_cold_bcs --out build/crossings/crossings_iq.stress_iq.ss_hv_cold_bcs
stress_iq ss_hv_cold_bcs: node_max_v=1.5656, node_min_v=-0.37285, stress_span_v=1.9384, stress_max_v=1.6885
row iq_device_stress, missed on the schematic: 1.6885 V (at most 1.65) at ss_hv_cold_bcs
(exit status 1)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ss_hv_cold_wcs --out build/crossings/crossings_iq.stress_iq.ss_hv_cold_wcs
stress_iq ss_hv_cold_wcs: node_max_v=1.5771, node_min_v=-0.37306, stress_span_v=1.9501, stress_max_v=1.6907
row iq_device_stress, missed on the schematic: 1.69073 V (at most 1.65) at ss_hv_cold_wcs
(exit status 1)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ss_hv_hot_bcs --out build/crossings/crossings_iq.stress_iq.ss_hv_hot_bcs
stress_iq ss_hv_hot_bcs: node_max_v=1.5201, node_min_v=-0.29391, stress_span_v=1.814, stress_max_v=1.6061
row iq_device_stress, met on the schematic: 1.60615 V (at most 1.65) at ss_hv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ss_hv_hot_wcs --out build/crossings/crossings_iq.stress_iq.ss_hv_hot_wcs
stress_iq ss_hv_hot_wcs: node_max_v=1.5298, node_min_v=-0.29383, stress_span_v=1.8236, stress_max_v=1.6114
row iq_device_stress, met on the schematic: 1.61141 V (at most 1.65) at ss_hv_hot_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ff_lv_cold_bcs --out build/crossings/crossings_iq.stress_iq.ff_lv_cold_bcs
stress_iq ff_lv_cold_bcs: node_max_v=1.2556, node_min_v=-0.28664, stress_span_v=1.5422, stress_max_v=1.362
row iq_device_stress, met on the schematic: 1.36199 V (at most 1.65) at ff_lv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ff_lv_cold_wcs --out build/crossings/crossings_iq.stress_iq.ff_lv_cold_wcs
stress_iq ff_lv_cold_wcs: node_max_v=1.2665, node_min_v=-0.28591, stress_span_v=1.5524, stress_max_v=1.3583
row iq_device_stress, met on the schematic: 1.35833 V (at most 1.65) at ff_lv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ff_lv_hot_bcs --out build/crossings/crossings_iq.stress_iq.ff_lv_hot_bcs
stress_iq ff_lv_hot_bcs: node_max_v=1.2151, node_min_v=-0.20341, stress_span_v=1.4185, stress_max_v=1.276
row iq_device_stress, met on the schematic: 1.27605 V (at most 1.65) at ff_lv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ff_lv_hot_wcs --out build/crossings/crossings_iq.stress_iq.ff_lv_hot_wcs
stress_iq ff_lv_hot_wcs: node_max_v=1.2245, node_min_v=-0.19841, stress_span_v=1.4229, stress_max_v=1.2763
row iq_device_stress, met on the schematic: 1.27631 V (at most 1.65) at ff_lv_hot_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ff_hv_cold_bcs --out build/crossings/crossings_iq.stress_iq.ff_hv_cold_bcs
stress_iq ff_hv_cold_bcs: node_max_v=1.5278, node_min_v=-0.28213, stress_span_v=1.81, stress_max_v=1.5965
row iq_device_stress, met on the schematic: 1.5965 V (at most 1.65) at ff_hv_cold_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ff_hv_cold_wcs --out build/crossings/crossings_iq.stress_iq.ff_hv_cold_wcs
stress_iq ff_hv_cold_wcs: node_max_v=1.542, node_min_v=-0.27818, stress_span_v=1.8202, stress_max_v=1.5961
row iq_device_stress, met on the schematic: 1.59608 V (at most 1.65) at ff_hv_cold_wcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ff_hv_hot_bcs --out build/crossings/crossings_iq.stress_iq.ff_hv_hot_bcs
stress_iq ff_hv_hot_bcs: node_max_v=1.4866, node_min_v=-0.19983, stress_span_v=1.6864, stress_max_v=1.5135
row iq_device_stress, met on the schematic: 1.51354 V (at most 1.65) at ff_hv_hot_bcs
(exit status 0)
```

```
$ signoff sim signoff/crossings_iq.toml stress_iq --corner ff_hv_hot_wcs --out build/crossings/crossings_iq.stress_iq.ff_hv_hot_wcs
stress_iq ff_hv_hot_wcs: node_max_v=1.4967, node_min_v=-0.19626, stress_span_v=1.6929, stress_max_v=1.514
row iq_device_stress, met on the schematic: 1.51402 V (at most 1.65) at ff_hv_hot_wcs
(exit status 0)
```
