ideal_phases: quadrature core with ideal 25% phases, from the balanced hold
*-------------------------------------------------------------------------------
* ideal_phases.sp  quadrature core with ideal 25% phases, from the balanced hold
*-------------------------------------------------------------------------------
* The channel's analog blocks (bias_iq, rf_input, mixer_core_iq, if_load_iq
* x2, if_buffer x2) with four ideal 25% phases (0 to vdd, 30 ps edges,
* 2.5 GHz) in place of lo_divider and lo_phase, so the core's own gain shows
* apart from the LO chain's (R4-5). A make target, outside the sign-off
* (make ideal-phases CORNER=...; signoff/ideal_phases.toml).
*   direct = 0: the phases reach the switch gates through ph_couple, with
*               vb_ph from bias_iq (the channel's switch drive)
*   direct = 1: the phases drive the gates straight, from lift to vdd + lift
*               (lift = 0: the DC-coupled reference)
* From the balanced hold (div_rst = 1, every phase high, each IF load at its
* running 0.2 mA) at the operating point; div_rst falls at 1 ns from a bench
* source. 20 mV peak differential RF at 2.4 GHz (arf).
*    1 ns        release of the hold
*    1-22 ns     settle: the gates' lift (2 to 4 ns, R4-2), the IF poles
*   22-42 ns     the coherent window: 2 IF, 48 RF and 50 LO periods
* Prints the gate levels in the window (gate_on_v, gate_off_v, lift_v), the
* coupling ratio, the lift's time constant (direct = 0), the RF-pair and tail
* headroom over the window's last LO period, and the supply current; the
* post prints the I and Q gains and the weaker of them (gain_min_db).
.include ip/bias_iq.sp
.include ip/ph_couple.sp
.include ip/rf_input.sp
.include ip/mixer_core_iq.sp
.include ip/if_load_iq.sp
.include ip/if_buffer.sp

.param direct = 0
.param lift   = 0
.param arf    = 20m
.param tr     = 1n
.param tp     = 0.4n
.csparam direct = {direct}

* supply; the bench current from its own supply
Vdd    vdd    0      {vdd}
Vbs    bsup   0      {vdd}
Ibias  bsup   ibias  50u

* control: en high, div_rst released at tr
Ven    en     0      {vdd}
Vrst   div_rst 0     PWL(0 {vdd} {tr-15p} {vdd} {tr+15p} 0)

* phases: held high until tr, then 100 ps each in the order ph0, ph90, ph180,
* ph270 (ph0 = I.~Q first), edges 30 ps centred on the 100 ps boundaries.
* The I wave (ph0 + ph90) is the divider's stand-in for the post.
Vdiv   vdiv   hold   PULSE(0 {vdd} {tr-15p}  30p 30p 170p {tp})
.if (direct == 0)
Vhold  hold   0      PWL(0 {vdd} {tr-15p} {vdd} {tr+15p} 0)
Vph0   ph0    hold   PULSE(0 {vdd} {tr-15p}  30p 30p 70p {tp})
Vph90  ph90   hold   PULSE(0 {vdd} {tr+85p}  30p 30p 70p {tp})
Vph180 ph180  hold   PULSE(0 {vdd} {tr+185p} 30p 30p 70p {tp})
Vph270 ph270  hold   PULSE(0 {vdd} {tr+285p} 30p 30p 70p {tp})
Xcpl   ph0 ph90 ph180 ph270 g0 g90 g180 g270 vb_ph div_rst vdd 0  ph_couple
* wire: 20 fF a phase line (mixer_iq_body's estimate), 5 fF a gate node
cw_ph0   ph0   0  20f
cw_ph90  ph90  0  20f
cw_ph180 ph180 0  20f
cw_ph270 ph270 0  20f
cw_g0    g0    0  5f
cw_g90   g90   0  5f
cw_g180  g180  0  5f
cw_g270  g270  0  5f
.else
Vhold  hold   0      PWL(0 {vdd} {tr-15p} {vdd} {tr+15p} {lift})
Vph0   g0     hold   PULSE(0 {vdd} {tr-15p}  30p 30p 70p {tp})
Vph90  g90    hold   PULSE(0 {vdd} {tr+85p}  30p 30p 70p {tp})
Vph180 g180   hold   PULSE(0 {vdd} {tr+185p} 30p 30p 70p {tp})
Vph270 g270   hold   PULSE(0 {vdd} {tr+285p} 30p 30p 70p {tp})
.endif

* RF, 2.4 GHz, arf peak differential, 50 ohm a side
Vrfp   rfp_s  0      SIN(0 {arf/2} 2.4G)
Vrfn   rfn_s  0      SIN(0 {-arf/2} 2.4G)
Rrfp   rfp_s  rf_p   50
Rrfn   rfn_s  rf_n   50

* IF outputs, 1 pF a pin
Clip   if_ip  0      1p
Clin   if_in  0      1p
Clqp   if_qp  0      1p
Clqn   if_qn  0      1p

Xbias  ibias en div_rst rf_gp rf_gn vn_bias vn_sink vp_bleed vb_rf vb_if vb_ph vdd 0  bias_iq
Xrf    rf_p rf_n rf_gp rf_gn vb_rf 0                                                  rf_input
Xcore  rf_gp rf_gn g0 g90 g180 g270 ifc_ip ifc_in ifc_qp ifc_qn vn_bias vp_bleed vdd 0  mixer_core_iq
Xldi   ifc_ip ifc_in vdd 0                                                            if_load_iq
Xldq   ifc_qp ifc_qn vdd 0                                                            if_load_iq
Xbfi   ifc_ip ifc_in if_ip if_in vb_if vn_sink vdd 0                                  if_buffer
Xbfq   ifc_qp ifc_qn if_qp if_qn vb_if vn_sink vdd 0                                  if_buffer

* wire loads as mixer_iq_body's
cw_rfgp rf_gp  0  10f
cw_rfgn rf_gn  0  10f
cw_ifcip ifc_ip 0  15f
cw_ifcin ifc_in 0  15f
cw_ifcqp ifc_qp 0  15f
cw_ifcqn ifc_qn 0  15f
cw_ifip if_ip  0  10f
cw_ifin if_in  0  10f
cw_ifqp if_qp  0  10f
cw_ifqn if_qn  0  10f

* replicas of the RF devices XM1, XM2 and the tail XM0 (as core_op_iq): their
* terminals copy the core's nodes through ideal buffers
Er1d   r1d    0      xcore.src_p  0  1
Er1g   r1g    0      rf_gp        0  1
Er2d   r2d    0      xcore.src_n  0  1
Er2g   r2g    0      rf_gn        0  1
Ers    rs     0      xcore.tail   0  1
Er0g   r0g    0      vn_bias      0  1
XR1    r1d    r1g    rs     0  sg13_lv_nmos w=64u  l=0.13u ng=8
XR2    r2d    r2g    rs     0  sg13_lv_nmos w=64u  l=0.13u ng=8
XR0    rs     r0g    0      0  sg13_lv_nmos w=400u l=0.5u  ng=100

.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_p) v(rf_n) v(vdiv) v(div_rst)
+ v(vdd) v(g0) v(g90) v(g180) v(g270) v(vb_ph) i(Vdd) v(ifc_ip) v(ifc_qp)
+ v(xcore.src_p) v(xcore.src_n) v(xcore.tail) v(rs) v(r1d) v(r2d)
+ @n.xr1.nsg13_lv_nmos[vdss] @n.xr2.nsg13_lv_nmos[vdss] @n.xr0.nsg13_lv_nmos[vdss]

.control
op
let idd_hold = -1e3 * i(Vdd)
let vb_ph_hold = v(vb_ph)
echo "idd_hold_ma = $&idd_hold"
echo "vb_ph_hold_v = $&vb_ph_hold"
tran 2p 42n 0 4p
let tend = time[length(time)-1]
if tend < 41.99e-9
  echo "error: the transient stopped at $&tend"
  quit 1
end
let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
let vrf = v(rf_p) - v(rf_n)
let vdiv = v(vdiv)
let vrst = v(div_rst)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq vrf vdiv vrst

* gate levels in the window: g0 at the centres of its phases (on,
* tr + 50 ps + k 400 ps) and of ph180's (off, 200 ps later), three times
* over the window's last 10 periods
let vdd_v = v(vdd)
meas tran vdd_w avg vdd_v from=22n to=42n > /dev/null
meas tran on_a  find v(g0) at=38.25n > /dev/null
meas tran on_b  find v(g0) at=39.85n > /dev/null
meas tran on_c  find v(g0) at=41.45n > /dev/null
meas tran off_a find v(g0) at=38.45n > /dev/null
meas tran off_b find v(g0) at=40.05n > /dev/null
meas tran off_c find v(g0) at=41.65n > /dev/null
let gate_on  = (on_a + on_b + on_c) / 3
let gate_off = (off_a + off_b + off_c) / 3
let lift = gate_on - vdd_w
let k_couple = (gate_on - gate_off) / vdd_w
echo "gate_on_v = $&gate_on"
echo "gate_off_v = $&gate_off"
echo "lift_v = $&lift"
echo "k_couple = $&k_couple"
meas tran gmax max v(g0) from=22n to=42n > /dev/null
echo "gate_peak_v = $&gmax"
meas tran vb_ph_w avg v(vb_ph) from=22n to=42n > /dev/null
echo "vb_ph_v = $&vb_ph_w"

* the lift's time constant (through ph_couple): the four gates' mean has no
* 2.5 GHz ripple with non-overlapping phases; it starts from (1 - 0.75 k) vdd
* at the release and relaxes to vb_ph. tau: 63% of the way, from 0.1 ns on.
if direct = 0
  let gmean = (v(g0) + v(g90) + v(g180) + v(g270)) / 4
  meas tran gm_end avg gmean from=22n to=42n > /dev/null
  meas tran gm_rel find gmean at=1.1n > /dev/null
  let gm_63 = gm_rel + 0.632 * (gm_end - gm_rel)
  if gm_end > gm_rel
    meas tran t63 when gmean=gm_63 rise=1 from=1.1n > /dev/null
  else
    meas tran t63 when gmean=gm_63 fall=1 from=1.1n > /dev/null
  end
  let tau_ns = 1e9 * (t63 - 1.0e-9)
  echo "tau_ns = $&tau_ns"
  * residual of the lift when the window opens, against its mean in it
  meas tran gm_22 avg gmean from=21.6n to=22n > /dev/null
  let lift_residual_mv = 1e3 * abs(gm_22 - gm_end)
  echo "lift_residual_mv = $&lift_residual_mv"
end

* RF-pair and tail headroom over the window's last LO period (41.6-42 ns)
let m1 = v(r1d) - v(rs) - @n.xr1.nsg13_lv_nmos[vdss]
let m2 = v(r2d) - v(rs) - @n.xr2.nsg13_lv_nmos[vdss]
let m0 = v(rs) - @n.xr0.nsg13_lv_nmos[vdss]
meas tran m1_min min m1 from=41.6n to=42n > /dev/null
meas tran m2_min min m2 from=41.6n to=42n > /dev/null
meas tran m0_min min m0 from=41.6n to=42n > /dev/null
let rf_margin = min(m1_min, m2_min)
echo "rf_margin_v = $&rf_margin"
echo "tail_margin_v = $&m0_min"
meas tran ifc_i avg v(ifc_ip) from=22n to=42n > /dev/null
echo "ifc_v = $&ifc_i"
let idd = -1e3 * i(Vdd)
meas tran idd_w avg idd from=22n to=42n > /dev/null
echo "idd_ma = $&idd_w"
.endc
.end
