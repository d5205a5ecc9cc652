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
* The line is two 16 um switch gates and 20 fF of wire (mixer_iq_body's
* estimate). The first sizes here were set for 10 fF: with 20 fF at ss the
* phases peaked at 0.93 V (ss_cold) and 0.72 V (ss_hot) of 1.08 V, the
* switch sources fell to 0.21 and 0.10 V, and the channel lost its gain
* there (doc/failures.md, "phases short of vdd at ss"). The sizes now are
* those of 10 fF scaled by 1.4 in the phase gates (NAND and last stage) and
* the input PMOS 3.5 to 4.5 um, so the phases reach 1.05 V at ss_hot and
* 1.12 V at ss_cold (lo_phase, ph_peak_min_v).
* The hand-off moves with the corner by ~20 ps, ss_hot at the gap side and
* ff_hot at the overlap side (a switch of lower threshold is on over more of
* each edge): overlap 4.4 ps at ss_hot, 6.0 at ff_cold, 15.2 at ss_cold,
* 16.0 at tt and 24.9 at ff_hot, over the 15 ps row at the last three
* (signoff/pending, lo_phase_overlap). Less overlap at ff_hot put ss_hot in
* a gap whose phases stop short of vdd (30 ns scratch runs): last NMOS 6 um,
* 22.6 ps at ff_hot and 1.9 dB at ss_hot (powerup_iq); 6.5 um, 21.1 ps and
* 1.025 V peaks; input PMOS 4.25 um, 22.1 ps and 1.00 V; 5 um with a 2.5 um
* input NMOS, 14.3 ps and a 3.8 ps gap at ss_hot, 0.94 V peaks.
* Per 0.5 um more at the 10 fF sizes (overlap at tt / ss_cold / ff_cold /
* ff_hot, ps): input PMOS +4/+8/+3/+5, input NMOS -5/-6/-3/-6, phase NAND
* PMOS -6/-8/-3/-5, its NMOS +4/+4/+2/+6, last NMOS -4/-4/-1/-2; 1 um more
* on the last PMOS +2/+1/+2/+3.
*
* Current, C V f at 2.5 GHz and 1.2 V (3 uA a fF): a line ~60 fF (two switch
* gates whose sources follow them, 20 fF of wire, the last stage's drains),
* 0.18 mA; a phase NAND's output ~50 fF (20 um of last-stage gate, its
* drains), 0.15 mA; an input NAND ~40 fF (two 10 um phase-NAND inputs),
* 0.12 mA; crowbar on the slow edges besides. Four of each: 1.91 mA at tt
* (lo_current) against the 1.45 mA line, set for 10 fF of wire: the 10 fF
* sizes draw 1.50 mA into 20 fF (signoff/pending, phase_current).
*
* Load on each of i_p, i_n, q_p, q_n: one input NAND input, 4.5 um PMOS and
* 2 um NMOS (the chain it replaces had two 2.5 um NAND inputs there).
.subckt lo_phase i_p i_n q_p q_n div_rst ph0 ph90 ph180 ph270 vdd vss
* rstb = ~div_rst into four hold PMOS (0.5 um) and four feet (6 um): static
XNr   rstb div_rst vss  vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XPr   rstb div_rst vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1
* input NANDs, four alike: x = I, ~I, Q, ~Q from i_n, i_p, q_n, q_p
* PMOS 4.5 um: a rising x starts a phase (into two 10 um NAND inputs and its
*   own drains); 4 fingers, the drains shared. It sets how far into the
*   next phase a phase reaches, and so the peak at ss: 3.5 um (the 10 fF
*   sizes, with 20 fF) left a 7.9 ps gap at ss_hot and 0.72 V peaks there
* NMOS 2 um over a 6 um foot (~1.5 um alone): a falling x ends a phase, later.
*   The foot is on whenever div_rst is low and only adds resistance, but a
*   stack slows more at 1.08 V than at 1.32 V, so a narrow foot spreads the
*   hand-off over the corners: with 4.5 um, gap 0.6 ps at ff_cold and
*   overlap 13.9 ps at ff_hot (6 um: 2.3 ps gap, 9.0 ps overlap; both at
*   the 10 fF sizes)
* hold PMOS 0.5 um: pulls x high in hold (the foot off); no hurry there
XPia  ia   i_n  vdd  vdd  sg13_lv_pmos  w=4.5u l=0.13u  ng=4
XPha  ia   rstb vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u  ng=1
XNia  ia   i_n  fa   vss  sg13_lv_nmos  w=2u   l=0.13u  ng=2
XNfa  fa   rstb vss  vss  sg13_lv_nmos  w=6u   l=0.13u  ng=6
XPib  ib   i_p  vdd  vdd  sg13_lv_pmos  w=4.5u l=0.13u  ng=4
XPhb  ib   rstb vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u  ng=1
XNib  ib   i_p  fb   vss  sg13_lv_nmos  w=2u   l=0.13u  ng=2
XNfb  fb   rstb vss  vss  sg13_lv_nmos  w=6u   l=0.13u  ng=6
XPqa  qa   q_n  vdd  vdd  sg13_lv_pmos  w=4.5u l=0.13u  ng=4
XPhqa qa   rstb vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u  ng=1
XNqa  qa   q_n  fqa  vss  sg13_lv_nmos  w=2u   l=0.13u  ng=2
XNfqa fqa  rstb vss  vss  sg13_lv_nmos  w=6u   l=0.13u  ng=6
XPqb  qb   q_p  vdd  vdd  sg13_lv_pmos  w=4.5u l=0.13u  ng=4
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
* n1 = NAND(a, b) into the last stage (20.3 um of gate and the drains); its
* devices and the last stage's are 1.4 times the 10 fF sizes, their ratios
* kept, for the 20 fF line (the head of this file)
* NMOS stack 2 x 5.6 um (~2.8 um alone): n1 falls fast, so the phase starts
*   early (at the 10 fF sizes 3.5 um left gaps of 5 and 6.6 ps at tt and
*   ff_cold, 5 um 20 ps of overlap at ss_cold)
* PMOS 4.5 um each: n1 rises later and slower (the phase ends late)
XPa   n1   a    vdd  vdd  sg13_lv_pmos  w=4.5u  l=0.13u  ng=4
XPb   n1   b    vdd  vdd  sg13_lv_pmos  w=4.5u  l=0.13u  ng=4
XNa   n1   a    na   vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=4
XNb   na   b    vss  vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=4
* last stage into the line (two 16 um switch gates and 20 fF of wire):
* PMOS 14.7 um (12 fingers, the drains shared): alone (12.5 um with the
*   10 fF NAND) it loaded n1 and widened the ss_hot gap to 17 ps; with the
*   NAND scaled with it the phases reach 1.06 V at ss_hot
* NMOS 5.6 um, weaker than the ~7 um a balanced stage would have: the phase
*   leaves its switch's on range just after the next phase has entered it
XP4   ph   n1   vdd  vdd  sg13_lv_pmos  w=14.7u l=0.13u  ng=12
XN4   ph   n1   vss  vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=4
.ends lo_phase1
