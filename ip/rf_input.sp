*-------------------------------------------------------------------------------
* rf_input.sp  RF AC coupling and gate bias
*-------------------------------------------------------------------------------
.subckt rf_input rf_p rf_n rf_gp rf_gn vb_rf vss

* coupling, 6 pF a side
* 6 pF against about 0.1 pF of gate: under 0.2 dB of loss at 2.4 GHz
XCp  rf_p   rf_gp  cap_cmim w=63u l=63u
XCn  rf_n   rf_gn  cap_cmim w=63u l=63u

* gate bias, 6.4 kohm a side
* C sqrt(R) of 480 pF sqrt(ohm): the resistors' 100 MHz noise, which the frozen
* switched quad passes at gm RL, stays near 1 nV/rtHz at the input; tau 38 ns
XRp  rf_gp  vb_rf  vss  rppd w=1u l=24u b=0
XRn  rf_gn  vb_rf  vss  rppd w=1u l=24u b=0
.ends rf_input
