*-------------------------------------------------------------------------------
* if_buffer.sp  AC-coupled NMOS source-follower IF buffers
*-------------------------------------------------------------------------------
* Each side: MIM coupling cap, rppd gate bias from vb_if, NMOS follower
* with its bulk on vss, and a mirror sink on vn_sink.
* AC coupling lets vb_if (near vdd) set the output level, which keeps the
* sink saturated at the trough at ss, 1.08 V, -20 C.
* Coupling cap bottom plates (MINUS) sit on the low-impedance ifc side.
* The sink runs at a higher Vds than the vn_sink diode, and its short
* l=0.5u fingers then carry about 18% more than 12.5 uA each: 34 fingers
* give 0.5 mA at 27 C, 1.2 V.
.subckt if_buffer ifc_p ifc_n if_p if_n vb_if vn_sink vdd vss
* coupling
XCp   gate_p  ifc_p          cap_cmim      w=45u   l=45u            $ 3.0 pF, 0.3 dB loss on the gate
XCn   gate_n  ifc_n          cap_cmim      w=45u   l=45u            $ 3.0 pF
* gate bias
XRp   gate_p  vb_if    vss   rppd          w=0.5u  l=19u    b=0     $ 10 kohm, 5 MHz high-pass, settles at power-up
XRn   gate_n  vb_if    vss   rppd          w=0.5u  l=19u    b=0     $ 10 kohm
* followers
XFp   vdd     gate_p   if_p  vss  sg13_lv_nmos  w=120u  l=0.3u  ng=12   $ low Vth at l=0.3u, small gate load
XFn   vdd     gate_n   if_n  vss  sg13_lv_nmos  w=120u  l=0.3u  ng=12
* sinks
XSp   if_p    vn_sink  vss   vss  sg13_lv_nmos  w=136u  l=0.5u  ng=34   $ 34 unit fingers, 0.5 mA
XSn   if_n    vn_sink  vss   vss  sg13_lv_nmos  w=136u  l=0.5u  ng=34
.ends if_buffer
