bias_start_iq: quadrature channel with en low, then the fast bias start
*-------------------------------------------------------------------------------
* bias_start_iq.sp  quadrature channel with en low, then the fast bias start
*-------------------------------------------------------------------------------
* The channel's analog blocks (bias_iq, lo_input, rf_input, mixer_core_iq,
* if_load_iq x2, if_buffer x2) with the phases from ideal vdd-level sources
* in place of lo_divider and lo_phase (held high while div_rst is high)
* through ph_couple into the switch gates, and a stand-in for the divider's
* vb_lo line and input gates.
* 0 to 20 ns: en = 0, div_rst = 1, LO (5 GHz) and RF (2.4 GHz) running from
*   the operating point; i_pd_ua is the channel's vdd current over 9.5-19.5 ns
*   (the bench current and the sources have their own supplies), and every
*   line and output is printed at its level.
* 20 ns: en rises (div_rst still held, the fast start closed). Each bias line
*   is taken as settled from the last time it is 5 mV off its mean over
*   240-250 ns; bias_settle_ns is the latest of vn_bias, vb_rf, vb_if, vb_ph
*   and the RF gates' common mode, counted from en.
* 250 ns: div_rst falls, the phases run; the shift of each line over 260-270 ns
*   against 240-250 ns shows what the fast start leaves behind when it opens.
.include ip/bias_iq.sp
.include ip/ph_couple.sp
.include ip/lo_input.sp
.include ip/rf_input.sp
.include ip/mixer_core_iq.sp
.include ip/if_load_iq.sp
.include ip/if_buffer.sp

.param ten  = 20n
.param trel = 250n
.param tp   = 0.4n

* the channel's supply; the bench current from its own
Vdd    vdd    0      {vdd}
Vbs    bsup   0      {vdd}
Ibias  bsup   ibias  50u

* control
Ven    en      0     PWL(0 0 {ten-15p} 0 {ten+15p} {vdd})
Vrst   div_rst 0     PWL(0 {vdd} {trel-15p} {vdd} {trel+15p} 0)

* phases: all high while div_rst is held (R3-3), then 100 ps each, ph0 first
Vhold  hold   0      PWL(0 {vdd} {trel-15p} {vdd} {trel+15p} 0)
Vph0   ph0    hold   PULSE(0 {vdd} {trel-15p}  30p 30p 70p {tp})
Vph90  ph90   hold   PULSE(0 {vdd} {trel+85p}  30p 30p 70p {tp})
Vph180 ph180  hold   PULSE(0 {vdd} {trel+185p} 30p 30p 70p {tp})
Vph270 ph270  hold   PULSE(0 {vdd} {trel+285p} 30p 30p 70p {tp})

* LO: 5 GHz square, 400 mV peak differential open circuit, 50 ohm a side
.include benches/lo_source_5g.inc

* RF, 2.4 GHz, 20 mV peak differential, 50 ohm a side
Vrfp   rfp_s  0      SIN(0 10m 2.4G)
Vrfn   rfn_s  0      SIN(0 -10m 2.4G)
Rrfp   rfp_s  rf_p   50
Rrfn   rfn_s  rf_n   50

* stand-in for the divider's vb_lo line (bias.sp's replica, 25 uA from
* vp_bleed, so it goes off with en) and its input gates
XMP5   vb_lo  vp_bleed vdd  vdd  sg13_lv_pmos w=4u l=1u    ng=1
XMN6   vb_lo  vb_lo    lo_t 0    sg13_lv_nmos w=2u l=0.13u ng=1
XRlo   lo_t   0        0         rppd         w=1u l=38u   b=0
XClo   vb_lo  0                  cap_cmim     w=30u l=30u
Clbp   lo_bp  0      50f
Clbn   lo_bn  0      50f

* IF outputs
Clip   if_ip  0      1p
Clin   if_in  0      1p
Clqp   if_qp  0      1p
Clqn   if_qn  0      1p

Xbias  ibias en div_rst rf_gp rf_gn vn_bias vn_sink vp_bleed vb_rf vb_if vb_ph vdd 0  bias_iq
Xcpl   ph0 ph90 ph180 ph270 g0 g90 g180 g270 vb_ph div_rst vdd 0             ph_couple
Xlo    lo_p lo_n lo_bp lo_bn vb_lo 0                                                  lo_input
Xrf    rf_p rf_n rf_gp rf_gn vb_rf 0                                                  rf_input
Xcore  rf_gp rf_gn g0 g90 g180 g270 ifc_ip ifc_in ifc_qp ifc_qn vn_bias vp_bleed vdd 0  mixer_core_iq
Xldi   ifc_ip ifc_in vdd 0                                                            if_load_iq
Xldq   ifc_qp ifc_qn vdd 0                                                            if_load_iq
Xbfi   ifc_ip ifc_in if_ip if_in vb_if vn_sink vdd 0                                  if_buffer
Xbfq   ifc_qp ifc_qn if_qp if_qn vb_if vn_sink vdd 0                                  if_buffer

