lo_current: supply currents of the divider, level conversion and phases
*-------------------------------------------------------------------------------
* lo_current.sp  mean supply current of each LO block into the real switches
*-------------------------------------------------------------------------------
* The chain of the phase bench (5 GHz LO, lo_input, lo_divider, lo_phase and
* ph_couple into mixer_core_iq's switch gates), with the divider's two cells
* instantiated as lo_divider wires them but each on a supply of its own:
*   i_div_ma    lo_divider_cml: latches, their clock input pairs, vb_lo line
*   i_level_ma  lo_level: CML to CMOS conversion
*   i_phase_ma  lo_phase, into 20 fF of wire a line (mixer_iq_body's
*               estimate) and ph_couple's caps to the real switch gates
* Held from the start, released at 1 ns; each figure is the mean over
* 16 to 20 ns, ten whole 2.5 GHz periods, once the phases have settled.
.include ip/bias_iq.sp
.include ip/lo_input.sp
.include ip/lo_divider.sp
.include ip/lo_phase.sp
.include ip/ph_couple.sp
.include ip/mixer_core_iq.sp

* supplies: divider, level conversion, phases; bias; core and IF loads
Vdiv   vdd_div 0     {vdd}
Vlvl   vdd_lvl 0     {vdd}
Vph    vdd_ph  0     {vdd}
Vddb   vddb   0      {vdd}
Vddc   vddc   0      {vdd}

* bias lines from the channel's bias block (vb_ph among them), en high, its
* fast start held with div_rst, and the 50 uA bench current
Ibias  vddb   ibias  50u
Ven    en     0      {vdd}
Xbias  ibias  en div_rst vb_rf vb_rf vn_bias vn_sink vp_bleed vb_rf vb_if vb_ph vddb 0  bias_iq

* LO: 5 GHz square, 400 mV peak differential open circuit, 50 ohm a side
.include benches/lo_source_5g.inc

* held from the start, released at 1 ns
Vrst   div_rst 0     PULSE({vdd} 0 1n 20p 20p 1 2)

* blocks under test
Xin    lo_p   lo_n   lo_bp  lo_bn  vb_lo  0                           lo_input
* lo_divider's two cells, wired as lo_divider wires them
Xcml   lo_bp  lo_bn  vb_lo  div_rst mp mn sp sn vn_bias vdd_div 0     lo_divider_cml
Xlvl   mp     mn     sp     sn     div_rst i_p i_n q_p q_n vn_bias vdd_lvl 0 lo_level
Xph    i_p    i_n    q_p    q_n    div_rst ph0 ph90 ph180 ph270 vdd_ph 0 lo_phase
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

* the core, RF gates at vb_rf, IF nodes on 1.6 kohm with 0.22 pF (0.45 GHz)
Xcore  vb_rf  vb_rf  g0 g90 g180 g270 ifc_ip ifc_in ifc_qp ifc_qn vn_bias vp_bleed vddc 0  mixer_core_iq
Rip    vddc   ifc_ip 1.6k
Rin    vddc   ifc_in 1.6k
Rqp    vddc   ifc_qp 1.6k
Rqn    vddc   ifc_qn 1.6k
Cip    ifc_ip 0      0.22p
Cin    ifc_in 0      0.22p
Cqp    ifc_qp 0      0.22p
Cqn    ifc_qn 0      0.22p

.save i(Vdiv) i(Vlvl) i(Vph) v(i_p) v(i_n)

.control
tran 0.5p 20n 0 1p
let idv = -i(Vdiv)
let ilv = -i(Vlvl)
let iph = -i(Vph)
let vi  = v(i_p) - v(i_n)
* sentinels: a failed meas leaves them in place
let a1 = -1
let a2 = -1
let a3 = -1
let ti1 = -1
let ti2 = -1
meas tran a1 avg idv from=16n to=20n > /dev/null
meas tran a2 avg ilv from=16n to=20n > /dev/null
meas tran a3 avg iph from=16n to=20n > /dev/null
* the divider must run at half the LO in the window: ten I periods in 4 ns
meas tran ti1 when vi=0 rise=1 from=16n > /dev/null
meas tran ti2 when vi=0 rise=10 from=16n > /dev/null
let per = (ti2 - ti1)/9
let ok = (a1 gt 0) & (a2 gt 0) & (a3 gt 0) & (ti1 gt 0) & (ti2 gt ti1)
if ok
  let ok = (per gt 396p) & (per lt 404p)
end
if ok
  let idiv = 1e3*a1
  let ilev = 1e3*a2
  let iphs = 1e3*a3
  echo "i_div_ma = $&idiv"
  echo "i_level_ma = $&ilev"
  echo "i_phase_ma = $&iphs"
else
  echo "ERROR: a measurement failed or the divider did not run, no figures"
  quit 1
end
.endc
.end
