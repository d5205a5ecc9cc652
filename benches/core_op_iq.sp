core_op_iq: quadrature core headroom over one LO period
*-------------------------------------------------------------------------------
* core_op_iq.sp  quadrature core headroom over one LO period
*-------------------------------------------------------------------------------
* The channel's analog blocks (bias_iq, rf_input, mixer_core_iq, if_load_iq
* x2, if_buffer x2) with the four 25% phases from ideal vdd-level sources
* (30 ps edges, 2.5 GHz) in place of lo_divider and lo_phase, through
* ph_couple into the switch gates as in mixer_iq_body. The operating point is
* the held state (div_rst = 1, all four phases high, every gate at vdd, every
* IF load at its running 0.2 mA: R3-3); div_rst falls at 0.1 ns and the
* phases run. The gates gain their lift over vb_ph in a few ns (R4-2), so the
* headroom and the gate levels are read over the LO period 20.4 to 20.8 ns
* after the release.
.include ip/bias_iq.sp
.include ip/ph_couple.sp
.include ip/rf_input.sp
.include ip/mixer_core_iq.sp
.include ip/if_load_iq.sp
.include ip/if_buffer.sp

.param tr = 0.1n
.param tp = 0.4n

* supply; the bench current from its own supply
Vdd    vdd    0      {vdd}
Vbs    bsup   0      {vdd}
Ibias  bsup   ibias  50u

* control: en high, div_rst released at tr
Ven    en     0      {vdd}
Vrst   div_rst 0     PWL(0 {vdd} {tr-15p} {vdd} {tr+15p} 0)

* phases: held high until tr, then 100 ps each in the order ph0, ph90, ph180,
* ph270 (ph0 = I.~Q first), edges 30 ps centred on the 100 ps boundaries;
* into ph_couple, whose gate nodes g0..g270 drive the switches
Vhold  hold   0      PWL(0 {vdd} {tr-15p} {vdd} {tr+15p} 0)
Vph0   ph0    hold   PULSE(0 {vdd} {tr-15p}  30p 30p 70p {tp})
Vph90  ph90   hold   PULSE(0 {vdd} {tr+85p}  30p 30p 70p {tp})
Vph180 ph180  hold   PULSE(0 {vdd} {tr+185p} 30p 30p 70p {tp})
Vph270 ph270  hold   PULSE(0 {vdd} {tr+285p} 30p 30p 70p {tp})

* RF idle, 50 ohm a side
Rrfp   rf_p   0      50
Rrfn   rf_n   0      50

* IF outputs
Clip   if_ip  0      1p
Clin   if_in  0      1p
Clqp   if_qp  0      1p
Clqn   if_qn  0      1p

Xbias  ibias en div_rst rf_gp rf_gn vn_bias vn_sink vp_bleed vb_rf vb_if vb_ph vdd 0  bias_iq
Xcpl   ph0 ph90 ph180 ph270 g0 g90 g180 g270 vb_ph div_rst vdd 0             ph_couple
Xrf    rf_p rf_n rf_gp rf_gn vb_rf 0                                                  rf_input
Xcore  rf_gp rf_gn g0 g90 g180 g270 ifc_ip ifc_in ifc_qp ifc_qn vn_bias vp_bleed vdd 0  mixer_core_iq
Xldi   ifc_ip ifc_in vdd 0                                                            if_load_iq
Xldq   ifc_qp ifc_qn vdd 0                                                            if_load_iq
Xbfi   ifc_ip ifc_in if_ip if_in vb_if vn_sink vdd 0                                  if_buffer
Xbfq   ifc_qp ifc_qn if_qp if_qn vb_if vn_sink vdd 0                                  if_buffer

* wire loads as mixer_iq_body's: phase lines (driver side) and gate nodes,
* four IF nodes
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

* replicas of the RF devices XM1, XM2 and the tail XM0: their terminals copy
* the core's nodes through ideal buffers, so their Vdsat is the core's own,
* at every time point, whether the core is a schematic or an extracted layout
Er1d   r1d    0      xcore.src_p  0  1
Er1g   r1g    0      rf_gp        0  1
Er2d   r2d    0      xcore.src_n  0  1
Er2g   r2g    0      rf_gn        0  1
Ers    rs     0      xcore.tail   0  1
Er0g   r0g    0      vn_bias      0  1
XR1    r1d    r1g    rs     0  sg13_lv_nmos w=64u  l=0.13u ng=8
XR2    r2d    r2g    rs     0  sg13_lv_nmos w=64u  l=0.13u ng=8
XR0    rs     r0g    0      0  sg13_lv_nmos w=400u l=0.5u  ng=100

.save v(xcore.src_p) v(xcore.src_n) v(xcore.tail) v(rs) v(r1d) v(r2d)
+ v(ifc_ip) v(ifc_in) v(ifc_qp) v(ifc_qn) i(Vdd) v(vb_rf) v(vb_if) v(vn_bias) v(vp_bleed)
+ v(vdd) v(vb_ph) v(g0) v(g90) v(g180) v(g270)
+ @n.xr1.nsg13_lv_nmos[vdss] @n.xr2.nsg13_lv_nmos[vdss] @n.xr0.nsg13_lv_nmos[vdss]

