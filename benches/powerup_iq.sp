powerup_iq: quadrature channel from zero supply, its register written during the run
*-------------------------------------------------------------------------------
* powerup_iq.sp  mixer_iq from zero supply and bench current, register written
*-------------------------------------------------------------------------------
* The host's power-up sequence, as architecture.md gives it (R3-4):
*    0- 20 ns  supply and bench current ramp from zero; rst_n low
*   22 ns      rst_n released: the register holds en = 0, div_rst = 1
*   24-104 ns  first write, 0x03 (en = 1, div_rst = 1), sclk 100 MHz: en at the
*              eighth edge (100 ns); the bias starts with its fast-start
*              switches closed, since div_rst is held
*  104-204 ns  sclk stopped
*  160 ns      the 5 GHz LO source starts, as a host's synthesiser comes up
*              with the receiver once en is written
*  204-284 ns  second write, 0x01 (en = 1, div_rst = 0): the divider leaves
*              its balanced hold at the eighth edge (280 ns)
*  300-320 ns  the coherent 20 ns window: 2 IF, 48 RF and 50 LO periods
* The release comes 180 ns after en: the IF nodes step by the load drop when
* the core's tail comes on at en, and the follower gates (3 pF, 10 kohm) take
* up to 175 ns to come back within 5 mV of vb_if (bias_start_iq, ss_cold).
* The LO runs for 160 ns of the 320.
* The register runs in Icarus through d_cosim (ip/ctrl.sp); the vvp image is
* built by make rtl into build/rtl/ctrl.vvp.
.include ip/mixer_iq.sp

.param arf = 20m

* the register's compiled image; $ROOT is the project's folder
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p

* supply and bench current, ramped from zero in 20 ns
Vdd    vdd    0      PWL(0 0 20n {vdd})
Ibias  vdd    ibias  PWL(0 0 20n 50u)

* host: rst_n, sen, sdata, and sclk in two frames of eight edges
* (rising edges at 30..100 ns and 210..280 ns; sdata changes on the falling
* edges, 5 ns before the edge that takes it)
Vrst   rst_n  0      PWL(0 0 21.9n 0 22.1n {vdd})
Vsen   sen    0      PWL(0 0 23.9n 0 24.1n {vdd} 103.9n {vdd} 104.1n 0
+                        203.9n 0 204.1n {vdd} 283.9n {vdd} 284.1n 0)
* 0x03 MSB first: bits 1 and 0 taken at 90 and 100 ns; 0x01: bit 0 at 280 ns
Vsdat  sdata  0      PWL(0 0 84.9n 0 85.1n {vdd} 104.9n {vdd} 105.1n 0
+                        274.9n 0 275.1n {vdd} 284.9n {vdd} 285.1n 0)
Vsck1  sck_a  0      PULSE(0 {vdd} 29.9n 0.2n 0.2n 4.8n 10n 8)
Vsck2  sclk   sck_a  PULSE(0 {vdd} 209.9n 0.2n 0.2n 4.8n 10n 8)

* LO, 5 GHz square, 400 mV peak differential open circuit, 40 ps edges from
* 10 to 90 % (50 ps ramps), 50 ohm a side, started at 160 ns mid-edge at its
* mean
Vlop   lop_s  0      PWL(0 0 25p  0.2 75p  0.2 125p -0.2 175p -0.2 200p 0) r=0 td=160n
Vlon   lon_s  0      PWL(0 0 25p -0.2 75p -0.2 125p  0.2 175p  0.2 200p 0) r=0 td=160n
Rlop   lop_s  lo_p   50
Rlon   lon_s  lo_n   50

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

Xdut   vdd 0 ibias lo_p lo_n rf_p rf_n if_ip if_in if_qp if_qn rst_n sclk sdata sen  mixer_iq

.save v(vdd) i(Vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_p) v(rf_n)
+ v(xdut.en) v(xdut.div_rst) v(xdut.xbody.i_p)
+ v(xdut.lo_bp) v(xdut.lo_bn) v(xdut.vb_lo)
+ v(xdut.xbody.rf_gp) v(xdut.xbody.rf_gn) v(xdut.xbody.vb_rf) v(xdut.xbody.vb_if)
+ v(xdut.xbody.xif_buf_i.gate_p) v(xdut.xbody.xif_buf_i.gate_n)
+ v(xdut.xbody.xif_buf_q.gate_p) v(xdut.xbody.xif_buf_q.gate_n)
+ v(xdut.xbody.g0) v(xdut.xbody.g90) v(xdut.xbody.g180) v(xdut.xbody.g270)
+ v(xdut.xbody.vb_ph)

.control
tran 10p 320n 0 10p uic
let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
let vrf = v(rf_p) - v(rf_n)
let vdiv = v(xdut.xbody.i_p)
let vrst = v(xdut.div_rst)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq vrf vdiv vrst

