powerdown_iq: the whole quadrature channel with en low, LO and RF running
*-------------------------------------------------------------------------------
* powerdown_iq.sp  supply current of mixer_iq_body with en low
*-------------------------------------------------------------------------------
* The register's reset state: en = 0, div_rst = 1. The LO (5 GHz) and RF
* (2.4 GHz) keep running, as a receiver's other channel may. The bench current
* comes from its own supply, so i_pd_ua is the channel's own vdd current:
* every mirror off (bias_iq), the divider's tails and its level conversion off
* (vn_bias = 0), the phases held high and static, the switches on over an
* off tail. Its mean over 10 to 20 ns (50 LO and 24 RF periods) after the
* operating point, as a magnitude.
.include ip/mixer_iq.sp

Vdd    vdd    0      {vdd}
Vbs    bsup   0      {vdd}
Ibias  bsup   ibias  50u
Ven    en     0      0
Vrst   div_rst 0     {vdd}

* LO: 5 GHz square, 400 mV peak differential open circuit, 50 ohm a side
.include benches/lo_source_5g.inc
Xlo_input  lo_p lo_n lo_bp lo_bn vb_lo 0  lo_input

* RF, 2.4 GHz, 20 mV peak differential
Vrfp   rfp_s  0      SIN(0 10m 2.4G)
Vrfn   rfn_s  0      SIN(0 -10m 2.4G)
Rrfp   rfp_s  rf_p   50
Rrfn   rfn_s  rf_n   50

Clip   if_ip  0      1p
Clin   if_in  0      1p
Clqp   if_qp  0      1p
Clqn   if_qn  0      1p

Xbody  vdd 0 ibias en div_rst lo_bp lo_bn vb_lo rf_p rf_n if_ip if_in if_qp if_qn  mixer_iq_body

.save i(Vdd) v(xbody.vn_bias) v(vb_lo) v(if_ip)
.control
tran 5p 20n 0 5p
let idd = -i(Vdd)
meas tran i_avg avg idd from=10n to=20n > /dev/null
let i_pd_ua = 1e6 * abs(i_avg)
echo "i_pd_ua = $&i_pd_ua"
meas tran vnb max v(xbody.vn_bias) from=10n to=20n > /dev/null
echo "vn_bias_pd_v = $&vnb"
.endc
.end
