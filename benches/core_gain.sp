core_gain: the core alone, from RF gates to IF nodes
*-------------------------------------------------------------------------------
* core_gain.sp  mixer_core alone, fed and loaded as in the mixer
*-------------------------------------------------------------------------------
* The device under test is mixer_core alone, as drawn and extracted. Around it
* stand the mixer's own blocks as fixtures: the bias cell for its lines, the
* RF coupling network behind a 50 ohm source, the 800 ohm IF loads and the
* IF followers into 1 pF. The LO buffer is replaced by its Thevenin
* equivalent: each output is a square between vdd and vdd - I R (the tail
* current through the load), behind the load resistance R, into the same
* coupling caps and gate bias resistors as in lo_buffer. core_gain_db is the
* 2.4 GHz to 100 MHz conversion gain from the RF gates (rf_gp - rf_gn) to the
* IF nodes (ifc_p - ifc_n), the part of the mixer's gain that the core owns.
* fixtures: the mixer's own blocks around the core
.include ip/bias.sp
.include ip/rf_input.sp
.include ip/if_load.sp
.include ip/if_buffer.sp

.param arf  = 20m
.param rlo  = 390                   $ buffer load, ohm
.param ilo  = 1.67m                 $ buffer tail current at tt
.param dvlo = {rlo*ilo}             $ low output level below vdd, V
.param tlo  = 35p                   $ output edges, as at the buffer drains

* supply and bench current
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u

* bias lines, from the mixer's bias cell
Xbias  ibias vn_bias vn_sink vp_bleed vb_rf vb_lo vb_q vb_if vdd 0  bias

* RF, 2.4 GHz, arf peak differential, through 50 ohm and the RF coupling
Vrfp   rfp_s  0      SIN(0 {arf/2} 2.4G)
Vrfn   rfn_s  0      SIN(0 {-arf/2} 2.4G)
Rrfp   rfp_s  rf_p   50
Rrfn   rfn_s  rf_n   50
Xrf    rf_p rf_n rf_gp rf_gn vb_rf 0  rf_input

* LO buffer outputs, 2.5 GHz, behind the load resistance; each wave starts
* mid-edge at its mean, so that the operating point charges the coupling
* caps as they sit in steady state (15 ns to settle otherwise)
Vlop   lop_s  vdd    PWL(0 {-dvlo/2} {tlo/2} 0 {200p-tlo/2} 0 {200p+tlo/2} {-dvlo}
+                        {400p-tlo/2} {-dvlo} 400p {-dvlo/2}) r=0
Vlon   lon_s  vdd    PWL(0 {-dvlo/2} {tlo/2} {-dvlo} {200p-tlo/2} {-dvlo} {200p+tlo/2} 0
+                        {400p-tlo/2} 0 400p {-dvlo/2}) r=0
Rlop   lop_s  out_p  {rlo}
Rlon   lon_s  out_n  {rlo}
XCp    lo_qp  out_p        cap_cmim  w=26u  l=26u
XCn    lo_qn  out_n        cap_cmim  w=26u  l=26u
XRbp   lo_qp  vb_q   0     rppd      w=0.5u l=29u  b=0
XRbn   lo_qn  vb_q   0     rppd      w=0.5u l=29u  b=0

* device under test
Xcore  rf_gp rf_gn lo_qp lo_qn ifc_p ifc_n vn_bias vp_bleed vdd 0  mixer_core

* IF loads and followers into 1 pF, as in the mixer
Xload  ifc_p ifc_n vdd 0                          if_load
Xbuf   ifc_p ifc_n if_p if_n vb_if vn_sink vdd 0  if_buffer
Clp    if_p   0      1p
Cln    if_n   0      1p

.save v(ifc_p) v(ifc_n) v(rf_gp) v(rf_gn)
.control
tran 2p 25n 0 4p
let vif = v(ifc_p) - v(ifc_n)
let vrf = v(rf_gp) - v(rf_gn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vif vrf
.endc
.end