* wire loads as mixer_iq_body's: phase lines, gate nodes, four IF nodes
cw_ph0   ph0   0  20f
cw_ph90  ph90  0  20f
cw_ph180 ph180 0  20f
cw_ph270 ph270 0  20f
cw_g0    g0    0  5f
cw_g90   g90   0  5f
cw_g180  g180  0  5f
cw_g270  g270  0  5f
cw_rfgp rf_gp  0  10f
cw_rfgn rf_gn  0  10f
cw_ifip ifc_ip 0  15f
cw_ifin ifc_in 0  15f
cw_ifqp ifc_qp 0  15f
cw_ifqn ifc_qn 0  15f

.save i(Vdd) v(ibias) v(vn_bias) v(vn_sink) v(vp_bleed) v(vb_rf) v(vb_if) v(vb_lo) v(vb_ph) v(g0)
+ v(rf_gp) v(rf_gn) v(lo_bp) v(lo_bn) v(ifc_ip) v(ifc_in) v(ifc_qp) v(ifc_qn)
+ v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xcore.tail) v(xcore.src_p)
+ v(xbfi.gate_p) v(xbfq.gate_p)

.control
op
let idd_op = -1e6 * i(Vdd)
echo "i_pd_op_ua = $&idd_op"
tran 10p 270n 0 20p
let tend = time[length(time)-1]
if tend < 269.9e-9
  echo "error: the transient stopped at $&tend"
  quit 1
end

* power-down: the channel's vdd current and every line's level
let idd = -1e6 * i(Vdd)
* 9.5-19.5 ns: 24 RF and 50 LO periods, ending before en rises; printed as
* a magnitude (with the LO running a cold corner can read a few nA negative)
meas tran i_pd avg idd from=9.5n to=19.5n > /dev/null
let i_pd_mag = abs(i_pd)
echo "i_pd_ua = $&i_pd_mag"
echo "i_pd_signed_ua = $&i_pd"
let rf_cm = 0.5 * (v(rf_gp) + v(rf_gn))
let lo_cm = 0.5 * (v(lo_bp) + v(lo_bn))
meas tran pd_ibias    avg v(ibias)    from=9.5n to=19.5n > /dev/null
meas tran pd_vn_bias  avg v(vn_bias)  from=9.5n to=19.5n > /dev/null
meas tran pd_vn_sink  avg v(vn_sink)  from=9.5n to=19.5n > /dev/null
meas tran pd_vp_bleed avg v(vp_bleed) from=9.5n to=19.5n > /dev/null
meas tran pd_vb_rf    avg v(vb_rf)    from=9.5n to=19.5n > /dev/null
meas tran pd_vb_if    avg v(vb_if)    from=9.5n to=19.5n > /dev/null
meas tran pd_vb_ph    avg v(vb_ph)    from=9.5n to=19.5n > /dev/null
meas tran pd_gate     avg v(g0)       from=9.5n to=19.5n > /dev/null
meas tran pd_rf_g     avg rf_cm       from=9.5n to=19.5n > /dev/null
meas tran pd_ifc      avg v(ifc_ip)   from=9.5n to=19.5n > /dev/null
meas tran pd_if_out   avg v(if_ip)    from=9.5n to=19.5n > /dev/null
meas tran pd_tail     avg v(xcore.tail) from=9.5n to=19.5n > /dev/null
echo "pd_ibias_v = $&pd_ibias"
echo "pd_vn_bias_v = $&pd_vn_bias"
echo "pd_vn_sink_v = $&pd_vn_sink"
echo "pd_vp_bleed_v = $&pd_vp_bleed"
echo "pd_vb_rf_v = $&pd_vb_rf"
echo "pd_vb_if_v = $&pd_vb_if"
echo "pd_vb_ph_v = $&pd_vb_ph"
echo "pd_switch_gate_v = $&pd_gate"
echo "pd_rf_gate_v = $&pd_rf_g"
echo "pd_ifc_v = $&pd_ifc"
echo "pd_if_out_v = $&pd_if_out"
echo "pd_tail_v = $&pd_tail"

