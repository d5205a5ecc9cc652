power: supply power with LO and RF running
*-------------------------------------------------------------------------------
* power.sp  supply power with LO and RF running
*-------------------------------------------------------------------------------
.include ip/mixer.sp

.param arf = 20m

* supply and bench current
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u

* LO source and IF load
.include benches/stimulus.inc

* RF, 2.4 GHz, arf peak differential
Vrfp   rfp_s  0      SIN(0 {arf/2} 2.4G)
Vrfn   rfn_s  0      SIN(0 {-arf/2} 2.4G)
Rrfp   rfp_s  rf_p   50
Rrfn   rfn_s  rf_n   50

Xdut   vdd 0 ibias lo_p lo_n rf_p rf_n if_p if_n  mixer

.save i(Vdd) v(vdd)
.control
tran 2p 25n 0 4p
* the bench current comes from vdd too, so it is in i(Vdd)
let supply_power = -v(vdd) * i(Vdd)
meas tran power_avg avg supply_power from=5n to=25n > /dev/null
let total_mw = 1000 * power_avg
echo "total_mw = $&total_mw"
.endc
.end
