*-------------------------------------------------------------------------------
* mixer_core.sp  Gilbert core with PMOS current bleeding
*-------------------------------------------------------------------------------
* Current bleeding: the PMOS pair M7/M8 feeds 0.2 mA into each switch source,
* one third of the 0.6 mA that each RF device carries. The RF pair keeps the gm
* of 0.6 mA a side while the quad and the 800 ohm loads carry only 0.4 mA, so the
* load drop (0.32 V) fits under 1.08 V and the switches, which carry less
* current, add less noise. The quad still keeps 0.4 mA a side against the
* 0.24 mA of peak signal current at the compression point, so the switches
* never starve.
.subckt mixer_core rf_gp rf_gn lo_qp lo_qn ifc_p ifc_n vn_bias vp_bleed vdd vss

* tail, 100 units of 12.5 uA on vn_bias: 1.25 mA at the diode's Vds; at its
* own lower Vds it carries 1.2 mA at tt, 1.06 mA (ss_cold) to 1.26 mA (ff,
* 85 C) (core_op id_tail_ma)
* 3.1 uA/um keeps Vdsat (0.12-0.17 V) 69 mV or more under the Vds it gets
XM0  tail   vn_bias  vss    vss   sg13_lv_nmos w=400u l=0.5u  ng=100

* RF pair, 0.6 mA each
* W = 64 um: 9.4 uA/um, gm/Id about 12, gm about 7 mS
* WL = 8.3 um2 halves the current offset that leaks as LO at the IF
XM1  src_p  rf_gp    tail   vss   sg13_lv_nmos w=64u  l=0.13u ng=8
XM2  src_n  rf_gn    tail   vss   sg13_lv_nmos w=64u  l=0.13u ng=8

* switching quad, 0.4 mA a side
* W = 16 um: short L and small gates for a sharp switch at 2.5 GHz
XM3  ifc_p  lo_qp    src_p  vss   sg13_lv_nmos w=16u  l=0.13u ng=4
XM4  ifc_n  lo_qn    src_p  vss   sg13_lv_nmos w=16u  l=0.13u ng=4
XM5  ifc_p  lo_qn    src_n  vss   sg13_lv_nmos w=16u  l=0.13u ng=4
XM6  ifc_n  lo_qp    src_n  vss   sg13_lv_nmos w=16u  l=0.13u ng=4

* bleed, 8 units of 25 uA on vp_bleed: 0.2 mA a side
* L = 1 um: gm/Id near 5 keeps the bleed's gm (and noise) near 1 mS
XM7  src_p  vp_bleed vdd    vdd   sg13_lv_pmos w=32u  l=1u    ng=8
XM8  src_n  vp_bleed vdd    vdd   sg13_lv_pmos w=32u  l=1u    ng=8

.ends mixer_core
