model_dynamic: the mixer with the LO running, for the model's dynamic parameters
*-------------------------------------------------------------------------------
* model_dynamic.sp  LO drive into the quad and the IF node's load, LO running
*-------------------------------------------------------------------------------
* Run by the model bench (benches/model.py) after $SIGNOFF_HEADER and
* $SIGNOFF_NETLIST. The whole mixer, driven by the benches' LO source, with
* its RF pins on 50 ohm and 1 pF on each IF output, as in the conversion
* bench but with no RF. A 100 MHz differential test current, 20 uA peak a
* side, flows into the IF nodes ifc_p and ifc_n: the IF node's impedance at
* 100 MHz, averaged over the LO cycle as the quad's switches go in and out of
* triode, is the model's load. The quad gates, the LO buffer's gates and the
* supply current give the model's LO edges, swing and current.
* The quad gates' coupling caps settle in about 18 ns after the operating
* point (lo_drive), so the LO figures come from the run's last nanosecond
* and the load from 20 to 40 ns.

Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u

* LO source
.include benches/lo_source.inc

* RF pins on the source's 50 ohm, IF loads
Rrfp   rf_p   0      50
Rrfn   rf_n   0      50
Clp    if_p   0      1p
Cln    if_n   0      1p

Xdut   vdd 0 ibias lo_p lo_n rf_p rf_n if_p if_n  mixer

* test current and its phase reference, sin(2 pi 100 MHz t)
Izp    0      xdut.xbody.ifc_p  SIN(0  20u 100meg)
Izn    0      xdut.xbody.ifc_n  SIN(0 -20u 100meg)
Vref   ref    0      SIN(0 1 100meg)

.save v(xdut.lo_qp) v(xdut.lo_qn) v(xdut.lo_bp) v(xdut.lo_bn)
+ v(xdut.xbody.ifc_p) v(xdut.xbody.ifc_n) v(if_p) v(if_n) v(ref) i(Vdd)
.control
tran 0.5p 40n 0 2p
let qp = v(xdut.lo_qp)
let qn = v(xdut.lo_qn)
let bd = v(xdut.lo_bp) - v(xdut.lo_bn)
let ifc = v(xdut.xbody.ifc_p) - v(xdut.xbody.ifc_n)
let out = v(if_p) - v(if_n)
let vref = v(ref)
let idd = -i(Vdd)
let vocm = (v(if_p) + v(if_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata wave.txt qp qn bd ifc out vref idd vocm
.endc
.end
