stress: device voltages of the core and the LO buffer over LO periods
*-------------------------------------------------------------------------------
* stress.sp  device voltages of the core and the LO buffer over LO periods
*-------------------------------------------------------------------------------
* Largest |Vgs|, |Vgd|, |Vds| and |Vgb| of every MOS of mixer_core and
* lo_buffer, over the whole run: the operating point, the settling of the LO
* coupling caps (up to 18 ns) and the LO periods after it. The quad gates ride
* on vb_q, 38 to 82 mV under vdd, and swing above it by the single-ended LO, so the
* switches' gates see the most at 1.32 V (ff_cold). The ratings are those of
* the kit's SG13G2 Process Specification, sections 2.1 and 2.2: VGS at most
* 1.65 V (at 125 C) for the thin-oxide NMOS and PMOS, and a drain breakdown
* BVDSS of at least 2.0 V (NMOS) and 2.2 V (PMOS). stress_max_v is the
* largest of all four over all devices, judged against the gate rating, the
* lower of the two.
.include ip/mixer.sp

.param arf = 20m

* the mixer, driven as in the conversion bench
.include benches/mixer_drive.inc

.save v(vdd) v(xdut.lo_qp) v(xdut.lo_qn) v(xdut.lo_bp) v(xdut.lo_bn)
+ v(xdut.xbody.rf_gp) v(xdut.xbody.rf_gn) v(xdut.xbody.ifc_p) v(xdut.xbody.ifc_n)
+ v(xdut.xbody.vn_bias) v(xdut.xbody.vp_bleed)
+ v(xdut.xbody.xcore.tail) v(xdut.xbody.xcore.src_p) v(xdut.xbody.xcore.src_n)
+ v(xdut.xbody.xlo_buffer.tail) v(xdut.xbody.xlo_buffer.out_p) v(xdut.xbody.xlo_buffer.out_n)

.control
tran 2p 30n 0 4p
* nodes; vss is 0 and the bulk of every NMOS
let vdd   = v(vdd)
let lo_qp = v(xdut.lo_qp)
let lo_qn = v(xdut.lo_qn)
let lo_bp = v(xdut.lo_bp)
let lo_bn = v(xdut.lo_bn)
let rf_gp = v(xdut.xbody.rf_gp)
let rf_gn = v(xdut.xbody.rf_gn)
let ifc_p = v(xdut.xbody.ifc_p)
let ifc_n = v(xdut.xbody.ifc_n)
let vnb   = v(xdut.xbody.vn_bias)
let vpb   = v(xdut.xbody.vp_bleed)
let tail  = v(xdut.xbody.xcore.tail)
let src_p = v(xdut.xbody.xcore.src_p)
let src_n = v(xdut.xbody.xcore.src_n)
let btail = v(xdut.xbody.xlo_buffer.tail)
let out_p = v(xdut.xbody.xlo_buffer.out_p)
let out_n = v(xdut.xbody.xlo_buffer.out_n)
let zero  = 0 * vdd

