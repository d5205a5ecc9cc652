*-------------------------------------------------------------------------------
* bias_iq.sp  Bias of the quadrature channel: enable, fast start, vb_ph
*-------------------------------------------------------------------------------
* The single channel's lines (ip/bias.sp), same currents and levels, less
* vb_q and vb_lo, plus:
* - en (high = on). Low: the bench current shunted to vss; vn_bias, vn_sink
*   and vb_ph at vss; vp_bleed, vb_rf and the RF gates at vdd (vb_rf's diode
*   then sets the 12 pF of RF coupling at en, before the mirrors are up); vb_if
*   at vdd through its resistor; no mirror current (powerdown_iq).
* - fast start while div_rst is held: transmission gates across the RF gates'
*   bias resistors, and copies of the vp_bleed, vb_rf, vb_if, vn_sink and
*   vb_ph branches at the line's density and a fraction of its resistance:
*   joined, a copy speeds its line without moving it (release_* in
*   bias_start_iq); the copies draw only while div_rst is held.
* - vb_ph, the mean of the AC-coupled switch gates (ph_couple): on gate at
*   vb_ph + 0.75 k vdd. vb_ph = vd + 0.38 (vdd - vd), vd an NMOS diode's Vgs:
*   the vdd share keeps the on gate a fixed part of the swing under the IF
*   node (compression, gain at ff_hot), and vd adds lift where the switches'
*   Vgs is highest (ss). 0.62 to 0.67 vdd at ss, 0.57 tt, 0.55 ff; the on
*   gate peaks at 1.55 V at ff_cold (core_op_iq), inside the 1.65 V rating.

.subckt bias_iq ibias en div_rst rf_gp rf_gn vn_bias vn_sink vp_bleed vb_rf vb_if vb_ph vdd vss

* control: en_b = not en; fs = div_rst, fs_b = not div_rst (minimum inverters;
* with en low the copies are off through vn_bias and vp_bleed, so fs needs no en)
XMIa  en_b     en       vdd    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XMIb  en_b     en       vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIc  fs_b     div_rst  vdd    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XMId  fs_b     div_rst  vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIe  fs       fs_b     vdd    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XMIf  fs       fs_b     vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference diode, 4 units of 12.5 uA (as bias)
XMN1  ibias    ibias    vss    vss   sg13_lv_nmos w=16u  l=0.5u  ng=4
* en low: the bench current's path to vss, under 10 mV at 50 uA (pd_ibias_v)
XMS1  ibias    en_b     vss    vss   sg13_lv_nmos w=4u   l=0.13u ng=1

