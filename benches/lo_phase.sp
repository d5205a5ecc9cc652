lo_phase: LO divider and 25% phases through the gate coupling into the quadrature switches
*-------------------------------------------------------------------------------
* lo_phase.sp  divider and phase drivers into the real switch gates
*-------------------------------------------------------------------------------
* The 5 GHz LO through lo_input, lo_divider (vb_lo is its own line), lo_phase
* and ph_couple (each phase line AC-coupled into its two switch gates, biased
* from vb_ph) into mixer_core_iq, whose tail, bleed and RF pair run on the bias
* block's lines (vb_ph among them), the IF nodes on 1.6 kohm and the IF
* load's cap. The RF gates carry 10 mV peak differential at 2.5 GHz, the
* divided LO's own frequency, so I and Q come out at DC. The run
* starts held (div_rst high: every phase high) and a bench source releases
* div_rst at 1 ns; the figures come from 16 to 20 ns, ten 2.5 GHz periods.
*
* A switch is on while its gate is over its source by more than its own
* threshold voltage: a replica of one switch a side copies that switch's
* terminals (its gate g0, its drain and its real source node) and gives Vth at
* each time point. With on_k of the four switches of a side:
*   duty_pct      on time of a switch as a share of the period (the four on
*                 times add up to 100% plus overlaps less gaps), min and max
*                 over the eight switches
*   overlap_ps    time that two adjacent switches of a side are both on, a
*                 hand-off (a period has one of each pair), worst of eight
*   gap_ps        time that no switch of a side is on, given to the hand-off
*                 whose two gates are then the highest, worst of eight
*   off_share_pct current of a switch while the opposite phase line is high
*                 (its own line low, away from its hand-offs), as a share of
*                 its side's switch current, worst over the window and switches
*   src_min_v     lowest switch source node, either side
*   src_mean_v    mean of the lower switch source node: the RF pair's drain
*                 level, which a short or slow phase pulls down
*   ph_peak_min_v lowest of the four phase lines' peaks (driver side)
*   ph_short_mv   vdd less that peak: a line short of vdd gives its gates as
*                 much less swing, times the coupling ratio
*   g_peak_min_v  lowest of the four switch gates' peaks (their on level)
*   ph_rise_ps, ph_fall_ps  ph0's edges, 20 to 80% of vdd
*   q_lag_deg     lag of Q's rising differential crossing after I's, in
*                 degrees of the measured I period, mean of four periods
*   zif_gain_db   conversion of the 2.5 GHz RF to DC at the IF nodes,
*                 sqrt(I^2 + Q^2) over the RF's differential peak: the pulse
*                 shape's and the switch sources' share of the gain, to set
*                 against the same core driven from ideal 25% phases
.include ip/bias_iq.sp
.include ip/lo_input.sp
.include ip/lo_divider.sp
.include ip/lo_phase.sp
.include ip/ph_couple.sp
.include ip/mixer_core_iq.sp

* supplies: divider and phases; bias; core and IF loads
Vdd    vdd    0      {vdd}
Vddb   vddb   0      {vdd}
Vddc   vddc   0      {vdd}

* bias lines from the channel's bias block, en high, its fast start held
* with div_rst, and the 50 uA bench current; its RF gate pins see vb_rf
Ibias  vddb   ibias  50u
Ven    en     0      {vdd}
Xbias  ibias  en div_rst vb_rf vb_rf vn_bias vn_sink vp_bleed vb_rf vb_if vb_ph vddb 0  bias_iq

* LO: 5 GHz square, 400 mV peak differential open circuit, 50 ohm a side
.include benches/lo_source_5g.inc
* RF: 2.5 GHz, 5 mV a side about vb_rf
Vrfp   rf_gp  vb_rf  SIN(0  5m 2.5G)
Vrfn   rf_gn  vb_rf  SIN(0 -5m 2.5G)

* held from the start, released at 1 ns
Vrst   div_rst 0     PULSE({vdd} 0 1n 20p 20p 1 2)

