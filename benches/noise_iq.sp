noise_iq: frozen-state noise of the quadrature channel's I and Q at 100 MHz
*-------------------------------------------------------------------------------
* noise_iq.sp  frozen-state noise estimate of mixer_iq's I and Q at 100 MHz
*-------------------------------------------------------------------------------
* The single channel's estimate (benches/noise.sp) carried over to four
* switches a side: output noise at 100 MHz of frozen switch states, weighted
* by their time shares in this run's own transient and referred to the RF
* pins by its own I and Q gains (post: mixer.measure noise_iq).
* The frozen states hold the switch gates, since the operating point cannot
* reach them (R4-3): through the AC coupling every gate would sit at vb_ph
* and the four switches of a side would share the current. So:
*  1. Transient from the balanced hold (div_rst high, every phase high), div_rst
*     released at 1 ns by a bench source, 20 mV of RF and the 5 GHz LO
*     running; window 21 to 41 ns (2 IF periods, 20 ns after the release).
*  2. mixer.measure gate_levels reads from the window the gates' on and off
*     levels and the level at which one gate going off meets the next coming
*     on (levels.raw, loaded back here).
*  3. Operating points released (div_rst low) with the four gates held
*     through 1 mohm, noiseless, at those levels:
*       a  g0 on, the others off: I carries the side current, Q idles
*       b  g90 on: Q carries it, I idles
*       h  hand-off: g0 and g90 both at the crossing level
*     .noise of I and of Q in each (six runs). The off share of a and b, the
*     current of a side outside its on switch, is printed (row
*     iq_noise_frozen_state); over 2% the states are not reached and the run
*     fails.
*  4. The hand-off threshold, as the single channel's balanced threshold: g0
*     and g90 split about the crossing level until the weaker carries 2% of
*     the side (a DC sweep of the split); the post takes the time share where
*     the highest gate is less than that above the second.
* The 50 ohm source resistors are noiseless; the RF sources drive .noise's
* input differentially. The default sparse solver: KLU breaks .noise.
* CPU: the 41 ns transient takes most of the run (about 1 minute at tt).
.include ip/mixer_iq.sp

.param arf = 20m

Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u
Ven    en     0      {vdd}
* the transient starts in the hold (the time-zero value); the operating points
* of the frozen states take the DC value, released
Vrst   div_rst 0     DC 0 PWL(0 {vdd} 1n {vdd} 1.03n 0)

* LO: 5 GHz square, 400 mV peak differential open circuit, 50 ohm a side
.include benches/lo_source_5g.inc
Xlo_input  lo_p lo_n lo_bp lo_bn vb_lo 0  lo_input

* RF, 2.4 GHz, arf peak differential, through noiseless 50 ohm; Vrfp is the
* input of .noise
Vrfp   rfp_s  0      SIN(0 {arf/2} 2.4G) AC 0.5
Vrfn   rfn_s  0      SIN(0 {-arf/2} 2.4G) AC -0.5
Rrfp   rfp_s  rf_p   50 noisy=0
Rrfn   rfn_s  rf_n   50 noisy=0

* IF loads, 1 pF a pin
Clip   if_ip  0      1p
Clin   if_in  0      1p
Clqp   if_qp  0      1p
Clqn   if_qn  0      1p

Xbody  vdd 0 ibias en div_rst lo_bp lo_bn vb_lo rf_p rf_n if_ip if_in if_qp if_qn  mixer_iq_body

* gate holds: open (1 Tohm) in the transient, 1 mohm in the frozen states;
* g0 and g90 sit at their levels a0 and a90 split by hd (g0 higher)
Rh0    xbody.g0     h0    1e12 noisy=0
Rh90   xbody.g90    h90   1e12 noisy=0
Rh180  xbody.g180   h180  1e12 noisy=0
Rh270  xbody.g270   h270  1e12 noisy=0
Bh0    h0     0      V = v(a0) + 0.5 * v(hd)
Bh90   h90    0      V = v(a90) - 0.5 * v(hd)
Vh180  h180   0      DC 0
Vh270  h270   0      DC 0
Va0    a0     0      DC 0
Va90   a90    0      DC 0
Vhd    hd     0      DC 0

* replicas of the four switches on src_p (XS1 to XS4 of mixer_core_iq, W and
* L as there): their terminals copy the core's nodes through ideal buffers,
* so their currents are the switches' own
Erg0   rg0    0      xbody.g0           0  1
Erg90  rg90   0      xbody.g90          0  1
Erg180 rg180  0      xbody.g180         0  1
Erg270 rg270  0      xbody.g270         0  1
Ers    rs     0      xbody.xcore.src_p  0  1
Erd0   rd0    0      xbody.ifc_ip       0  1
Erd90  rd90   0      xbody.ifc_qp       0  1
Erd180 rd180  0      xbody.ifc_in       0  1
Erd270 rd270  0      xbody.ifc_qn       0  1
Vr0    rd0    r0d    0
Vr90   rd90   r90d   0
Vr180  rd180  r180d  0
Vr270  rd270  r270d  0
XR0    r0d    rg0    rs     0  sg13_lv_nmos w=16u l=0.13u ng=4
XR90   r90d   rg90   rs     0  sg13_lv_nmos w=16u l=0.13u ng=4
XR180  r180d  rg180  rs     0  sg13_lv_nmos w=16u l=0.13u ng=4
XR270  r270d  rg270  rs     0  sg13_lv_nmos w=16u l=0.13u ng=4