* vn_bias decoupling, 16 um (bias's 36): the tail gate adds 1.5 pF, and 50 uA
* charges the line from vss after en
XRnb  ibias    vn_bias  vss          rppd         w=1u   l=3.6u  b=0
XCnb  vn_bias  vss                   cap_cmim     w=16u  l=16u
XMS2  vn_bias  en_b     vss    vss   sg13_lv_nmos w=1u   l=0.13u ng=1

* vp_bleed diode, unit 4/1 um at 25 uA (as bias)
XMN2  vp_bleed vn_bias  vss    vss   sg13_lv_nmos w=8u   l=0.5u  ng=2
XMP1  vp_bleed vp_bleed vdd    vdd   sg13_lv_pmos w=4u   l=1u    ng=1
XCpb  vdd      vp_bleed              cap_cmim     w=20u  l=20u
* en low: every PMOS mirror off
XMS3  vp_bleed en       vdd    vdd   sg13_lv_pmos w=2u   l=0.13u ng=1

* vn_sink diode, 2 units at 12.5 uA each (as bias)
XMP2  vn_sink  vp_bleed vdd    vdd   sg13_lv_pmos w=4u   l=1u    ng=1
XMN3  vn_sink  vn_sink  vss    vss   sg13_lv_nmos w=8u   l=0.5u  ng=2
XCsk  vn_sink  vss                   cap_cmim     w=20u  l=20u
XMS4  vn_sink  en_b     vss    vss   sg13_lv_nmos w=1u   l=0.13u ng=1

* vb_rf replica, two RF fingers at the pair's density, 150 uA, on 2.1 kohm
* for the tail's Vds (1.4 kohm rsil: the temperature split, as bias)
XMP3  vb_rf    vp_bleed vdd    vdd   sg13_lv_pmos w=24u  l=1u    ng=6
XMN4  vb_rf    vb_rf    rf_t   vss   sg13_lv_nmos w=16u  l=0.13u ng=2
XRrf  rf_t     rf_s     vss          rppd         w=4u   l=11u   b=0
XRrs  rf_s     rf_e     vss          rsil         w=1u   l=196u  b=0
* en switch at the foot; its 30 ohm taken off the rsil (196 um, bias's 200)
XMS6  rf_e     en       vss    vss   sg13_lv_nmos w=24u  l=0.13u ng=6
XCrf  vb_rf    vss                   cap_cmim     w=30u  l=30u
* en low: vb_rf and the RF gates to vdd (see the header)
XMS5  vb_rf    en       vdd    vdd   sg13_lv_pmos w=2u   l=0.13u ng=1

* vb_if, 0.13 V under vdd, one unit (12.5 uA) in twice bias's resistor (the
* follower gates draw no DC; the fast start copy holds it stiff)
XMN7  vb_if    vn_bias  vss    vss   sg13_lv_nmos w=4u   l=0.5u  ng=1
XRif  vdd      vb_if    vss          rppd         w=0.5u l=15u   b=0
XCif  vdd      vb_if                 cap_cmim     w=30u  l=30u

* vb_ph: rppd divider (0.38 of the way up, 15 kohm Thevenin, ~13 uA) from vdd
* to an NMOS diode (one vn_bias unit); en switches at both ends
XMP6  phv      en_b     vdd    vdd   sg13_lv_pmos w=2u   l=0.13u ng=1
XRpt  phv      vb_ph    vss          rppd         w=0.5u l=71u   b=0
XRpb  vb_ph    phs      vss          rppd         w=0.5u l=44u   b=0
XMN8  phs      en       phd    vss   sg13_lv_nmos w=1u   l=0.13u ng=1
XMD8  phd      phd      vss    vss   sg13_lv_nmos w=4u   l=0.5u  ng=1
* decoupling, 4 pF: holds vb_ph at the release beside ph_couple's gb cap
XCph  vb_ph    vss                   cap_cmim     w=52u  l=52u
* en low: vb_ph to vss (ph_couple holds the gates at vdd then)
XMS8  vb_ph    en_b     vss    vss   sg13_lv_nmos w=1u   l=0.13u ng=1

* fast start: RF gates to vb_rf, transmission gates; at 0.85 V the PMOS half
* does the work (0.5 kohm against 6 pF at ss, 1.08 V, -20 C), the NMOS half
* takes over when the gates start from below
XMT1  rf_gp    fs       vb_rf  vss   sg13_lv_nmos w=4u   l=0.13u ng=1
XMT2  rf_gp    fs_b     vb_rf  vdd   sg13_lv_pmos w=16u  l=0.13u ng=4
XMT3  rf_gn    fs       vb_rf  vss   sg13_lv_nmos w=4u   l=0.13u ng=1
XMT4  rf_gn    fs_b     vb_rf  vdd   sg13_lv_pmos w=16u  l=0.13u ng=4
* no fast start on the LO input (13.5 ns; a switch there rectifies the LO)

* NMOS copies' gates: vn_bias while div_rst is held, vss after (gates
* switched, not drains: no Cgd kick on vn_bias at the release)
XMW6  vngx     fs       vn_bias vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMW7  vngx     fs_b     vn_bias vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
XMW8  vngx     fs_b     vss    vss   sg13_lv_nmos w=1u   l=0.13u ng=1

