powerup: whole mixer from zero supply and bench current
*-------------------------------------------------------------------------------
* powerup.sp  whole mixer from zero supply and bench current
*-------------------------------------------------------------------------------
.include ip/mixer.sp

.param arf = 20m

* supply and bench current, ramped from zero in 20 ns
Vdd    vdd    0      PWL(0 0 20n {vdd})
Ibias  vdd    ibias  PWL(0 0 20n 50u)

* LO source as benches/lo_source.inc (2.5 GHz square, 400 mV peak differential
* open circuit, 40 ps edges, 50 ohm a side), started at 440 ns, mid-edge at its
* mean, once the bias lines are near their levels: the LO's coupling caps see
* no step in their mean, and the 160 ns before the window are 9 time constants
* of the quad gate bias (18 ns at worst). Started at 0, its edges would set the
* step through the whole bias settling (review R3-1, doc/design_review.rst).
Vlop   lop_s  0      PWL(0 0 20p  0.2 180p  0.2 220p -0.2 380p -0.2 400p 0) r=0 td=440n
Vlon   lon_s  0      PWL(0 0 20p -0.2 180p -0.2 220p  0.2 380p  0.2 400p 0) r=0 td=440n
Rlop   lop_s  lo_p   50
Rlon   lon_s  lo_n   50

* IF load
Clp    if_p   0      1p
Cln    if_n   0      1p

* RF, 2.4 GHz, arf peak differential, started with the LO
Vrfp   rfp_s  0      SIN(0 {arf/2} 2.4G 440n)
Vrfn   rfn_s  0      SIN(0 {-arf/2} 2.4G 440n)
Rrfp   rfp_s  rf_p   50
Rrfn   rfn_s  rf_n   50

Xdut   vdd 0 ibias lo_p lo_n rf_p rf_n if_p if_n  mixer

.save v(if_p) v(if_n) v(rf_p) v(rf_n)
+ v(xdut.lo_bp) v(xdut.lo_bn) v(xdut.vb_lo)
+ v(xdut.lo_qp) v(xdut.lo_qn) v(xdut.xbody.vb_q)
+ v(xdut.xbody.rf_gp) v(xdut.xbody.rf_gn) v(xdut.xbody.vb_rf)
+ v(xdut.xbody.xif_buffer.gate_p) v(xdut.xbody.xif_buffer.gate_n) v(xdut.xbody.vb_if)

.control
* the 20 ns window opens at 600 ns: at ss, 1.08 V, -20 C the replica lines
* (vb_rf, vb_lo, vb_if) take about 500 ns to charge the coupling caps behind them.
* 10 ps maximum step: against the reference deck (LO and RF from 0, 4 ps step)
* the gain moves by 0.03 dB and the settle figure by 0.11 mV at most, at tt,
* ss_cold and ff_hot, in 40% of its time (review R3-1).
tran 10p 620n 0 10p uic
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vif vrf

* settling of every AC-coupled node: mean distance from its bias over one 10 ns common period
let d_lo_bp = v(xdut.lo_bp) - v(xdut.vb_lo)
let d_lo_bn = v(xdut.lo_bn) - v(xdut.vb_lo)
let d_lo_qp = v(xdut.lo_qp) - v(xdut.xbody.vb_q)
let d_lo_qn = v(xdut.lo_qn) - v(xdut.xbody.vb_q)
let d_rf_gp = v(xdut.xbody.rf_gp) - v(xdut.xbody.vb_rf)
let d_rf_gn = v(xdut.xbody.rf_gn) - v(xdut.xbody.vb_rf)
let d_if_gp = v(xdut.xbody.xif_buffer.gate_p) - v(xdut.xbody.vb_if)
let d_if_gn = v(xdut.xbody.xif_buffer.gate_n) - v(xdut.xbody.vb_if)
meas tran s_lo_bp avg d_lo_bp from=600n to=610n > /dev/null
meas tran s_lo_bn avg d_lo_bn from=600n to=610n > /dev/null
meas tran s_lo_qp avg d_lo_qp from=600n to=610n > /dev/null
meas tran s_lo_qn avg d_lo_qn from=600n to=610n > /dev/null
meas tran s_rf_gp avg d_rf_gp from=600n to=610n > /dev/null
meas tran s_rf_gn avg d_rf_gn from=600n to=610n > /dev/null
meas tran s_if_gp avg d_if_gp from=600n to=610n > /dev/null
meas tran s_if_gn avg d_if_gn from=600n to=610n > /dev/null
echo "lo_bp = $&s_lo_bp" > settle.txt
echo "lo_bn = $&s_lo_bn" >> settle.txt
echo "lo_qp = $&s_lo_qp" >> settle.txt
echo "lo_qn = $&s_lo_qn" >> settle.txt
echo "rf_gp = $&s_rf_gp" >> settle.txt
echo "rf_gn = $&s_rf_gn" >> settle.txt
echo "if_gp = $&s_if_gp" >> settle.txt
echo "if_gn = $&s_if_gn" >> settle.txt
.endc
.end
