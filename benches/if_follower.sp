if_follower: IF loads and followers driven like the quad, full swing
*-------------------------------------------------------------------------------
* if_follower.sp  IF load and follower bench at full swing
*-------------------------------------------------------------------------------
* Each IF node carries the quad's 0.4 mA DC and 0.25 mA peak at 100 MHz in
* antiphase, the swing at 120 mV peak differential RF. The quad is an
* ideal current source here. The followers have their own supply source,
* so its current is theirs alone. Runs from the operating point, where
* the coupling caps already hold their DC; figures come from 10-30 ns.
.param dvb   = 0.10                $ vdd - vb_if
.param idc   = 0.4m                $ quad DC a side
.param isig  = 0.25m               $ IF signal peak a side

* supplies
Vdd       vdd      0        {vdd}
Vbuffer   vdd_buf  0        {vdd}

* quad currents, out of the IF nodes to ground
Iqp       ifc_p    0        dc {idc}  ac 1      sin({idc}  {isig} 100meg)
Iqn       ifc_n    0        dc {idc}  ac 1 180  sin({idc} {-isig} 100meg)

* bias lines as the bias cell makes them
Vbias     vb_src   0        {vdd-dvb}
Rbias     vb_src   vb_if    1k
Cbias     vb_if    0        1p
Isink     vdd      vn_sink  12.5u
Xmirror   vn_sink  vn_sink  0  0  sg13_lv_nmos  w=4u  l=0.5u    $ one sink finger

* blocks
Xload     ifc_p  ifc_n  vdd  0                                      if_load
Xbuffer   ifc_p  ifc_n  if_p  if_n  vb_if  vn_sink  vdd_buf  0      if_buffer

* output load
Cloadp    if_p     0        1p
Cloadn    if_n     0        1p

.save v(ifc_p) v(ifc_n) v(if_p) v(if_n) i(Vbuffer)

.control
* The mirror finger shares the sinks' Vgs, Vsb and current per finger,
* hence their Vdsat (PSP vdss does not depend on Vds).
op
let vdsat = @n.xmirror.nsg13_lv_nmos[vdss]

* IF filter pole, single-pole fit of the differential load impedance
ac lin 45 10meg 450meg
let zdiff = mag(v(ifc_p) - v(ifc_n))
let f_pole = 450e6/sqrt((zdiff[0]/zdiff[44])^2 - 1)

* transient on a uniform 10 ps grid; window = points 1000-2999, two IF periods
tran 10p 30n 0 10p
linearize
let ok    = length(time) eq 3001
let phase = 2*pi*100e6*time[1000,2999]
let vout  = v(if_p)[1000,2999] - v(if_n)[1000,2999]
let vin   = v(ifc_p)[1000,2999] - v(ifc_n)[1000,2999]
let a_out = sqrt(mean(vout*cos(phase))^2 + mean(vout*sin(phase))^2)
let a_in  = sqrt(mean(vin*cos(phase))^2 + mean(vin*sin(phase))^2)
* sink Vds is its drain, if_p or if_n, against vss at ground
let out_min = min(vecmin(v(if_p)[1000,2999]), vecmin(v(if_n)[1000,2999]))

let sink_vds_min_mv  = 1000*out_min
let sink_margin_mv   = 1000*(out_min - op1.vdsat)
let if_out_min_mv    = 1000*out_min
let follower_gain_db = 20*log10(a_out/a_in)
let if_buffer_ma     = -1000*mean(i(Vbuffer)[1000,2999])
let if_pole_mhz      = ac1.f_pole/1e6
if ok
  echo "sink_vds_min_mv = $&sink_vds_min_mv"
  echo "sink_margin_mv = $&sink_margin_mv"
  echo "if_out_min_mv = $&if_out_min_mv"
  echo "follower_gain_db = $&follower_gain_db"
  echo "if_buffer_ma = $&if_buffer_ma"
  echo "if_pole_mhz = $&if_pole_mhz"
else
  echo "error: the transient did not reach 30 ns"
end
.endc
.end
