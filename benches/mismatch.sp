mismatch: LO leakage and IF offset of one mismatch sample
*-------------------------------------------------------------------------------
* mismatch.sp  LO leakage and IF offset of one mismatch sample
*-------------------------------------------------------------------------------
.include ip/mixer.sp

* supply and bench current
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u

* LO source
.include benches/lo_source.inc

* IF load
Clp    if_p   0      1p
Cln    if_n   0      1p

* RF port idle into 50 ohm, so the 2.5 GHz line is the LO's own
Rrfp   rf_p   0      50
Rrfn   rf_n   0      50

Xdut   vdd 0 ibias lo_p lo_n rf_p rf_n if_p if_n  mixer

.save v(if_p) v(if_n)
.control
tran 2p 25n 0 4p
let vif = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vif
.endc
.end
