model_records: the Verilog-A model for the long records
*-------------------------------------------------------------------------------
* model_records.sp  the model with a settable RF, second RF tone and LO level
*-------------------------------------------------------------------------------
* Run by mixer/records.py (make records) after a header with the corner's
* supply and temperature, the corner's fitted model card (mixer_fit.inc from
* the model bench's run) and a line of .param values for arf, frf, arf2,
* frf2, alo and tstop. As the conversion bench: 50 ohm sources, 1 pF IF loads,
* the 50 uA bench current; the LO is the benches' 2.5 GHz square with 40 ps
* edges, alo peak differential open-circuit (lo_source.inc has alo = 400 mV).
.subckt mixer vdd vss ibias lo_p lo_n rf_p rf_n if_p if_n
Nva    vdd vss ibias lo_p lo_n rf_p rf_n if_p if_n  mixer_fit
.ends mixer

Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u

* LO, starting mid-edge at its mean
Vlop   lop_s  0      PWL(0 0 20p  {alo/2} 180p  {alo/2} 220p {-alo/2} 380p {-alo/2} 400p 0) r=0
Vlon   lon_s  0      PWL(0 0 20p {-alo/2} 180p {-alo/2} 220p  {alo/2} 380p  {alo/2} 400p 0) r=0
Rlop   lop_s  lo_p   50
Rlon   lon_s  lo_n   50

* IF load
Clp    if_p   0      1p
Cln    if_n   0      1p

* RF: two tones, each peak differential
Vrfp   rfp_s  rfp_t  SIN(0 {arf/2} {frf})
Vrfp2  rfp_t  0      SIN(0 {arf2/2} {frf2})
Vrfn   rfn_s  rfn_t  SIN(0 {-arf/2} {frf})
Vrfn2  rfn_t  0      SIN(0 {-arf2/2} {frf2})
Rrfp   rfp_s  rf_p   50
Rrfn   rfn_s  rf_n   50

Xdut   vdd 0 ibias lo_p lo_n rf_p rf_n if_p if_n  mixer

.save v(if_p) v(if_n) v(rf_p) v(rf_n)
.tran 2p {tstop} 0 4p
.control
run
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vif vrf
.endc
.end