* bias start: final levels with div_rst still held
let ifg_cm = 0.5 * (v(xbfi.gate_p) + v(xbfq.gate_p))
meas tran f_vn_bias avg v(vn_bias)  from=240n to=250n > /dev/null
meas tran f_vn_sink avg v(vn_sink)  from=240n to=250n > /dev/null
meas tran f_vb_rf   avg v(vb_rf)    from=240n to=250n > /dev/null
meas tran f_vb_if   avg v(vb_if)    from=240n to=250n > /dev/null
meas tran f_vb_ph   avg v(vb_ph)    from=240n to=250n > /dev/null
meas tran f_rf_g    avg rf_cm       from=240n to=250n > /dev/null
meas tran f_lo_b    avg lo_cm       from=240n to=250n > /dev/null
meas tran f_if_g    avg ifg_cm      from=240n to=250n > /dev/null
let e_vn_bias = abs(v(vn_bias) - f_vn_bias)
let e_vn_sink = abs(v(vn_sink) - f_vn_sink)
let e_vb_rf   = abs(v(vb_rf) - f_vb_rf)
let e_vb_if   = abs(v(vb_if) - f_vb_if)
let e_vb_ph   = abs(v(vb_ph) - f_vb_ph)
let e_rf_g    = abs(rf_cm - f_rf_g)
let e_lo_b    = abs(lo_cm - f_lo_b)
let e_if_g    = abs(ifg_cm - f_if_g)
meas tran s_vn_bias when e_vn_bias=5m cross=last from=20n to=249n > /dev/null
meas tran s_vn_sink when e_vn_sink=5m cross=last from=20n to=249n > /dev/null
meas tran s_vb_rf   when e_vb_rf=5m   cross=last from=20n to=249n > /dev/null
meas tran s_vb_if   when e_vb_if=5m   cross=last from=20n to=249n > /dev/null
meas tran s_vb_ph   when e_vb_ph=5m   cross=last from=20n to=249n > /dev/null
meas tran s_rf_g    when e_rf_g=5m    cross=last from=20n to=249n > /dev/null
meas tran s_lo_b    when e_lo_b=5m    cross=last from=20n to=249n > /dev/null
meas tran s_if_g    when e_if_g=5m    cross=last from=20n to=249n > /dev/null
let st = vector(5)
let st[0] = s_vn_bias
let st[1] = s_vb_rf
let st[2] = s_vb_if
let st[3] = s_rf_g
let st[4] = s_vb_ph
let bias_settle = 1e9 * (vecmax(st) - 20e-9)
let ns_vn_bias = 1e9 * (s_vn_bias - 20e-9)
let ns_vn_sink = 1e9 * (s_vn_sink - 20e-9)
let ns_vb_rf   = 1e9 * (s_vb_rf - 20e-9)
let ns_vb_if   = 1e9 * (s_vb_if - 20e-9)
let ns_vb_ph   = 1e9 * (s_vb_ph - 20e-9)
let ns_rf_g    = 1e9 * (s_rf_g - 20e-9)
let ns_lo_b    = 1e9 * (s_lo_b - 20e-9)
let ns_if_g    = 1e9 * (s_if_g - 20e-9)
echo "bias_settle_ns = $&bias_settle"
echo "settle_vn_bias_ns = $&ns_vn_bias"
echo "settle_vb_rf_ns = $&ns_vb_rf"
echo "settle_vb_if_ns = $&ns_vb_if"
echo "settle_vb_ph_ns = $&ns_vb_ph"
echo "settle_rf_gate_ns = $&ns_rf_g"
echo "settle_vn_sink_ns = $&ns_vn_sink"
echo "settle_lo_gate_ns = $&ns_lo_b"
echo "settle_if_gate_ns = $&ns_if_g"
echo "vn_bias_v = $&f_vn_bias"
echo "vb_rf_v = $&f_vb_rf"
echo "vb_if_v = $&f_vb_if"
echo "vb_ph_v = $&f_vb_ph"

* release: what the fast start leaves behind when it opens
meas tran r_vb_rf avg v(vb_rf) from=260n to=270n > /dev/null
meas tran r_vb_if avg v(vb_if) from=260n to=270n > /dev/null
meas tran r_vb_ph avg v(vb_ph) from=260n to=270n > /dev/null
meas tran r_rf_g  avg rf_cm    from=260n to=270n > /dev/null
meas tran r_lo_b  avg lo_cm    from=260n to=270n > /dev/null
let d_vb_rf = 1e3 * (r_vb_rf - f_vb_rf)
let d_vb_if = 1e3 * (r_vb_if - f_vb_if)
let d_vb_ph = 1e3 * (r_vb_ph - f_vb_ph)
let d_rf_g  = 1e3 * (r_rf_g - f_rf_g)
let d_lo_b  = 1e3 * (r_lo_b - f_lo_b)
echo "release_vb_rf_mv = $&d_vb_rf"
echo "release_vb_if_mv = $&d_vb_if"
echo "release_vb_ph_mv = $&d_vb_ph"
echo "release_rf_gate_mv = $&d_rf_g"
echo "release_lo_gate_mv = $&d_lo_b"
.endc
.end
