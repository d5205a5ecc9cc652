stress_iq: device voltages of the quadrature channel, held and released
*-------------------------------------------------------------------------------
* stress_iq.sp  device voltages of the quadrature channel over its release
*-------------------------------------------------------------------------------
* mixer_iq_body with en high, from its balanced hold (div_rst = 1, every phase
* line high, each switch gate and its bias resistor's far end at vdd) at the
* operating point; div_rst falls at 1 ns from a bench source and the divider,
* phases and switches run for 20 ns with the 5 GHz LO and 20 mV RF: over five
* of the switch gates' lift time constants (2 to 4 ns), so the lifted on
* level (vdd plus the lift) and any overshoot at the release are both in. ngspice writes every node voltage (stress.raw) and its expanded
* listing (devices.txt), which names each MOS device's drain, gate, source and
* bulk nodes as simulated, schematic or extracted. The post script takes,
* for every MOS device of the body and of lo_input, the largest |Vgs|, |Vgd|,
* |Vds| and |Vgb| over the run (stress_max_v), as device_stress does for the
* single channel. It also prints the span of the nodes (highest less lowest),
* which bounds them all: at the divider's start the stack node of one
* lo_phase NAND is kicked to -0.28 V (ff_cold) while the device above it is
* off, so the span runs over the rating while no device sees it.
* It is judged against the lower of the kit's ratings, the SG13G2 Process
* Specification, sections 2.1 and 2.2: VGS at most 1.65 V for the thin-oxide
* NMOS and PMOS, BVDSS at least 2.0 V.
.include ip/mixer_iq.sp

.param arf = 20m

Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u
Ven    en     0      {vdd}
Vrst   div_rst 0     PWL(0 {vdd} 1n {vdd} 1.03n 0)

* LO: 5 GHz square, 400 mV peak differential open circuit, 50 ohm a side
.include benches/lo_source_5g.inc
Xlo_input  lo_p lo_n lo_bp lo_bn vb_lo 0  lo_input

* RF, 2.4 GHz, arf peak differential
Vrfp   rfp_s  0      SIN(0 {arf/2} 2.4G)
Vrfn   rfn_s  0      SIN(0 {-arf/2} 2.4G)
Rrfp   rfp_s  rf_p   50
Rrfn   rfn_s  rf_n   50

Clip   if_ip  0      1p
Clin   if_in  0      1p
Clqp   if_qp  0      1p
Clqn   if_qn  0      1p

Xbody  vdd 0 ibias en div_rst lo_bp lo_bn vb_lo rf_p rf_n if_ip if_in if_qp if_qn  mixer_iq_body

.control
tran 2p 21n 0 2p
write stress.raw
listing e > devices.txt
.endc
.end
