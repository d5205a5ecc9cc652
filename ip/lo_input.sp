*-------------------------------------------------------------------------------
* lo_input.sp  AC-coupled LO input, gate bias from vb_lo
*-------------------------------------------------------------------------------
* Series MIM caps pass the LO to the buffer gates and rppd resistors set their
* DC at vb_lo. R C is 11 ns at tt and 13 ns at worst (res and cap wcs), so the
* gates settle well inside 100 ns and the 15 MHz corner is far below the LO.
.subckt lo_input lo_p lo_n lo_bp lo_bn vb_lo vss

* coupling, 1.35 pF: 95% of the swing reaches the gates
* bottom plate on the 50 ohm side
XCp    lo_bp  lo_p          cap_cmim  w=30u   l=30u
XCn    lo_bn  lo_n          cap_cmim  w=30u   l=30u

* gate bias, 8.1 kohm
XRp    lo_bp  vb_lo  vss    rppd      w=0.5u  l=15.5u  b=0
XRn    lo_bn  vb_lo  vss    rppd      w=0.5u  l=15.5u  b=0

.ends lo_input
