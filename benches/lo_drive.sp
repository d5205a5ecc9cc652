lo_drive: LO input and buffer driving the switching quad
*-------------------------------------------------------------------------------
* lo_drive.sp  LO path into a Gilbert quad, swing and edges
*-------------------------------------------------------------------------------
* The coupling caps at the quad gates take up to 18 ns to settle after the
* operating point (the buffer's common mode moves once the LO switches it), so
* the run lasts 40 ns and the figures come from its last two LO periods.
* Besides the differential swing and edge, it gives each quad gate's own 10-90%
* rise and fall and the level at which the two gates cross, in percent of the
* single-ended swing (0 at the low level, 100 at the high): a crossing low in
* the swing leaves both switches of a pair partly off and dips their sources
* (quad_src_dip_mv, the dip of a switch pair's source under its mean).
* The bias lines come from the bias block and the quad's drains sit where the
* IF loads hold them, so both follow the supply and the corner as in the mixer.

* supply, buffer only
Vdd    vdd      0        {vdd}

* LO source
.include benches/lo_source.inc

* bias lines from the bias block and the 50 uA bench current, as in the
* mixer: vb_lo follows the LO pair's Vgs and vb_q sits 38 to 82 mV under the supply;
* the block has a supply of its own, so that i(Vdd) is the buffer's alone
Vddb   vddb     0        {vdd}
Ibias  vddb     ibias    50u
Xbias  ibias    vn_bias  vn_sink vp_bleed vb_rf vb_lo vb_q vb_if vddb 0  bias

* device under test
Xin    lo_p     lo_n     lo_bp  lo_bn  vb_lo  0      lo_input
Xbuf   lo_bp    lo_bn    lo_qp  lo_qn  vb_q   vn_bias vdd 0 lo_buffer

* quad load, two switch pairs, drains where the IF loads hold them (0.32 V
* under vdd)
Vdq    dq       0        {vdd - 0.32}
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

* replica of one tail unit: its terminals copy the tail's, so its Vdsat is
* the tail's whatever the buffer's netlist
Ert    rt       0        xbuf.tail 0  1
XRt    rt       vn_bias  0      0      sg13_lv_nmos  w=4u   l=0.5u   ng=1

.save v(lo_qp) v(lo_qn) v(vb_q) v(lo_bp) v(lo_bn) v(xbuf.tail) v(s1) i(Vdd)

.control
op
let vto = 1e3*v(xbuf.tail)
set vto = $&vto
let vdsat = -999
let vdsat = @n.xrt.nsg13_lv_nmos[vdss]
set vdsat = $&vdsat
tran 0.5p 40n 0 2p
let vd  = v(lo_qp) - v(lo_qn)
let vin = v(lo_bp) - v(lo_bn)
let vcm = (v(lo_qp) + v(lo_qn))/2 - v(vb_q)
let ib  = -i(Vdd)
let vt  = v(xbuf.tail)
let vqp = v(lo_qp)
let vqn = v(lo_qn)
let vs1 = v(s1)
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
let qpmax = -999
let qpmin =  999
let qnmax = -999
let qnmin =  999
let tpr1  = -999
let tpr9  = -999
let tpf9  = -999
let tpf1  = -999
let tnr1  = -999
let tnr9  = -999
let tnf9  = -999
let tnf1  = -999
let tcr   = -999
let tcf   = -999
let vcr   = -999
let vcf   = -999
let s1avg = -999
let s1min = -999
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
* single-ended edges and crossings, timed from 39.3 ns so that no edge is cut
* by the window's start
meas tran qpmax max vqp from=39.2n to=40n > /dev/null
meas tran qpmin min vqp from=39.2n to=40n > /dev/null
meas tran qnmax max vqn from=39.2n to=40n > /dev/null
meas tran qnmin min vqn from=39.2n to=40n > /dev/null
* the switch pair's common source: it dips at each crossing
meas tran s1avg avg vs1 from=39.2n to=40n > /dev/null
meas tran s1min min vs1 from=39.2n to=40n > /dev/null
let p10 = qpmin + 0.1*(qpmax - qpmin)
let p90 = qpmin + 0.9*(qpmax - qpmin)
let n10 = qnmin + 0.1*(qnmax - qnmin)
let n90 = qnmin + 0.9*(qnmax - qnmin)
meas tran tpr1 when vqp=$&p10 rise=1 from=39.3n  > /dev/null
meas tran tpr9 when vqp=$&p90 rise=1 from=$&tpr1 > /dev/null
meas tran tpf9 when vqp=$&p90 fall=1 from=39.3n  > /dev/null
meas tran tpf1 when vqp=$&p10 fall=1 from=$&tpf9 > /dev/null
meas tran tnr1 when vqn=$&n10 rise=1 from=39.3n  > /dev/null
meas tran tnr9 when vqn=$&n90 rise=1 from=$&tnr1 > /dev/null
meas tran tnf9 when vqn=$&n90 fall=1 from=39.3n  > /dev/null
meas tran tnf1 when vqn=$&n10 fall=1 from=$&tnf9 > /dev/null
* crossings: vd rises through zero as lo_qp rises, falls as lo_qp falls
meas tran tcr  when vd=0 rise=1 from=39.3n > /dev/null
meas tran tcf  when vd=0 fall=1 from=39.3n > /dev/null
meas tran vcr  find vqp at=$&tcr > /dev/null
meas tran vcf  find vqp at=$&tcf > /dev/null
let ok = (vdmax gt -998) & (vdmin lt 998) & (vimax gt -998) & (vimin lt 998)
let ok = ok & (cmavg gt -998) & (ibavg gt -998) & (vtmin gt -998)
let ok = ok & (t20 gt 0) & (t80 gt t20)
let ok = ok & (qpmax gt -998) & (qpmin lt 998) & (qnmax gt -998) & (qnmin lt 998)
let ok = ok & (qpmax gt qpmin) & (qnmax gt qnmin)
let ok = ok & (tpr1 gt 0) & (tpr9 gt tpr1) & (tpf9 gt 0) & (tpf1 gt tpf9)
let ok = ok & (tnr1 gt 0) & (tnr9 gt tnr1) & (tnf9 gt 0) & (tnf1 gt tnf9)
let ok = ok & (tcr gt 0) & (tcf gt 0) & (vcr gt -998) & (vcf gt -998)
let ok = ok & (s1avg gt -998) & (s1min gt -998) & ($vdsat gt 0)
if ok
  let swing = 1e3*(vdmax - vdmin)/2
  let swin  = 1e3*(vimax - vimin)/2
  let rise  = 1e12*(t80 - t20)
  let cmerr = 1e3*cmavg
  let ibuf  = 1e3*ibavg
  let vtn   = 1e3*vtmin
  let qpr   = 1e12*(tpr9 - tpr1)
  let qpf   = 1e12*(tpf1 - tpf9)
  let qnr   = 1e12*(tnr9 - tnr1)
  let qnf   = 1e12*(tnf1 - tnf9)
  let dp    = abs(qpr - qpf)
  let dn    = abs(qnr - qnf)
  let edged = dp*(dp ge dn) + dn*(dn gt dp)
  let rp    = qpr/qpf
  let rn    = qnr/qnf
  let ratio = rp*(rp ge rn) + rn*(rn gt rp)
  let slow  = qpr*(qpr ge qnr) + qnr*(qnr gt qpr)
  let slowf = qpf*(qpf ge qnf) + qnf*(qnf gt qpf)
  let slow  = slow*(slow ge slowf) + slowf*(slowf gt slow)
  let qlo   = (qpmin + qnmin)/2
  let qhi   = (qpmax + qnmax)/2
  let xr    = 100*(vcr - qlo)/(qhi - qlo)
  let xf    = 100*(vcf - qlo)/(qhi - qlo)
  let er    = abs(xr - 50)
  let ef    = abs(xf - 50)
  let xw    = xr*(er ge ef) + xf*(ef gt er)
  let xerr  = er*(er ge ef) + ef*(ef gt er)
  let pk    = qpmax*(qpmax ge qnmax) + qnmax*(qnmax gt qpmax)
  let dip   = 1e3*(s1avg - s1min)
  let vdsm  = 1e3*$vdsat
  let tmarg = vtn - vdsm
  echo "lo_swing_mv = $&swing"
  echo "lo_rise_ps = $&rise"
  echo "lo_cm_err_mv = $&cmerr"
  echo "lo_buffer_ma = $&ibuf"
  echo "lo_gate_swing_mv = $&swin"
  echo "tail_vds_op_mv = $vto"
  echo "tail_vds_min_mv = $&vtn"
  echo "lo_qp_rise_ps = $&qpr"
  echo "lo_qp_fall_ps = $&qpf"
  echo "lo_qn_rise_ps = $&qnr"
  echo "lo_qn_fall_ps = $&qnf"
  echo "lo_edge_mismatch_ps = $&edged"
  echo "lo_edge_ratio = $&ratio"
  echo "lo_edge_max_ps = $&slow"
  echo "lo_cross_rise_pct = $&xr"
  echo "lo_cross_fall_pct = $&xf"
  echo "lo_cross_pct = $&xw"
  echo "lo_cross_err_pct = $&xerr"
  echo "lo_gate_peak_v = $&pk"
  echo "quad_src_dip_mv = $&dip"
  echo "tail_vdsat_mv = $&vdsm"
  echo "tail_margin_mv = $&tmarg"
else
  echo "ERROR: a measurement failed, no figures"
end
.endc
.end
