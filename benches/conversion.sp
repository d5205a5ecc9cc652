conversion: conversion gain and supply power from the operating point
*-------------------------------------------------------------------------------
* conversion.sp  conversion gain and supply power from the operating point
*-------------------------------------------------------------------------------
* The deck serves the benches conversion (gain, through its post script) and
* power, and the compression search, which sets arf for each of its runs.
.include ip/mixer.sp

.param arf = 20m

* supply, LO source, IF loads, RF source and the mixer
.include benches/mixer_drive.inc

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
