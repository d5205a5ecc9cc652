*-------------------------------------------------------------------------------
* ph_couple.sp  AC coupling of the four phase lines into the switch gates
*-------------------------------------------------------------------------------
* Each phase line ph* (0 to vdd, 25% duty) reaches its gate node g* (two
* switch gates in mixer_core_iq) through a MIM cap; the gate's mean comes
* through a bias resistor from vb_ph. A 25% pulse of swing k vdd then sits
* 3:1 about vb_ph: on at vb_ph + 0.75 k vdd, off at vb_ph - 0.25 k vdd. The
* lift, the on level less vdd, is set by bias_iq's vb_ph line.
* Hold (div_rst high, every driver high): each gate and gb, the shared far end
* of the four bias resistors, go to vdd together, and a PMOS switch opens
* between gb and vb_ph: no current flows into vb_ph and vb_ph is never pulled
* to vdd. Every switch is then on as in the DC-coupled hold (each IF load at
* its running 0.2 mA) and each coupling cap sits at zero.
* Release: the gates start at the DC-coupled levels (on at vdd, mean
* (1 - 0.75 k) vdd) and must gain the lift, a charge of 4 (Cc + Cg) lift. Cgb,
* held at vdd with gb, brings that charge: Cgb (vdd - vb_ph) matches it at
* the lift that vb_ph sets, so vb_ph's decoupling neither gives nor takes
* more than the mismatch of the two, and its line (15 kohm) has only that to
* restore (vb_ph 4 mV low 10 to 20 ns after the release at ss_cold,
* bias_start_iq). The gates rise with tau = R (Cc + Cg) (tau_ns in
* ideal_phases: 2.4 ns at ss_cold, res and cap wcs; 2.2 tt; 1.8 ff): the four
* resistors meet at gb, which Cgb and vb_ph's decoupling hold still.
* The four phases' currents into gb cancel (one line high at a time); the
* remainder at the hand-offs sees Cgb and vb_ph's decoupling.
.subckt ph_couple ph0 ph90 ph180 ph270 g0 g90 g180 g270 vb_ph div_rst vdd vss

* hold control: hb = not div_rst (minimum inverter; the hold is static)
XMIa  hb    div_rst vdd    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XMIb  hb    div_rst vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1

* coupling, 12 x 12 um: 0.22 pF against a gate node of about 40 fF (two on
* or off 16 um switch gates, 5 fF of wire, the resistor and hold drain):
* k = 0.83 (ff) to 0.86 (ss) of the phase swing reaches the gates (>= 0.8);
* the driver sees k of the gate node, about 35 fF, and its 20 fF of wire
XC0   ph0    g0                 cap_cmim      w=12u   l=12u
XC90  ph90   g90                cap_cmim      w=12u   l=12u
XC180 ph180  g180               cap_cmim      w=12u   l=12u
XC270 ph270  g270               cap_cmim      w=12u   l=12u

* bias, 10.9 kohm rppd a gate (0.5 um, 41 squares and the heads): with the
* 0.26 pF of the node, tau 2 to 4 ns at res and cap wcs (ss_cold); a
* 100 ps pulse droops by about 4%
XR0   g0     gb     vss         rppd          w=0.5u  l=20.5u b=0
XR90  g90    gb     vss         rppd          w=0.5u  l=20.5u b=0
XR180 g180   gb     vss         rppd          w=0.5u  l=20.5u b=0
XR270 g270   gb     vss         rppd          w=0.5u  l=20.5u b=0

* lift charge: 18 x 18 um, 0.49 pF and gb's own ~40 fF: the charge the
* gates take at the release, 4 x 0.26 pF x 0.17 V and their nonlinear gate
* charge besides, over vdd - vb_ph = 0.5 vdd
XCgb  gb     vss                cap_cmim      w=18u   l=18u

* gb to vb_ph while running: PMOS, its n-well on gb (no body effect; gb is
* the higher side in the hold); 16 um, about 2 kohm at ss_cold (0.3 at ff),
* in series with vb_ph's decoupling only (at this mid-rail level an NMOS
* half is under its threshold at ss_cold, 1.08 V)
XMTp  gb     div_rst vb_ph gb    sg13_lv_pmos w=16u  l=0.13u ng=4

* hold: gates and far end to vdd (0.5 um: static, and a small drain on the
* gate node; above vdd by the lift its junction stays under 0.3 V forward)
XMH0   g0    hb     vdd    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1
XMH90  g90   hb     vdd    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1
XMH180 g180  hb     vdd    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1
XMH270 g270  hb     vdd    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1
XMHb   gb    hb     vdd    vdd   sg13_lv_pmos w=2u   l=0.13u ng=1
.ends ph_couple
