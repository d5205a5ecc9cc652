conversion: conversion gain and supply power from the operating point
*-------------------------------------------------------------------------------
* conversion.sp  conversion gain and supply power from the operating point
*-------------------------------------------------------------------------------
* The deck serves the benches conversion (gain, through its post script) and
* power, and the compression search, which sets arf for each of its runs.
.include ip/mixer.sp

.param arf = 20m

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

.save v(if_p) v(if_n) v(rf_p) v(rf_n) v(vdd) i(Vdd)
.control
tran 2p 25n 0 4p

* supply power; the bench current comes from vdd too, so it is in i(Vdd)
let supply_power = -v(vdd) * i(Vdd)
meas tran power_avg avg supply_power from=5n to=25n > /dev/null
let total_mw = 1000 * power_avg
echo "total_mw = $&total_mw"

* IF and RF for the gain
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vif vrf
.endc
.end
