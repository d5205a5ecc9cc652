noise: frozen-LO noise estimate at 100 MHz
*-------------------------------------------------------------------------------
* noise.sp  frozen-LO noise estimate at 100 MHz
*-------------------------------------------------------------------------------
* Output noise at 100 MHz is taken at two frozen LO states, switched and
* balanced, and weighted by their time shares in this bench's own transient by
* the post script. The LO counts as balanced while |v(lo_qp) - v(lo_qn)| is
* under 0.25 V: at tt the off switch carries 1.7% of its pair there (5.1% at
* 0.2 V), near the 2% bound that the frozen switched state must meet.
.include ip/mixer.sp

.param arf = 20m

* supply and bench current
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u

* LO source
.include benches/lo_source.inc

* IF load
Clp    if_p   0      1p
Cln    if_n   0      1p

* RF through noiseless 50 ohm; Vrfp is the input of .noise
Vrfp   rfp_s  0      SIN(0 {arf/2} 2.4G) AC 0.5
Vrfn   rfn_s  0      SIN(0 {-arf/2} 2.4G) AC -0.5
Rrfp   rfp_s  rf_p   50 noisy=0
Rrfn   rfn_s  rf_n   50 noisy=0

* frozen LO state: noiseless DC currents through the AC-coupled gates' bias resistors
Iqp    0      lo_qp  0
Iqn    0      lo_qn  0
Ibp    0      lo_bp  0
Ibn    0      lo_bn  0

Xlo    lo_p lo_n lo_bp lo_bn vb_lo 0  lo_input
Xbody  vdd 0 ibias lo_bp lo_bn vb_lo lo_qp lo_qn rf_p rf_n if_p if_n  mixer_body

.control
* transient: gain, LO levels at the quad and buffer gates
tran 2p 25n 0 4p
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let vlo = v(lo_qp) - v(lo_qn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vif vrf vlo
let qp = v(lo_qp) - v(xbody.vb_q)
let qn = v(lo_qn) - v(xbody.vb_q)
let bp = v(lo_bp) - v(vb_lo)
let bn = v(lo_bn) - v(vb_lo)
meas tran qp_hi max qp from=5n to=25n > /dev/null
meas tran qn_hi max qn from=5n to=25n > /dev/null
meas tran bp_hi max bp from=5n to=25n > /dev/null
meas tran bn_hi max bn from=5n to=25n > /dev/null
let q_level = (qp_hi + qn_hi) / 2
let b_level = (bp_hi + bn_hi) / 2
set s_q_level = "$&q_level"
set s_b_level = "$&b_level"

* bias resistance seen by each injection (gates draw no DC current)
alter @iqp[dc] =  1e-6
alter @iqn[dc] = -1e-6
alter @ibp[dc] =  1e-6
alter @ibn[dc] = -1e-6
op
let r_q = (v(lo_qp) - v(lo_qn)) / 2e-6
let r_b = (v(lo_bp) - v(lo_bn)) / 2e-6
let i_q = $s_q_level / r_q
let i_b = $s_b_level / r_b

* frozen switched state: LO+ high
alter @iqp[dc] =  i_q
alter @iqn[dc] = -i_q
alter @ibp[dc] =  i_b
alter @ibn[dc] = -i_b
op
let i_on  = @n.xbody.xcore.xm3.nsg13_lv_nmos[ids]
let i_off = @n.xbody.xcore.xm4.nsg13_lv_nmos[ids]
let off_share = 100 * abs(i_off) / (abs(i_on) + abs(i_off))
let lo_frozen = v(lo_qp) - v(lo_qn)
echo "lo_frozen_v = $&lo_frozen"
echo "off_share_pct = $&off_share"
if off_share >= 2
  echo "noise: error: the frozen switched state is not reached (off switch carries $&off_share %)"
  quit 1
end
noise v(if_p, if_n) Vrfp lin 1 100meg 100meg 1
let onoise_sw = onoise_spectrum
set s_onoise_sw = "$&onoise_sw"
print all > contrib_sw.txt

* balanced state
alter @iqp[dc] = 0
alter @iqn[dc] = 0
alter @ibp[dc] = 0
alter @ibn[dc] = 0
op
noise v(if_p, if_n) Vrfp lin 1 100meg 100meg 1
let onoise_bal = onoise_spectrum
set s_onoise_bal = "$&onoise_bal"

echo "onoise_sw = $s_onoise_sw" > noise.txt
echo "onoise_bal = $s_onoise_bal" >> noise.txt
.endc
.end
