noise: frozen-LO noise estimate at 100 MHz
*-------------------------------------------------------------------------------
* noise.sp  frozen-LO noise estimate at 100 MHz
*-------------------------------------------------------------------------------
* Output noise at 100 MHz is taken at two frozen LO states, switched and
* balanced, and weighted by their time shares in this bench's own transient by
* the post script. The LO counts as balanced while |v(lo_qp) - v(lo_qn)| is
* under the threshold that this run finds from its own switches: the frozen
* differential LO at which the off switch carries 2% of its pair (about 0.25 V
* at tt), the bound that the frozen switched state must meet too.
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

* replicas of the switch pair on src_p (XM3 on lo_qp, XM4 on lo_qn): their
* terminals copy the core's nodes through ideal buffers, so their currents are
* the switches' own whether the core is a schematic or an extracted layout
Erg3   r3g    0      lo_qp            0  1
Erg4   r4g    0      lo_qn            0  1
Ers    rs     0      xbody.xcore.src_p 0  1
Erdp   rdp    0      xbody.ifc_p      0  1
Erdn   rdn    0      xbody.ifc_n      0  1
Vr3    rdp    r3d    0
Vr4    rdn    r4d    0
XR3    r3d    r3g    rs     0  sg13_lv_nmos w=16u l=0.13u ng=4
XR4    r4d    r4g    rs     0  sg13_lv_nmos w=16u l=0.13u ng=4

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
set s_r_q = "$&r_q"
let i_b = $s_b_level / r_b

* frozen switched state: LO+ high
alter @iqp[dc] =  i_q
alter @iqn[dc] = -i_q
alter @ibp[dc] =  i_b
alter @ibn[dc] = -i_b
op
let off_share = 100 * abs(i(Vr4)) / (abs(i(Vr3)) + abs(i(Vr4)))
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

* balanced threshold: bisect the frozen quad LO for a 2% off share; the
* buffer input stays balanced (it reaches the quad only through the caps).
* Each op makes a new plot, so values cross runs as strings.
let v_lo = 0.02
let v_hi = 2 * $s_q_level
set s_v_lo = "$&v_lo"
set s_v_hi = "$&v_hi"
alter @ibp[dc] = 0
alter @ibn[dc] = 0
let i_try = $s_v_lo / (2 * $s_r_q)
let i_neg = -i_try
alter @iqp[dc] = i_try
alter @iqn[dc] = i_neg
op
let share = 100 * abs(i(Vr4)) / (abs(i(Vr3)) + abs(i(Vr4)))
set s_share_lo = "$&share"
let i_try = $s_v_hi / (2 * $s_r_q)
let i_neg = -i_try
alter @iqp[dc] = i_try
alter @iqn[dc] = i_neg
op
let share = 100 * abs(i(Vr4)) / (abs(i(Vr3)) + abs(i(Vr4)))
set s_share_hi = "$&share"
if ($s_share_lo <= 2) | ($s_share_hi >= 2)
  echo "noise: error: 2% off share is not bracketed (shares $s_share_lo and $s_share_hi %)"
  quit 1
end
repeat 24
  let v_try = ($s_v_lo + $s_v_hi) / 2
  set s_v_try = "$&v_try"
  let i_try = $s_v_try / (2 * $s_r_q)
  let i_neg = -i_try
  alter @iqp[dc] = i_try
  alter @iqn[dc] = i_neg
  op
  let share = 100 * abs(i(Vr4)) / (abs(i(Vr3)) + abs(i(Vr4)))
  if share > 2
    set s_v_lo = "$s_v_try"
  else
    set s_v_hi = "$s_v_try"
  end
end
let v_threshold = abs(v(lo_qp) - v(lo_qn))
set s_v_threshold = "$&v_threshold"
echo "lo_threshold_v = $&v_threshold"
echo "threshold_share_pct = $&share"
alter @iqp[dc] = 0
alter @iqn[dc] = 0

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
echo "v_threshold = $s_v_threshold" >> noise.txt
.endc
.end
