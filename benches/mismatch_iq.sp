mismatch_iq: I/Q balance, LO leakage and IF offsets of one mismatch sample
*-------------------------------------------------------------------------------
* mismatch_iq.sp  the quadrature channel over one seeded mismatch sample
*-------------------------------------------------------------------------------
* mixer_iq_body with en high, from its balanced hold (div_rst = 1, every phase
* high, each IF load at its running 0.2 mA) at the operating point, which
* takes the sample's mismatch; div_rst falls at 1 ns from a bench source, as
* in stress_iq, and the divider starts within about 1 ns (divider_startup).
* 20 mV peak differential RF at 2.4 GHz and the 5 GHz LO run throughout.
*    1 ns        release of the hold
*    1-10 ns     settle: the IF load poles (0.4 GHz) and the divider's start
*   10-30 ns     the coherent window: 2 IF, 48 RF, 50 LO periods
* The post script (mixer.measure mismatch_iq) takes from the window the I and
* Q gain and phase errors and the image rejection they allow, the 2.5 GHz
* line at each differential output, and each output's differential mean.
* The followers are AC coupled (3 pF, 10 kohm, 30 ns): the core's own DC
* offset reaches the outputs only as the step of its IF nodes across the
* release, decaying in the window; the followers' and sinks' mismatch stays.
* A seed takes about 25 s of one thread at tt.
.include ip/mixer_iq.sp

.param arf = 20m

Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u
Ven    en     0      {vdd}
Vrst   div_rst 0     PWL(0 {vdd} 1n {vdd} 1.03n 0)

* LO: 5 GHz square, 400 mV peak differential open circuit, 50 ohm a side
.include benches/lo_source_5g.inc
Xlo_input  lo_p lo_n lo_bp lo_bn vb_lo 0  lo_input

* RF, 2.4 GHz, arf peak differential, 50 ohm a side
Vrfp   rfp_s  0      SIN(0 {arf/2} 2.4G)
Vrfn   rfn_s  0      SIN(0 {-arf/2} 2.4G)
Rrfp   rfp_s  rf_p   50
Rrfn   rfn_s  rf_n   50

* IF loads, 1 pF a pin
Clip   if_ip  0      1p
Clin   if_in  0      1p
Clqp   if_qp  0      1p
Clqn   if_qn  0      1p

Xbody  vdd 0 ibias en div_rst lo_bp lo_bn vb_lo rf_p rf_n if_ip if_in if_qp if_qn  mixer_iq_body

.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_p) v(rf_n)
.control
tran 2p 30n 0 4p
let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
let vrf = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq vrf
.endc
.end
