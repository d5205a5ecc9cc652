*-------------------------------------------------------------------------------
* lo_phase.sp  Four 25% LO phases, DC-coupled rail-to-rail switch drivers
*-------------------------------------------------------------------------------
* ph0 = I.~Q, ph90 = I.Q, ph180 = ~I.Q, ph270 = ~I.~Q. Each of i_p, i_n, q_p,
* q_n enters one input NAND (x, rstb) = ~x + div_rst, shared by the two phases
* that use it: ia = I, ib = ~I, qa = Q, qb = ~Q while running, all four high
* while div_rst is high. Each phase is then NAND(A, B) and an inverter into its
* line: ph = A.B + div_rst, so in hold every phase is high and every switch
* carries its running mean (R3-3). Every phase passes the same three gates, so
* the four paths match and the quarter spacing comes from I and Q alone.
*
* Three gates, not four: at ss, 1.08 V a fanout-of-4 inverter takes 85 ps
* (55 ps at tt). A NAND-NAND-inverter-inverter chain of this current lost the
* 100 ps pulse there (its first NAND fell in 70 ps, the second rose slower,
* and the phases peaked at 0.38 V at ss_cold). Taking the hold into the input
* gates takes the second NAND out of the path, and the foot and hold device
* off the line.
*
* Hand-off: the switch sources follow the highest gate, a switch Vgs under
* it, so a switch is on only in the top ~0.2 V of its phase, at every corner.
* Edges crossing at vdd/2 would leave a gap with no switch of a side on. So
* every stage is skewed: the edge that starts a phase is the strong one (input
* PMOS, the phase NAND's NMOS stack, the last PMOS), the edge that ends it the
* weaker (input NMOS over its foot, the phase NAND's PMOS, the last NMOS), and
* a phase leaves its switch's on range just after the next one enters it.
* At 1.08 V (ss, ff_hot) the ending path slows more than the starting one, at
* 1.32 V (ff_cold) less: the sizes put ff_cold at the gap side of the rows
* and ss and ff_hot at the overlap side, each 2.7 ps or more inside.
* Ideal I and Q, 30 and 50 ps edges, into mixer_core_iq: overlap 1.9 to 3.0 ps
* at tt, 9.0 to 10.4 at ss_cold and ss_hot, 9.0 at ff_hot, gap 1.9 to 2.3 ps
* at ff_cold; duty 24.4 to 27.6%. Slower inputs add ~0.04 ps a ps of edge.
* Per 0.5 um more (overlap at tt / ss_cold / ff_cold / ff_hot, ps): input
* PMOS +4/+8/+3/+5, input NMOS -5/-6/-3/-6, phase NAND PMOS -6/-8/-3/-5, its
* NMOS +4/+4/+2/+6, last NMOS -4/-4/-1/-2; 1 um more on the last PMOS
* +2/+1/+2/+3.
*
* At ss the phases peak at 1.03 to 1.04 V of 1.08 V (the last stage is still
* rising when the next hand-off comes): the switch sources sit at 0.27 V
* (ss_cold) and 0.30 V (ss_hot), within 0.03 V of where rail-to-rail gates
* would hold them.
*
* Current, C V f at 2.5 GHz and 1.2 V (3 uA a fF), split by the charge each
* stage draws a period: a line ~50 fF (two switch gates whose sources follow
* them, 10 fF of wire, the last stage's drains and crowbar), 0.15 mA; a
* phase NAND's output ~36 fF (13.5 um of last-stage gate, its drains),
* 0.11 mA; an input NAND ~28 fF (two 7 um phase-NAND inputs), 0.085 mA.
* Four of each: 1.39 mA at tt (lo_current) against the 1.45 mA line, 0.03 mA
* under the four-gate chain it replaces.
*
* Load on each of i_p, i_n, q_p, q_n: one input NAND input, 3.5 um PMOS and
* 2 um NMOS (the chain it replaces had two 2.5 um NAND inputs there).
.subckt lo_phase i_p i_n q_p q_n div_rst ph0 ph90 ph180 ph270 vdd vss
* rstb = ~div_rst into four hold PMOS (0.5 um) and four feet (6 um): static
XNr   rstb div_rst vss  vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XPr   rstb div_rst vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1
* input NANDs, four alike: x = I, ~I, Q, ~Q from i_n, i_p, q_n, q_p
* PMOS 3.5 um: a rising x starts a phase (into two 7 um NAND inputs and its
*   own drains, ~50 ps at tt, 10-90%); 4 fingers, the drains shared. 3 um
*   left gaps of 3 to 5 ps (ss_cold, tt, ff_cold), the phases at 0.85 V at
*   ss_cold
* NMOS 2 um over a 6 um foot (~1.5 um alone): a falling x ends a phase, later.
*   The foot is on whenever div_rst is low and only adds resistance, but a
*   stack slows more at 1.08 V than at 1.32 V, so a narrow foot spreads the
*   hand-off over the corners: with 4.5 um, gap 0.6 ps at ff_cold and
*   overlap 13.9 ps at ff_hot (6 um: 2.3 ps gap, 9.0 ps overlap)
* hold PMOS 0.5 um: pulls x high in hold (the foot off); no hurry there
XPia  ia   i_n  vdd  vdd  sg13_lv_pmos  w=3.5u l=0.13u  ng=4
XPha  ia   rstb vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u  ng=1
XNia  ia   i_n  fa   vss  sg13_lv_nmos  w=2u   l=0.13u  ng=2
XNfa  fa   rstb vss  vss  sg13_lv_nmos  w=6u   l=0.13u  ng=6
XPib  ib   i_p  vdd  vdd  sg13_lv_pmos  w=3.5u l=0.13u  ng=4
XPhb  ib   rstb vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u  ng=1
XNib  ib   i_p  fb   vss  sg13_lv_nmos  w=2u   l=0.13u  ng=2
XNfb  fb   rstb vss  vss  sg13_lv_nmos  w=6u   l=0.13u  ng=6
XPqa  qa   q_n  vdd  vdd  sg13_lv_pmos  w=3.5u l=0.13u  ng=4
XPhqa qa   rstb vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u  ng=1
XNqa  qa   q_n  fqa  vss  sg13_lv_nmos  w=2u   l=0.13u  ng=2
XNfqa fqa  rstb vss  vss  sg13_lv_nmos  w=6u   l=0.13u  ng=6
XPqb  qb   q_p  vdd  vdd  sg13_lv_pmos  w=3.5u l=0.13u  ng=4
XPhqb qb   rstb vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u  ng=1
XNqb  qb   q_p  fqb  vss  sg13_lv_nmos  w=2u   l=0.13u  ng=2
XNfqb fqb  rstb vss  vss  sg13_lv_nmos  w=6u   l=0.13u  ng=6
* the input whose edge starts the phase goes to the NAND's top NMOS (next to
* the output, the faster of the two): ph0 starts on I rising, ph90 on Q
* rising, ph180 on I falling, ph270 on Q falling. With the other order the
* phases that start on a Q edge came 20-40 ps late. Each of ia, ib, qa, qb
* then drives one top and one bottom input, alike.
X0    ia   qb   ph0   vdd vss  lo_phase1
X90   qa   ia   ph90  vdd vss  lo_phase1
X180  ib   qa   ph180 vdd vss  lo_phase1
X270  qb   ib   ph270 vdd vss  lo_phase1
.ends lo_phase

.subckt lo_phase1 a b ph vdd vss
* n1 = NAND(a, b) into the last stage (13.5 um of gate and the drains)
* NMOS stack 2 x 4 um (~2 um alone): n1 falls in ~50 ps at tt (10-90%), so the
*   phase starts early; 3.5 um left gaps of 5 and 6.6 ps (tt, ff_cold) and
*   0.91 V peaks at ss_cold, 5 um 20 ps of overlap at ss_cold and 1.45 mA
* PMOS 3.2 um each: n1 rises later and slower (the phase ends late)
XPa   n1   a    vdd  vdd  sg13_lv_pmos  w=3.2u  l=0.13u  ng=4
XPb   n1   b    vdd  vdd  sg13_lv_pmos  w=3.2u  l=0.13u  ng=4
XNa   n1   a    na   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=4
XNb   na   b    vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=4
* last stage into the line (two 16 um switch gates and ~10 fF of wire):
* PMOS 10.5 um (12 fingers of 0.875 um, the drains shared): 41 ps rise at
*   tt, 68 ps at ss_cold, 29 ps at ff_cold (10-90%); larger loads n1 and
*   does not raise the ss peak
* NMOS 3 um, weaker than the ~5 um a balanced stage would have: the phase
*   leaves its switch's on range just after the next phase has entered it
XP4   ph   n1   vdd  vdd  sg13_lv_pmos  w=10.5u l=0.13u  ng=12
XN4   ph   n1   vss  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=4
.ends lo_phase1
