*-------------------------------------------------------------------------------
* lo_buffer.sp  CML LO buffer, AC-coupled into the quad
*-------------------------------------------------------------------------------
* lo_qp follows lo_p: it is taken from out_p, the drain of M2, whose gate is
* lo_bn. The swing is set by tail current times load (about 0.85 V), trimmed
* by the coupling divider and the gate bias resistors. At ss, 1.08 V and -20 C
* the low output reaches 0.34 V and the on device of the pair is in triode;
* the tail stays in saturation and holds the current.
.subckt lo_buffer lo_bp lo_bn lo_qp lo_qn vb_q vn_bias vdd vss

* input pair, 12.5 uA/um at balance
XM1    out_n  lo_bp   tail   vss  sg13_lv_nmos  w=36u   l=0.13u  ng=12
XM2    out_p  lo_bn   tail   vss  sg13_lv_nmos  w=36u   l=0.13u  ng=12

* tail, 76 x 12.5 uA
* It carries 0.94 mA at tt, a little under 76 units: its Vds sits below the
* diode's and this L = 0.5u mirror gives up some current for it.
XMt    tail   vn_bias vss    vss  sg13_lv_nmos  w=304u  l=0.5u   ng=76

* loads, 940 ohm
XRlp   vdd    out_p   vss         rppd          w=2u    l=7u     b=0
XRln   vdd    out_n   vss         rppd          w=2u    l=7u     b=0

* coupling, 1.0 pF, about 15 times the quad gate load
* bottom plate on the buffer side
XCp    lo_qp  out_p               cap_cmim      w=26u   l=26u
XCn    lo_qn  out_n               cap_cmim      w=26u   l=26u

* quad gate bias, 15 kohm
* It shunts the loads at the LO (6%); R C is 15 ns at tt and 18 ns at worst.
XRbp   lo_qp  vb_q    vss         rppd          w=0.5u  l=29u    b=0
XRbn   lo_qn  vb_q    vss         rppd          w=0.5u  l=29u    b=0

.ends lo_buffer
