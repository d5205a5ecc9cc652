hold_iq: quadrature channel released from its balanced hold
*-------------------------------------------------------------------------------
* hold_iq.sp  mixer_iq_body from its balanced hold, div_rst released at 1 ns
*-------------------------------------------------------------------------------
* mixer_iq_body with en high, from its balanced hold (div_rst = 1, every phase
* line high, each IF load at its running 0.2 mA) at the operating point;
* div_rst falls at 1 ns from a bench source, with no register. 20 mV peak
* differential RF at 2.4 GHz and the 5 GHz LO run throughout.
*    1 ns        release of the hold
*    1-21 ns     settle: the divider's start, the switch gates' lift (2 to
*                4 ns, R4-2) and the IF load poles
*   21-41 ns     the coherent window: 2 IF, 48 RF and 50 LO periods
*   41-42 ns     the RF stopped: headroom over the last LO period, 41.6-42 ns
* So the chain's own loss shows apart from the power-up's (powerup_iq): the
* weaker of the I and Q gains here is row iq_hold_gain. The RF pair's and the
* tail's headroom are read with the channel's own phases through the coupling
* network, the RF idle (rows iq_rf_headroom and iq_tail_headroom), and over
* the window's last LO period with the 20 mV RF running (printed beside).
* The divider's start from the release is printed too (div_start_ns).
* The same deck runs the mismatch samples (bench mismatch_iq), whose post
* takes I/Q balance, LO leakage and offsets from the same window.
.include ip/mixer_iq.sp

.param arf = 20m

Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u
Ven    en     0      {vdd}
Vrst   div_rst 0     PWL(0 {vdd} 1n {vdd} 1.03n 0)

* LO: 5 GHz square, 400 mV peak differential open circuit, 50 ohm a side
.include benches/lo_source_5g.inc
Xlo_input  lo_p lo_n lo_bp lo_bn vb_lo 0  lo_input

* RF, 2.4 GHz, arf peak differential, 50 ohm a side; it stops after the
* window (41 to 41.1 ns), so the headroom is also read with the RF idle
Vrfon  rf_on  0      PWL(0 1 41n 1 41.1n 0)
Brfp   rfp_s  0      V = {arf/2} * sin(2 * pi * 2.4e9 * time) * v(rf_on)
Brfn   rfn_s  0      V = {-arf/2} * sin(2 * pi * 2.4e9 * time) * v(rf_on)
Rrfp   rfp_s  rf_p   50
Rrfn   rfn_s  rf_n   50

* IF loads, 1 pF a pin
Clip   if_ip  0      1p
Clin   if_in  0      1p
Clqp   if_qp  0      1p
Clqn   if_qn  0      1p

Xbody  vdd 0 ibias en div_rst lo_bp lo_bn vb_lo rf_p rf_n if_ip if_in if_qp if_qn  mixer_iq_body

* replicas of the RF devices XM1, XM2 and the tail XM0 of mixer_core_iq: their
* terminals copy the core's nodes through ideal buffers, so their Vdsat is
* the core's own at every time point (as core_op_iq's)
Er1d   r1d    0      xbody.xcore.src_p  0  1
Er1g   r1g    0      xbody.rf_gp        0  1
Er2d   r2d    0      xbody.xcore.src_n  0  1
Er2g   r2g    0      xbody.rf_gn        0  1
Ers    rs     0      xbody.xcore.tail   0  1
Er0g   r0g    0      xbody.vn_bias      0  1
XR1    r1d    r1g    rs     0  sg13_lv_nmos w=64u  l=0.13u ng=8
XR2    r2d    r2g    rs     0  sg13_lv_nmos w=64u  l=0.13u ng=8
XR0    rs     r0g    0      0  sg13_lv_nmos w=400u l=0.5u  ng=100

.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_p) v(rf_n) v(rs) v(r1d) v(r2d)
+ v(xbody.i_p) v(div_rst)
+ @n.xr1.nsg13_lv_nmos[vdss] @n.xr2.nsg13_lv_nmos[vdss] @n.xr0.nsg13_lv_nmos[vdss]
.control
tran 2p 42n 0 4p
let tend = time[length(time)-1]
if tend < 41.99e-9
  echo "error: the transient stopped at $&tend"
  quit 1
end
let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
let vrf = v(rf_p) - v(rf_n)
let vdiv = v(xbody.i_p)
let vrst = v(div_rst)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq vrf vdiv vrst

* headroom over one LO period with the RF idle (41.6 to 42 ns), and over
* the window's last (40.6 to 41 ns) with the RF running
let m1 = v(r1d) - v(rs) - @n.xr1.nsg13_lv_nmos[vdss]
let m2 = v(r2d) - v(rs) - @n.xr2.nsg13_lv_nmos[vdss]
let m0 = v(rs) - @n.xr0.nsg13_lv_nmos[vdss]
meas tran m1_min min m1 from=41.6n to=42n > /dev/null
meas tran m2_min min m2 from=41.6n to=42n > /dev/null
meas tran m0_min min m0 from=41.6n to=42n > /dev/null
meas tran m1_rf min m1 from=40.6n to=41n > /dev/null
meas tran m2_rf min m2 from=40.6n to=41n > /dev/null
meas tran m0_rf min m0 from=40.6n to=41n > /dev/null
let rf_margin = min(m1_min, m2_min)
let rf_margin_rf = min(m1_rf, m2_rf)
echo "rf_margin_v = $&rf_margin"
echo "tail_margin_v = $&m0_min"
echo "rf_margin_rf_on_v = $&rf_margin_rf"
echo "tail_margin_rf_on_v = $&m0_rf"
.endc
.end
