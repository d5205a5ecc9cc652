*-------------------------------------------------------------------------------
* lo_buffer.sp  CML LO buffer, AC-coupled into the quad
*-------------------------------------------------------------------------------
* lo_qp follows lo_p: it is taken from out_p, the drain of M2, whose gate is
* lo_bn. The swing is set by tail current times load (1.7 mA in 390 ohm, about
* 0.65 V), trimmed by the coupling divider and the gate bias resistors.
* The quad gate that rises loads out_p/out_n more than the one that falls (its
* switch turns on against a source held by its partner), so a resistive
* pull-up rises slower than the pair pulls down and the two gates cross low in
* their swing. A low load with a large tail shortens both edges and brings the
* crossing to 47-50% of the swing (lo_drive, every corner), where 0.94 mA in
* 940 ohm crossed at 38-42%. The rise still takes about twice the fall.
* At ss, 1.08 V the on device of the pair is in triode; the tail stays 60 mV
* or more over its Vdsat (lo_drive, ss_hot) and holds the current.
.subckt lo_buffer lo_bp lo_bn lo_qp lo_qn vb_q vn_bias vdd vss

* input pair, 14 uA/um at balance, close to the 12.5 uA/um of the vb_lo
* replica, so the tail keeps the Vds the replica gives it; a narrower pair
* switches harder but takes that Vds, a wider one slows the edges with its
* drain capacitance
XM1    out_n  lo_bp   tail   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=20
XM2    out_p  lo_bn   tail   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=20

* tail, 136 x 12.5 uA: 1.7 mA
* It carries 1.67 mA at tt, a little under 136 units: its Vds sits below the
* diode's and this L = 0.5u mirror gives up some current for it.
XMt    tail   vn_bias vss    vss  sg13_lv_nmos  w=544u  l=0.5u   ng=136

* loads, 390 ohm (355-430 over the corners)
* R times the node capacitance sets the rising edge. 390 ohm keeps the
* swing at the quad gates at 525 mV or more in every corner and crossing
* (lo_drive) and the gate peak, vb_q plus the single-ended LO, at 1.64 V at
* most (ff, 1.32 V, 85 C) under the 1.65 V gate rating; 420 ohm reached 1.66 V
XRlp   vdd    out_p   vss         rppd          w=2u    l=2.8u   b=0
XRln   vdd    out_n   vss         rppd          w=2u    l=2.8u   b=0

* coupling, 1.0 pF, about 15 times the quad gate load
* bottom plate on the buffer side
XCp    lo_qp  out_p               cap_cmim      w=26u   l=26u
XCn    lo_qn  out_n               cap_cmim      w=26u   l=26u

* quad gate bias, 15 kohm
* It shunts the loads at the LO (3%); R C is 15 ns at tt and 18 ns at worst.
XRbp   lo_qp  vb_q    vss         rppd          w=0.5u  l=29u    b=0
XRbn   lo_qn  vb_q    vss         rppd          w=0.5u  l=29u    b=0

.ends lo_buffer
