*-------------------------------------------------------------------------------
* mixer_iq.sp  Quadrature downconversion mixer, top levels
*-------------------------------------------------------------------------------
* mixer_iq: 2.4 GHz RF to a 100 MHz IF on I and Q outputs, from a 5 GHz LO
* divided by two into four 25% phases (architecture.md, "Quadrature
* channel"). The RF pair, tail and bleed are the single channel's; eight
* switches hand each side's current to the I+, Q+, I- and Q- loads in turn.
* A 3-wire register (rtl/ctrl.sv) sets en (bit 0) and div_rst (bit 1); in
* the analog benches it runs in Icarus through d_cosim (ip/ctrl.sp), whose
* .model ctrl_cosim each deck defines.
* Power-up by the host: write en = 1 with div_rst = 1, wait for the bias
* (about 100 ns: the fast start holds while div_rst does), write div_rst = 0.
* The leaf blocks come from the project's library (signoff/mixer.project.toml,
* [library] cells), as for ip/mixer.sp.
.include ip/ctrl.sp

.subckt mixer_iq vdd vss ibias lo_p lo_n rf_p rf_n if_ip if_in if_qp if_qn rst_n sclk sdata sen
Xlo_input  lo_p lo_n lo_bp lo_bn vb_lo vss                  lo_input
Xctrl      rst_n sclk sdata sen en div_rst vdd vss          ctrl_cosim
Xbody      vdd vss ibias en div_rst lo_bp lo_bn vb_lo rf_p rf_n if_ip if_in if_qp if_qn  mixer_iq_body
.ends mixer_iq

*-------------------------------------------------------------------------------
* mixer_iq_body: the quadrature channel behind the LO input. It brings out the
* LO divider's inputs and bias (lo_bp, lo_bn, vb_lo), so a bench can drive
* them as mixer_body's benches do; en and div_rst come from the control
* register in mixer_iq.
* The phase lines reach the switch gates through ph_couple (AC coupling,
* gates lifted above vdd about bias_iq's vb_ph).
* div_rst high holds every phase high and every switch gate at vdd, each IF
* load at its running 0.2 mA (R3-3), and closes bias_iq's fast start; en low
* powers the bias down.
.subckt mixer_iq_body vdd vss ibias en div_rst lo_bp lo_bn vb_lo rf_p rf_n if_ip if_in if_qp if_qn

* blocks
Xbias      ibias en div_rst rf_gp rf_gn vn_bias vn_sink vp_bleed vb_rf vb_if vb_ph vdd vss  bias_iq
Xdivider   lo_bp lo_bn vb_lo div_rst i_p i_n q_p q_n vn_bias vdd vss                                 lo_divider
Xphase     i_p i_n q_p q_n div_rst ph0 ph90 ph180 ph270 vdd vss                                      lo_phase
Xcouple    ph0 ph90 ph180 ph270 g0 g90 g180 g270 vb_ph div_rst vdd vss                              ph_couple
Xrf_input  rf_p rf_n rf_gp rf_gn vb_rf vss                                                          rf_input
Xcore      rf_gp rf_gn g0 g90 g180 g270 ifc_ip ifc_in ifc_qp ifc_qn vn_bias vp_bleed vdd vss     mixer_core_iq
Xif_load_i ifc_ip ifc_in vdd vss                                                                    if_load_iq
Xif_load_q ifc_qp ifc_qn vdd vss                                                                    if_load_iq
Xif_buf_i  ifc_ip ifc_in if_ip if_in vb_if vn_sink vdd vss                                          if_buffer
Xif_buf_q  ifc_qp ifc_qn if_qp if_qn vb_if vn_sink vdd vss                                          if_buffer

* estimated wire loads between blocks
* phase lines, driver side: 20 fF each, as mixer_body's quad gate lines
cw_ph0     ph0     vss  20f
cw_ph90    ph90    vss  20f
cw_ph180   ph180   vss  20f
cw_ph270   ph270   vss  20f
* gate nodes: 5 fF each, ~25 um of Metal2 from a coupling cap placed beside
* its two switches (the long run is on the driver side)
cw_g0      g0      vss  5f
cw_g90     g90     vss  5f
cw_g180    g180    vss  5f
cw_g270    g270    vss  5f
cw_rfgp    rf_gp   vss  10f
cw_rfgn    rf_gn   vss  10f
cw_ifcip   ifc_ip  vss  15f
cw_ifcin   ifc_in  vss  15f
cw_ifcqp   ifc_qp  vss  15f
cw_ifcqn   ifc_qn  vss  15f
cw_ifip    if_ip   vss  10f
cw_ifin    if_in   vss  10f
cw_ifqp    if_qp   vss  10f
cw_ifqn    if_qn   vss  10f
.ends mixer_iq_body