* the register acted: en high and div_rst low in the window
meas tran en_w avg v(xdut.en) from=300n to=320n > /dev/null
meas tran rst_w avg v(xdut.div_rst) from=300n to=320n > /dev/null
echo "en_window_v = $&en_w"
echo "div_rst_window_v = $&rst_w"

* supply power in the window; the bench current comes from vdd too
let supply_power = -v(vdd) * i(Vdd)
meas tran power_avg avg supply_power from=300n to=320n > /dev/null
let total_mw = 1000 * power_avg
echo "total_mw = $&total_mw"

* settling of every AC-coupled node: mean distance from its bias over one
* 10 ns common period at the window's start; a switch gate's mean is vb_ph
* once its lift has settled (R4-2)
let d_lo_bp = v(xdut.lo_bp) - v(xdut.vb_lo)
let d_lo_bn = v(xdut.lo_bn) - v(xdut.vb_lo)
let d_rf_gp = v(xdut.xbody.rf_gp) - v(xdut.xbody.vb_rf)
let d_rf_gn = v(xdut.xbody.rf_gn) - v(xdut.xbody.vb_rf)
let d_if_ip = v(xdut.xbody.xif_buf_i.gate_p) - v(xdut.xbody.vb_if)
let d_if_in = v(xdut.xbody.xif_buf_i.gate_n) - v(xdut.xbody.vb_if)
let d_if_qp = v(xdut.xbody.xif_buf_q.gate_p) - v(xdut.xbody.vb_if)
let d_if_qn = v(xdut.xbody.xif_buf_q.gate_n) - v(xdut.xbody.vb_if)
let d_g0 = v(xdut.xbody.g0) - v(xdut.xbody.vb_ph)
let d_g90 = v(xdut.xbody.g90) - v(xdut.xbody.vb_ph)
let d_g180 = v(xdut.xbody.g180) - v(xdut.xbody.vb_ph)
let d_g270 = v(xdut.xbody.g270) - v(xdut.xbody.vb_ph)
meas tran s_lo_bp avg d_lo_bp from=300n to=310n > /dev/null
meas tran s_lo_bn avg d_lo_bn from=300n to=310n > /dev/null
meas tran s_rf_gp avg d_rf_gp from=300n to=310n > /dev/null
meas tran s_rf_gn avg d_rf_gn from=300n to=310n > /dev/null
meas tran s_if_ip avg d_if_ip from=300n to=310n > /dev/null
meas tran s_if_in avg d_if_in from=300n to=310n > /dev/null
meas tran s_if_qp avg d_if_qp from=300n to=310n > /dev/null
meas tran s_if_qn avg d_if_qn from=300n to=310n > /dev/null
meas tran s_g0 avg d_g0 from=300n to=310n > /dev/null
meas tran s_g90 avg d_g90 from=300n to=310n > /dev/null
meas tran s_g180 avg d_g180 from=300n to=310n > /dev/null
meas tran s_g270 avg d_g270 from=300n to=310n > /dev/null
echo "lo_bp = $&s_lo_bp" > settle.txt
echo "lo_bn = $&s_lo_bn" >> settle.txt
echo "rf_gp = $&s_rf_gp" >> settle.txt
echo "rf_gn = $&s_rf_gn" >> settle.txt
echo "if_gate_ip = $&s_if_ip" >> settle.txt
echo "if_gate_in = $&s_if_in" >> settle.txt
echo "if_gate_qp = $&s_if_qp" >> settle.txt
echo "if_gate_qn = $&s_if_qn" >> settle.txt
echo "sw_gate_0 = $&s_g0" >> settle.txt
echo "sw_gate_90 = $&s_g90" >> settle.txt
echo "sw_gate_180 = $&s_g180" >> settle.txt
echo "sw_gate_270 = $&s_g270" >> settle.txt

* the release of the balanced hold moves no IF node (R3-3): each output's
* mean over the window against its mean over the 10 ns before the release
meas tran h_ip avg v(if_ip) from=265n to=275n > /dev/null
meas tran h_in avg v(if_in) from=265n to=275n > /dev/null
meas tran h_qp avg v(if_qp) from=265n to=275n > /dev/null
meas tran h_qn avg v(if_qn) from=265n to=275n > /dev/null
meas tran w_ip avg v(if_ip) from=300n to=320n > /dev/null
meas tran w_in avg v(if_in) from=300n to=320n > /dev/null
meas tran w_qp avg v(if_qp) from=300n to=320n > /dev/null
meas tran w_qn avg v(if_qn) from=300n to=320n > /dev/null
let step_ip = abs(w_ip - h_ip)
let step_in = abs(w_in - h_in)
let step_qp = abs(w_qp - h_qp)
let step_qn = abs(w_qn - h_qn)
compose steps values $&step_ip $&step_in $&step_qp $&step_qn
let if_step_mv = 1000 * vecmax(steps)
echo "if_step_mv = $&if_step_mv"
.endc
.end
