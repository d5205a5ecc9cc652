# Stretch rows: how far vb_q alone can go

vb_q replaced by an ideal source D under vdd (`Vq vdd vb_q dc D` in place of XMN5, XRq
and XCq of ip/bias.sp), everything else as in the tree before the attempts, extracted
core; `signoff sim` of conversion, core_op and noise in a scratch configuration whose
blocks are that tree's ip/ files (build/stretch/x_dvD_BENCH_C):

| D (mV) | 40 | 80 | 120 | 160 | 200 | 280 |
|---|---|---|---|---|---|---|
| ff_hot gain_db | 4.28 | 4.75 | 5.09 | 5.28 | 5.28 | 4.62 |
| ff_hot rf_margin_v (mV) | 75.6 | 48.6 | 20.2 | -9.3 | | |
| ss_hot gain_db | 5.29 | 5.35 | 5.32 | | | |
| ss_hot rf_margin_v (mV) | 70.5 | 39.3 | 7.8 | | | |
| ss_cold gain_db | 8.04 | 8.17 | 8.17 | | | |
| ss_cold rf_margin_v (mV) | 70.9 | 38.7 | 5.3 | | | |
| tt gain_db | 6.52 | 6.89 | 7.12 | 7.23 | 7.24 | |
| tt rf_margin_v (mV) | 141 | 111 | 80.7 | 49.4 | 17.5 | |
| tt noise vn_nv (nV/rtHz) | 4.258 | 4.173 | 4.121 | 4.095 | 4.095 | |

- ff_hot: the gain reaches 5.28 dB at most, with the RF pair already in triode; the
  0.05 V row core_rf_headroom holds to about 78 mV, where the gain is about 4.7 dB. The
  switches' triode at the LO peak is worth about 1 dB there, not the 1.75 dB the row
  needs, and the row core_rf_headroom leaves 0.5 dB of it.
- ss_hot: the gain does not move with vb_q (5.29 to 5.35 dB): the corner is short of gm,
  not of switch headroom.
- tt: the noise does not fall under 4.09 nV/rtHz with vb_q down to 200 mV under vdd.
- With a 10 mV guard over the 0.05 V row the RF pair's headroom allows a drop of about
  53 mV at ss_cold, 53 mV at ss_hot and 63 mV at ff_hot (66, 66 and 78 mV at the bare
  row), against 35-41 mV in the tree before the attempts: the three 1.08 V corners need nearly the same drop, so a
  vb_q that follows the switch threshold has little to give there. At tt the headroom
  allows about 145 mV.
