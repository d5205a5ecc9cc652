*-------------------------------------------------------------------------------
* lo_source_5g.inc  5 GHz LO source of the quadrature channel's benches
*-------------------------------------------------------------------------------
* LO, 5 GHz square, 400 mV peak differential open circuit, 40 ps edges from
* 10 to 90 % (50 ps ramps), 50 ohm a side. Each wave starts
* mid-edge at its mean, so the operating point charges the LO coupling caps
* as they sit in steady state.
Vlop   lop_s  0      PWL(0 0 25p  0.2 75p  0.2 125p -0.2 175p -0.2 200p 0) r=0
Vlon   lon_s  0      PWL(0 0 25p -0.2 75p -0.2 125p  0.2 175p  0.2 200p 0) r=0
Rlop   lop_s  lo_p   50
Rlon   lon_s  lo_n   50