.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_p) v(rf_n)
+ v(xbody.g0) v(xbody.g90) v(xbody.g180) v(xbody.g270)
+ i(vr0) i(vr90) i(vr180) i(vr270)
.control
* 1. transient from the hold
tran 2p 41n 0 4p
let tend = time[length(time)-1]
if tend < 40.99e-9
  echo "noise_iq: error: the transient stopped at $&tend s"
  quit 1
end
let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
let vrf = v(rf_p) - v(rf_n)
let g0 = v(xbody.g0)
let g90 = v(xbody.g90)
let g180 = v(xbody.g180)
let g270 = v(xbody.g270)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq vrf g0 g90 g180 g270

* 2. the gates' levels in the window
shell PYTHONPATH=$ROOT python3 -m mixer.measure gate_levels --wave wave.txt --t-start 21e-9 --raw levels.raw
if $shellstatus ne 0
  echo "noise_iq: error: the gate levels were not read"
  quit 1
end
load levels.raw
set s_on = "$&g_on"
set s_off = "$&g_off"
set s_cross = "$&g_cross"

* 3. frozen states, released, gates held; .noise needs its vectors saved
save all
alter @rh0[resistance] = 1e-3
alter @rh90[resistance] = 1e-3
alter @rh180[resistance] = 1e-3
alter @rh270[resistance] = 1e-3
alter @vh180[dc] = $s_off
alter @vh270[dc] = $s_off

* state a: g0 on
alter @va0[dc] = $s_on
alter @va90[dc] = $s_off
op
let held = abs(v(xbody.g0) - $s_on) + abs(v(xbody.g90) - $s_off)
if held > 1e-3
  echo "noise_iq: error: the gates are not held in state a ($&held V off)"
  quit 1
end
let side = abs(i(vr0)) + abs(i(vr90)) + abs(i(vr180)) + abs(i(vr270))
let share_a = 100 * (side - abs(i(vr0))) / side
set s_share_a = "$&share_a"
noise v(if_ip, if_in) Vrfp lin 1 100meg 100meg 1
let n_i_a = onoise_spectrum
set s_i_a = "$&n_i_a"
print all > contrib_i_a.txt
noise v(if_qp, if_qn) Vrfp lin 1 100meg 100meg 1
let n_q_a = onoise_spectrum
set s_q_a = "$&n_q_a"

* state b: g90 on
alter @va0[dc] = $s_off
alter @va90[dc] = $s_on
op
let held = abs(v(xbody.g0) - $s_off) + abs(v(xbody.g90) - $s_on)
if held > 1e-3
  echo "noise_iq: error: the gates are not held in state b ($&held V off)"
  quit 1
end
let side = abs(i(vr0)) + abs(i(vr90)) + abs(i(vr180)) + abs(i(vr270))
let share_b = 100 * (side - abs(i(vr90))) / side
set s_share_b = "$&share_b"
noise v(if_ip, if_in) Vrfp lin 1 100meg 100meg 1
let n_i_b = onoise_spectrum
set s_i_b = "$&n_i_b"
noise v(if_qp, if_qn) Vrfp lin 1 100meg 100meg 1
let n_q_b = onoise_spectrum
set s_q_b = "$&n_q_b"

let off_share = $s_share_a
if $s_share_b > $s_share_a
  let off_share = $s_share_b
end
echo "off_share_a_pct = $s_share_a"
echo "off_share_b_pct = $s_share_b"
echo "off_share_pct = $&off_share"
if off_share >= 2
  echo "noise_iq: error: a frozen state with one switch on is not reached (off share $&off_share %)"
  quit 1
end

* state h: hand-off, g0 and g90 at the crossing level
alter @va0[dc] = $s_cross
alter @va90[dc] = $s_cross
noise v(if_ip, if_in) Vrfp lin 1 100meg 100meg 1
let n_i_h = onoise_spectrum
set s_i_h = "$&n_i_h"
noise v(if_qp, if_qn) Vrfp lin 1 100meg 100meg 1
let n_q_h = onoise_spectrum
set s_q_h = "$&n_q_h"

* 4. hand-off threshold: g0 above g90 by hd about the crossing level, until
* g90 carries 2% of the side
let split_max = 2 * ($s_on - $s_off)
set s_split_max = "$&split_max"
dc Vhd 0 $s_split_max 2m
let side = abs(i(vr0)) + abs(i(vr90)) + abs(i(vr180)) + abs(i(vr270))
let weak = 100 * abs(i(vr90)) / side
meas dc d_threshold when weak=2 fall=1
set s_threshold = "$&d_threshold"

echo "onoise_i_a = $s_i_a" > noise.txt
echo "onoise_i_b = $s_i_b" >> noise.txt
echo "onoise_i_h = $s_i_h" >> noise.txt
echo "onoise_q_a = $s_q_a" >> noise.txt
echo "onoise_q_b = $s_q_b" >> noise.txt
echo "onoise_q_h = $s_q_h" >> noise.txt
echo "d_threshold = $s_threshold" >> noise.txt
.endc
.end
