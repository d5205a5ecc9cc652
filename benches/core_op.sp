core_op: core headroom over one LO period
*-------------------------------------------------------------------------------
* core_op.sp  core headroom over one LO period
*-------------------------------------------------------------------------------
.include ip/mixer.sp

* supply and bench current
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u

* LO source, RF idle
.include benches/lo_source.inc

* IF load
Clp    if_p   0      1p
Cln    if_n   0      1p

Rrfp   rf_p   0      50
Rrfn   rf_n   0      50

Xdut   vdd 0 ibias lo_p lo_n rf_p rf_n if_p if_n  mixer

* replicas of the RF device XM1 and the tail XM0: their terminals copy the
* core's nodes through ideal buffers, so their Vdsat is the core's own whether
* the core is a schematic or an extracted layout
Er1d   r1d    0      xdut.xbody.xcore.src_p 0  1
Er1g   r1g    0      xdut.xbody.rf_gp       0  1
Er1s   r1s    0      xdut.xbody.xcore.tail  0  1
Er0g   r0g    0      xdut.xbody.vn_bias     0  1
XR1    r1d    r1g    r1s    0  sg13_lv_nmos w=64u  l=0.13u ng=8
XR0    r1s    r0g    0      0  sg13_lv_nmos w=400u l=0.5u  ng=100

.control
op
let vdsat_rf   = @n.xr1.nsg13_lv_nmos[vdss]
let vdsat_tail = @n.xr0.nsg13_lv_nmos[vdss]
let id_rf      = 1e3 * @n.xr1.nsg13_lv_nmos[ids]
let id_tail    = 1e3 * @n.xr0.nsg13_lv_nmos[ids]
let vb_rf      = v(xdut.xbody.vb_rf)
let vb_q       = v(xdut.xbody.vb_q)
let vb_lo      = v(xdut.vb_lo)
let vb_if      = v(xdut.xbody.vb_if)
let ifc        = v(xdut.xbody.ifc_p)
let if_dc      = v(if_p)
let idd        = -1e3 * i(Vdd)
let tail_op    = v(r1s)
let rf_vds_op  = v(r1d) - v(r1s)
set s_vdsat_rf   = "$&vdsat_rf"
set s_vdsat_tail = "$&vdsat_tail"
echo "vb_rf_v = $&vb_rf"
echo "vb_q_v = $&vb_q"
echo "vb_lo_v = $&vb_lo"
echo "vb_if_v = $&vb_if"
echo "ifc_dc_v = $&ifc"
echo "if_dc_v = $&if_dc"
echo "id_rf_ma = $&id_rf"
echo "id_tail_ma = $&id_tail"
echo "idd_op_ma = $&idd"
echo "tail_vds_op_v = $&tail_op"
echo "rf_vds_op_v = $&rf_vds_op"
echo "vdsat_rf_v = $&vdsat_rf"
echo "vdsat_tail_v = $&vdsat_tail"
tran 1p 4n 0 2p
let rf_vds   = v(xdut.xbody.xcore.src_p) - v(xdut.xbody.xcore.tail)
let tail_vds = v(xdut.xbody.xcore.tail)
meas tran rf_vds_min   min rf_vds   from=3.2n to=3.6n > /dev/null
meas tran tail_vds_min min tail_vds from=3.2n to=3.6n > /dev/null
meas tran src_min      min v(xdut.xbody.xcore.src_p) from=3.2n to=3.6n > /dev/null
let rf_margin   = rf_vds_min - $s_vdsat_rf
let tail_margin = tail_vds_min - $s_vdsat_tail
echo "rf_vds_min_v = $&rf_vds_min"
echo "tail_vds_min_v = $&tail_vds_min"
echo "rf_margin_v = $&rf_margin"
echo "tail_margin_v = $&tail_margin"
.endc
.end
