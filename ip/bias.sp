*-------------------------------------------------------------------------------
* bias.sp  Mirror bias and replica lines from the bench current
*-------------------------------------------------------------------------------
* Every line comes from the 50 uA bench current through plain mirrors, so the
* cell has no loop and no start-up state to lose.
.subckt bias ibias vn_bias vn_sink vp_bleed vb_rf vb_lo vb_q vb_if vdd vss

* reference diode, 4 units of 12.5 uA
* 3.1 uA/um keeps the tails' Vdsat near 0.15 V even at 85 C
XMN1  ibias    ibias    vss    vss   sg13_lv_nmos w=16u  l=0.5u  ng=4

* vn_bias decoupling
* 1 kohm only: the line carries several pF of mirror gates, and a larger
* filter resistor kept the whole bias below its value 100 ns into power-up
XRnb  ibias    vn_bias  vss          rppd         w=1u   l=3.6u  b=0
XCnb  vn_bias  vss                   cap_cmim     w=36u  l=36u

* vp_bleed diode, unit 4/1 um at 25 uA
XMN2  vp_bleed vn_bias  vss    vss   sg13_lv_nmos w=8u   l=0.5u  ng=2
XMP1  vp_bleed vp_bleed vdd    vdd   sg13_lv_pmos w=4u   l=1u    ng=1
XCpb  vdd      vp_bleed              cap_cmim     w=20u  l=20u

* vn_sink diode, 2 units at 12.5 uA each
XMP2  vn_sink  vp_bleed vdd    vdd   sg13_lv_pmos w=4u   l=1u    ng=1
XMN3  vn_sink  vn_sink  vss    vss   sg13_lv_nmos w=8u   l=0.5u  ng=2
XCsk  vn_sink  vss                   cap_cmim     w=20u  l=20u

* vb_rf replica, two RF fingers at the pair's density (150 uA in 16 um)
* the 2.1 kohm under it stands for the tail's Vds, so the real tail keeps
* Vds = vb_rf - Vgs(RF), about 0.3 V at tt; the real RF device runs at a
* lower Vds than this diode and needs 40-60 mV more Vgs, which the tail
* gives up. The tail's Vdsat grows by 40 mV from -20 to 85 C, so 1.4 kohm
* of it is salicided poly (+3100 ppm/K), whose drop grows with temperature
* and moves headroom from the RF pair (short at ss, -20 C) to the tail
* (short at 85 C): core_op gives both at least 64 mV over Vdsat.
* 150 uA, not 25: the line charges the 12 pF of RF coupling at power-up
XMP3  vb_rf    vp_bleed vdd    vdd   sg13_lv_pmos w=24u  l=1u    ng=6
XMN4  vb_rf    vb_rf    rf_t   vss   sg13_lv_nmos w=16u  l=0.13u ng=2
XRrf  rf_t     rf_s     vss          rppd         w=4u   l=11u   b=0
XRrs  rf_s     vss      vss          rsil         w=1u   l=200u  b=0
XCrf  vb_rf    vss                   cap_cmim     w=30u  l=30u

* vb_q, just under vdd, and no higher than the switch source level that the
* RF pair needs plus a switch Vgs
* A replica stack (source level plus switch Vgs) runs out of supply at ss,
* 1.08 V and -20 C, so the quad gates ride just under vdd: 37.5 mV under it at
* the least (2.5 uA in 15 kohm), which keeps the RF pair 70 mV over its Vdsat
* at ss_cold (core_op). Elsewhere a diode-connected switch replica holds the
* line down towards qk_l plus its Vgs, where qk_l copies the switch source
* level that keeps the RF pair out of triode: the tail's level (a follower on
* vb_rf at about the pair's density) plus 0.33 V for the pair's Vdsat and its
* margin. The tail's level does not follow the supply, so the line goes
* lowest at the high supply: 56 mV under vdd at tt, 82 mV at ff_cold, 61 mV
* at ff_hot, 52 mV at ss_hot and 38 mV at ss_cold (core_op vb_q_v), and the
* on switch sits further from triode at the LO peak.
* The gate peak, vb_q plus the single-ended LO, stays under the 1.65 V gate
* rating (stress bench, and doc/crossings.md).
* 15 kohm on 1.35 pF: 20 ns, beside the LO gates' own 15 ns, both short
* against the power-up window (powerup settle row). The branch draws about
* 27.5 uA from vdd, as the 25 uA of a fixed drop did.
XRq   vdd      vb_q     vss          rppd         w=0.5u l=29u   b=0
XMN5  vb_q     vn_bias  vss    vss   sg13_lv_nmos w=0.8u l=0.5u  ng=1
XCq   vdd      vb_q                  cap_cmim     w=30u  l=30u
* switch replica at the quad's length; it carries 0 to 3 uA (ff_cold), the
* line's current less the 2.5 uA sink
XMqs  vb_q     vb_q     qk_l   vss   sg13_lv_nmos w=2u   l=0.13u ng=1
* margin: 12.5 uA (half a vp_bleed unit) in 26 kohm, about 0.33 V
XMqp  qk_l     vp_bleed vdd    vdd   sg13_lv_pmos w=2u   l=1u    ng=1
XRqx  qk_l     qk_t     vss          rppd         w=1u   l=100u  b=0
* tail copy: RF device at the pair's length on vb_rf, two vn_bias units
* (25 uA) under it, of which the margin branch brings 12.5 uA
XMqf  vdd      vb_rf    qk_t   vss   sg13_lv_nmos w=1.33u l=0.13u ng=1
XMqt  qk_t     vn_bias  vss    vss   sg13_lv_nmos w=8u   l=0.5u  ng=2

* vb_lo replica, LO input pair at its density
XMP5  vb_lo    vp_bleed vdd    vdd   sg13_lv_pmos w=4u   l=1u    ng=1
XMN6  vb_lo    vb_lo    lo_t   vss   sg13_lv_nmos w=2u   l=0.13u ng=1
XRlo  lo_t     vss      vss          rppd         w=1u   l=38u   b=0
XClo  vb_lo    vss                   cap_cmim     w=30u  l=30u

* vb_if, about 0.13 V under vdd: the followers keep if_p/n above 0.3 V at
* ss, 1.08 V, -20 C
XMN7  vb_if    vn_bias  vss    vss   sg13_lv_nmos w=8u   l=0.5u  ng=2
XRif  vdd      vb_if    vss          rppd         w=1u   l=15u   b=0
XCif  vdd      vb_if                 cap_cmim     w=30u  l=30u
.ends bias
