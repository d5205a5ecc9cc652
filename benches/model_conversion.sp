model_conversion: the Verilog-A model driven as the conversion bench drives the mixer
*-------------------------------------------------------------------------------
* model_conversion.sp  conversion gain of the model, from its operating point
*-------------------------------------------------------------------------------
* Run by the model bench (benches/model.py) after the corner's header and the
* fitted model card, mixer_fit.inc (.model mixer_fit mixer_va ...), which the
* fit writes in the run's folder. The drive is the conversion bench's
* (benches/mixer_drive.inc) around a subcircuit mixer that holds the model.
* The model's own records (mixer/records.py) set arf, frf and the LO level.
.subckt mixer vdd vss ibias lo_p lo_n rf_p rf_n if_p if_n
Nva    vdd vss ibias lo_p lo_n rf_p rf_n if_p if_n  mixer_fit
.ends mixer

.param arf = 20m

.include benches/mixer_drive.inc

.save v(if_p) v(if_n) v(rf_p) v(rf_n)
.control
tran 2p 25n 0 4p
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vif vrf
.endc
.end