.control
op
let idd_hold = -1e3 * i(Vdd)
echo "idd_hold_ma = $&idd_hold"
let vb_rf_op = v(vb_rf)
let vb_if_op = v(vb_if)
let vn_bias_op = v(vn_bias)
let vp_bleed_op = v(vp_bleed)
echo "vb_rf_v = $&vb_rf_op"
echo "vb_if_v = $&vb_if_op"
echo "vn_bias_v = $&vn_bias_op"
let vb_ph_op = v(vb_ph)
echo "vp_bleed_v = $&vp_bleed_op"
echo "vb_ph_hold_v = $&vb_ph_op"
tran 2p 20.9n 0 2p
let tend = time[length(time)-1]
if tend < 20.89e-9
  echo "error: the transient stopped at $&tend"
  quit 1
end
let m1   = v(r1d) - v(rs) - @n.xr1.nsg13_lv_nmos[vdss]
let m2   = v(r2d) - v(rs) - @n.xr2.nsg13_lv_nmos[vdss]
let m0   = v(rs) - @n.xr0.nsg13_lv_nmos[vdss]
let idd  = -1e3 * i(Vdd)
* LO period 20.5 to 20.9 ns (tr + 51 tp), 20.4 ns after the release
meas tran m1_min   min m1   from=20.5n to=20.9n > /dev/null
meas tran m2_min   min m2   from=20.5n to=20.9n > /dev/null
meas tran m0_min   min m0   from=20.5n to=20.9n > /dev/null
meas tran sp_min   min v(xcore.src_p) from=20.5n to=20.9n > /dev/null
meas tran sn_min   min v(xcore.src_n) from=20.5n to=20.9n > /dev/null
meas tran ifip_avg avg v(ifc_ip) from=20.5n to=20.9n > /dev/null
meas tran ifin_avg avg v(ifc_in) from=20.5n to=20.9n > /dev/null
meas tran ifqp_avg avg v(ifc_qp) from=20.5n to=20.9n > /dev/null
meas tran ifqn_avg avg v(ifc_qn) from=20.5n to=20.9n > /dev/null
meas tran idd_avg  avg idd from=20.5n to=20.9n > /dev/null
* phase centres: tr + 50 ps + k 100 ps
meas tran c1a find m1 at=20.55n > /dev/null
meas tran c1b find m1 at=20.65n > /dev/null
meas tran c1c find m1 at=20.75n > /dev/null
meas tran c1d find m1 at=20.85n > /dev/null
meas tran c2a find m2 at=20.55n > /dev/null
meas tran c2b find m2 at=20.65n > /dev/null
meas tran c2c find m2 at=20.75n > /dev/null
meas tran c2d find m2 at=20.85n > /dev/null
* gate levels: g0 at its phase centre (on) and at ph180's (off); the four
* gates' mean (no LO ripple with non-overlapping phases) against vb_ph
meas tran vdd_w  avg v(vdd) from=20.5n to=20.9n > /dev/null
meas tran g_on   find v(g0) at=20.55n > /dev/null
meas tran g_off  find v(g0) at=20.75n > /dev/null
let gmean = (v(g0) + v(g90) + v(g180) + v(g270)) / 4
meas tran g_mean avg gmean from=20.5n to=20.9n > /dev/null
meas tran vbph_w avg v(vb_ph) from=20.5n to=20.9n > /dev/null
meas tran g_peak max v(g0) from=20.5n to=20.9n > /dev/null
let rf_margin   = min(m1_min, m2_min)
let tail_margin = m0_min
let mid_v = vector(8)
let mid_v[0] = c1a
let mid_v[1] = c1b
let mid_v[2] = c1c
let mid_v[3] = c1d
let mid_v[4] = c2a
let mid_v[5] = c2b
let mid_v[6] = c2c
let mid_v[7] = c2d
let rf_margin_mid = vecmin(mid_v)
let src_min = min(sp_min, sn_min)
let vdsat_rf = @n.xr1.nsg13_lv_nmos[vdss]
let vdsat_tail = @n.xr0.nsg13_lv_nmos[vdss]
meas tran vdsat_rf_avg avg vdsat_rf from=20.5n to=20.9n > /dev/null
meas tran vdsat_tail_avg avg vdsat_tail from=20.5n to=20.9n > /dev/null
let lift = g_on - vdd_w
let k_couple = (g_on - g_off) / vdd_w
echo "rf_margin_v = $&rf_margin"
echo "rf_margin_mid_v = $&rf_margin_mid"
echo "tail_margin_v = $&tail_margin"
echo "src_min_v = $&src_min"
echo "vdsat_rf_v = $&vdsat_rf_avg"
echo "vdsat_tail_v = $&vdsat_tail_avg"
echo "ifc_ip_v = $&ifip_avg"
echo "ifc_in_v = $&ifin_avg"
echo "ifc_qp_v = $&ifqp_avg"
echo "ifc_qn_v = $&ifqn_avg"
echo "idd_ma = $&idd_avg"
echo "gate_on_v = $&g_on"
echo "gate_off_v = $&g_off"
echo "gate_peak_v = $&g_peak"
echo "gate_mean_v = $&g_mean"
echo "vb_ph_v = $&vbph_w"
echo "lift_v = $&lift"
echo "k_couple = $&k_couple"
.endc
.end
