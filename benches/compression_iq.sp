compression_iq: one run of the quadrature channel's compression search
*-------------------------------------------------------------------------------
* compression_iq.sp  mixer_iq_body from its balanced hold at one RF amplitude
*-------------------------------------------------------------------------------
* One run of the input 1 dB compression search (benches/compression_iq.py,
* the single channel's search), which sets arf for each run. mixer_iq_body
* with en high, from its balanced hold (div_rst = 1, every phase high, each
* IF load at its running 0.2 mA) at the operating point; div_rst falls at
* 1 ns from a bench source, with no register. arf peak differential RF at
* 2.4 GHz (source, open circuit) and the 5 GHz LO run throughout.
*    1 ns        release of the hold
*    1-21 ns     settle: the divider's start, the switch gates' lift (2 to
*                4 ns, R4-2) and the IF load poles
*   21-41 ns     the coherent window: 2 IF, 48 RF and 50 LO periods
* The driver takes the I and Q gains from the window, each against the RF at
* the pins.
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
tran 2p 41n 0 4p
let tend = time[length(time)-1]
if tend < 40.99e-9
  echo "compression_iq: error: the transient stopped at $&tend s"
  quit 1
end
let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
let vrf = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq vrf
.endc
.end