* fast start copy of the vp_bleed diode branch, 5 units: 150 uA in all pull
* the line from vdd after en
* en switch in the drain (the sink is saturated, so it costs no accuracy):
* with en low the off sink would leak from vp_bleed at vdd (0.7 uA at ff_hot)
XMP1b vpx      vpx      vdd    vdd   sg13_lv_pmos w=20u  l=1u    ng=5
XMW1  vpx      en       vpy    vss   sg13_lv_nmos w=16u  l=0.13u ng=4
XMN2b vpy      vngx     vss    vss   sg13_lv_nmos w=40u  l=0.5u  ng=10
XMT9  vp_bleed fs       vpx    vss   sg13_lv_nmos w=2u   l=0.13u ng=1
XMT10 vp_bleed fs_b     vpx    vdd   sg13_lv_pmos w=4u   l=0.13u ng=1

* fast start copy of the vb_rf replica, 3 units: 450 uA more for the 12 pF of
* RF coupling (the 6.4 kohm shorted above) and a third of the line's
* impedance. Its PMOS gate takes vp_bleed while div_rst is held, vdd after.
XMW2  vpg      fs_b     vp_bleed vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XMW3  vpg      fs       vp_bleed vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMW4  vpg      fs       vdd    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XMP3b vbx      vpg      vdd    vdd   sg13_lv_pmos w=72u  l=1u    ng=18
XMN4b vbx      vbx      rbt    vss   sg13_lv_nmos w=48u  l=0.13u ng=6
XRrfb rbt      rbs      vss          rppd         w=12u  l=11u   b=0
XRrsb rbs      rbe      vss          rsil         w=3u   l=196u  b=0
XMS7  rbe      en       vss    vss   sg13_lv_nmos w=72u  l=0.13u ng=18
XMT11 vb_rf    fs       vbx    vss   sg13_lv_nmos w=4u   l=0.13u ng=1
XMT12 vb_rf    fs_b     vbx    vdd   sg13_lv_pmos w=8u   l=0.13u ng=2

* fast start copy of the vb_if branch, 40 units: 500 uA in XRif/40, so the
* recovering follower gates move vb_if 20 times less; PMOS switches (vb_if
* near vdd); en switch in the drain (the off sink would leak 2.7 uA)
XRifb vdd      vifx     vss          rppd         w=20u  l=15u   b=0
XMW5  vifx     en_b     vify   vdd   sg13_lv_pmos w=16u  l=0.13u ng=4
XMN7b vify     vngx     vss    vss   sg13_lv_nmos w=160u l=0.5u  ng=40
XMT13 vb_if    fs_b     vifx   vdd   sg13_lv_pmos w=16u  l=0.13u ng=4

* fast start copy of the vn_sink diode branch, 6 units: 150 uA for the 2 pF
* of sink gates in the two if_buffers
XMP2b vnx      vpg      vdd    vdd   sg13_lv_pmos w=24u  l=1u    ng=6
XMN3b vnx      vnx      vss    vss   sg13_lv_nmos w=48u  l=0.5u  ng=12
XMT14 vn_sink  fs       vnx    vss   sg13_lv_nmos w=2u   l=0.13u ng=1
XMT15 vn_sink  fs_b     vnx    vdd   sg13_lv_pmos w=4u   l=0.13u ng=1
* fast start copy of the vb_ph divider, 8 units and an 8-fold diode (the same
* level): 4 pF charged in ~8 ns; switched at the rails, top on en.div_rst
* (fsn), foot on div_rst
XMIg  fsn      en       vdd    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XMIh  fsn      div_rst  vdd    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XMIi  fsn      en       fsm    vss   sg13_lv_nmos w=1u   l=0.13u ng=1
XMIj  fsm      div_rst  vss    vss   sg13_lv_nmos w=1u   l=0.13u ng=1
XMP6b phvx     fsn      vdd    vdd   sg13_lv_pmos w=16u  l=0.13u ng=4
XRptb phvx     vb_ph    vss          rppd         w=4u   l=71u   b=0
XRpbb vb_ph    phsx     vss          rppd         w=4u   l=44u   b=0
XMN8b phsx     fs       phdx   vss   sg13_lv_nmos w=8u   l=0.13u ng=2
XMD8b phdx     phdx     vss    vss   sg13_lv_nmos w=32u  l=0.5u  ng=8
.ends bias_iq
