model_blocks: static and small-signal block runs for the model's parameters
*-------------------------------------------------------------------------------
* model_blocks.sp  DC and AC runs of the mixer's blocks, one corner
*-------------------------------------------------------------------------------
* Run by the model bench (benches/model.py) after $SIGNOFF_HEADER and
* $SIGNOFF_NETLIST; it writes values.txt and three sweeps that the fit
* (mixer/model_fit.py) turns into the model's parameters. Four fixtures share
* the real bias block and its 50 uA bench current:
*  core 1  mixer_core with ideal gate drive: RF gates at vb_rf +- vrd/2, quad
*          gates at vb_q +- vq/2 (vq = 0.6 V holds one switch of each pair on:
*          the LO's peak at the quad gates). The drains are held, through 0 V
*          sensors, at the level that core 2's real IF loads give, so the
*          sensors give the quad's short-circuit output current. Yields the
*          quad's DC current, gm and the switch-source pole (AC at 10 MHz and
*          2.4 GHz), the RF transfer up to compression (DC sweep of vrd) and
*          the switch pair's steering (DC sweep of vq at vrd = +-20 mV).
*  core 2  rf_input driving a mixer_core at the same frozen LO state: the RF
*          coupling divider and the pins' admittance at 2.4 GHz.
*  core 3  lo_input and lo_buffer driving a mixer_core: the LO coupling
*          divider and admittance at 2.5 GHz, the buffer's small-signal gain.
*  if 4    if_buffer driven at its IF nodes, 1 pF a side: the followers'
*          response from 1 MHz to 3 GHz.

* supply, bench current and the bias block
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u
Xbias  ibias  vn_bias vn_sink vp_bleed vb_rf vb_lo vb_q vb_if vdd 0  bias

* ideal copies of vb_rf and vb_q, so that no test current flows on the lines
Ebr    br     0      vb_rf  0  1
Ebq    bq     0      vb_q   0  1

* core 1 ---------------------------------------------------------------------
Vrd    rd     0      DC 0 AC 1
Eg1p   g1p    br     rd     0   0.5
Eg1n   g1n    br     rd     0  -0.5
Vq     vq     0      DC 0.6
Eq1p   q1p    bq     vq     0   0.5
Eq1n   q1n    bq     vq     0  -0.5
X1     g1p    g1n    q1p    q1n  c1p  c1n  vn_bias vp_bleed vdd 0  mixer_core
* sensors: i(Vs1p) is the current that the quad draws; the drains are held
* where core 2's loads hold its drains at DC (through a 0.2 Hz filter, which
* keeps core 2's AC signal off them), so that neither the RF transfer nor
* the steering moves them
Vs1p   n1p    c1p    0
Vs1n   n1n    c1n    0
Rf1p   c2p    f1p    1meg
Rf1n   c2n    f1n    1meg
Cf1p   f1p    0      1u
Cf1n   f1n    0      1u
Ed1p   n1p    0      f1p    0  1
Ed1n   n1n    0      f1n    0  1

* core 2 ---------------------------------------------------------------------
Vr2p   r2p    0      DC 0 AC 0.5
Vr2n   r2n    0      DC 0 AC 0.5 180
XR2    r2p    r2n    g2p    g2n  vb_rf 0  rf_input
X2     g2p    g2n    q1p    q1n  c2p  c2n  vn_bias vp_bleed vdd 0  mixer_core
XL2    c2p    c2n    vdd    0  if_load

* core 3 ---------------------------------------------------------------------
Vl3p   l3p    0      DC 0 AC 0.5
Vl3n   l3n    0      DC 0 AC 0.5 180
XI3    l3p    l3n    b3p    b3n  vb_lo 0  lo_input
XB3    b3p    b3n    q3p    q3n  vb_q  vn_bias vdd 0  lo_buffer
X3     br     br     q3p    q3n  c3p  c3n  vn_bias vp_bleed vdd 0  mixer_core
XL3    c3p    c3n    vdd    0  if_load

