conversion: conversion gain at 20 mV from the operating point
*-------------------------------------------------------------------------------
* conversion.sp  conversion gain at 20 mV from the operating point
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
