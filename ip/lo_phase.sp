*-------------------------------------------------------------------------------
* lo_phase.sp  Four 25% LO phases, CMOS rail-to-rail drivers of the phase lines
*-------------------------------------------------------------------------------
* ph0 = I.~Q, ph90 = I.Q, ph180 = ~I.Q, ph270 = ~I.~Q. Each of i_p, i_n, q_p,
* q_n enters one input NAND (x, rstb) = ~x + div_rst, shared by the two phases
* that use it: ia = I, ib = ~I, qa = Q, qb = ~Q while running, all four high
* while div_rst is high. Each phase is then NAND(A, B) and three inverters
* into its line: ph = A.B + div_rst, so in hold every line is high (R3-3,
* R4-1). Every phase passes the same gates, so the four paths match and the
* quarter spacing comes from I and Q alone.
*
* Speed: the 100 ps pulse exists only after the phase NAND, so that NAND
* drives one small inverter and the pulse then passes inverters tapered by
* about 2.5 to the line. Each stage's edge stays short against the pulse at
* ss, 1.08 V, 85 C (a fanout-of-4 inverter there takes 85 ps), so the pulse
* reaches the line's top without leaning on a late end. A NAND driving a
* 20 um last stage directly has a slow output at ss, 85 C that narrows the
* pulse by tens of ps more there than at ff, and moves the hand-off.
*
* Hand-off: a switch is on only in the top ~0.2 V of its gate's swing (its
* source follows the highest gate, a switch Vgs under it), so phases whose
* edges cross at mid-swing leave no switch of a side on. A phase must end a
* little after the next has started. That delay is made in the input NAND (a
* weak NMOS over its foot ends a phase late) and in the phase NAND (its PMOS
* ends it late); it grows at ss, 85 C, and the inverters after the pulse,
* whose ending devices are strong, take back about as much there, so the
* lines cross within ~7 ps of the same point at every corner.
*
* Load of a line: 20 fF of wire (mixer_iq_body's estimate) and ph_couple's
* 0.22 pF in series with two switch gates (~40 fF). C V f at 2.5 GHz, 1.2 V
* (3 uA a fF): line ~55 fF and the last stage's drains ~15 fF, 0.2 mA a line;
* the last stage's gates ~25 fF and the inverters and NANDs before it ~30 fF,
* 0.17 mA a line; crowbar besides (lo_current).
* Load on each of i_p, i_n, q_p, q_n: one input NAND input, 3u/0.95u.
.subckt lo_phase i_p i_n q_p q_n div_rst ph0 ph90 ph180 ph270 vdd vss
* rstb = ~div_rst into four hold PMOS and four feet: static
XNr   rstb div_rst vss  vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XPr   rstb div_rst vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1
* input NANDs, four alike: x = I, ~I, Q, ~Q from i_n, i_p, q_n, q_p, each into
* two phase-NAND inputs (2 x 3.5 um of gate) and a delay-free hold
* PMOS 3 um: a rising x starts a phase, the strong edge
* NMOS 0.95 um over a 4 um foot: a falling x ends a phase ~38 ps after a
*   rising one starts the next at ss, 85 C (~28 ps at ff, 85 C): the
*   hand-off's delay, set where the corners move it least
* hold PMOS 0.5 um: pulls x high in hold (the foot off); no hurry there
XPia  ia   i_n  vdd  vdd  sg13_lv_pmos  w=3u   l=0.13u  ng=2
XPha  ia   rstb vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u  ng=1
XNia  ia   i_n  fa   vss  sg13_lv_nmos  w=0.95u l=0.13u ng=2
XNfa  fa   rstb vss  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=4
XPib  ib   i_p  vdd  vdd  sg13_lv_pmos  w=3u   l=0.13u  ng=2
XPhb  ib   rstb vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u  ng=1
XNib  ib   i_p  fb   vss  sg13_lv_nmos  w=0.95u l=0.13u ng=2
XNfb  fb   rstb vss  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=4
XPqa  qa   q_n  vdd  vdd  sg13_lv_pmos  w=3u   l=0.13u  ng=2
XPhqa qa   rstb vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u  ng=1
XNqa  qa   q_n  fqa  vss  sg13_lv_nmos  w=0.95u l=0.13u ng=2
XNfqa fqa  rstb vss  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=4
XPqb  qb   q_p  vdd  vdd  sg13_lv_pmos  w=3u   l=0.13u  ng=2
XPhqb qb   rstb vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u  ng=1
XNqb  qb   q_p  fqb  vss  sg13_lv_nmos  w=0.95u l=0.13u ng=2
XNfqb fqb  rstb vss  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=4
* the input whose edge starts the phase goes to the NAND's top NMOS (next to
* the output, the faster of the two): ph0 starts on I rising, ph90 on Q
* rising, ph180 on I falling, ph270 on Q falling. Each of ia, ib, qa, qb then
* drives one top and one bottom input, alike.
X0    ia   qb   ph0   vdd vss  lo_phase1
X90   qa   ia   ph90  vdd vss  lo_phase1
X180  ib   qa   ph180 vdd vss  lo_phase1
X270  qb   ib   ph270 vdd vss  lo_phase1
.ends lo_phase

.subckt lo_phase1 a b ph vdd vss
* n1 = NAND(a, b) into one 3.35 um inverter (~5 fF)
* NMOS stack 2 x 2 um (~1 um alone): n1 falls fast, the phase starts
* PMOS 1.5 um each: n1 rises ~40 ps later than it falls at ss, 85 C (~22 ps
*   at ff, 85 C), the rest of the hand-off's delay
XPa   n1   a    vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
XPb   n1   b    vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
XNa   n1   a    na   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
XNb   na   b    vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
* three inverters tapered by ~2.5 into the line; NMOS of the first and last
* and PMOS of the middle (the edges that end a phase) over a balanced
* stage's: here the end comes ~45 ps early at ss, 85 C and ~15 ps at ff,
* 85 C, against the NANDs' ~80 and ~50 ps late (the head of this file)
* n2: 2u/1.35u into the middle stage's 8.8 um
XP5   n2   n1   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2
XN5   n2   n1   vss  vss  sg13_lv_nmos  w=1.35u l=0.13u  ng=1
* n3: 6.4u/2.4u into the last stage's 21.2 um
XP6   n3   n2   vdd  vdd  sg13_lv_pmos  w=6.4u  l=0.13u  ng=4
XN6   n3   n2   vss  vss  sg13_lv_nmos  w=2.4u  l=0.13u  ng=2
* line (~70 fF with the drains): PMOS 12.8 um, the line's top at vdd at ss,
*   85 C (lo_phase, ph_short_mv: 8 mV over vdd there);
*   NMOS 9 um, over a balanced stage's: with it the hand-off sits mid-window
*   between a gap at ss, 85 C and an overlap at ff, 85 C (each ~2 ps inside
*   its row)
XP4   ph   n3   vdd  vdd  sg13_lv_pmos  w=12.8u l=0.13u  ng=8
XN4   ph   n3   vss  vss  sg13_lv_nmos  w=9u    l=0.13u  ng=6
.ends lo_phase1