* if 4 -----------------------------------------------------------------------
* the IF nodes at the level that core 2's loads hold them
Ei4    i4     0      f1p    0  1
V4p    i4p    i4     DC 0 AC 0.5
V4n    i4n    i4     DC 0 AC 0.5 180
XF4    i4p    i4n    o4p    o4n  vb_if vn_sink vdd 0  if_buffer
C4p    o4p    0      1p
C4n    o4n    0      1p

.control
* operating point: the quad's DC current a side, the bias lines, the IF level
op
let iq = (i(Vs1p) + i(Vs1n)) / 2
let vbrf = v(vb_rf)
let vblo = v(vb_lo)
let vbq = v(vb_q)
let vifc = v(c2p)
let vout = (v(o4p) + v(o4n)) / 2
echo "iq_a = $&iq" > values.txt
echo "vb_rf_v = $&vbrf" >> values.txt
echo "vb_lo_v = $&vblo" >> values.txt
echo "vb_q_v = $&vbq" >> values.txt
echo "ifc_v = $&vifc" >> values.txt
echo "out_dc_v = $&vout" >> values.txt

* gm at 10 MHz and at the RF, from core 1's short-circuit current; the RF
* divider and the pins' admittance from core 2 at the RF
ac lin 1 10meg 10meg
let gq = i(Vs1p) - i(Vs1n)
let gq_re = real(gq)
let gq_im = imag(gq)
echo "g10_re = $&gq_re" >> values.txt
echo "g10_im = $&gq_im" >> values.txt

ac lin 1 2.4g 2.4g
let gq = i(Vs1p) - i(Vs1n)
let gq_re = real(gq)
let gq_im = imag(gq)
echo "grf_re = $&gq_re" >> values.txt
echo "grf_im = $&gq_im" >> values.txt
let k = v(g2p) / v(r2p)
let k_re = real(k)
let k_im = imag(k)
echo "rf_k_re = $&k_re" >> values.txt
echo "rf_k_im = $&k_im" >> values.txt
* the source delivers -i(V) into the pin
let y = -i(Vr2p) / v(r2p)
let y_re = real(y)
let y_im = imag(y)
echo "rf_y_re = $&y_re" >> values.txt
echo "rf_y_im = $&y_im" >> values.txt

* the LO divider and admittance at the LO; the buffer's gain below its pole
ac lin 1 2.5g 2.5g
let k = v(b3p) / v(l3p)
let k_re = real(k)
let k_im = imag(k)
echo "lo_k_re = $&k_re" >> values.txt
echo "lo_k_im = $&k_im" >> values.txt
let y = -i(Vl3p) / v(l3p)
let y_re = real(y)
let y_im = imag(y)
echo "lo_y_re = $&y_re" >> values.txt
echo "lo_y_im = $&y_im" >> values.txt

ac lin 1 300meg 300meg
let av = (v(q3p) - v(q3n)) / (v(b3p) - v(b3n))
let av_mag = abs(av)
echo "lo_gain = $&av_mag" >> values.txt

* the followers from 1 MHz to 3 GHz
ac dec 10 1meg 3g
let h = (v(o4p) - v(o4n)) / (v(i4p) - v(i4n))
let h_re = real(h)
let h_im = imag(h)
let fr = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata follower.txt fr h_re h_im

* the RF transfer at the frozen LO state, up to compression
dc Vrd -0.4 0.4 0.005
let vg = v(rd)
let di = i(Vs1p) - i(Vs1n)
wrdata transfer.txt vg di

* the switch pair's steering, at vrd = +20 mV and -20 mV
alter Vrd dc = 0.02
dc Vq -0.6 0.6 0.01
let vl = v(vq)
let dip = i(Vs1p) - i(Vs1n)
wrdata steer_p.txt vl dip
alter Vrd dc = -0.02
dc Vq -0.6 0.6 0.01
let vl = v(vq)
let din = i(Vs1p) - i(Vs1n)
wrdata steer_n.txt vl din
.endc
.end
