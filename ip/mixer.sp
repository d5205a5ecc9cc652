*-------------------------------------------------------------------------------
* mixer.sp  Current-bleeding Gilbert downconversion mixer, top levels
*-------------------------------------------------------------------------------
* mixer_body brings out the LO buffer inputs (lo_bp, lo_bn, vb_lo) and the quad
* gates (lo_qp, lo_qn), so a bench can set a frozen LO state for .noise: both
* nodes sit behind AC coupling, and the operating point alone always finds the
* quad balanced.

.subckt mixer vdd vss ibias lo_p lo_n rf_p rf_n if_p if_n
Xlo_input  lo_p lo_n lo_bp lo_bn vb_lo vss  lo_input
Xbody      vdd vss ibias lo_bp lo_bn vb_lo lo_qp lo_qn rf_p rf_n if_p if_n  mixer_body
.ends mixer

.subckt mixer_body vdd vss ibias lo_bp lo_bn vb_lo lo_qp lo_qn rf_p rf_n if_p if_n

* blocks
Xbias      ibias vn_bias vn_sink vp_bleed vb_rf vb_lo vb_q vb_if vdd vss  bias
Xlo_buffer lo_bp lo_bn lo_qp lo_qn vb_q vn_bias vdd vss                  lo_buffer
Xrf_input  rf_p rf_n rf_gp rf_gn vb_rf vss                               rf_input
Xcore      rf_gp rf_gn lo_qp lo_qn ifc_p ifc_n vn_bias vp_bleed vdd vss  mixer_core
Xif_load   ifc_p ifc_n vdd vss                                           if_load
Xif_buffer ifc_p ifc_n if_p if_n vb_if vn_sink vdd vss                   if_buffer

* estimated wire loads between blocks
cw_loqp    lo_qp  vss  20f
cw_loqn    lo_qn  vss  20f
cw_rfgp    rf_gp  vss  10f
cw_rfgn    rf_gn  vss  10f
cw_ifcp    ifc_p  vss  15f
cw_ifcn    ifc_n  vss  15f
cw_ifp     if_p   vss  10f
cw_ifn     if_n   vss  10f
.ends mixer_body
