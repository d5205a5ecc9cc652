*-------------------------------------------------------------------------------
* mixer_drive.inc  The whole mixer as the conversion bench drives it
*-------------------------------------------------------------------------------
* Supply and 50 uA bench current, the LO source, 1 pF IF loads and the RF at
* 2.4 GHz, arf peak differential (the including deck sets .param arf),
* through 50 ohm, into the mixer Xdut. Shared by conversion, stress and budget.

* supply and bench current
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u

* LO source
.include benches/lo_source.inc

* IF load
Clp    if_p   0      1p
Cln    if_n   0      1p

* RF, 2.4 GHz, arf peak differential
Vrfp   rfp_s  0      SIN(0 {arf/2} 2.4G)
Vrfn   rfn_s  0      SIN(0 {-arf/2} 2.4G)
Rrfp   rfp_s  rf_p   50
Rrfn   rfn_s  rf_n   50

Xdut   vdd 0 ibias lo_p lo_n rf_p rf_n if_p if_n  mixer