* blocks under test
Xin    lo_p   lo_n   lo_bp  lo_bn  vb_lo  0                           lo_input
Xdiv   lo_bp  lo_bn  vb_lo  div_rst i_p i_n q_p q_n vn_bias vdd 0     lo_divider
Xph    i_p    i_n    q_p    q_n    div_rst ph0 ph90 ph180 ph270 vdd 0 lo_phase
* wire as mixer_iq_body's estimate: 20 fF a phase line (driver side), 5 fF a
* gate node
Cw0    ph0    0      20f
Cw90   ph90   0      20f
Cw180  ph180  0      20f
Cw270  ph270  0      20f
Cg0    g0     0      5f
Cg90   g90    0      5f
Cg180  g180   0      5f
Cg270  g270   0      5f
Xcpl   ph0 ph90 ph180 ph270 g0 g90 g180 g270 vb_ph div_rst vddc 0      ph_couple

* the core, IF nodes on 1.6 kohm with 0.22 pF (0.45 GHz)
Xcore  rf_gp  rf_gn  g0 g90 g180 g270 ifc_ip ifc_in ifc_qp ifc_qn vn_bias vp_bleed vddc 0  mixer_core_iq
Rip    vddc   ifc_ip 1.6k
Rin    vddc   ifc_in 1.6k
Rqp    vddc   ifc_qp 1.6k
Rqn    vddc   ifc_qn 1.6k
Cip    ifc_ip 0      0.22p
Cin    ifc_in 0      0.22p
Cqp    ifc_qp 0      0.22p
Cqn    ifc_qn 0      0.22p

* threshold replicas: XS1 (g0, src_p) and XS5 (g0, src_n)
Erpd   rpd    0      ifc_ip        0  1
Erpg   rpg    0      g0            0  1
Erps   rps    0      xcore.src_p   0  1
Erng   rnd    0      ifc_in        0  1
Erns   rns    0      xcore.src_n   0  1
XRp    rpd    rpg    rps    0  sg13_lv_nmos w=16u l=0.13u ng=4
XRn    rnd    rpg    rns    0  sg13_lv_nmos w=16u l=0.13u ng=4

.save v(vdd) v(i_p) v(i_n) v(q_p) v(q_n) v(ph0) v(ph90) v(ph180) v(ph270)
+ v(g0) v(g90) v(g180) v(g270) v(ifc_ip) v(ifc_in) v(ifc_qp) v(ifc_qn)
+ v(xcore.src_p) v(xcore.src_n)
+ @n.xrp.nsg13_lv_nmos[vth] @n.xrn.nsg13_lv_nmos[vth]
+ @n.xcore.xs1.nsg13_lv_nmos[ids] @n.xcore.xs2.nsg13_lv_nmos[ids]
+ @n.xcore.xs3.nsg13_lv_nmos[ids] @n.xcore.xs4.nsg13_lv_nmos[ids]
+ @n.xcore.xs5.nsg13_lv_nmos[ids] @n.xcore.xs6.nsg13_lv_nmos[ids]
+ @n.xcore.xs7.nsg13_lv_nmos[ids] @n.xcore.xs8.nsg13_lv_nmos[ids]