* largest |Vgs|, |Vgd|, |Vds|, |Vgb| of each device: (d, g, s, b)
define gs(d, g, s, b) vecmax(abs(g - s))
define gd(d, g, s, b) vecmax(abs(g - d))
define ds(d, g, s, b) vecmax(abs(d - s))
define gb(d, g, s, b) vecmax(abs(g - b))
* core_xm0
let core_xm0_vgs_v = gs(tail, vnb, zero, zero)
let core_xm0_vgd_v = gd(tail, vnb, zero, zero)
let core_xm0_vds_v = ds(tail, vnb, zero, zero)
let core_xm0_vgb_v = gb(tail, vnb, zero, zero)
* core_xm1
let core_xm1_vgs_v = gs(src_p, rf_gp, tail, zero)
let core_xm1_vgd_v = gd(src_p, rf_gp, tail, zero)
let core_xm1_vds_v = ds(src_p, rf_gp, tail, zero)
let core_xm1_vgb_v = gb(src_p, rf_gp, tail, zero)
* core_xm2
let core_xm2_vgs_v = gs(src_n, rf_gn, tail, zero)
let core_xm2_vgd_v = gd(src_n, rf_gn, tail, zero)
let core_xm2_vds_v = ds(src_n, rf_gn, tail, zero)
let core_xm2_vgb_v = gb(src_n, rf_gn, tail, zero)
* core_xm3
let core_xm3_vgs_v = gs(ifc_p, lo_qp, src_p, zero)
let core_xm3_vgd_v = gd(ifc_p, lo_qp, src_p, zero)
let core_xm3_vds_v = ds(ifc_p, lo_qp, src_p, zero)
let core_xm3_vgb_v = gb(ifc_p, lo_qp, src_p, zero)
* core_xm4
let core_xm4_vgs_v = gs(ifc_n, lo_qn, src_p, zero)
let core_xm4_vgd_v = gd(ifc_n, lo_qn, src_p, zero)
let core_xm4_vds_v = ds(ifc_n, lo_qn, src_p, zero)
let core_xm4_vgb_v = gb(ifc_n, lo_qn, src_p, zero)
* core_xm5
let core_xm5_vgs_v = gs(ifc_p, lo_qn, src_n, zero)
let core_xm5_vgd_v = gd(ifc_p, lo_qn, src_n, zero)
let core_xm5_vds_v = ds(ifc_p, lo_qn, src_n, zero)
let core_xm5_vgb_v = gb(ifc_p, lo_qn, src_n, zero)
* core_xm6
let core_xm6_vgs_v = gs(ifc_n, lo_qp, src_n, zero)
let core_xm6_vgd_v = gd(ifc_n, lo_qp, src_n, zero)
let core_xm6_vds_v = ds(ifc_n, lo_qp, src_n, zero)
let core_xm6_vgb_v = gb(ifc_n, lo_qp, src_n, zero)
* core_xm7
let core_xm7_vgs_v = gs(src_p, vpb, vdd, vdd)
let core_xm7_vgd_v = gd(src_p, vpb, vdd, vdd)
let core_xm7_vds_v = ds(src_p, vpb, vdd, vdd)
let core_xm7_vgb_v = gb(src_p, vpb, vdd, vdd)
* core_xm8
let core_xm8_vgs_v = gs(src_n, vpb, vdd, vdd)
let core_xm8_vgd_v = gd(src_n, vpb, vdd, vdd)
let core_xm8_vds_v = ds(src_n, vpb, vdd, vdd)
let core_xm8_vgb_v = gb(src_n, vpb, vdd, vdd)
* lo_buffer_xm1
let lo_buffer_xm1_vgs_v = gs(out_n, lo_bp, btail, zero)
let lo_buffer_xm1_vgd_v = gd(out_n, lo_bp, btail, zero)
let lo_buffer_xm1_vds_v = ds(out_n, lo_bp, btail, zero)
let lo_buffer_xm1_vgb_v = gb(out_n, lo_bp, btail, zero)
* lo_buffer_xm2
let lo_buffer_xm2_vgs_v = gs(out_p, lo_bn, btail, zero)
let lo_buffer_xm2_vgd_v = gd(out_p, lo_bn, btail, zero)
let lo_buffer_xm2_vds_v = ds(out_p, lo_bn, btail, zero)
let lo_buffer_xm2_vgb_v = gb(out_p, lo_bn, btail, zero)
* lo_buffer_xmt
let lo_buffer_xmt_vgs_v = gs(btail, vnb, zero, zero)
let lo_buffer_xmt_vgd_v = gd(btail, vnb, zero, zero)
let lo_buffer_xmt_vds_v = ds(btail, vnb, zero, zero)
let lo_buffer_xmt_vgb_v = gb(btail, vnb, zero, zero)
* the largest of them all
define max2(a, b) a * (a ge b) + b * (b gt a)
let stress_max_v = 0
let stress_max_v = max2(stress_max_v, max2(max2(core_xm0_vgs_v, core_xm0_vgd_v), max2(core_xm0_vds_v, core_xm0_vgb_v)))
let stress_max_v = max2(stress_max_v, max2(max2(core_xm1_vgs_v, core_xm1_vgd_v), max2(core_xm1_vds_v, core_xm1_vgb_v)))
let stress_max_v = max2(stress_max_v, max2(max2(core_xm2_vgs_v, core_xm2_vgd_v), max2(core_xm2_vds_v, core_xm2_vgb_v)))
let stress_max_v = max2(stress_max_v, max2(max2(core_xm3_vgs_v, core_xm3_vgd_v), max2(core_xm3_vds_v, core_xm3_vgb_v)))
let stress_max_v = max2(stress_max_v, max2(max2(core_xm4_vgs_v, core_xm4_vgd_v), max2(core_xm4_vds_v, core_xm4_vgb_v)))
let stress_max_v = max2(stress_max_v, max2(max2(core_xm5_vgs_v, core_xm5_vgd_v), max2(core_xm5_vds_v, core_xm5_vgb_v)))
let stress_max_v = max2(stress_max_v, max2(max2(core_xm6_vgs_v, core_xm6_vgd_v), max2(core_xm6_vds_v, core_xm6_vgb_v)))
let stress_max_v = max2(stress_max_v, max2(max2(core_xm7_vgs_v, core_xm7_vgd_v), max2(core_xm7_vds_v, core_xm7_vgb_v)))
let stress_max_v = max2(stress_max_v, max2(max2(core_xm8_vgs_v, core_xm8_vgd_v), max2(core_xm8_vds_v, core_xm8_vgb_v)))
let stress_max_v = max2(stress_max_v, max2(max2(lo_buffer_xm1_vgs_v, lo_buffer_xm1_vgd_v), max2(lo_buffer_xm1_vds_v, lo_buffer_xm1_vgb_v)))
let stress_max_v = max2(stress_max_v, max2(max2(lo_buffer_xm2_vgs_v, lo_buffer_xm2_vgd_v), max2(lo_buffer_xm2_vds_v, lo_buffer_xm2_vgb_v)))
let stress_max_v = max2(stress_max_v, max2(max2(lo_buffer_xmt_vgs_v, lo_buffer_xmt_vgd_v), max2(lo_buffer_xmt_vds_v, lo_buffer_xmt_vgb_v)))
print core_xm0_vgs_v core_xm0_vgd_v core_xm0_vds_v core_xm0_vgb_v
print core_xm1_vgs_v core_xm1_vgd_v core_xm1_vds_v core_xm1_vgb_v
print core_xm2_vgs_v core_xm2_vgd_v core_xm2_vds_v core_xm2_vgb_v
print core_xm3_vgs_v core_xm3_vgd_v core_xm3_vds_v core_xm3_vgb_v
print core_xm4_vgs_v core_xm4_vgd_v core_xm4_vds_v core_xm4_vgb_v
print core_xm5_vgs_v core_xm5_vgd_v core_xm5_vds_v core_xm5_vgb_v
print core_xm6_vgs_v core_xm6_vgd_v core_xm6_vds_v core_xm6_vgb_v
print core_xm7_vgs_v core_xm7_vgd_v core_xm7_vds_v core_xm7_vgb_v
print core_xm8_vgs_v core_xm8_vgd_v core_xm8_vds_v core_xm8_vgb_v
print lo_buffer_xm1_vgs_v lo_buffer_xm1_vgd_v lo_buffer_xm1_vds_v lo_buffer_xm1_vgb_v
print lo_buffer_xm2_vgs_v lo_buffer_xm2_vgd_v lo_buffer_xm2_vds_v lo_buffer_xm2_vgb_v
print lo_buffer_xmt_vgs_v lo_buffer_xmt_vgd_v lo_buffer_xmt_vds_v lo_buffer_xmt_vgb_v
print stress_max_v
.endc
.end
