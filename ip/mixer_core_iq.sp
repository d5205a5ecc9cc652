*-------------------------------------------------------------------------------
* mixer_core_iq.sp  Quadrature core: shared RF pair, bleed, eight switches
*-------------------------------------------------------------------------------
* mixer_core with its quad replaced by eight switches. A 25% LO cannot drive a
* quad (both switches of a side would be off half the period and the RF pair
* would lose its path), so each RF drain feeds four switches, one to each IF
* node, and the four 25% phases hand the whole side current from one to the
* next: I+ (ph0), Q+ (ph90), I- (ph180), Q- (ph270) from src_p, and the same
* nodes shifted by half a period from src_n. Each IF node then carries 0.4 mA
* for two quarters of the period: 0.2 mA on average, half a single-channel load.
.subckt mixer_core_iq rf_gp rf_gn ph0 ph90 ph180 ph270 ifc_ip ifc_in ifc_qp ifc_qn vn_bias vp_bleed vdd vss

* tail, RF pair and bleed: the sizes and currents of mixer_core (1.2 mA tail,
* 0.6 mA a RF device, 0.2 mA of bleed a side), so the single channel's gm,
* noise and headroom reasoning carries over
XM0  tail   vn_bias  vss    vss   sg13_lv_nmos w=400u l=0.5u  ng=100
XM1  src_p  rf_gp    tail   vss   sg13_lv_nmos w=64u  l=0.13u ng=8
XM2  src_n  rf_gn    tail   vss   sg13_lv_nmos w=64u  l=0.13u ng=8
XM7  src_p  vp_bleed vdd    vdd   sg13_lv_pmos w=32u  l=1u    ng=8
XM8  src_n  vp_bleed vdd    vdd   sg13_lv_pmos w=32u  l=1u    ng=8

* switches, 0.4 mA each while on, one on a side at a time; gates lifted above
* vdd through ph_couple (on level vdd + lift, lift tracking vb_ph)
* W = 16 um: at 0.4 mA the on switch's Vgs is 0.72 V at ss_cold (0.68 tt, 0.59
*   ff_hot); 12 um takes 26 mV more, 8 um 68 mV. The lift that gets the RF pair
*   to 0.05 V over its Vdsat at the hand-off (ideal rail-to-rail edges, ss_cold)
*   is 0.16 V at 16 um and 0.19 V at 12 um; a lift over about 0.2 V costs gain
*   against the IF node where thresholds are low (ideal 0.25 V lift: -0.6 dB at
*   tt, -1.1 dB at ff_hot) and puts the ff_cold gate peak over 1.55 V: no
*   narrower switch fits. A gate node (two switch gates, ph_couple's devices, 5
*   fF of wire) is about 40 fF; the phase driver sees k = 0.83 to 0.86 of it
*   through the coupling cap, besides its own 20 fF of wire.
XS1  ifc_ip ph0      src_p  vss   sg13_lv_nmos w=16u  l=0.13u ng=4
XS2  ifc_qp ph90     src_p  vss   sg13_lv_nmos w=16u  l=0.13u ng=4
XS3  ifc_in ph180    src_p  vss   sg13_lv_nmos w=16u  l=0.13u ng=4
XS4  ifc_qn ph270    src_p  vss   sg13_lv_nmos w=16u  l=0.13u ng=4
XS5  ifc_in ph0      src_n  vss   sg13_lv_nmos w=16u  l=0.13u ng=4
XS6  ifc_qn ph90     src_n  vss   sg13_lv_nmos w=16u  l=0.13u ng=4
XS7  ifc_ip ph180    src_n  vss   sg13_lv_nmos w=16u  l=0.13u ng=4
XS8  ifc_qp ph270    src_n  vss   sg13_lv_nmos w=16u  l=0.13u ng=4
.ends mixer_core_iq
