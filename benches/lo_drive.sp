lo_drive: LO input and buffer driving the switching quad
*-------------------------------------------------------------------------------
* lo_drive.sp  LO path into a Gilbert quad, swing and edges
*-------------------------------------------------------------------------------
* The coupling caps at the quad gates take up to 18 ns to settle after the
* operating point (the buffer's common mode moves once the LO switches it), so
* the run lasts 40 ns and the figures come from its last two LO periods.
.param vblo = 0.85
.param vbq  = 0.95

* supply, buffer only
Vdd    vdd      0        {vdd}

* LO source
.include benches/lo_source.inc

* bias lines
Vblo   vblo_s   0        {vblo}
Rblo   vblo_s   vb_lo    1k
Cblo   vb_lo    0        1p
Vbq    vbq_s    0        {vbq}
Rbq    vbq_s    vb_q     1k
Cbq    vb_q     0        1p
Ibias  0        vn_bias  12.5u
XMd    vn_bias  vn_bias  0      0      sg13_lv_nmos  w=4u   l=0.5u   ng=1

* device under test
Xin    lo_p     lo_n     lo_bp  lo_bn  vb_lo  0      lo_input
Xbuf   lo_bp    lo_bn    lo_qp  lo_qn  vb_q   vn_bias vdd 0 lo_buffer

* quad load, two switch pairs, drains at 0.75 V
Vdq    dq       0        0.75
XM3    dq       lo_qp    s1     0      sg13_lv_nmos  w=16u  l=0.13u  ng=4
XM4    dq       lo_qn    s1     0      sg13_lv_nmos  w=16u  l=0.13u  ng=4
XM5    dq       lo_qn    s2     0      sg13_lv_nmos  w=16u  l=0.13u  ng=4
XM6    dq       lo_qp    s2     0      sg13_lv_nmos  w=16u  l=0.13u  ng=4
* 0.4 mA sink per pair, 32 x 12.5 uA
XMs1   s1       vn_bias  0      0      sg13_lv_nmos  w=128u l=0.5u   ng=32
XMs2   s2       vn_bias  0      0      sg13_lv_nmos  w=128u l=0.5u   ng=32
* wire
Cwp    lo_qp    0        20f
Cwn    lo_qn    0        20f

.save v(lo_qp) v(lo_qn) v(vb_q) v(lo_bp) v(lo_bn) v(xbuf.tail) i(Vdd)

.control
op
let vto = 1e3*v(xbuf.tail)
set vto = $&vto
tran 0.5p 40n 0 2p
let vd  = v(lo_qp) - v(lo_qn)
let vin = v(lo_bp) - v(lo_bn)
let vcm = (v(lo_qp) + v(lo_qn))/2 - v(vb_q)
let ib  = -i(Vdd)
let vt  = v(xbuf.tail)
* sentinels: a failed meas leaves them in place
let vdmax = -999
let vdmin =  999
let vimax = -999
let vimin =  999
let cmavg = -999
let ibavg = -999
let vtmin = -999
let t20   = -999
let t80   = -999
* meas prints go to /dev/null, so that only figures reach the log
meas tran vdmax max vd  from=39.2n to=40n > /dev/null
meas tran vdmin min vd  from=39.2n to=40n > /dev/null
meas tran vimax max vin from=39.2n to=40n > /dev/null
meas tran vimin min vin from=39.2n to=40n > /dev/null
meas tran cmavg avg vcm from=39.2n to=40n > /dev/null
meas tran ibavg avg ib  from=39.2n to=40n > /dev/null
meas tran vtmin min vt  from=39.2n to=40n > /dev/null
let v20 = vdmin + 0.2*(vdmax - vdmin)
let v80 = vdmin + 0.8*(vdmax - vdmin)
meas tran t20 when vd=$&v20 rise=1 from=39.2n > /dev/null
meas tran t80 when vd=$&v80 rise=1 from=$&t20 > /dev/null
let ok = (vdmax gt -998) & (vdmin lt 998) & (vimax gt -998) & (vimin lt 998)
let ok = ok & (cmavg gt -998) & (ibavg gt -998) & (vtmin gt -998)
let ok = ok & (t20 gt 0) & (t80 gt t20)
if ok
  let swing = 1e3*(vdmax - vdmin)/2
  let swin  = 1e3*(vimax - vimin)/2
  let rise  = 1e12*(t80 - t20)
  let cmerr = 1e3*cmavg
  let ibuf  = 1e3*ibavg
  let vtn   = 1e3*vtmin
  echo "lo_swing_mv = $&swing"
  echo "lo_rise_ps = $&rise"
  echo "lo_cm_err_mv = $&cmerr"
  echo "lo_buffer_ma = $&ibuf"
  echo "lo_gate_swing_mv = $&swin"
  echo "tail_vds_op_mv = $vto"
  echo "tail_vds_min_mv = $&vtn"
else
  echo "ERROR: a measurement failed, no figures"
end
.endc
.end
