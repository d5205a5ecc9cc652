budget: where the conversion gain goes, block by block
*-------------------------------------------------------------------------------
* budget.sp  conversion gain of the whole mixer split by block
*-------------------------------------------------------------------------------
* The conversion bench's circuit, with the RF and IF taken at every block
* boundary: RF pins, RF pair gates, IF nodes, follower outputs. The RF
* pair's gm comes from a replica of XM1 whose terminals copy the core's
* nodes, and |Z| of an IF node at 100 MHz from an AC run with a differential
* test current there, both at a frozen switched LO state (20 uA into each
* quad gate's 15 kohm bias resistor, about 0.6 V differential), where each
* IF node sees one switch fully on and one off. The post script splits the
* gain into RF coupling, the ideal core (2/pi) gm 800 ohm, switching and
* source-node loss, the IF node's load and pole, and the followers.
.include ip/mixer.sp

.param arf = 20m

* the mixer, driven as in the conversion bench
.include benches/mixer_drive.inc

* replica of the RF device XM1
Er1d   r1d    0      xdut.xbody.xcore.src_p 0  1
Er1g   r1g    0      xdut.xbody.rf_gp       0  1
Er1s   r1s    0      xdut.xbody.xcore.tail  0  1
XR1    r1d    r1g    r1s    0  sg13_lv_nmos w=64u  l=0.13u ng=8

* differential AC test current into the IF nodes, zero in DC and transient
Izp    0      xdut.xbody.ifc_p  DC 0 AC 1
Izn    0      xdut.xbody.ifc_n  DC 0 AC 1 180

* frozen LO state for the operating point and AC run, off in the transient
Iqp    0      xdut.lo_qp  DC 0
Iqn    0      xdut.lo_qn  DC 0

.save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.xbody.rf_gp) v(xdut.xbody.rf_gn)
+ v(xdut.xbody.ifc_p) v(xdut.xbody.ifc_n) v(xdut.lo_qp) v(xdut.lo_qn)
.control
alter @iqp[dc] =  20u
alter @iqn[dc] = -20u
op
let gm = @n.xr1.nsg13_lv_nmos[gm]
let lo_frozen = v(xdut.lo_qp) - v(xdut.lo_qn)
echo "lo_frozen_v = $&lo_frozen"
echo "gm_s = $&gm" > values.txt
ac lin 1 100meg 100meg
let z = abs(v(xdut.xbody.ifc_p) - v(xdut.xbody.ifc_n)) / 2
echo "z_load_ohm = $&z" >> values.txt
alter @iqp[dc] = 0
alter @iqn[dc] = 0
tran 2p 25n 0 4p
let vpin  = v(rf_p) - v(rf_n)
let vgate = v(xdut.xbody.rf_gp) - v(xdut.xbody.rf_gn)
let vifc  = v(xdut.xbody.ifc_p) - v(xdut.xbody.ifc_n)
let vout  = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vpin vgate vifc vout
.endc
.end