.control
tran 0.5p 20n 0 1p
let t1 = 16n
let t2 = 20n
let nper = 10
let hv = v(vdd)[0]/2
let sp = v(xcore.src_p)
let sn = v(xcore.src_n)
let vtp = @n.xrp.nsg13_lv_nmos[vth]
let vtn = @n.xrn.nsg13_lv_nmos[vth]
* switch on states: p side S1..S4 on ph0..ph270 from src_p, n side S5..S8
let p0 = (v(g0)   - sp) gt vtp
let p1 = (v(g90)  - sp) gt vtp
let p2 = (v(g180) - sp) gt vtp
let p3 = (v(g270) - sp) gt vtp
let n0 = (v(g0)   - sn) gt vtn
let n1 = (v(g90)  - sn) gt vtn
let n2 = (v(g180) - sn) gt vtn
let n3 = (v(g270) - sn) gt vtn
* hand-offs: both of a pair on
let op01 = p0*p1
let op12 = p1*p2
let op23 = p2*p3
let op30 = p3*p0
let on01 = n0*n1
let on12 = n1*n2
let on23 = n2*n3
let on30 = n3*n0
* gaps: no switch on, given to the adjacent pair with the highest gates
let s01 = v(g0) + v(g90)
let s12 = v(g90) + v(g180)
let s23 = v(g180) + v(g270)
let s30 = v(g270) + v(g0)
let m01 = (s01 ge s12) * (s01 ge s23) * (s01 ge s30)
let m12 = (s12 gt s01) * (s12 ge s23) * (s12 ge s30)
let m23 = (s23 gt s01) * (s23 gt s12) * (s23 ge s30)
let m30 = (s30 gt s01) * (s30 gt s12) * (s30 gt s23)
let zp = (1 - p0)*(1 - p1)*(1 - p2)*(1 - p3)
let zn = (1 - n0)*(1 - n1)*(1 - n2)*(1 - n3)
let gp01 = zp*m01
let gp12 = zp*m12
let gp23 = zp*m23
let gp30 = zp*m30
let gn01 = zn*m01
let gn12 = zn*m12
let gn23 = zn*m23
let gn30 = zn*m30
* off share: a switch while the opposite phase is high
let ia1 = abs(@n.xcore.xs1.nsg13_lv_nmos[ids])
let ia2 = abs(@n.xcore.xs2.nsg13_lv_nmos[ids])
let ia3 = abs(@n.xcore.xs3.nsg13_lv_nmos[ids])
let ia4 = abs(@n.xcore.xs4.nsg13_lv_nmos[ids])
let ia5 = abs(@n.xcore.xs5.nsg13_lv_nmos[ids])
let ia6 = abs(@n.xcore.xs6.nsg13_lv_nmos[ids])
let ia7 = abs(@n.xcore.xs7.nsg13_lv_nmos[ids])
let ia8 = abs(@n.xcore.xs8.nsg13_lv_nmos[ids])
let isp = ia1 + ia2 + ia3 + ia4 + 1e-9
let isn = ia5 + ia6 + ia7 + ia8 + 1e-9
let h0 = v(ph0)   gt hv
let h1 = v(ph90)  gt hv
let h2 = v(ph180) gt hv
let h3 = v(ph270) gt hv
let offs = ia1/isp*h2
let offs = offs + (ia2/isp*h3 - offs)*((ia2/isp*h3) gt offs)
let offs = offs + (ia3/isp*h0 - offs)*((ia3/isp*h0) gt offs)
let offs = offs + (ia4/isp*h1 - offs)*((ia4/isp*h1) gt offs)
let offs = offs + (ia5/isn*h2 - offs)*((ia5/isn*h2) gt offs)
let offs = offs + (ia6/isn*h3 - offs)*((ia6/isn*h3) gt offs)
let offs = offs + (ia7/isn*h0 - offs)*((ia7/isn*h0) gt offs)
let offs = offs + (ia8/isn*h1 - offs)*((ia8/isn*h1) gt offs)
let smin = sp + (sn - sp)*(sn lt sp)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
* sentinels: a failed meas leaves them in place
let dp0 = -1
let dp1 = -1
let dp2 = -1
let dp3 = -1
let dn0 = -1
let dn1 = -1
let dn2 = -1
let dn3 = -1
let ov1 = -1
let ov2 = -1
let ov3 = -1
let ov4 = -1
let ov5 = -1
let ov6 = -1
let ov7 = -1
let ov8 = -1
let ga1 = -1
let ga2 = -1
let ga3 = -1
let ga4 = -1
let ga5 = -1
let ga6 = -1
let ga7 = -1
let ga8 = -1
let offmax = -1
let srcmin = -1
let pk0 = -1
let pk1 = -1
let pk2 = -1
let pk3 = -1
let ti1 = -1
let ti5 = -1
let tq1 = -1
let tq2 = -1
let tq3 = -1
let tq4 = -1
let ti2 = -1
let ti3 = -1
let ti4 = -1
let gk0 = -1
let gk1 = -1
let gk2 = -1
let gk3 = -1
let yi = -10
let yq = -10
let smean = -1
let er0 = -1
let er1 = -1
let ef0 = -1
let ef1 = -1
meas tran dp0 integ p0 from=$&t1 to=$&t2 > /dev/null
meas tran dp1 integ p1 from=$&t1 to=$&t2 > /dev/null
meas tran dp2 integ p2 from=$&t1 to=$&t2 > /dev/null
meas tran dp3 integ p3 from=$&t1 to=$&t2 > /dev/null
meas tran dn0 integ n0 from=$&t1 to=$&t2 > /dev/null
meas tran dn1 integ n1 from=$&t1 to=$&t2 > /dev/null
meas tran dn2 integ n2 from=$&t1 to=$&t2 > /dev/null
meas tran dn3 integ n3 from=$&t1 to=$&t2 > /dev/null
meas tran ov1 integ op01 from=$&t1 to=$&t2 > /dev/null
meas tran ov2 integ op12 from=$&t1 to=$&t2 > /dev/null
meas tran ov3 integ op23 from=$&t1 to=$&t2 > /dev/null
meas tran ov4 integ op30 from=$&t1 to=$&t2 > /dev/null
meas tran ov5 integ on01 from=$&t1 to=$&t2 > /dev/null
meas tran ov6 integ on12 from=$&t1 to=$&t2 > /dev/null
meas tran ov7 integ on23 from=$&t1 to=$&t2 > /dev/null
meas tran ov8 integ on30 from=$&t1 to=$&t2 > /dev/null
meas tran ga1 integ gp01 from=$&t1 to=$&t2 > /dev/null
meas tran ga2 integ gp12 from=$&t1 to=$&t2 > /dev/null
meas tran ga3 integ gp23 from=$&t1 to=$&t2 > /dev/null
meas tran ga4 integ gp30 from=$&t1 to=$&t2 > /dev/null
meas tran ga5 integ gn01 from=$&t1 to=$&t2 > /dev/null
meas tran ga6 integ gn12 from=$&t1 to=$&t2 > /dev/null
meas tran ga7 integ gn23 from=$&t1 to=$&t2 > /dev/null
meas tran ga8 integ gn30 from=$&t1 to=$&t2 > /dev/null
meas tran offmax max offs from=$&t1 to=$&t2 > /dev/null
meas tran srcmin min smin from=$&t1 to=$&t2 > /dev/null
meas tran pk0 max v(ph0) from=$&t1 to=$&t2 > /dev/null
meas tran pk1 max v(ph90) from=$&t1 to=$&t2 > /dev/null
meas tran pk2 max v(ph180) from=$&t1 to=$&t2 > /dev/null
meas tran pk3 max v(ph270) from=$&t1 to=$&t2 > /dev/null
meas tran gk0 max v(g0) from=$&t1 to=$&t2 > /dev/null
meas tran gk1 max v(g90) from=$&t1 to=$&t2 > /dev/null
meas tran gk2 max v(g180) from=$&t1 to=$&t2 > /dev/null
meas tran gk3 max v(g270) from=$&t1 to=$&t2 > /dev/null
let difi = v(ifc_ip) - v(ifc_in)
let difq = v(ifc_qp) - v(ifc_qn)
meas tran yi avg difi from=$&t1 to=$&t2 > /dev/null
meas tran yq avg difq from=$&t1 to=$&t2 > /dev/null
meas tran smean avg smin from=$&t1 to=$&t2 > /dev/null
* edges of ph0, 20 to 80% of vdd, the first whole rise and fall in the window
let lo20 = 0.2*v(vdd)[0]
let hi80 = 0.8*v(vdd)[0]
meas tran er0 when v(ph0)=$&lo20 rise=1 from=$&t1 > /dev/null
meas tran er1 when v(ph0)=$&hi80 rise=1 from=$&er0 > /dev/null
meas tran ef0 when v(ph0)=$&hi80 fall=1 from=$&er1 > /dev/null
meas tran ef1 when v(ph0)=$&lo20 fall=1 from=$&ef0 > /dev/null
meas tran ti1 when vi=0 rise=1 from=$&t1 > /dev/null
meas tran ti2 when vi=0 rise=2 from=$&t1 > /dev/null
meas tran ti3 when vi=0 rise=3 from=$&t1 > /dev/null
meas tran ti4 when vi=0 rise=4 from=$&t1 > /dev/null
meas tran ti5 when vi=0 rise=5 from=$&t1 > /dev/null
meas tran tq1 when vq=0 rise=1 from=$&ti1 > /dev/null
meas tran tq2 when vq=0 rise=1 from=$&ti2 > /dev/null
meas tran tq3 when vq=0 rise=1 from=$&ti3 > /dev/null
meas tran tq4 when vq=0 rise=1 from=$&ti4 > /dev/null
let dd = vector(8)
let dd[0] = dp0
let dd[1] = dp1
let dd[2] = dp2
let dd[3] = dp3
let dd[4] = dn0
let dd[5] = dn1
let dd[6] = dn2
let dd[7] = dn3
let oo = vector(8)
let oo[0] = ov1
let oo[1] = ov2
let oo[2] = ov3
let oo[3] = ov4
let oo[4] = ov5
let oo[5] = ov6
let oo[6] = ov7
let oo[7] = ov8
let gg = vector(8)
let gg[0] = ga1
let gg[1] = ga2
let gg[2] = ga3
let gg[3] = ga4
let gg[4] = ga5
let gg[5] = ga6
let gg[6] = ga7
let gg[7] = ga8
let ok = (mean(dd ge 0) eq 1) & (mean(oo ge 0) eq 1) & (mean(gg ge 0) eq 1)
let ok = ok & (offmax ge 0) & (srcmin gt 0)
let ok = ok & (pk0 gt 0) & (pk1 gt 0) & (pk2 gt 0) & (pk3 gt 0)
let ok = ok & (smean gt 0) & (er0 gt 0) & (er1 gt er0) & (ef0 gt er1) & (ef1 gt ef0)
let ok = ok & (gk0 gt 0) & (gk1 gt 0) & (gk2 gt 0) & (gk3 gt 0)
let ok = ok & (yi gt -9) & (yq gt -9)
let ok = ok & (ti1 gt 0) & (ti2 gt ti1) & (ti3 gt ti2) & (ti4 gt ti3) & (ti5 gt ti4)
let ok = ok & (tq1 gt ti1) & (tq2 gt ti2) & (tq3 gt ti3) & (tq4 gt ti4)
* every switch must have been on in the window
let ok = ok & (mean(dd gt 0) eq 1)
* and the divider must run at half the LO: I's period within 1% of 400 ps
if ok
  let ok = (abs((ti5 - ti1)/4 - 400p) lt 4p)
