*-------------------------------------------------------------------------------
* bias_iq.sp  Bias of the quadrature channel: enable, fast start, vb_ph
*-------------------------------------------------------------------------------
* The single channel's lines (ip/bias.sp) with the same currents and levels,
* less vb_q and vb_lo (the divider makes its own), plus:
* - en (vdd-level, high = on). en low: the bench current goes to vss through a
*   shunt switch, vn_bias, vn_sink and vb_ph are pulled to vss, vp_bleed and
*   vb_rf to vdd; vb_if rises to vdd through its resistor. No mirror carries
*   current and every line sits at a rail (bias_start_iq; powerdown_iq for
*   the whole channel). vb_rf goes to vdd, not vss: at en its diode and
*   resistors pull it down with no mirror current, so the 12 pF of RF
*   coupling is set while vn_bias and vp_bleed still come up; the RF pair is
*   then on over an off tail, and the leakage is the tail's.
* - fast start while div_rst is held: transmission gates across the RF gates'
*   coupling bias resistors (rf_gp/rf_gn to vb_rf), and scaled copies of the
*   vp_bleed, vb_rf, vb_if, vn_sink and vb_ph branches joined to their lines.
*   A copy has the line's current density and the line's resistance divided
*   by its scale, so it holds the same level at a lower impedance: joined, it
*   speeds the line without moving it, and the release leaves the level where
*   it was (release_* in bias_start_iq). The copies draw only while div_rst
*   is held with en high (held-state supply against running, core_op_iq). The
*   follower gates (inside if_buffer) are out of reach; vb_if is held stiff
*   against their recovery instead.
* - vb_ph, the mean of the AC-coupled switch gates (ph_couple). A gate of
*   coupling ratio k sits 3:1 about it: on at vb_ph + 0.75 k vdd. The on
*   switch's source, its gate less its Vgs, must clear the tail by the RF pair's
*   Vdsat and margin (rf_margin_v), and its drain, the IF node, must stay a
*   Vdsat over it at the IF trough (compression; gain at tt and ff_hot). With
*   ideal lifted phases that puts the on gate near vdd + 0.16 V at every
*   corner but ff_cold; the channel's own phases, whose hand-offs dip the
*   switch sources, need more where the switches' Vgs is highest (ss). So
*   vb_ph = vd + 0.38 (vdd - vd), vd an NMOS diode's Vgs: the vdd share keeps
*   the lift a part of the swing (the on gate follows the IF nodes, a load
*   drop under vdd), and vd adds where thresholds are high: vb_ph is 0.62
*   (ss_hot) to 0.67 (ss_cold) of vdd at ss, 0.57 at tt, 0.55 at ff_hot and
*   ff_cold, where the gates peak highest (1.55 V with ideal phases,
*   core_op_iq; within the 1.65 V rating). A replica stack of the source
*   level and a switch Vgs (vb_q's in bias) would stand above vdd; a copy of
*   the tail level at the divider's foot sat lowest at ss_cold, where the need
*   is highest (doc/failures.md).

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

* vn_bias decoupling (as bias)
* the cap is 16 um, not bias's 36 um: the 50 uA bench current charges the line
* from vss after en and the tail gate is already 1.5 pF of decoupling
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

* vb_rf replica, two RF fingers at the pair's density, 150 uA (as bias: the
* 2.1 kohm under it stands for the tail's Vds, 1.4 kohm of it rsil for the
* temperature split of headroom between RF pair and tail)
XMP3  vb_rf    vp_bleed vdd    vdd   sg13_lv_pmos w=24u  l=1u    ng=6
XMN4  vb_rf    vb_rf    rf_t   vss   sg13_lv_nmos w=16u  l=0.13u ng=2
XRrf  rf_t     rf_s     vss          rppd         w=4u   l=11u   b=0
XRrs  rf_s     rf_e     vss          rsil         w=1u   l=196u  b=0
* en switch at the foot: no current while vb_rf sits at vdd with en low; its
* 30 ohm (4.5 mV at 150 uA) is taken off the rsil (196 um, not bias's 200),
* so vb_rf stays within 1 mV of the single channel's (core_op_iq, core_op)
XMS6  rf_e     en       vss    vss   sg13_lv_nmos w=24u  l=0.13u ng=6
XCrf  vb_rf    vss                   cap_cmim     w=30u  l=30u
* en low: vb_rf and the RF gates to vdd (see the header)
XMS5  vb_rf    en       vdd    vdd   sg13_lv_pmos w=2u   l=0.13u ng=1

* vb_if, about 0.13 V under vdd (as bias's), from one unit (12.5 uA) in
* twice bias's resistor: the follower gates draw no DC, and the fast start
* copy below holds the line stiff while they settle; en low: vdd through XRif
XMN7  vb_if    vn_bias  vss    vss   sg13_lv_nmos w=4u   l=0.5u  ng=1
XRif  vdd      vb_if    vss          rppd         w=0.5u l=15u   b=0
XCif  vdd      vb_if                 cap_cmim     w=30u  l=30u

* vb_ph: a divider from vdd to an NMOS diode (one vn_bias unit), 0.38 of the
* way up: vb_ph = vd + 0.38 (vdd - vd), about 13 uA at 1.2 V (see the
* header); rppd both, so the share holds over the resistor corners; 15 kohm
* Thevenin
* en switches at both ends (2 and 1 um, a few hundred ohm against 60 kohm);
* the fast start copy below has eight times their width and its own diode
* eight times as wide, so the level is the same with the copy joined or not
XMP6  phv      en_b     vdd    vdd   sg13_lv_pmos w=2u   l=0.13u ng=1
XRpt  phv      vb_ph    vss          rppd         w=0.5u l=71u   b=0
XRpb  vb_ph    phs      vss          rppd         w=0.5u l=44u   b=0
XMN8  phs      en       phd    vss   sg13_lv_nmos w=1u   l=0.13u ng=1
XMD8  phd      phd      vss    vss   sg13_lv_nmos w=4u   l=0.5u  ng=1
* decoupling, 4 pF (52 um square): the gates' release charge comes from
* ph_couple's far-end cap; this holds vb_ph through what the two leave
* over and the hand-off remainder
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
* The LO input has no fast start: its 10 kohm and 1.35 pF (13.5 ns) settle
* many times over between en and the release, and a switch across them,
* closed while the LO runs, would rectify the LO onto the coupling caps. The
* divider speeds its own vb_lo line.

* gates of the NMOS copies below: vn_bias while div_rst is held, vss after,
* so the copies draw nothing once div_rst falls. Switching the gates, not the
* drains, keeps a falling drain from kicking vn_bias through Cgd at release.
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

* fast start copy of the vb_if branch, 40 of its units: 500 uA in a
* fortieth of XRif (about 0.25 kohm), so the follower gates recovering through their
* 10 kohm (about 70 uA for the four after the IF loads step) move vb_if 20
* times less. PMOS switches: vb_if sits 0.13 V under vdd.
* en switch in the drain, as above: the off 160 um sink under vdd leaks
* 2.7 uA at ff_hot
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
* fast start copy of the vb_ph divider, 8 units: an eighth of its
* resistance (1.9 kohm), so the 4 pF charges in about 8 ns after en. Joined
* at its middle, switched at the rails where the switches are strong: top
* on while en and div_rst are both high (fsn), foot while div_rst is high;
* with en low and div_rst high the foot helps XMS8 hold vb_ph at vss.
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