end
if ok
  let per    = (ti5 - ti1)/4
  let dpct   = 100*dd/(t2 - t1)
  let dmin   = vecmin(dpct)
  let dmax   = vecmax(dpct)
  let ovps   = 1e12*vecmax(oo)/nper
  let ovmin  = 1e12*vecmin(oo)/nper
  let gaps   = 1e12*vecmax(gg)/nper
  let offp   = 100*offmax
  let lag    = 360*((tq1 - ti1) + (tq2 - ti2) + (tq3 - ti3) + (tq4 - ti4))/4/per
  let fout   = 1e-9/per
  echo "duty_min_pct = $&dmin"
  echo "duty_max_pct = $&dmax"
  echo "overlap_ps = $&ovps"
  echo "overlap_min_ps = $&ovmin"
  echo "gap_ps = $&gaps"
  echo "off_share_pct = $&offp"
  let pkv = vector(4)
  let pkv[0] = pk0
  let pkv[1] = pk1
  let pkv[2] = pk2
  let pkv[3] = pk3
  let pkmin = vecmin(pkv)
  echo "src_min_v = $&srcmin"
  let short = 1000*(v(vdd)[0] - pkmin)
  echo "ph_peak_min_v = $&pkmin"
  echo "ph_short_mv = $&short"
  let gkv = vector(4)
  let gkv[0] = gk0
  let gkv[1] = gk1
  let gkv[2] = gk2
  let gkv[3] = gk3
  let gkmin = vecmin(gkv)
  echo "g_peak_min_v = $&gkmin"
  echo "src_mean_v = $&smean"
  let edr = 1e12*(er1 - er0)
  let edf = 1e12*(ef1 - ef0)
  echo "ph_rise_ps = $&edr"
  echo "ph_fall_ps = $&edf"
  echo "q_lag_deg = $&lag"
  let zif = 20*log10(sqrt(yi^2 + yq^2)/10m)
  echo "zif_gain_db = $&zif"
  echo "f_div_ghz = $&fout"
else
  echo "ERROR: a measurement failed, no figures"
  quit 1
end
.endc
.end
